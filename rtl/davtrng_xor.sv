// davtrng XOR decorrelator

`timescale 1ns / 1ps

module davtrng_xor (
    input  logic       fclk,
    input  logic       reset_n,
    input  logic [1:0] xor_mode,
    input  logic       run,
    input  logic       take,
    input  logic       raw,
    output logic       bit_out,
    output logic       strobe
);

    logic [1:0] mode_sync;
    logic [1:0] mode_seen;
    logic [1:0] mode_held;
    logic [1:0] mode;
    logic       change;
    logic [2:0] folded;
    logic [2:0] last;
    logic       parity;

    // Synchronise each mode bit, then take a word only once it has held for
    // two cycles. The two bits can resolve a cycle apart, and the word in
    // between is a mode that was never set.
    always_ff @(posedge fclk or negedge reset_n) begin
        if (!reset_n) begin
            mode_sync <= '0;
            mode_seen <= '0;
            mode_held <= '0;
            mode      <= '0;
        end else begin
            mode_sync <= xor_mode;
            mode_seen <= mode_sync;
            mode_held <= mode_seen;
            if (change) mode <= mode_held;
        end
    end
    assign change = mode_held == mode_seen && mode_held != mode;

    // Fold 1, 2, 4 or 8 raw bits into each output bit. A new mode, or a gap
    // in the delivery, drops the fold in progress, so the next output takes
    // only fresh bits that follow one another.
    always_comb begin
        case (mode)
            2'd0:    last = 3'd0;
            2'd1:    last = 3'd1;
            2'd2:    last = 3'd3;
            default: last = 3'd7;
        endcase
    end

    always_ff @(posedge fclk or negedge reset_n) begin
        if (!reset_n) begin
            folded  <= '0;
            parity  <= 1'b0;
            bit_out <= 1'b0;
            strobe  <= 1'b0;
        end else begin
            strobe <= 1'b0;
            if (change || !run) begin
                folded <= '0;
                parity <= 1'b0;
            end else if (take) begin
                if (folded == last) begin
                    bit_out <= parity ^ raw;
                    strobe  <= 1'b1;
                    folded  <= '0;
                    parity  <= 1'b0;
                end else begin
                    folded <= folded + 3'd1;
                    parity <= parity ^ raw;
                end
            end
        end
    end

endmodule
