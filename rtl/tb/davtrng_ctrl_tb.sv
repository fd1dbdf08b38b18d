// davtrng synchroniser and bypass testbench

`timescale 1ns / 1ps

module davtrng_ctrl_tb;

    localparam real FCLK_PERIOD = 8.0;
    localparam real SCLK_HIGH = 120.0;
    localparam real SCLK_LOW = 120.0;

    logic       fclk = 1'b0;
    logic       enable = 1'b0;
    logic       sclk = 1'b0;
    logic       raw = 1'b0;
    logic       bypass = 1'b1;
    logic [4:0] bypass_trim = 5'd0;
    logic       bit_out;
    logic       strobe;
    logic       ready;
    logic [4:0] trim;
    logic       alarm;
    logic [2:0] alarm_cause;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int strobes_since_edge = 0;
    int early_strobes = 0;
    int wrong_bits = 0;
    logic expected_bit = 1'b0;
    int unsigned seed = 32'd20261223;

    davtrng_logic dut (
        .fclk(fclk), .enable(enable), .sclk(sclk), .raw(raw), .bypass(bypass), .bypass_trim(bypass_trim),
        .xor_mode(2'd0), .bit_out(bit_out), .strobe(strobe), .ready(ready), .trim(trim), .alarm(alarm),
        .alarm_cause(alarm_cause)
    );

    always #(FCLK_PERIOD / 2) fclk = ~fclk;

    int alarms = 0;

    always @(posedge alarm) alarms++;

    // Watch every strobe
    always @(posedge fclk) begin
        if (strobe === 1'b1) begin
            strobes_since_edge++;
            if (!ready) early_strobes++;
            #0.1;
            if (bit_out !== expected_bit) wrong_bits++;
        end
    end

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    // Raise SCLK at an offset from an FCLK edge, raw following by lag
    task automatic slow_edge(input real offset, input real lag);
        logic next_raw;
        @(posedge fclk);
        #(SCLK_LOW + offset);
        next_raw = $urandom(seed) % 2;
        seed = seed + 1;
        sclk = 1'b1;
        strobes_since_edge = 0;
        expected_bit = next_raw;
        #(lag) raw = next_raw;
        #(SCLK_HIGH - lag) sclk = 1'b0;
    endtask

    task automatic expect_one_strobe(input string what);
        check(strobes_since_edge == 1, $sformatf("%s: %0d strobes on one slow edge", what, strobes_since_edge));
    endtask

    task automatic restart(input logic use_bypass, input logic [4:0] code);
        enable = 1'b0;
        bypass = use_bypass;
        bypass_trim = code;
        repeat (3) @(posedge fclk);
        #1 enable = 1'b1;
    endtask

    initial begin
        int edges;
        real offset;
        real lag;

        $timeformat(-9, 2, " ns", 0);

        // Reset leaves no unknown output
        $display("reset test");
        enable = 1'b0;
        repeat (2) @(posedge fclk);
        #1;
        if ((^{bit_out, strobe, ready, trim}) === 1'bx) unknown_outputs++;
        check(unknown_outputs == 0, $sformatf("outputs unknown while enable is low: %b %b %b %b", bit_out, strobe, ready, trim));
        check(!ready && !strobe, "ready or strobe set in reset");

        // Bypass settles after four slow edges
        $display("bypass settling");
        restart(1'b1, 5'd21);
        for (int edge_index = 1; edge_index <= 4; edge_index++) begin
            slow_edge(3.0, 0.5);
            check(strobes_since_edge == 0, $sformatf("strobe on settling edge %0d", edge_index));
            check(ready == (edge_index == 4), $sformatf("ready is %0b after edge %0d", ready, edge_index));
        end
        check(trim == 5'd21, $sformatf("trim %0d in bypass, 21 set", trim));

        // Sweep SCLK across one FCLK period with raw lagging
        $display("SCLK sweep, raw lagging 0.3 to 0.7 ns");
        edges = 0;
        for (int lag_step = 0; lag_step < 3; lag_step++) begin
            lag = 0.3 + 0.2 * lag_step;
            for (int step = 0; step <= 160; step++) begin
                offset = 0.05 * step;
                slow_edge(offset, lag);
                expect_one_strobe($sformatf("offset %.2f ns lag %.1f ns", offset, lag));
                edges++;
            end
        end
        check(wrong_bits == 0, $sformatf("%0d strobes carried another edge's raw", wrong_bits));
        check(early_strobes == 0, $sformatf("%0d strobes before ready", early_strobes));
        $display("  %0d slow edges swept", edges);

        // Without bypass nothing is strobed
        $display("calibration path held off");
        restart(1'b0, 5'd9);
        for (int edge_index = 0; edge_index < 12; edge_index++) begin
            slow_edge(2.0, 0.4);
            check(strobes_since_edge == 0 && !ready, "strobe or ready without bypass");
        end

        // A bypass change restarts, and a bypass_trim change keeps ready
        $display("bypass changes");
        restart(1'b1, 5'd3);
        repeat (5) slow_edge(1.5, 0.4);
        check(ready && trim == 5'd3, "ready in bypass at code 3");
        bypass_trim = 5'd27;
        repeat (3) @(posedge fclk);
        check(ready && trim == 5'd27, $sformatf("trim %0d and ready %0b after bypass_trim 27", trim, ready));
        bypass = 1'b0;
        repeat (4) @(posedge fclk);
        #0.1;
        check(!ready && trim == 5'd16, $sformatf("bypass cleared: ready %0b trim %0d", ready, trim));
        for (int edge_index = 0; edge_index < 6; edge_index++) begin
            slow_edge(2.5, 0.4);
            check(strobes_since_edge == 0 && !ready, "strobe or ready in the search after bypass cleared");
        end
        bypass = 1'b1;
        for (int edge_index = 1; edge_index <= 4; edge_index++) begin
            slow_edge(2.5, 0.4);
            check(strobes_since_edge == 0, $sformatf("strobe on settling edge %0d after bypass set", edge_index));
            check(ready == (edge_index == 4), $sformatf("ready is %0b after edge %0d of bypass set", ready, edge_index));
        end
        check(trim == 5'd27, $sformatf("trim %0d after bypass set, 27 expected", trim));

        check(alarms == 0, $sformatf("%0d health alarms on random raw bits", alarms));

        // Enable low resets at once
        $display("enable drop");
        restart(1'b1, 5'd31);
        repeat (6) slow_edge(1.0, 0.4);
        check(ready, "ready after six bypass edges");
        #2 enable = 1'b0;
        #1;
        check(!ready && !strobe && trim == 5'd0, "enable low leaves state behind");
        if ((^{bit_out, strobe, ready, trim}) === 1'bx) unknown_outputs++;

        $display("davtrng_ctrl_tb: checks = %0d failures = %0d unknown_outputs = %0d",
                 checks, failures, unknown_outputs);
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1, "davtrng_ctrl_tb: %0d failed checks", failures + unknown_outputs);
        $finish;
    end

endmodule
