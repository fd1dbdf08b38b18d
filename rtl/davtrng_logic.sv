// davtrng logic

`timescale 1ns / 1ps

module davtrng_logic (
    input  logic       fclk,
    input  logic       enable,
    input  logic       sclk,
    input  logic       raw,
    input  logic       bypass,
    input  logic [4:0] bypass_trim,
    input  logic [1:0] xor_mode,
    output logic       bit_out,
    output logic       strobe,
    output logic       ready,
    output logic [4:0] trim,
    output logic       alarm,
    output logic [2:0] alarm_cause
);

    logic        reset_n;
    logic        calibrated;
    logic        take;
    logic        decide;
    logic [15:0] sum;
    logic        tracking;
    logic        settling;
    logic        saturated;
    logic        pass;
    logic        healthy;
    logic        folded_bit;
    logic        folded_strobe;

    davtrng_ctrl ctrl (
        .fclk(fclk), .enable(enable), .sclk(sclk), .raw(raw), .bypass(bypass), .bypass_trim(bypass_trim),
        .ready(calibrated), .trim(trim), .reset_n(reset_n), .take(take),
        .decide(decide), .sum(sum), .tracking(tracking), .settling(settling), .saturated(saturated)
    );

    davtrng_health health (
        .fclk(fclk), .reset_n(reset_n), .calibrated(calibrated), .take(take), .raw(raw), .decide(decide),
        .sum(sum), .tracking(tracking), .settling(settling), .saturated(saturated), .pass(pass),
        .ready(healthy), .alarm(alarm), .alarm_cause(alarm_cause)
    );

    davtrng_xor decorrelator (
        .fclk(fclk), .reset_n(reset_n), .xor_mode(xor_mode), .run(healthy), .take(pass), .raw(raw),
        .bit_out(folded_bit), .strobe(folded_strobe)
    );

    // Gate the outputs with the health state. The bit that raises alarm
    // leaves the decorrelator in the cycle that alarm rises, and is dropped.
    assign ready = healthy;
    assign strobe = folded_strobe & healthy;
    assign bit_out = folded_bit & ~alarm;

endmodule
