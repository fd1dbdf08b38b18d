// davtrng logic testbench around the model

`timescale 1ns / 1ps

module davtrng_logic_tb;

    localparam int SEARCH_LIMIT = 866;
    localparam int TRACK_LOW = 722;
    localparam int TRACK_HIGH = 1011;
    localparam int FLOOR_LOW = 578;
    localparam int FLOOR_HIGH = 1155;
    localparam real SUM_PER_PERIOD = 1.128 * 256;
    localparam int WINDOW_EDGES = 259;
    localparam int SETTLE_EDGES = 4;
    localparam int SETTLED_DECISIONS = 2;
    localparam int TRACK_DECISION_LIMIT = 16;
    localparam int STROBE_EDGES = 300;
    localparam longint EDGE_LIMIT = 20000;
    localparam real STALL_NS = 1.0e6;
    localparam real ENABLE_LOW_NS = 2000.0;

    logic       enable;
    logic       bypass = 1'b0;
    logic [4:0] bypass_trim = 5'd0;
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
        .fclk(fclk), .enable(enable), .sclk(sclk), .raw(raw), .bypass(bypass), .bypass_trim(bypass_trim),
        .xor_mode(2'b00), .bit_out(bit_out), .strobe(strobe), .ready(ready), .trim(trim), .alarm(alarm),
        .alarm_cause(alarm_cause)
    );

    string cases;
    int    checks = 0;
    int    failures = 0;
    int    unknown_outputs = 0;
    bit    reset_seen = 1'b0;

    // Slow edges and the time-out
    longint slow_edges = 0;
    longint edges_at_check = -1;
    longint last_cycles = 0;

    // Reference estimator, counting FCLK rises between slow edges as the
    // specification states it, aligned to the logic's trim changes
    bit     reference_on = 1'b0;
    int     reference_index = 0;
    int     reference_previous = 0;
    int     reference_sum = 0;
    int     window_sum = -1;
    logic [4:0] probe = 5'd0;

    // Decisions seen since the last restart
    int     decisions = 0;
    int     search_decisions = 0;
    int     steps_up = 0;
    int     steps_down = 0;
    int     last_decision_sum = -1;
    bit     last_decision_stepped = 1'b0;
    event   decided;

    // Strobes
    int     mode_changes = 0;
    int     mode_changes_at_edge = 0;
    bit     ready_at_edge = 1'b0;
    int     strobes_since_edge = 0;
    logic   expected_bit = 1'b0;
    int     early_strobes = 0;
    int     wrong_bits = 0;
    int     missed_strobes = 0;
    int     ready_drops = 0;
    int     alarms = 0;
    int     startup_bits = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    task automatic fail_run(input string message);
        $display("logic: error: %s", message);
        $fatal(1, "logic: %s", message);
    endtask

    // An x or z on any output bit makes the reduction x. $isunknown is not
    // used, because Icarus 13 returns 1 for it on a concatenation.
    function automatic bit outputs_unknown();
        return (^{bit_out, strobe, ready, trim, alarm, alarm_cause}) === 1'bx;
    endfunction

    // Count unknown outputs once reset has been asserted
    always @(bit_out, strobe, ready, trim, alarm, alarm_cause)
        if (reset_seen && outputs_unknown()) begin
            unknown_outputs++;
            $display("FAIL at %0t: unknown output %b %b %b %b %b %b", $realtime, bit_out, strobe, ready, trim,
                     alarm, alarm_cause);
        end

    // The model is a healthy source, so any alarm is a failure
    always @(posedge alarm) begin
        alarms++;
        $display("FAIL at %0t: alarm with cause %b", $realtime, alarm_cause);
    end

    // Stop a run whose slow clock has stalled
    always begin
        #(STALL_NS);
        if (enable === 1'b1 && slow_edges == edges_at_check)
            fail_run($sformatf("no slow edge in %.0f us", STALL_NS / 1000.0));
        edges_at_check = slow_edges;
    end

    // Count slow edges, run the reference and check the strobes
    always @(posedge sclk) begin
        int cycles;
        int difference;
        slow_edges++;
        if (slow_edges > EDGE_LIMIT) fail_run($sformatf("time-out after %0d slow periods", EDGE_LIMIT));

        cycles = macro.fclk_cycles - last_cycles;
        last_cycles = macro.fclk_cycles;
        if (reference_on) begin
            reference_index++;
            if (reference_index >= 4) begin
                difference = cycles - reference_previous;
                reference_sum += (difference < 0) ? -difference : difference;
            end
            if (reference_index >= 3) reference_previous = cycles;
            if (reference_index == WINDOW_EDGES) window_sum = reference_sum;
        end

        if (ready_at_edge && ready && mode_changes == mode_changes_at_edge && strobes_since_edge != 1)
            missed_strobes++;
        strobes_since_edge = 0;
        ready_at_edge = ready;
        mode_changes_at_edge = mode_changes;
        expected_bit = raw;
    end

    always @(posedge strobe) if (ready !== 1'b1) early_strobes++;

    always @(negedge strobe) begin
        strobes_since_edge++;
        if (bit_out !== expected_bit) wrong_bits++;
    end

    always @(negedge ready) if (enable === 1'b1) ready_drops++;

    // Count the raw bits of the start-up test
    always @(negedge fclk) begin
        if (dut.calibrated !== 1'b1) startup_bits = 0;
        else if (dut.take === 1'b1) startup_bits++;
    end

    // Check each decision against the reference sum and the rules
    always @(posedge dut.ctrl.decide) begin
        logic [4:0] from_code;
        logic [4:0] expected;
        bit searching;
        bit withheld;
        int logic_sum;

        @(posedge fclk);
        logic_sum = dut.ctrl.sum;
        from_code = trim;
        searching = !dut.ctrl.tracking;
        @(negedge fclk);

        check(reference_on && window_sum >= 0,
              $sformatf("decision at trim %0d outside a reference window (edge %0d)", from_code, reference_index));
        check(logic_sum == window_sum,
              $sformatf("window sum %0d at trim %0d, reference %0d", logic_sum, from_code, window_sum));
        if (searching) begin
            check(from_code == ((from_code & ~(probe - 5'd1)) | probe) && probe != 5'd0,
                  $sformatf("trial code %0d does not hold the trial bit %0d", from_code, probe));
            expected = (window_sum <= SEARCH_LIMIT) ? from_code : (from_code & ~probe);
            expected = expected | (probe >> 1);
            check(trim == expected,
                  $sformatf("search from %0d with sum %0d went to %0d, %0d expected", from_code, window_sum, trim, expected));
            withheld = (trim == 5'd31 && window_sum < FLOOR_LOW) || (trim == 5'd0 && window_sum > FLOOR_HIGH);
            check(dut.ctrl.ready == (probe == 5'd1 && !withheld),
                  $sformatf("calibration ready is %0b after trial bit %0d at code %0d with sum %0d",
                            dut.ctrl.ready, probe, trim, window_sum));
            probe = probe >> 1;
            search_decisions++;
        end else begin
            expected = from_code;
            if (window_sum > TRACK_HIGH && from_code != 5'd0) expected = from_code - 5'd1;
            else if (window_sum < TRACK_LOW && from_code != 5'd31) expected = from_code + 5'd1;
            check(trim == expected,
                  $sformatf("tracking from %0d with sum %0d went to %0d, %0d expected", from_code, window_sum, trim, expected));
            withheld = (from_code == 5'd0 && window_sum > TRACK_HIGH) || (from_code == 5'd31 && window_sum < TRACK_LOW);
            check(dut.ctrl.ready == !withheld,
                  $sformatf("calibration ready is %0b after tracking at code %0d with sum %0d",
                            dut.ctrl.ready, from_code, window_sum));
            if (trim > from_code) steps_up++;
            if (trim < from_code) steps_down++;
        end

        // Follow the logic into its next window
        last_decision_sum = logic_sum;
        last_decision_stepped = (trim != from_code);
        reference_index = (searching || trim != from_code) ? 0 : 3;
        reference_sum = 0;
        window_sum = -1;
        decisions++;
        -> decided;
    end

    // Start the reference at a restart into calibration
    task automatic restart_reference();
        reference_on = 1'b1;
        reference_index = 0;
        reference_sum = 0;
        window_sum = -1;
        probe = 5'b10000;
        decisions = 0;
        search_decisions = 0;
    endtask

    task automatic wait_fclk(input int count);
        repeat (count) @(posedge fclk);
        @(negedge fclk);
    endtask

    // Change modes in the middle of a slow period, away from its edges
    task automatic mid_period();
        @(negedge sclk);
        mode_changes++;
    endtask

    task automatic power_up(input string params);
        macro.load(params);
        enable = 1'b1;
        restart_reference();
        wait_fclk(4);
        check(trim == 5'd16, $sformatf("first trial code %0d, 16 expected", trim));
    endtask

    task automatic power_down();
        mid_period();
        enable = 1'b0;
        reference_on = 1'b0;
        #1;
        check(!ready && !strobe && trim == 5'd0,
              $sformatf("enable low leaves ready %b strobe %b trim %0d", ready, strobe, trim));
        if (outputs_unknown()) unknown_outputs++;
    endtask

    // Wait for ready, which follows the last search decision and the
    // start-up test of 1024 raw bits
    task automatic wait_ready();
        wait (ready === 1'b1);
        wait_fclk(2);
        check(search_decisions == 5, $sformatf("ready after %0d search decisions", search_decisions));
        check(startup_bits == 1024, $sformatf("ready after %0d raw bits of the start-up test", startup_bits));
    endtask

    // Check the model's ratio at the settled code, and the logic's estimate
    // from its next window
    task automatic check_ratio(input string where);
        real model_ratio;
        real estimate;
        @(decided);
        model_ratio = macro.period_sigma / macro.fclk_period[trim];
        estimate = last_decision_sum / SUM_PER_PERIOD;
        $display("  %s: trim %0d, ratio %.3f, estimate %.3f", where, trim, model_ratio, estimate);
        check(model_ratio >= 2.0 && model_ratio <= 4.0, $sformatf("%s: ratio %.3f outside 2 to 4", where, model_ratio));
        check(estimate >= 2.0 && estimate <= 4.0, $sformatf("%s: estimate %.3f outside 2 to 4", where, estimate));
    endtask

    // Let tracking hold trim over SETTLED_DECISIONS windows
    task automatic settle(input string where);
        int held = 0;
        int seen = 0;
        while (held < SETTLED_DECISIONS && seen < TRACK_DECISION_LIMIT) begin
            @(decided);
            seen++;
            held = last_decision_stepped ? 0 : held + 1;
        end
        check(held >= SETTLED_DECISIONS, $sformatf("%s: trim still moving after %0d windows", where, seen));
    endtask

    task automatic check_strobes(input string where);
        check(early_strobes == 0, $sformatf("%s: %0d strobes before ready", where, early_strobes));
        check(wrong_bits == 0, $sformatf("%s: %0d strobes carried another edge's raw", where, wrong_bits));
        check(missed_strobes == 0, $sformatf("%s: %0d slow edges without exactly one strobe", where, missed_strobes));
        early_strobes = 0;
        wrong_bits = 0;
        missed_strobes = 0;
    endtask

    initial begin
        int drops;

        if (!$value$plusargs("cases=%s", cases)) fail_run("+cases=DIR is required");
        $timeformat(-6, 3, " us", 0);

        // Reset from a powered-down chip
        $display("reset");
        enable = 1'bx;
        #1 enable = 1'b0;
        #1;
        reset_seen = 1'b1;
        if (outputs_unknown()) unknown_outputs++;
        check(!ready && !strobe && trim == 5'd0, "outputs not reset while enable is low");
        #(ENABLE_LOW_NS);
        if (outputs_unknown()) unknown_outputs++;

        // Calibrate at the slow corner
        $display("calibration, slow parameter set");
        power_up({cases, "/model_slow.params"});
        wait_ready();
        check_ratio("slow");
        repeat (STROBE_EDGES) @(posedge sclk);
        check_strobes("slow");

        // Track a growth of the jitter, then a fall
        $display("tracking, counted sigma raised to 400 ns");
        mid_period();
        macro.load({cases, "/model_slow_wide.params"});
        steps_up = 0;
        steps_down = 0;
        settle("wide");
        check(steps_down > 0 && steps_up == 0,
              $sformatf("wide: %0d steps down and %0d up, only steps down expected", steps_down, steps_up));
        check_ratio("wide");

        $display("tracking, counted sigma lowered to 235 ns");
        mid_period();
        macro.load({cases, "/model_slow_narrow.params"});
        steps_up = 0;
        steps_down = 0;
        settle("narrow");
        check(steps_up > 0 && steps_down == 0,
              $sformatf("narrow: %0d steps up and %0d down, only steps up expected", steps_up, steps_down));
        check_ratio("narrow");
        check_strobes("tracking");

        // Drop enable in the second trial
        $display("enable drop in the second trial, fast parameter set");
        power_down();
        #(ENABLE_LOW_NS);
        power_up({cases, "/model_fast.params"});
        @(decided);
        repeat (20) @(posedge sclk);
        power_down();
        #(ENABLE_LOW_NS);
        power_up({cases, "/model_fast.params"});
        wait_ready();
        check_ratio("fast");
        repeat (STROBE_EDGES) @(posedge sclk);
        check_strobes("fast");

        // Set bypass while tracking: ready falls and settles again on four edges
        $display("bypass set while ready");
        mid_period();
        bypass_trim = 5'd9;
        bypass = 1'b1;
        reference_on = 1'b0;
        wait_fclk(4);
        check(!ready && trim == 5'd9, $sformatf("bypass set: ready %b trim %0d, 0 and 9 expected", ready, trim));
        for (int edge_index = 1; edge_index <= SETTLE_EDGES; edge_index++) begin
            @(posedge sclk);
            wait_fclk(6);
            check(ready == (edge_index == SETTLE_EDGES), $sformatf("bypass: ready %b after edge %0d", ready, edge_index));
        end

        // Change bypass_trim: trim follows and ready stays
        $display("bypass_trim changed in bypass");
        drops = ready_drops;
        mid_period();
        bypass_trim = 5'd12;
        wait_fclk(2);
        check(trim == 5'd12, $sformatf("bypass_trim 12 gave trim %0d", trim));
        repeat (8) @(posedge sclk);
        check(ready && ready_drops == drops, "ready fell on a bypass_trim change");

        // Clear bypass: the search restarts, and a bypass set in it settles
        $display("bypass cleared, then set and cleared in the search");
        mid_period();
        bypass = 1'b0;
        restart_reference();
        wait_fclk(4);
        check(!ready && trim == 5'd16, $sformatf("bypass cleared: ready %b trim %0d, 0 and 16 expected", ready, trim));
        @(decided);
        repeat (20) @(posedge sclk);
        mid_period();
        bypass = 1'b1;
        reference_on = 1'b0;
        wait_fclk(4);
        check(!ready && trim == 5'd12, $sformatf("bypass set in the search: ready %b trim %0d", ready, trim));
        repeat (SETTLE_EDGES) @(posedge sclk);
        wait_fclk(6);
        check(ready, "bypass set in the search: not ready after four edges");
        mid_period();
        bypass = 1'b0;
        restart_reference();
        wait_fclk(4);
        check(!ready && trim == 5'd16, $sformatf("bypass cleared again: ready %b trim %0d", ready, trim));
        wait_ready();
        check_ratio("fast after bypass");
        repeat (STROBE_EDGES) @(posedge sclk);
        check_strobes("bypass");

        // Leave with enable low
        power_down();
        #(ENABLE_LOW_NS);
        if (outputs_unknown()) unknown_outputs++;

        check(alarms == 0, $sformatf("%0d alarms from the model", alarms));

        $display("davtrng_logic_tb: checks = %0d failures = %0d unknown_outputs = %0d",
                 checks, failures, unknown_outputs);
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1, "davtrng_logic_tb: %0d failed checks", failures + unknown_outputs);
        $finish;
    end

endmodule
