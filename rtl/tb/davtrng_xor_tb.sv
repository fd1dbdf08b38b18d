// davtrng decorrelator test cases

`timescale 1ns / 1ps

module davtrng_xor_tb;

    localparam real FCLK_PERIOD = 25.0;
    localparam int SHORTEST_PERIOD = 14;
    localparam int LONGEST_PERIOD = 22;
    localparam int FIXED_PERIOD = 17;
    localparam int PHASES = LONGEST_PERIOD + 6;
    localparam int STEADY_OUTPUTS = 64;
    localparam int TRIAL_OUTPUTS = 3;
    localparam int FCLK_LIMIT = 400_000;

    // A word set on the pins is in force for the raw bits passed from this
    // many cycles after the reference first sees it: one cycle through the
    // second synchroniser flop and one more to hold
    localparam int TAKE_LATENCY = 2;

    logic       fclk = 1'b0;
    logic       enable;
    logic       sclk = 1'b0;
    logic       raw = 1'b0;
    logic       bypass = 1'b1;
    logic [4:0] bypass_trim = 5'd3;
    logic [1:0] xor_mode = 2'b00;
    logic       bit_out;
    logic       strobe;
    logic       ready;
    logic [4:0] trim;
    logic       alarm;
    logic [2:0] alarm_cause;

    davtrng_logic dut (
        .fclk(fclk), .enable(enable), .sclk(sclk), .raw(raw), .bypass(bypass), .bypass_trim(bypass_trim),
        .xor_mode(xor_mode), .bit_out(bit_out), .strobe(strobe), .ready(ready), .trim(trim), .alarm(alarm),
        .alarm_cause(alarm_cause)
    );

    int    checks = 0;
    int    failures = 0;
    int    unknown_outputs = 0;
    bit    reset_seen = 1'b0;
    longint unsigned noise_state = 64'd20260417;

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

    always #(FCLK_PERIOD / 2) fclk = ~fclk;

    // Slow clock of 14 to 22 fast periods at a drifting phase, or of a fixed
    // whole number, with a fair raw bit drawn on each rising edge
    int fixed_period = 0;

    initial forever begin
        real period;
        if (fixed_period > 0) period = FCLK_PERIOD * fixed_period;
        else period = FCLK_PERIOD * (SHORTEST_PERIOD + (LONGEST_PERIOD - SHORTEST_PERIOD) * uniform());
        #(period / 2) sclk = 1'b0;
        #(period / 2);
        raw = uniform() < 0.5;
        sclk = 1'b1;
    end

    // Words set on the pins, with the sample cycle from which they show
    int         set_cycles[$];
    logic [1:0] set_words[$];

    // Raw bits passed since the last output
    int         passed_cycles[$];
    logic       passed_bits[$];

    // Keep the cycle count an int. Icarus 13 stores a longint pushed into an
    // int queue so that later comparisons with the element go wrong.
    int     cycle = 0;
    int     passes = 0;
    int     outputs = 0;
    int     last_output_cycle = 0;
    int     output_mode = -1;
    int     wrong_outputs = 0;
    int     single_bits = 0;
    int     changes_on_take = 0;
    int     changes_on_strobe = 0;
    int     crossings_on_take = 0;
    int     mode_outputs [4];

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

    function automatic bit outputs_unknown();
        return (^{bit_out, strobe, ready, trim, alarm, alarm_cause}) === 1'bx;
    endfunction

    always @(bit_out, strobe, ready, trim, alarm, alarm_cause)
        if (reset_seen && outputs_unknown()) begin
            unknown_outputs++;
            $display("FAIL at %0t: unknown output %b %b %b %b %b %b", $realtime, bit_out, strobe, ready, trim,
                     alarm, alarm_cause);
        end

    // A word held for one cycle is a crossing of the two bits, never a mode
    function automatic bit held(input int index);
        return index == set_cycles.size() - 1 || set_cycles[index + 1] - set_cycles[index] >= 2;
    endfunction

    // Whether mode may fold a bit passed at cycle, from a word set no later
    // than start: the word in force TAKE_LATENCY cycles before, or one set since
    function automatic bit mode_allowed(input int mode, input int at, input int start);
        int last_held;
        last_held = -1;
        for (int index = 0; index < set_cycles.size(); index++) begin
            if (!held(index) || set_cycles[index] > at) continue;
            if (set_cycles[index] <= at - TAKE_LATENCY) last_held = index;
            else if (set_words[index] == mode && set_cycles[index] <= start) return 1'b1;
        end
        return last_held >= 0 && set_words[last_held] == mode && set_cycles[last_held] <= start;
    endfunction

    function automatic bit set_between(input int from, input int to);
        foreach (set_cycles[index])
            if (set_cycles[index] >= from && set_cycles[index] <= to) return 1'b1;
        return 1'b0;
    endfunction

    // Find the mode whose count of fresh raw bits this output is the XOR of.
    // Bits before them in the list were dropped, which only a change may do.
    function automatic int fitting_mode();
        int count;
        int first;
        logic parity;
        bit fits;
        for (int mode = 0; mode < 4; mode++) begin
            count = 1 << mode;
            if (passed_bits.size() < count) continue;
            first = passed_bits.size() - count;
            parity = 1'b0;
            fits = 1'b1;
            for (int index = first; index < passed_bits.size(); index++) begin
                parity ^= passed_bits[index];
                if (!mode_allowed(mode, passed_cycles[index], passed_cycles[first])) fits = 1'b0;
            end
            if (first > 0 && !set_between(passed_cycles[0] - TAKE_LATENCY, cycle)) fits = 1'b0;
            if (fits && parity == bit_out) return mode;
        end
        return -1;
    endfunction

    // Follow the passed raw bits and judge each output bit
    always @(negedge fclk) begin
        if (enable === 1'b1) begin
            cycle++;
            if (cycle > FCLK_LIMIT) fail_run($sformatf("time-out after %0d FCLK cycles", FCLK_LIMIT));

            if (dut.pass === 1'b1 && (dut.decorrelator.mode_seen !== dut.decorrelator.mode_held
                                      || dut.decorrelator.mode_sync !== dut.decorrelator.mode_seen))
                crossings_on_take++;
            if (dut.decorrelator.change === 1'b1) begin
                if (dut.pass === 1'b1) changes_on_take++;
                if (strobe === 1'b1) changes_on_strobe++;
            end

            if (strobe === 1'b1) begin
                outputs++;
                output_mode = fitting_mode();
                if (output_mode >= 0) begin
                    mode_outputs[output_mode]++;
                end else begin
                    if (wrong_outputs < 5)
                        $display("FAIL at %0t: output %b is no XOR of fresh bits of the mode in force, %0d bits since the last",
                                 $realtime, bit_out, passed_bits.size());
                    wrong_outputs++;
                    if (passed_bits.size() > 0 && passed_bits[$] == bit_out && !mode_allowed(0, cycle - 1, cycle - 1)
                        && (passed_bits.size() == 1
                            || set_between(passed_cycles[passed_cycles.size() - 2] + 1, passed_cycles[$])))
                        single_bits++;
                end
                passed_cycles.delete();
                passed_bits.delete();
                last_output_cycle = cycle;
            end
            if (ready !== 1'b1) begin
                passed_cycles.delete();
                passed_bits.delete();
            end
            if (dut.pass === 1'b1) begin
                passes++;
                passed_cycles.push_back(cycle);
                passed_bits.push_back(dut.raw);
            end
        end
        -> sampled;
    end

    // Set xor_mode between FCLK edges, seen by the reference from the next sample
    task automatic set_mode(input logic [1:0] word);
        xor_mode = word;
        set_cycles.push_back(cycle + 1);
        set_words.push_back(word);
    endtask

    task automatic wait_outputs(input int count);
        int target;
        int limit;
        target = outputs + count;
        limit = cycle + 8 * LONGEST_PERIOD * (count + 1) * 2;
        while (outputs < target && cycle < limit) @(sampled);
    endtask

    task automatic steady_mode(input logic [1:0] word);
        int outputs_from;
        int passes_from;
        int wrong_from;
        string where;
        where = $sformatf("mode %0d: every output the XOR of %0d raw bits", word, 1 << word);
        $display("%s", where);
        @(sampled);
        set_mode(word);
        wait_outputs(2);
        outputs_from = outputs;
        passes_from = passes;
        wrong_from = wrong_outputs;
        wait_outputs(STEADY_OUTPUTS);
        check(outputs - outputs_from == STEADY_OUTPUTS,
              $sformatf("%s: %0d outputs", where, outputs - outputs_from));
        check(passes - passes_from == STEADY_OUTPUTS << word,
              $sformatf("%s: %0d raw bits for %0d outputs", where, passes - passes_from, STEADY_OUTPUTS));
        check(wrong_outputs == wrong_from, $sformatf("%s: %0d wrong outputs", where, wrong_outputs - wrong_from));
        check(output_mode == word, $sformatf("%s: last output in mode %0d", where, output_mode));
    endtask

    // Change the two bits one FCLK cycle apart, phase cycles after the raw
    // bit that leaves the fold one short, so that the sweep crosses the take
    // and the strobe of the bit that completes it
    task automatic crossing(input logic [1:0] word, input bit low_first, input int phase);
        int wrong_from;
        wrong_from = wrong_outputs;
        while (dut.pass !== 1'b1 || passed_bits.size() != (1 << xor_mode) - 1) @(sampled);
        repeat (phase) @(sampled);
        set_mode(low_first ? {xor_mode[1], word[0]} : {word[1], xor_mode[0]});
        @(sampled);
        set_mode(word);
        wait_outputs(TRIAL_OUTPUTS);
        check(wrong_outputs == wrong_from && output_mode == word,
              $sformatf("change to %b, bit %0d first, %0d cycles after a raw bit: %0d wrong outputs, last in mode %0d",
                        word, low_first ? 0 : 1, phase, wrong_outputs - wrong_from, output_mode));
    endtask

    initial begin
        $timeformat(-6, 3, " us", 0);
        foreach (mode_outputs[index]) mode_outputs[index] = 0;
        set_cycles.push_back(0);
        set_words.push_back(xor_mode);

        // Reset, then settle in bypass
        enable = 1'bx;
        #1 enable = 1'b0;
        #1;
        reset_seen = 1'b1;
        #(10 * FCLK_PERIOD);
        @(negedge fclk);
        enable = 1'b1;
        while (ready !== 1'b1 && cycle < 8 * LONGEST_PERIOD) @(sampled);
        check(ready === 1'b1, "bypass did not settle");

        for (int mode = 0; mode < 4; mode++) steady_mode(mode[1:0]);

        // Sweep once with a fixed slow period, where every phase lands on the
        // same cycle of the fold, and once with a drifting one
        steady_mode(2'b01);
        for (int round = 0; round < 2; round++) begin
            string kind;
            fixed_period = (round == 0) ? FIXED_PERIOD : 0;
            kind = "drifting";
            if (round == 0) kind = "fixed";
            $display("xor_mode 01 to 10 and back, the bits one FCLK cycle apart, at %0d phases, %s slow period",
                     PHASES, kind);
            for (int order = 0; order < 2; order++)
                for (int phase = 0; phase < PHASES; phase++) begin
                    crossing(2'b10, order == 0, phase);
                    crossing(2'b01, order == 0, phase);
                end
        end
        $display("  %0d raw bits passed while the synchronised word moved, %0d changes taken in a cycle that passed a raw bit, %0d in a strobe cycle",
                 crossings_on_take, changes_on_take, changes_on_strobe);
        check(crossings_on_take > 0 && changes_on_take > 0 && changes_on_strobe > 0,
              $sformatf("raw bits passed in a crossing %0d, changes on a passed bit %0d, on a strobe %0d",
                        crossings_on_take, changes_on_take, changes_on_strobe));
        check(single_bits == 0, $sformatf("%0d single raw bits left in modes 1 to 3", single_bits));

        $display("  %0d outputs, %0d in mode 0, %0d in mode 1, %0d in mode 2, %0d in mode 3, %0d wrong",
                 outputs, mode_outputs[0], mode_outputs[1], mode_outputs[2], mode_outputs[3], wrong_outputs);
        check(wrong_outputs == 0, $sformatf("%0d outputs in all", wrong_outputs));
        check(alarm === 1'b0 && ready === 1'b1, $sformatf("alarm %b ready %b at the end", alarm, ready));

        @(negedge fclk);
        enable = 1'b0;
        #1;
        check(!ready && !strobe && !alarm, "outputs not reset with enable low");

        $display("davtrng_xor_tb: checks = %0d failures = %0d unknown_outputs = %0d",
                 checks, failures, unknown_outputs);
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1, "davtrng_xor_tb: %0d failed checks", failures + unknown_outputs);
        $finish;
    end

endmodule
