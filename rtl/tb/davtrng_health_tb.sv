// davtrng health test cases around the model

`timescale 1ns / 1ps

module davtrng_health_tb;

    localparam int RCT_CUTOFF = 51;
    localparam int APT_WINDOW = 1024;
    localparam int NOISE_FLOOR = 433;
    localparam int TRACK_LOW = 722;
    localparam int TRACK_HIGH = 1011;
    localparam int FLOOR_LOW = 578;
    localparam int FLOOR_HIGH = 1155;
    localparam int SATURATION = 4095;
    localparam int SEARCH_DECISIONS = 5;
    localparam int SEARCH_EDGES = 2000;
    localparam int STARTUP_EDGES = 1400;
    localparam real ENABLE_LOW_NS = 2000.0;
    localparam longint FCLK_LIMIT = 12_000_000;

    // The saturation alarm follows the last counted slow edge by the two
    // synchroniser cycles, the edge detector, the count of 4095 and the
    // cause flop. Eight cycles of slack cover the detector's phase.
    localparam int SATURATION_SLACK = 8;

    localparam int MODEL = 0;
    localparam int BIASED = 1;
    localparam int STUCK = 2;

    logic       enable;
    logic       bypass = 1'b0;
    logic [4:0] bypass_trim = 5'd0;
    logic [4:0] trim;
    logic       model_sclk;
    logic       model_raw;
    logic       fclk;
    logic       sclk;
    logic       raw;
    logic       bit_out;
    logic       strobe;
    logic       ready;
    logic       alarm;
    logic [2:0] alarm_cause;

    davtrng_macro macro (.enable(enable), .trim(trim), .sclk(model_sclk), .fclk(fclk), .raw(model_raw));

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

    // Sources in front of the logic
    int  source = MODEL;
    real ones_probability = 0.5;
    logic stuck_bit = 1'b0;
    logic biased_bit = 1'b0;
    bit  sclk_stopped = 1'b0;
    logic sclk_level = 1'b0;
    longint unsigned noise_state = 64'd20260311;

    assign raw = (source == BIASED) ? biased_bit : (source == STUCK) ? stuck_bit : model_raw;
    assign sclk = sclk_stopped ? sclk_level : model_sclk;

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

    // Draw the biased bit on the model's slow edge, when its raw changes
    always @(posedge model_sclk) biased_bit = uniform() < ones_probability;

    // State of the run, cleared at each power-up
    longint total_cycles = 0;
    longint cycles = 0;
    longint cycles_since_edge = 0;
    longint edges = 0;
    logic   sclk_last = 1'b0;
    int     bits = 0;
    int     alarm_bit = -1;
    longint alarm_cycles = -1;
    longint alarm_edge_cycles = -1;
    logic [2:0] cause_seen = 3'b000;
    bit     ready_seen = 1'b0;
    bit     noise_reason = 1'b0;

    // Raw statistics since calibration or settling
    logic   last_raw = 1'b0;
    int     run_length = 0;
    int     longest_run = 0;
    int     window_ones = 0;
    int     fewest_ones = APT_WINDOW;
    int     most_ones = 0;
    int     windows = 0;

    // Decisions
    bit     decision_pending = 1'b0;
    bit     decision_tracking = 1'b0;
    int     decision_sum = 0;
    logic [4:0] decision_code = 5'd0;
    int     search_decisions = 0;
    int     tracking_decisions = 0;
    int     past_end_decisions = 0;
    int     low_sum_decisions = 0;
    bit     search_ended = 1'b0;
    bit     search_withheld = 1'b0;
    int     search_end_sum = -1;
    logic [4:0] search_end_code = 5'd0;
    int     first_low_decision = -1;
    int     noise_alarm_decision = -1;

    // Invariants counted per cycle and checked once per case
    int     gating_errors = 0;
    int     cleared_causes = 0;
    int     decision_errors = 0;
    int     unexplained_noise = 0;

    event   sampled;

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

    task automatic note(inout int count, input string what);
        if (count < 5) $display("FAIL at %0t: %s", $realtime, what);
        count++;
    endtask

    function automatic bit outputs_unknown();
        return (^{bit_out, strobe, ready, trim, alarm, alarm_cause}) === 1'bx;
    endfunction

    always @(bit_out, strobe, ready, trim, alarm, alarm_cause)
        if (reset_seen && outputs_unknown()) begin
            unknown_outputs++;
            $display("FAIL at %0t: unknown output %b %b %b %b %b %b", $realtime, bit_out, strobe, ready, trim,
                     alarm, alarm_cause);
        end

    // Sample the logic between FCLK edges, where every flop has settled
    always @(negedge fclk) begin
        if (enable === 1'b1) begin
            total_cycles++;
            cycles++;
            if (total_cycles > FCLK_LIMIT) fail_run($sformatf("time-out after %0d FCLK cycles", FCLK_LIMIT));
            if (sclk === 1'b1 && sclk_last !== 1'b1) begin
                cycles_since_edge = 0;
                edges++;
            end else begin
                cycles_since_edge++;
            end
            sclk_last = sclk;

            // Judge the decision of the last cycle
            if (decision_pending) begin
                decision_pending = 1'b0;
                if (decision_tracking) begin
                    bit past_end;
                    tracking_decisions++;
                    past_end = (decision_code == 5'd0 && decision_sum > TRACK_HIGH)
                               || (decision_code == 5'd31 && decision_sum < TRACK_LOW);
                    if (past_end) past_end_decisions++;
                    if (dut.calibrated !== !past_end)
                        note(decision_errors, $sformatf("calibration ready %b after tracking at code %0d with sum %0d",
                                                        dut.calibrated, decision_code, decision_sum));
                    if (decision_sum < NOISE_FLOOR) begin
                        low_sum_decisions++;
                        if (first_low_decision < 0) first_low_decision = tracking_decisions;
                        if (alarm_cause[2] !== 1'b1)
                            note(decision_errors, $sformatf("no noise-monitor cause after a tracking sum of %0d",
                                                            decision_sum));
                    end
                end else begin
                    search_decisions++;
                    if (dut.tracking === 1'b1) begin
                        search_ended = 1'b1;
                        search_end_sum = decision_sum;
                        search_end_code = trim;
                        search_withheld = (trim == 5'd31 && decision_sum < FLOOR_LOW)
                                          || (trim == 5'd0 && decision_sum > FLOOR_HIGH);
                        if (dut.calibrated !== !search_withheld)
                            note(decision_errors,
                                 $sformatf("calibration ready %b at the end of the search at code %0d with sum %0d",
                                           dut.calibrated, trim, decision_sum));
                    end else if (dut.calibrated !== 1'b0) begin
                        note(decision_errors, "calibration ready before the search ended");
                    end
                end
            end

            // Record each new cause with the raw bit and cycle that raised it
            if ((alarm_cause & ~cause_seen) != 3'b000) begin
                if (cause_seen == 3'b000) begin
                    alarm_bit = bits;
                    alarm_cycles = cycles;
                    alarm_edge_cycles = cycles_since_edge;
                end
                if (alarm_cause[2] && !cause_seen[2]) begin
                    noise_alarm_decision = tracking_decisions;
                    if (!noise_reason)
                        note(unexplained_noise, "noise-monitor cause with no saturation and no low tracking sum");
                end
            end
            if ((cause_seen & ~alarm_cause) != 3'b000)
                note(cleared_causes, $sformatf("alarm_cause fell from %b to %b while enabled", cause_seen, alarm_cause));
            cause_seen = cause_seen | alarm_cause;

            // Outputs against the health state
            if (alarm !== |alarm_cause) note(gating_errors, $sformatf("alarm %b with cause %b", alarm, alarm_cause));
            if (alarm === 1'b1 && (ready !== 1'b0 || strobe !== 1'b0 || bit_out !== 1'b0))
                note(gating_errors, $sformatf("alarm with ready %b strobe %b bit %b", ready, strobe, bit_out));
            if (strobe === 1'b1 && ready !== 1'b1) note(gating_errors, "strobe without ready");
            if (ready === 1'b1 && dut.calibrated !== 1'b1) note(gating_errors, "ready without calibration ready");
            if (ready === 1'b1) ready_seen = 1'b1;

            // Hold this cycle's decision for judging at the next
            if (dut.decide === 1'b1) begin
                decision_pending = 1'b1;
                decision_tracking = dut.tracking;
                decision_sum = dut.sum;
                decision_code = trim;
            end
            noise_reason = dut.saturated === 1'b1
                           || (dut.decide === 1'b1 && dut.tracking === 1'b1 && dut.sum < NOISE_FLOOR);

            // Count raw bits and their runs and windows after calibration
            if (dut.calibrated !== 1'b1) begin
                bits = 0;
                window_ones = 0;
            end else if (dut.take === 1'b1) begin
                bits++;
                run_length = (bits > 1 && raw == last_raw) ? run_length + 1 : 1;
                if (run_length > longest_run) longest_run = run_length;
                last_raw = raw;
                window_ones += raw;
                if (bits % APT_WINDOW == 0) begin
                    windows++;
                    if (window_ones < fewest_ones) fewest_ones = window_ones;
                    if (window_ones > most_ones) most_ones = window_ones;
                    window_ones = 0;
                end
            end
        end
        -> sampled;
    end

    task automatic start_case(input string name);
        $display("%s", name);
        gating_errors = 0;
        cleared_causes = 0;
        decision_errors = 0;
        unexplained_noise = 0;
    endtask

    task automatic power_up(input string params);
        macro.load({cases, "/", params});
        cycles = 0;
        cycles_since_edge = 0;
        edges = 0;
        sclk_last = sclk;
        bits = 0;
        alarm_bit = -1;
        alarm_cycles = -1;
        alarm_edge_cycles = -1;
        cause_seen = 3'b000;
        ready_seen = 1'b0;
        noise_reason = 1'b0;
        run_length = 0;
        longest_run = 0;
        window_ones = 0;
        fewest_ones = APT_WINDOW;
        most_ones = 0;
        windows = 0;
        decision_pending = 1'b0;
        search_decisions = 0;
        tracking_decisions = 0;
        past_end_decisions = 0;
        low_sum_decisions = 0;
        search_ended = 1'b0;
        search_withheld = 1'b0;
        search_end_sum = -1;
        first_low_decision = -1;
        noise_alarm_decision = -1;
        enable = 1'b1;
    endtask

    // Drop enable, check that the alarm clears, and the case's invariants
    task automatic power_down(input string where);
        @(sampled);
        enable = 1'b0;
        #1;
        check(alarm === 1'b0 && alarm_cause === 3'b000 && ready === 1'b0 && strobe === 1'b0,
              $sformatf("%s: enable low leaves alarm %b cause %b ready %b strobe %b",
                        where, alarm, alarm_cause, ready, strobe));
        #(ENABLE_LOW_NS);
        check(alarm === 1'b0 && alarm_cause === 3'b000, $sformatf("%s: alarm %b cause %b after enable low",
                                                                  where, alarm, alarm_cause));
        check(gating_errors == 0, $sformatf("%s: %0d cycles of outputs against the health state", where, gating_errors));
        check(cleared_causes == 0, $sformatf("%s: %0d causes cleared while enabled", where, cleared_causes));
        check(decision_errors == 0, $sformatf("%s: %0d decisions against the ready and noise rules",
                                              where, decision_errors));
        check(unexplained_noise == 0, $sformatf("%s: %0d unexplained noise-monitor causes", where, unexplained_noise));
        source = MODEL;
        sclk_stopped = 1'b0;
        bypass = 1'b0;
        bypass_trim = 5'd0;
    endtask

    task automatic wait_edges(input int count);
        longint target;
        target = edges + count;
        while (edges < target) @(sampled);
    endtask

    task automatic wait_calibrated(input string where);
        while (dut.calibrated !== 1'b1 && edges < SEARCH_EDGES) @(sampled);
        check(dut.calibrated === 1'b1, $sformatf("%s: no calibration ready within %0d slow edges", where, SEARCH_EDGES));
    endtask

    task automatic wait_search_end(input string where);
        while (!search_ended && edges < SEARCH_EDGES) @(sampled);
        check(search_ended && search_decisions == SEARCH_DECISIONS,
              $sformatf("%s: search ended %b after %0d decisions", where, search_ended, search_decisions));
        $display("  search ended at code %0d with sum %0d, calibration ready %b", search_end_code, search_end_sum,
                 dut.calibrated);
    endtask

    task automatic wait_tracking_decisions(input int count);
        int target;
        longint limit;
        target = tracking_decisions + count;
        limit = edges + 300 * count;
        while (tracking_decisions < target && edges < limit) @(sampled);
    endtask

    // Wait for a cause, for at most a count of raw bits after calibration
    task automatic wait_cause(input int index, input int bit_limit);
        longint limit;
        limit = edges + bit_limit + 300;
        while (alarm_cause[index] !== 1'b1 && bits <= bit_limit && edges < limit) @(sampled);
    endtask

    task automatic wait_saturation();
        while (alarm_cause[2] !== 1'b1 && cycles_since_edge <= SATURATION + 100) @(sampled);
    endtask

    // Cases

    task automatic biased_source(input real probability);
        string where;
        where = $sformatf("APT, ones probability %.2f", probability);
        start_case(where);
        source = BIASED;
        ones_probability = probability;
        power_up("model_slow.params");
        wait_calibrated(where);
        wait_cause(1, APT_WINDOW);
        $display("  alarm cause %b at raw bit %0d after calibration", alarm_cause, alarm_bit);
        check(alarm_cause[1] === 1'b1 && alarm_bit >= 1 && alarm_bit <= APT_WINDOW,
              $sformatf("%s: APT cause %b at raw bit %0d, within %0d expected", where, alarm_cause[1], alarm_bit,
                        APT_WINDOW));
        wait_edges(300);
        check(!ready_seen, $sformatf("%s: ready rose", where));
        power_down(where);
    endtask

    task automatic stuck_from_enable();
        string where;
        where = "RCT, raw stuck at 0 from enable";
        start_case(where);
        source = STUCK;
        stuck_bit = 1'b0;
        power_up("model_slow.params");
        wait_calibrated(where);
        wait_cause(0, RCT_CUTOFF + 8);
        $display("  alarm cause %b at raw bit %0d after calibration", alarm_cause, alarm_bit);
        check(alarm_cause[0] === 1'b1 && alarm_bit >= 1 && alarm_bit <= RCT_CUTOFF,
              $sformatf("%s: RCT cause %b at raw bit %0d, within %0d expected", where, alarm_cause[0], alarm_bit,
                        RCT_CUTOFF));
        wait_edges(100);
        check(!ready_seen, $sformatf("%s: ready rose", where));
        power_down(where);
    endtask

    // Stick raw at 1 once ready, then run on with a healthy source and a
    // bypass change, which must not clear the alarm
    task automatic stuck_after_ready();
        string where;
        int stuck_from;
        logic [2:0] held;
        where = "RCT, raw stuck at 1 after ready";
        start_case(where);
        power_up("model_slow.params");
        wait_calibrated(where);
        while (ready !== 1'b1 && edges < SEARCH_EDGES + STARTUP_EDGES) @(sampled);
        check(ready === 1'b1, $sformatf("%s: no ready", where));
        @(negedge model_sclk);
        source = STUCK;
        stuck_bit = 1'b1;
        stuck_from = bits;
        wait_cause(0, stuck_from + RCT_CUTOFF + 8);
        $display("  alarm cause %b at stuck bit %0d", alarm_cause, alarm_bit - stuck_from);
        check(alarm_cause[0] === 1'b1 && alarm_bit - stuck_from >= 1 && alarm_bit - stuck_from <= RCT_CUTOFF,
              $sformatf("%s: RCT cause %b at stuck bit %0d, within %0d expected", where, alarm_cause[0],
                        alarm_bit - stuck_from, RCT_CUTOFF));

        where = "alarm held until enable falls";
        $display("%s", where);
        held = alarm_cause;
        @(negedge model_sclk);
        source = MODEL;
        wait_edges(600);
        check(alarm === 1'b1 && alarm_cause === held,
              $sformatf("%s: alarm %b cause %b after a healthy source, %b expected", where, alarm, alarm_cause, held));
        @(negedge model_sclk);
        bypass = 1'b1;
        wait_edges(20);
        check(alarm === 1'b1 && alarm_cause === held && ready === 1'b0,
              $sformatf("%s: alarm %b cause %b ready %b in bypass", where, alarm, alarm_cause, ready));
        @(negedge model_sclk);
        search_ended = 1'b0;
        search_decisions = 0;
        bypass = 1'b0;
        wait_edges(SEARCH_EDGES + STARTUP_EDGES / 2);
        check(search_ended, $sformatf("%s: the search did not end again", where));
        check(alarm === 1'b1 && alarm_cause === held && ready === 1'b0,
              $sformatf("%s: alarm %b cause %b ready %b after a new search", where, alarm, alarm_cause, ready));
        power_down(where);

        where = "healthy source after the alarm";
        start_case(where);
        power_up("model_slow.params");
        wait_calibrated(where);
        while (ready !== 1'b1 && edges < SEARCH_EDGES + STARTUP_EDGES) @(sampled);
        check(ready === 1'b1 && alarm === 1'b0 && cause_seen == 3'b000,
              $sformatf("%s: ready %b alarm %b causes seen %b", where, ready, alarm, cause_seen));
        power_down(where);
    endtask

    task automatic sclk_stops_in_search();
        string where;
        where = "SCLK stops in the search";
        start_case(where);
        power_up("model_slow.params");
        while (search_decisions < 1 && edges < SEARCH_EDGES) @(sampled);
        wait_edges(20);
        @(posedge model_sclk);
        sclk_level = 1'b1;
        sclk_stopped = 1'b1;
        wait_saturation();
        $display("  alarm cause %b %0d FCLK cycles after the last slow edge", alarm_cause, alarm_edge_cycles);
        check(alarm_cause === 3'b100, $sformatf("%s: cause %b, 100 expected", where, alarm_cause));
        check(alarm_edge_cycles >= SATURATION && alarm_edge_cycles <= SATURATION + SATURATION_SLACK,
              $sformatf("%s: alarm %0d cycles after the last slow edge", where, alarm_edge_cycles));
        check(!search_ended && !ready_seen, $sformatf("%s: search ended %b ready seen %b", where, search_ended,
                                                       ready_seen));
        power_down(where);
    endtask

    task automatic sclk_never_starts(input bit in_bypass);
        string where;
        where = in_bypass ? "SCLK never starts, bypass" : "SCLK never starts, calibration";
        start_case(where);
        bypass = in_bypass;
        bypass_trim = 5'd7;
        sclk_level = 1'b0;
        sclk_stopped = 1'b1;
        power_up("model_slow.params");
        wait_saturation();
        $display("  alarm cause %b %0d FCLK cycles after enable", alarm_cause, alarm_cycles);
        check(alarm_cause === 3'b100, $sformatf("%s: cause %b, 100 expected", where, alarm_cause));
        check(alarm_cycles >= SATURATION && alarm_cycles <= SATURATION + SATURATION_SLACK,
              $sformatf("%s: alarm %0d cycles after enable", where, alarm_cycles));
        check(!ready_seen, $sformatf("%s: ready rose", where));
        power_down(where);
    endtask

    task automatic dead_source_in_bypass();
        string where;
        where = "dead noise source in bypass, code 0";
        start_case(where);
        bypass = 1'b1;
        bypass_trim = 5'd0;
        power_up("model_slow_dead.params");
        while (dut.calibrated !== 1'b1 && edges < 20) @(sampled);
        check(dut.calibrated === 1'b1, $sformatf("%s: bypass did not settle", where));
        while (bits < 4 * APT_WINDOW && edges < 4 * APT_WINDOW + 100) @(sampled);
        $display("  %0d raw bits, RCT cause %b, APT cause %b, longest run %0d, ones %0d to %0d in %0d windows of %0d",
                 bits, alarm_cause[0], alarm_cause[1], longest_run, fewest_ones, most_ones, windows, APT_WINDOW);
        check(bits == 4 * APT_WINDOW, $sformatf("%s: %0d raw bits taken", where, bits));
        check(alarm_cause[2] === 1'b0, $sformatf("%s: noise-monitor cause in bypass", where));
        check(tracking_decisions == 0, $sformatf("%s: %0d window decisions in bypass", where, tracking_decisions));
        power_down(where);
    endtask

    // Counted sigma 100 ns at the slow corner: the search ends at code 31,
    // tracking wants a step past it, then the noise collapses
    task automatic quiet_source();
        string where;
        where = "trim end 31, counted sigma 100 ns";
        start_case(where);
        power_up("model_slow_quiet.params");
        wait_search_end(where);
        check(search_end_code == 5'd31, $sformatf("%s: search ended at code %0d", where, search_end_code));
        wait_tracking_decisions(6);
        $display("  %0d tracking decisions, %0d past the end", tracking_decisions, past_end_decisions);
        check(tracking_decisions == 6 && past_end_decisions > 0,
              $sformatf("%s: %0d tracking decisions, %0d past the end", where, tracking_decisions, past_end_decisions));
        check(!ready_seen && alarm_cause === 3'b000,
              $sformatf("%s: ready seen %b cause %b", where, ready_seen, alarm_cause));

        where = "noise collapse in tracking at code 31";
        $display("%s", where);
        @(negedge model_sclk);
        macro.load({cases, "/model_slow_dead.params"});
        wait_tracking_decisions(3);
        $display("  first sum below %0d at tracking decision %0d, noise-monitor cause at %0d", NOISE_FLOOR,
                 first_low_decision, noise_alarm_decision);
        check(low_sum_decisions > 0 && alarm_cause[2] === 1'b1 && noise_alarm_decision == first_low_decision,
              $sformatf("%s: %0d low sums, cause %b at decision %0d, first low sum at %0d", where, low_sum_decisions,
                        alarm_cause, noise_alarm_decision, first_low_decision));
        check(!ready_seen, $sformatf("%s: ready rose", where));
        power_down(where);
    endtask

    task automatic loud_source();
        string where;
        where = "trim end 0, counted sigma 500 ns";
        start_case(where);
        power_up("model_fast_loud.params");
        wait_search_end(where);
        check(search_end_code == 5'd0 && search_withheld,
              $sformatf("%s: search ended at code %0d with sum %0d, withheld %b", where, search_end_code,
                        search_end_sum, search_withheld));
        wait_tracking_decisions(4);
        $display("  %0d tracking decisions, %0d past the end", tracking_decisions, past_end_decisions);
        check(tracking_decisions == 4 && past_end_decisions > 0,
              $sformatf("%s: %0d tracking decisions, %0d past the end", where, tracking_decisions, past_end_decisions));
        check(!ready_seen && alarm_cause === 3'b000,
              $sformatf("%s: ready seen %b cause %b", where, ready_seen, alarm_cause));
        power_down(where);
    endtask

    task automatic dead_source_from_enable();
        string where;
        where = "trim end 31, dead noise source from enable";
        start_case(where);
        power_up("model_slow_dead.params");
        wait_search_end(where);
        check(search_end_code == 5'd31 && search_withheld,
              $sformatf("%s: search ended at code %0d with sum %0d, withheld %b", where, search_end_code,
                        search_end_sum, search_withheld));
        wait_tracking_decisions(1);
        $display("  alarm cause %b after tracking decision %0d", alarm_cause, noise_alarm_decision);
        check(alarm_cause === 3'b100 && noise_alarm_decision == 1,
              $sformatf("%s: cause %b at tracking decision %0d", where, alarm_cause, noise_alarm_decision));
        check(!ready_seen, $sformatf("%s: ready rose", where));
        power_down(where);
    endtask

    initial begin
        if (!$value$plusargs("cases=%s", cases)) fail_run("+cases=DIR is required");
        $timeformat(-6, 3, " us", 0);

        // Start from a powered-down chip
        enable = 1'bx;
        #1 enable = 1'b0;
        #1;
        reset_seen = 1'b1;
        #(ENABLE_LOW_NS);

        biased_source(0.75);
        biased_source(0.25);
        stuck_from_enable();
        stuck_after_ready();
        sclk_stops_in_search();
        sclk_never_starts(1'b0);
        sclk_never_starts(1'b1);
        dead_source_in_bypass();
        quiet_source();
        loud_source();
        dead_source_from_enable();

        $display("davtrng_health_tb: checks = %0d failures = %0d unknown_outputs = %0d",
                 checks, failures, unknown_outputs);
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1, "davtrng_health_tb: %0d failed checks", failures + unknown_outputs);
        $finish;
    end

endmodule
