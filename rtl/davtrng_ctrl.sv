// davtrng control logic

`timescale 1ns / 1ps

module davtrng_ctrl (
    input  logic       fclk,
    input  logic       enable,
    input  logic       sclk,
    input  logic       raw,
    input  logic       bypass,
    input  logic [4:0] bypass_trim,
    output logic       bit_out,
    output logic       strobe,
    output logic       ready,
    output logic [4:0] trim
);

    localparam int unsigned SETTLE_EDGES = 4;

    logic [1:0] reset_sync;
    logic       rst_n;
    logic [1:0] sclk_sync;
    logic       sclk_last;
    logic       slow_edge;
    logic [2:0] edge_count;

    // Assert reset at once, release it on FCLK
    always_ff @(posedge fclk or negedge enable) begin
        if (!enable) reset_sync <= 2'b00;
        else         reset_sync <= {reset_sync[0], 1'b1};
    end
    assign rst_n = reset_sync[1];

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

    // Count settling edges in bypass
    always_ff @(posedge fclk or negedge rst_n) begin
        if (!rst_n) begin
            edge_count <= '0;
            ready      <= 1'b0;
            trim       <= '0;
        end else if (bypass) begin
            trim <= bypass_trim;
            if (slow_edge && edge_count != SETTLE_EDGES[2:0]) edge_count <= edge_count + 3'd1;
            if (slow_edge && edge_count == SETTLE_EDGES[2:0] - 3'd1) ready <= 1'b1;
        end
    end

    // Take raw on the edge cycle. It left the sampler one clock-to-output
    // delay after SCLK, so it has been stable for the two synchroniser cycles
    // and a synchroniser of its own would sometimes catch the old bit.
    always_ff @(posedge fclk or negedge rst_n) begin
        if (!rst_n) begin
            bit_out <= 1'b0;
            strobe  <= 1'b0;
        end else begin
            strobe <= slow_edge & ready;
            if (slow_edge & ready) bit_out <= raw;
        end
    end

endmodule
