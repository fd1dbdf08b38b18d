// davtrng model testbench

`timescale 1ns / 1ps

module davtrng_model_tb;

    localparam real ENABLE_TIME_NS = 1000.0;
    localparam int DIFFERENCES = 256;
    localparam real SUM_PER_PERIOD = 1.128 * 256;
    localparam int READY_EDGE_LIMIT = 2000;
    localparam int SETTLED_WINDOWS = 4;
    localparam int SETTLE_WINDOW_LIMIT = 64;
    localparam int WINDOW_EDGES = 260;
    localparam int SPARE_EDGES = 1000;
    localparam real STALL_NS = 1.0e6;
    localparam int BITS_PER_LINE = 64;

    // Spans of slow periods
    localparam int BEFORE = 0;
    localparam int SWITCHED = 1;
    localparam int RECORDED = 2;

    logic       enable;
    logic [4:0] trim;
    logic       sclk;
    logic       fclk;
    logic       raw;
    logic       bit_out;
    logic       strobe;
    logic       ready;

    davtrng_macro macro (.enable(enable), .trim(trim), .sclk(sclk), .fclk(fclk), .raw(raw));

    davtrng_ctrl ctrl (
        .fclk(fclk), .enable(enable), .sclk(sclk), .raw(raw), .bypass(1'b0),
        .bypass_trim(5'd0), .bit_out(bit_out), .strobe(strobe), .ready(ready), .trim(trim)
    );

    string params_path;
    string record_path;
    string drift_path;
    int    bits = 131072;
    int    drift_after = 0;
    bit    drift = 1'b0;
    int    record_file;

    // Run state
    longint slow_edges = 0;
    longint edge_limit = READY_EDGE_LIMIT;
    longint edges_at_check = -1;
    real    ready_time;
    bit     ready_seen = 1'b0;
    int     strobes_after_ready = 0;
    int     trim_steps = 0;
    int     windows = 0;
    int     last_sum = -1;
    int     bits_recorded = 0;
    string  line_buffer = "";
    bit     finished = 1'b0;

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
        if (slow_edges > edge_limit)
            fail($sformatf("time-out after %0d slow periods (ready %0b, %0d bits recorded)",
                           slow_edges, ready, bits_recorded));
        if (last_rise_time >= 0.0) add_period($realtime, $realtime - last_rise_time);
        last_rise_time = $realtime;
    end

    // Count trim moves after ready. The last search decision moves trim in
    // the cycle in which ready rises, and is not counted.
    always @(trim) if (ready_seen && $realtime > ready_time) trim_steps++;

    // Read each window sum on the decision edge, before it clears, and log
    // it with the trim code for the calibration trajectory
    always @(posedge ctrl.decide) begin
        @(posedge fclk);
        last_sum = ctrl.sum;
        windows++;
        $display("trajectory: %.3f us sum %0d trim %0d", ($realtime - ENABLE_TIME_NS) / 1000.0, last_sum, trim);
    end

    // Write the strobed bits as they come
    always @(negedge strobe) begin
        if (ready_seen) strobes_after_ready++;
        if (span_open[RECORDED] && bits_recorded < bits) begin
            line_buffer = {line_buffer, bit_out ? "1" : "0"};
            bits_recorded++;
            if (line_buffer.len() == BITS_PER_LINE || bits_recorded == bits) begin
                $fdisplay(record_file, "%s", line_buffer);
                line_buffer = "";
            end
        end
    end

    // Wait for tracking to hold trim over SETTLED_WINDOWS windows
    task automatic settle();
        int stable = 0;
        int checked = 0;
        logic [4:0] held;
        while (stable < SETTLED_WINDOWS && checked < SETTLE_WINDOW_LIMIT) begin
            held = trim;
            @(posedge ctrl.decide);
            @(negedge fclk);
            @(negedge fclk);
            checked++;
            stable = (trim == held) ? stable + 1 : 0;
        end
    endtask

    initial begin
        int seed;
        logic [4:0] trim_before;
        real ratio_before;
        real ratio_switched;
        real fclk_before;
        real fclk_recorded;

        if (!$value$plusargs("params=%s", params_path)) fail("+params=PATH is required");
        if (!$value$plusargs("record=%s", record_path)) fail("+record=PATH is required");
        void'($value$plusargs("bits=%d", bits));
        if ($value$plusargs("drift_params=%s", drift_path)) begin
            drift = 1'b1;
            if (!$value$plusargs("drift_after=%d", drift_after)) fail("+drift_params needs +drift_after=N");
        end
        if (bits <= 0) fail("+bits must be positive");

        // Load, then enable from a defined low
        enable = 1'bx;
        #1 enable = 1'b0;
        macro.load(params_path);
        if ($value$plusargs("seed=%d", seed)) macro.reseed(seed);
        record_file = $fopen(record_path, "w");
        if (record_file == 0) fail($sformatf("cannot write %s", record_path));
        $fdisplay(record_file, "# davtrng raw bits %0d", bits);
        #(ENABLE_TIME_NS - 1.0) enable = 1'b1;

        // Calibrate
        wait (ready === 1'b1);
        ready_time = $realtime;
        ready_seen = 1'b1;
        edge_limit = slow_edges + drift_after + SETTLE_WINDOW_LIMIT * WINDOW_EDGES + bits + SPARE_EDGES;
        $display("model: ready_us = %.3f", (ready_time - ENABLE_TIME_NS) / 1000.0);

        // Move to the second parameters, then let tracking settle
        if (drift) begin
            open_span(BEFORE, 0);
            wait (strobes_after_ready >= drift_after);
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
        end

        // Record
        $display("model: settled_trim = %0d", trim);
        open_span(RECORDED, 0);
        wait (bits_recorded >= bits);
        span_open[RECORDED] = 1'b0;
        $fdisplay(record_file, "# end");
        $fclose(record_file);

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
        $display("model: bits_recorded = %0d", bits_recorded);
        finished = 1'b1;
        $finish;
    end

    final begin
        if (!finished) $display("model: error: the run ended before its bits were recorded");
    end

endmodule
