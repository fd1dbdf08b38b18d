// davtrng control logic

`timescale 1ns / 1ps

module davtrng_ctrl (
    input  logic       fclk,
    input  logic       enable,
    input  logic       sclk,
    input  logic       raw,
    input  logic       bypass,
    input  logic [4:0] bypass_trim,
    output logic       ready,
    output logic [4:0] trim,
    output logic       reset_n,
    output logic       take,
    output logic       decide,
    output logic [15:0] sum,
    output logic       tracking,
    output logic       settling,
    output logic       saturated
);

    localparam logic [4:0] FIRST_TRIAL = 5'b10000;
    localparam logic [8:0] SETTLE_EDGES = 9'd4;

    // Slow edges after a trim change: two discarded periods, one period
    // counted alone, then 256 differences
    localparam logic [8:0] FIRST_DIFFERENCE = 9'd3;
    localparam logic [8:0] LAST_DIFFERENCE = 9'd258;

    // Sum limits in FCLK cycles. One fast period of jitter sums to
    // 1.128 x 256 = 288.8, so three periods are 866.3, and 2.5 and 3.5
    // periods (721.9 and 1010.7) are rounded to the nearest cycle.
    localparam logic [15:0] SEARCH_LIMIT = 16'd866;
    localparam logic [15:0] TRACK_LOW = 16'd722;
    localparam logic [15:0] TRACK_HIGH = 16'd1011;

    // Floors at the trim ends, 2 and 4 fast periods (577.6 and 1155.2)
    localparam logic [15:0] FLOOR_LOW = 16'd578;
    localparam logic [15:0] FLOOR_HIGH = 16'd1155;

    typedef enum logic [1:0] {START, SETTLE, SEARCH, TRACK} phase_t;

    logic [1:0]  reset_sync;
    logic        rst_n;
    logic [1:0]  bypass_sync;
    logic [1:0]  sclk_sync;
    logic        sclk_last;
    logic        slow_edge;
    phase_t      phase;
    logic        restart;
    logic        counted_edge;
    logic [11:0] count;
    logic [12:0] gap;
    logic [11:0] owed;
    logic [2:0]  digits;
    logic        carry;
    logic [4:0]  digit_sum;
    logic [8:0]  edge_index;
    logic        window_end;
    logic        step_down;
    logic        step_up;
    logic        past_end;
    logic [4:0]  probe;
    logic [4:0]  kept;

    // Assert reset at once, release it on FCLK. bypass is synchronised in
    // the same block, so that its level has settled when reset is released.
    always_ff @(posedge fclk or negedge enable) begin
        if (!enable) begin
            reset_sync  <= 2'b00;
            bypass_sync <= 2'b00;
        end else begin
            reset_sync  <= {reset_sync[0], 1'b1};
            bypass_sync <= {bypass_sync[0], bypass};
        end
    end
    assign rst_n = reset_sync[1];
    assign reset_n = rst_n;

    // Synchronise SCLK and find its rising edge
    always_ff @(posedge fclk or negedge rst_n) begin
        if (!rst_n) begin
            sclk_sync <= 2'b00;
            sclk_last <= 1'b0;
        end else begin
            sclk_sync <= {sclk_sync[0], sclk};
            sclk_last <= sclk_sync[1];
        end
    end
    assign slow_edge = sclk_sync[1] & ~sclk_last;

    // Restart on reset release and on every change of bypass. A change,
    // synchronised to FCLK, restarts the sequence in the new mode: ready falls
    // at once and no strobe comes until it rises again. In bypass, bypass_trim
    // is copied to trim on every FCLK cycle and ready stays.
    assign restart = (phase == START) || (bypass_sync[1] != (phase == SETTLE));
    assign counted_edge = slow_edge && (phase == SEARCH || phase == TRACK) && edge_index >= FIRST_DIFFERENCE;
    assign decide = window_end && digits == 3'd0;
    assign step_down = sum > TRACK_HIGH && trim != 5'd0;
    assign step_up = sum < TRACK_LOW && trim != 5'd31;
    assign past_end = (sum > TRACK_HIGH && trim == 5'd0) || (sum < TRACK_LOW && trim == 5'd31);
    assign kept = (sum > SEARCH_LIMIT) ? trim & ~probe : trim;
    assign tracking = phase == TRACK;
    assign settling = phase == SETTLE;
    assign saturated = count == 12'hfff;

    // Take raw on the edge cycle. It left the sampler one clock-to-output
    // delay after SCLK, so it has been stable for the two synchroniser cycles
    // and a synchroniser of its own would sometimes catch the old bit.
    assign take = slow_edge & ready & ~restart;

    // Count FCLK cycles in each slow period. gap is loaded with the last
    // count and counts down with the next, so it ends the period holding
    // their difference without a subtractor.
    always_ff @(posedge fclk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gap   <= '0;
        end else if (slow_edge) begin
            count <= '0;
            gap   <= {1'b0, count};
        end else if (count != 12'hfff) begin
            count <= count + 12'd1;
            gap   <= gap - 13'd1;
        end
    end

    // Add each magnitude to the sum four bits a cycle, least significant
    // first, so that no carry runs further than four bits in the 8 ns cycle.
    // A negative gap is inverted and its missing one enters as the first
    // carry. The sum rotates back into place after four digits and saturates
    // on a carry out of the last.
    assign digit_sum = {1'b0, sum[3:0]} + {1'b0, owed[3:0]} + {4'd0, carry};

    always_ff @(posedge fclk or negedge rst_n) begin
        if (!rst_n) begin
            owed   <= '0;
            digits <= '0;
            carry  <= 1'b0;
        end else if (restart) begin
            digits <= '0;
        end else if (counted_edge) begin
            owed   <= gap[11:0] ^ {12{gap[12]}};
            carry  <= gap[12];
            digits <= 3'd4;
        end else if (digits != 3'd0) begin
            owed   <= owed >> 4;
            carry  <= digit_sum[4];
            digits <= digits - 3'd1;
        end
    end

    // Sequence
    always_ff @(posedge fclk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= START;
            trim       <= '0;
            probe      <= '0;
            ready      <= 1'b0;
            sum        <= '0;
            edge_index <= '0;
            window_end <= 1'b0;
        end else if (restart) begin
            if (bypass_sync[1]) begin
                phase <= SETTLE;
                trim  <= bypass_trim;
            end else begin
                phase <= SEARCH;
                trim  <= FIRST_TRIAL;
            end
            probe      <= FIRST_TRIAL;
            ready      <= 1'b0;
            sum        <= '0;
            edge_index <= '0;
            window_end <= 1'b0;
        end else if (phase == SETTLE) begin
            trim <= bypass_trim;
            if (slow_edge && !ready) begin
                edge_index <= edge_index + 9'd1;
                ready      <= (edge_index == SETTLE_EDGES - 9'd1);
            end
        end else begin
            if (slow_edge) begin
                edge_index <= edge_index + 9'd1;
                if (edge_index == LAST_DIFFERENCE) window_end <= 1'b1;
            end

            if (digits != 3'd0) begin
                if (digits == 3'd1 && digit_sum[4]) sum <= 16'hffff;
                else                                sum <= {digit_sum[3:0], sum[15:4]};
            end

            // Keep or clear the trial bit, then try the next one. After the
            // LSB the kept code is the settled one.
            if (decide && phase == SEARCH) begin
                trim  <= kept | (probe >> 1);
                probe <= probe >> 1;
                if (probe[0]) begin
                    phase <= TRACK;
                    ready <= !((kept == 5'd31 && sum < FLOOR_LOW) || (kept == 5'd0 && sum > FLOOR_HIGH));
                end
            end

            // Step one code when the sum leaves the band. At an end code
            // that cannot step, hold ready low until the sum comes back.
            if (decide && phase == TRACK) begin
                if (step_down)    trim <= trim - 5'd1;
                else if (step_up) trim <= trim + 5'd1;
                ready <= !past_end;
            end

            // Start the next window, after two discarded periods if trim moved
            if (decide) begin
                sum        <= '0;
                window_end <= 1'b0;
                if (phase == SEARCH || step_down || step_up) edge_index <= '0;
                else                                         edge_index <= FIRST_DIFFERENCE;
            end
        end
    end

endmodule
