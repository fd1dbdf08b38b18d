// davtrng health tests

`timescale 1ns / 1ps

module davtrng_health (
    input  logic        fclk,
    input  logic        reset_n,
    input  logic        calibrated,
    input  logic        take,
    input  logic        raw,
    input  logic        decide,
    input  logic [15:0] sum,
    input  logic        tracking,
    input  logic        settling,
    input  logic        saturated,
    output logic        pass,
    output logic        ready,
    output logic        alarm,
    output logic [2:0]  alarm_cause
);

    // Cutoffs for H = 0.8 bit and a false alarm rate of 2^-40 per test
    localparam logic [5:0]  RCT_CUTOFF = 6'd51;
    localparam logic [10:0] APT_HIGH = 11'd699;
    localparam logic [10:0] APT_LOW = 11'd325;
    localparam logic [15:0] NOISE_FLOOR = 16'd433;

    localparam int REPETITION = 0;
    localparam int PROPORTION = 1;
    localparam int NOISE = 2;

    logic        last_bit;
    logic [5:0]  run_length;
    logic [9:0]  position;
    logic [10:0] ones;
    logic [10:0] window_ones;
    logic        started;
    logic        repetition_fail;
    logic        proportion_fail;
    logic        noise_fail;

    // Judge the bit in flight together with the counts before it
    assign repetition_fail = take && raw == last_bit && run_length == RCT_CUTOFF - 6'd1;
    assign window_ones = ones + {10'd0, raw};
    assign proportion_fail = take && position == 10'd1023 && (window_ones >= APT_HIGH || window_ones <= APT_LOW);
    assign noise_fail = saturated || (decide && tracking && sum < NOISE_FLOOR);

    // Repetition count and adaptive proportion over the bits that the
    // calibration delivers. Both restart whenever it withdraws ready.
    always_ff @(posedge fclk or negedge reset_n) begin
        if (!reset_n) begin
            last_bit   <= 1'b0;
            run_length <= '0;
            position   <= '0;
            ones       <= '0;
            started    <= 1'b0;
        end else if (!calibrated) begin
            run_length <= '0;
            position   <= '0;
            ones       <= '0;
            started    <= 1'b0;
        end else if (take) begin
            last_bit   <= raw;
            run_length <= (run_length != 6'd0 && raw == last_bit) ? run_length + 6'd1 : 6'd1;
            position   <= position + 10'd1;
            ones       <= (position == 10'd1023) ? 11'd0 : window_ones;
            if (position == 10'd1023) started <= 1'b1;
        end
    end

    // Keep every cause until enable falls
    always_ff @(posedge fclk or negedge reset_n) begin
        if (!reset_n) alarm_cause <= '0;
        else begin
            if (repetition_fail) alarm_cause[REPETITION] <= 1'b1;
            if (proportion_fail) alarm_cause[PROPORTION] <= 1'b1;
            if (noise_fail)      alarm_cause[NOISE] <= 1'b1;
        end
    end
    assign alarm = |alarm_cause;

    // Pass bits after the start-up test, or at once in bypass
    assign pass = take && (started || settling) && !alarm;
    assign ready = calibrated && (started || settling) && !alarm;

endmodule
