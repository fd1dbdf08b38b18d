// davtrng model testbench

`timescale 1ns / 1ps

module davtrng_model_tb;

    localparam real ENABLE_TIME_NS = 1000.0;
    localparam int DIFFERENCES = 256;
    localparam real SUM_PER_PERIOD = 1.128 * 256;
    localparam int READY_EDGE_LIMIT = 3000;
    localparam int SETTLED_WINDOWS = 4;
    localparam int SETTLE_WINDOW_LIMIT = 64;
    localparam int WINDOW_EDGES = 260;
    localparam int SPARE_EDGES = 1000;
    localparam real STALL_NS = 1.0e6;
    localparam int BITS_PER_LINE = 64;

    // XOR-2 output, two passed raw bits to each output bit
    localparam logic [1:0] XOR_MODE = 2'd1;
    localparam int FOLD = 2;

    // Noise collapse: the counted sigma scaled by a tenth, and the alarm
    // awaited over four tracking windows
    localparam real COLLAPSE_SCALE = 0.1;
    localparam int COLLAPSE_EDGE_LIMIT = 4 * WINDOW_EDGES;
    localparam int NOISE_CAUSE = 2;

    // Spans of slow periods
    localparam int BEFORE = 0;
    localparam int SWITCHED = 1;
    localparam int RECORDED = 2;

    // Records
    localparam int RAW = 0;
    localparam int OUTPUT = 1;

    logic       enable;
    logic [4:0] trim;
    logic       sclk;
    logic       fclk;
    logic       raw;
    logic       bit_out;
    logic       strobe;
    logic       ready;
    logic       alarm;
    logic [2:0] alarm_cause;

    davtrng_macro macro (.enable(enable), .trim(trim), .sclk(sclk), .fclk(fclk), .raw(raw));

    davtrng_logic dut (
        .fclk(fclk), .enable(enable), .sclk(sclk), .raw(raw), .bypass(1'b0), .bypass_trim(5'd0),
        .xor_mode(XOR_MODE), .bit_out(bit_out), .strobe(strobe), .ready(ready), .trim(trim),
        .alarm(alarm), .alarm_cause(alarm_cause)
    );

    string params_path;
    string record_path [2];
    string drift_path;
    int    bits = 131072;
    int    drift_after = 0;
    bit    drift = 1'b0;
    bit    collapse = 1'b0;

    // Run state
    longint slow_edges = 0;
    longint edge_limit = READY_EDGE_LIMIT;
    longint edges_at_check = -1;
    longint collapse_edge = -1;
    real    calibrated_time;
    real    ready_time;
    bit     ready_seen = 1'b0;
    bit     recording = 1'b0;
    bit     collapsing = 1'b0;
    logic [2:0] first_cause;
    int     passed = 0;
    int     trim_steps = 0;
    int     windows = 0;
    int     last_sum = -1;
    bit     finished = 1'b0;

    // Record files, 64 bits a line
    int     record_file [2];
    int     record_count [2];
    int     recorded [2];
    string  line_buffer [2];
    int     line_length [2];

    // Period statistics by span (Welford), with FCLK rises between the
    // span's first and last slow edges
    bit     span_open [3];
    int     span_limit [3];
    longint span_periods [3];
    real    span_mean [3];
    real    span_m2 [3];
    real    span_first_time [3];
    real    span_last_time [3];
    longint span_first_rises [3];
    longint span_last_rises [3];
    real    last_rise_time = -1.0;
    event   span_closed;

    function automatic real span_sigma(input int span);
        return (span_periods[span] > 1) ? $sqrt(span_m2[span] / (span_periods[span] - 1)) : 0.0;
    endfunction

    function automatic real span_fclk_period(input int span);
        longint rises = span_last_rises[span] - span_first_rises[span];
        return (rises > 0) ? (span_last_time[span] - span_first_time[span]) / rises : 0.0;
    endfunction

    task automatic open_span(input int span, input int limit);
        span_open[span] = 1'b1;
        span_limit[span] = limit;
        span_periods[span] = -1;
        span_mean[span] = 0.0;
        span_m2[span] = 0.0;
    endtask

    // Add the period that ended at this slow edge to the open spans
    task automatic add_period(input real now_ns, input real period);
        real delta;
        for (int span = 0; span < 3; span++) begin
            if (!span_open[span]) continue;
            if (span_periods[span] < 0) begin
                span_first_time[span] = now_ns;
                span_first_rises[span] = macro.fclk_cycles;
            end else begin
                delta = period - span_mean[span];
                span_mean[span] += delta / (span_periods[span] + 1);
                span_m2[span] += delta * (period - span_mean[span]);
            end
            span_periods[span]++;
            span_last_time[span] = now_ns;
            span_last_rises[span] = macro.fclk_cycles;
            if (span_limit[span] > 0 && span_periods[span] >= span_limit[span]) begin
                span_open[span] = 1'b0;
                -> span_closed;
            end
        end
    endtask

    task automatic fail(input string message);
        $display("model: error: %s", message);
        $fatal(1, "model: %s", message);
    endtask

    task automatic open_record(input int record, input string kind, input int count);
        record_file[record] = $fopen(record_path[record], "w");
        if (record_file[record] == 0) fail($sformatf("cannot write %s", record_path[record]));
        $fdisplay(record_file[record], "# davtrng %s bits %0d", kind, count);
        record_count[record] = count;
        recorded[record] = 0;
        line_buffer[record] = "";
        line_length[record] = 0;
    endtask

    // Count each line's bits apart, because Icarus gives a wrong len() for
    // an element of a string array
    task automatic add_bit(input int record, input logic value);
        if (recorded[record] >= record_count[record]) return;
        line_buffer[record] = {line_buffer[record], value ? "1" : "0"};
        line_length[record]++;
        recorded[record]++;
        if (line_length[record] == BITS_PER_LINE || recorded[record] == record_count[record]) begin
            $fdisplay(record_file[record], "%s", line_buffer[record]);
            line_buffer[record] = "";
            line_length[record] = 0;
        end
    endtask

    task automatic close_record(input int record);
        $fdisplay(record_file[record], "# end");
        $fclose(record_file[record]);
    endtask

    // Stop a run whose slow clock has stalled. The check wakes once in
    // STALL_NS, because a process on every FCLK edge would cost a fifth of
    // the run.
    always begin
        #(STALL_NS);
        if (enable === 1'b1 && slow_edges == edges_at_check)
            fail($sformatf("no slow edge in %.0f us", STALL_NS / 1000.0));
        edges_at_check = slow_edges;
    end

    // Count slow edges and add their periods
    always @(posedge sclk) begin
        slow_edges++;
        if (collapsing && slow_edges - collapse_edge > COLLAPSE_EDGE_LIMIT)
            fail($sformatf("no noise alarm within %0d slow periods of the collapse (alarm_cause %03b)",
                           COLLAPSE_EDGE_LIMIT, alarm_cause));
        if (slow_edges > edge_limit)
            fail($sformatf("time-out after %0d slow periods (ready %0b, %0d raw and %0d output bits recorded)",
                           slow_edges, ready, recorded[RAW], recorded[OUTPUT]));
        if (last_rise_time >= 0.0) add_period($realtime, $realtime - last_rise_time);
        last_rise_time = $realtime;
    end

    // Count trim moves after ready, and log them against the raw record
    always @(trim) begin
        if (ready_seen && $realtime > ready_time) begin
            trim_steps++;
            $display("trim: raw bit %0d code %0d", recorded[RAW], trim);
        end
    end

    // Read each window sum on the decision edge, before it clears, and log
    // it with the trim code for the calibration trajectory
    always @(posedge dut.decide) begin
        @(posedge fclk);
        last_sum = dut.sum;
        windows++;
        $display("trajectory: %.3f us sum %0d trim %0d raw %0d", ($realtime - ENABLE_TIME_NS) / 1000.0,
                 last_sum, trim, recorded[RAW]);
    end

    // Take the raw bit that the logic passes to the decorrelator, which mode
    // 0 would send out, in the cycle of its slow edge, and the output bit in
    // the cycle after. Waking on the slow edge alone costs far less than a
    // process on every FCLK edge.
    always @(posedge dut.ctrl.slow_edge) begin
        @(negedge fclk);
        if (dut.pass === 1'b1 && ready_seen) begin
            passed++;
            if (recording) add_bit(RAW, raw);
        end
        @(negedge fclk);
        if (strobe === 1'b1) begin
            if (alarm !== 1'b0) fail("strobe with alarm high");
            if (recording) add_bit(OUTPUT, bit_out);
        end
    end

    // A record must not be cut by ready falling
    always @(negedge ready) begin
        if (recording) fail($sformatf("ready fell during the record after %0d raw bits (alarm_cause %03b)",
                                      recorded[RAW], alarm_cause));
    end

    // Only the noise collapse may raise alarm
    always @(posedge alarm) begin
        first_cause = alarm_cause;
        if (!collapsing) fail($sformatf("alarm rose with cause %03b after %0d slow periods", alarm_cause, slow_edges));
    end

    // Wait for tracking to hold trim over SETTLED_WINDOWS windows
    task automatic settle();
        int stable = 0;
        int checked = 0;
        logic [4:0] held;
        while (stable < SETTLED_WINDOWS && checked < SETTLE_WINDOW_LIMIT) begin
            held = trim;
            @(posedge dut.decide);
            @(negedge fclk);
            @(negedge fclk);
            checked++;
            stable = (trim == held) ? stable + 1 : 0;
        end
    endtask

    initial begin
        int seed;
        string path;
        logic [4:0] trim_before;
        real ratio_before;
        real ratio_switched;
        real fclk_before;
        real fclk_recorded;
        real sigma_counted;

        if (!$value$plusargs("params=%s", params_path)) fail("+params=PATH is required");
        if (!$value$plusargs("record=%s", path)) fail("+record=PATH is required");
        record_path[RAW] = path;
        if (!$value$plusargs("output_record=%s", path)) fail("+output_record=PATH is required");
        record_path[OUTPUT] = path;
        void'($value$plusargs("bits=%d", bits));
        if ($value$plusargs("drift_params=%s", drift_path)) begin
            drift = 1'b1;
            if (!$value$plusargs("drift_after=%d", drift_after)) fail("+drift_params needs +drift_after=N");
        end
        collapse = $test$plusargs("collapse");
        if (bits <= 0) fail("+bits must be positive");

        // Load, then enable from a defined low
        enable = 1'bx;
        #1 enable = 1'b0;
        macro.load(params_path);
        if ($value$plusargs("seed=%d", seed)) macro.reseed(seed);
        open_record(RAW, "raw", FOLD * bits);
        open_record(OUTPUT, "output", bits);
        #(ENABLE_TIME_NS - 1.0) enable = 1'b1;

        // Calibrate, then pass the start-up test
        wait (dut.calibrated === 1'b1);
        calibrated_time = $realtime;
        wait (ready === 1'b1);
        ready_time = $realtime;
        ready_seen = 1'b1;
        edge_limit = slow_edges + drift_after + SETTLE_WINDOW_LIMIT * WINDOW_EDGES + FOLD * bits + SPARE_EDGES;
        $display("model: calibrated_us = %.3f", (calibrated_time - ENABLE_TIME_NS) / 1000.0);
        $display("model: ready_us = %.3f", (ready_time - ENABLE_TIME_NS) / 1000.0);

        // Move to the second parameters, then let tracking settle
        if (drift) begin
            open_span(BEFORE, 0);
            wait (passed >= drift_after);
            span_open[BEFORE] = 1'b0;
            trim_before = trim;
            fclk_before = span_fclk_period(BEFORE);
            ratio_before = (fclk_before > 0.0) ? span_sigma(BEFORE) / fclk_before : 0.0;
            macro.load(drift_path);

            // Skip the period in progress, which began on the first parameters
            @(posedge sclk);
            open_span(SWITCHED, DIFFERENCES);
            settle();
            while (span_open[SWITCHED]) @(span_closed);
            ratio_switched = span_sigma(SWITCHED) / (macro.fclk_period[trim_before] * 1.0e9);

            // Start the record after an output bit, so that the next passed
            // raw bit begins a fold
            wait (ready === 1'b1);
            @(negedge strobe);
        end

        // Record
        $display("model: settled_trim = %0d", trim);
        open_span(RECORDED, 0);
        recording = 1'b1;
        wait (recorded[OUTPUT] >= bits);
        recording = 1'b0;
        span_open[RECORDED] = 1'b0;
        close_record(RAW);
        close_record(OUTPUT);

        fclk_recorded = span_fclk_period(RECORDED);
        $display("model: final_trim = %0d", trim);
        $display("model: trim_steps = %0d", trim_steps);
        $display("model: period_mean_ns = %.4f", span_mean[RECORDED]);
        $display("model: period_sigma_ns = %.4f", span_sigma(RECORDED));
        $display("model: fclk_period_ns = %.5f", fclk_recorded);
        $display("model: calibrated_ratio = %.5f", span_sigma(RECORDED) / fclk_recorded);
        $display("model: estimate_ratio = %.5f", last_sum / SUM_PER_PERIOD);
        if (drift) begin
            $display("model: trim_before = %0d", trim_before);
            $display("model: ratio_before = %.5f", ratio_before);
            $display("model: ratio_switched = %.5f", ratio_switched);
            $display("model: ratio_after = %.5f", span_sigma(RECORDED) / fclk_recorded);
        end
        $display("model: bits_recorded = %0d", recorded[RAW]);
        $display("model: output_bits_recorded = %0d", recorded[OUTPUT]);

        // Collapse the noise to a tenth, as a die whose amplifier has died,
        // and count slow periods until the noise monitor raises alarm
        if (collapse) begin
            sigma_counted = macro.period_sigma;
            collapse_edge = slow_edges;
            edge_limit = slow_edges + COLLAPSE_EDGE_LIMIT + 1;
            collapsing = 1'b1;
            macro.period_sigma = COLLAPSE_SCALE * sigma_counted;
            wait (alarm_cause[NOISE_CAUSE] === 1'b1);
            @(negedge fclk);
            if (ready !== 1'b0) fail("ready stayed high with the noise alarm");
            $display("model: collapse_alarm_periods = %0d", slow_edges - collapse_edge);
            $display("model: collapse_first_cause = %0d", first_cause);
        end

        finished = 1'b1;
        $finish;
    end

    final begin
        if (!finished) $display("model: error: the run ended before its bits were recorded");
    end

endmodule
