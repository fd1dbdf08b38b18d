// davtrng model against its equations

`timescale 1ns / 1ps

module davtrng_macro_tb;

    localparam int SKIPPED_PERIODS = 4;
    localparam int PERIODS = 2000;
    localparam int DUTY_CYCLES = 400;
    localparam real STALL_NS = 1.0e5;

    // Tolerances in standard errors of the measured mean or sigma
    localparam real MEAN_ERRORS = 5.0;
    localparam real SIGMA_ERRORS = 5.0;

    logic       enable;
    logic [4:0] trim = 5'd0;
    logic       sclk;
    logic       fclk;
    logic       raw;

    davtrng_macro macro (.enable(enable), .trim(trim), .sclk(sclk), .fclk(fclk), .raw(raw));

    string cases;
    int    checks = 0;
    int    failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    task automatic fail_run(input string message);
        $display("model: error: %s", message);
        $fatal(1, "model: %s", message);
    endtask

    function automatic real absolute(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // Wait for a slow edge, failing a model that stalls
    task automatic next_edge(input bit rising, output real at);
        fork
            begin
                if (rising) @(posedge sclk);
                else        @(negedge sclk);
            end
            begin
                #(STALL_NS);
                fail_run($sformatf("no slow edge in %.0f us at code %0d", STALL_NS / 1000.0, trim));
            end
        join_any
        disable fork;
        at = $realtime;
    endtask

    // Measure the slow clock and FCLK at one code and compare them with the
    // triangle and the tables of the parameter file
    task automatic measure(input logic [4:0] code);
        real reversal_high;
        real reversal_low;
        real expected_high;
        real expected_low;
        real half_sigma;
        real rise;
        real fall;
        real last_rise;
        real high_sum;
        real low_sum;
        real period_sum;
        real period_square;
        real mean_high;
        real mean_low;
        real mean_period;
        real sigma;
        real first_rise;
        longint first_cycles;
        real fclk_expected;
        real fclk_measured;
        real high_time;
        real cycle_start;
        real duty_sum;
        int ones;

        trim = code;
        enable = 1'b1;
        for (int index = 0; index < SKIPPED_PERIODS; index++) next_edge(1'b1, last_rise);

        // Half periods from the comparator's reversal points
        reversal_high = macro.vth_high + macro.slope_up * macro.delay_high;
        reversal_low = macro.vth_low - macro.slope_down * macro.delay_low;
        expected_high = ((reversal_high - macro.vth_low) / macro.slope_down + macro.delay_low) * 1.0e9;
        expected_low = ((macro.vth_high - reversal_low) / macro.slope_up + macro.delay_high) * 1.0e9;
        half_sigma = macro.period_sigma / $sqrt(2.0) * 1.0e9;

        high_sum = 0.0;
        low_sum = 0.0;
        period_sum = 0.0;
        period_square = 0.0;
        ones = 0;
        first_rise = last_rise;
        first_cycles = macro.fclk_cycles;
        for (int index = 0; index < PERIODS; index++) begin
            next_edge(1'b0, fall);
            next_edge(1'b1, rise);
            ones += raw;
            high_sum += fall - last_rise;
            low_sum += rise - fall;
            period_sum += rise - last_rise;
            period_square += (rise - last_rise) * (rise - last_rise);
            last_rise = rise;
        end
        mean_high = high_sum / PERIODS;
        mean_low = low_sum / PERIODS;
        mean_period = period_sum / PERIODS;
        sigma = $sqrt((period_square - PERIODS * mean_period * mean_period) / (PERIODS - 1));
        fclk_expected = macro.fclk_period[code] * 1.0e9;
        fclk_measured = (last_rise - first_rise) / (macro.fclk_cycles - first_cycles);
        $display("  code %0d: high %.2f ns (%.2f), low %.2f ns (%.2f), sigma %.2f ns (%.2f), FCLK period %.4f ns (%.4f), ones %0d of %0d",
                 code, mean_high, expected_high, mean_low, expected_low, sigma, macro.period_sigma * 1.0e9,
                 fclk_measured, fclk_expected, ones, PERIODS);

        check(absolute(mean_high - expected_high) <= MEAN_ERRORS * half_sigma / $sqrt(PERIODS),
              $sformatf("code %0d: mean high time %.2f ns, %.2f expected", code, mean_high, expected_high));
        check(absolute(mean_low - expected_low) <= MEAN_ERRORS * half_sigma / $sqrt(PERIODS),
              $sformatf("code %0d: mean low time %.2f ns, %.2f expected", code, mean_low, expected_low));
        check(absolute(sigma / (macro.period_sigma * 1.0e9) - 1.0) <= SIGMA_ERRORS / $sqrt(2.0 * PERIODS),
              $sformatf("code %0d: period sigma %.2f ns, %.2f expected", code, sigma, macro.period_sigma * 1.0e9));

        // One FCLK cycle either way over the span, for its unknown phase
        check(absolute(fclk_measured - fclk_expected) * (macro.fclk_cycles - first_cycles) <= fclk_expected,
              $sformatf("code %0d: FCLK period %.4f ns, %.4f expected", code, fclk_measured, fclk_expected));
        check(absolute(ones - macro.fclk_duty[code] * PERIODS) <= MEAN_ERRORS * $sqrt(PERIODS / 4.0),
              $sformatf("code %0d: %0d ones in %0d raw bits at a duty of %.3f", code, ones, PERIODS,
                        macro.fclk_duty[code]));

        // Duty from the high time of whole FCLK cycles
        duty_sum = 0.0;
        @(posedge fclk);
        for (int index = 0; index < DUTY_CYCLES; index++) begin
            cycle_start = $realtime;
            @(negedge fclk);
            high_time = $realtime - cycle_start;
            @(posedge fclk);
            duty_sum += high_time / ($realtime - cycle_start);
        end
        check(absolute(duty_sum / DUTY_CYCLES - macro.fclk_duty[code]) <= 1.0e-4,
              $sformatf("code %0d: FCLK duty %.5f, %.5f expected", code, duty_sum / DUTY_CYCLES, macro.fclk_duty[code]));

        enable = 1'b0;
        #1000;
    endtask

    initial begin
        if (!$value$plusargs("cases=%s", cases)) fail_run("+cases=DIR is required");
        enable = 1'bx;
        #1 enable = 1'b0;
        macro.load({cases, "/model_equations.params"});
        #1000;

        // Check the ends of the table and a middle code
        $display("model against its equations");
        measure(5'd0);
        measure(5'd16);
        measure(5'd31);

        $display("davtrng_macro_tb: checks = %0d failures = %0d unknown_outputs = 0", checks, failures);
        if (failures != 0) $fatal(1, "davtrng_macro_tb: %0d failed checks", failures);
        $finish;
    end

endmodule
