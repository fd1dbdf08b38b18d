// davtrng health tests on a healthy source

`timescale 1ns / 1ps

module davtrng_healthy_tb;

    localparam real FCLK_PERIOD = 8.0;
    localparam int RAW_BITS = 1 << 20;
    localparam int STARTUP_BITS = 1024;
    localparam int WINDOW_BITS = 256;
    localparam real SUM_MEAN = 860.0;
    localparam real SUM_SIGMA = 50.0;

    // Ones probability of the first and second half, the ends of the
    // measured range
    localparam real FIRST_PROBABILITY = 0.503;
    localparam real SECOND_PROBABILITY = 0.498;

    logic        fclk = 1'b0;
    logic        reset_n = 1'b0;
    logic        calibrated = 1'b0;
    logic        take = 1'b0;
    logic        raw = 1'b0;
    logic        decide = 1'b0;
    logic [15:0] sum = '0;
    logic        tracking = 1'b0;
    logic        settling = 1'b0;
    logic        saturated = 1'b0;
    logic        pass;
    logic        ready;
    logic        alarm;
    logic [2:0]  alarm_cause;

    davtrng_health dut (
        .fclk(fclk), .reset_n(reset_n), .calibrated(calibrated), .take(take), .raw(raw), .decide(decide),
        .sum(sum), .tracking(tracking), .settling(settling), .saturated(saturated), .pass(pass), .ready(ready),
        .alarm(alarm), .alarm_cause(alarm_cause)
    );

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int alarms = 0;
    longint unsigned noise_state = 64'd20260529;

    always #(FCLK_PERIOD / 2) fclk = ~fclk;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // Draw a uniform number in [0, 1) from splitmix64
    function automatic real uniform();
        longint unsigned z;
        noise_state = noise_state + 64'h9e3779b97f4a7c15;
        z = noise_state;
        z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
        z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
        z = z ^ (z >> 31);
        return real'(z >> 11) / 9007199254740992.0;
    endfunction

    // Draw a window sum from a normal distribution by Box-Muller
    function automatic int window_sum();
        real radius;
        radius = $sqrt(-2.0 * $ln(1.0 - uniform()));
        return $rtoi(SUM_MEAN + SUM_SIGMA * radius * $cos(2.0 * 3.14159265358979323846 * uniform()) + 0.5);
    endfunction

    initial begin
        int bits;
        int ones;
        int passes;
        int startup_bits;
        int ready_drops;
        int lowest_sum;
        bit was_ready;
        real probability;

        $timeformat(-6, 3, " us", 0);
        bits = 0;
        ones = 0;
        passes = 0;
        startup_bits = -1;
        ready_drops = 0;
        lowest_sum = 65535;
        was_ready = 1'b0;

        // Release reset with calibration done and tracking, as after a search
        #(4 * FCLK_PERIOD);
        @(negedge fclk);
        reset_n = 1'b1;
        calibrated = 1'b1;
        tracking = 1'b1;

        // Take a raw bit every other cycle, and decide a window every 256
        $display("%0d raw bits, ones probability %.3f then %.3f", RAW_BITS, FIRST_PROBABILITY, SECOND_PROBABILITY);
        while (bits < RAW_BITS) begin
            @(negedge fclk);
            decide = 1'b0;
            take = 1'b1;
            probability = (bits < RAW_BITS / 2) ? FIRST_PROBABILITY : SECOND_PROBABILITY;
            raw = uniform() < probability;
            bits++;
            ones += raw;
            #1;
            if (pass === 1'b1) passes++;

            @(negedge fclk);
            take = 1'b0;
            if (bits % WINDOW_BITS == 0) begin
                decide = 1'b1;
                sum = window_sum();
                if (sum < lowest_sum) lowest_sum = sum;
            end
            #1;
            if ((^{pass, ready, alarm, alarm_cause}) === 1'bx) unknown_outputs++;
            if (ready === 1'b1 && !was_ready && startup_bits < 0) startup_bits = bits;
            if (ready !== 1'b1 && was_ready && alarm !== 1'b1) ready_drops++;
            was_ready = ready;

            // Count an alarm, then reset the tests and carry on
            if (alarm === 1'b1) begin
                alarms++;
                $display("alarm with cause %b at raw bit %0d", alarm_cause, bits);
                @(negedge fclk);
                reset_n = 1'b0;
                #1 reset_n = 1'b1;
                was_ready = 1'b0;
            end
            if (bits % (RAW_BITS / 8) == 0) $display("  %0d raw bits, %0d alarms", bits, alarms);
        end

        $display("  ones fraction %.5f, lowest window sum %0d", real'(ones) / RAW_BITS, lowest_sum);
        check(startup_bits == STARTUP_BITS, $sformatf("ready after %0d raw bits", startup_bits));
        check(ready_drops == 0, $sformatf("ready fell %0d times without an alarm", ready_drops));
        if (alarms == 0)
            check(passes == RAW_BITS - STARTUP_BITS,
                  $sformatf("%0d raw bits passed, %0d expected", passes, RAW_BITS - STARTUP_BITS));

        $display("davtrng_healthy_tb: checks = %0d failures = %0d unknown_outputs = %0d alarms = %0d",
                 checks, failures, unknown_outputs, alarms);
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1, "davtrng_healthy_tb: %0d failed checks", failures + unknown_outputs);
        $finish;
    end

endmodule
