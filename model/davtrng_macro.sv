// davtrng real-number model

`timescale 1ns / 1fs

module davtrng_macro (
    input  logic       enable,
    input  logic [4:0] trim,
    output logic       sclk,
    output logic       fclk,
    output logic       raw
);

    localparam longint unsigned DEFAULT_SEED = 64'd20261223;
    localparam int CODES = 32;

    // Parameters, in the file's SI units
    real vth_high;
    real vth_low;
    real delay_high;
    real delay_low;
    real slope_up;
    real slope_down;
    real vstart;
    real period_sigma;
    real fclk_period [CODES];
    real fclk_duty [CODES];
    bit  loaded = 1'b0;

    // Times are kept in ns, the simulator's unit, as exact reals. The
    // simulator rounds each wait to the femtosecond, and no error builds up.

    // Triangle: vint at the last reversal of the pump, and the times of the
    // last slow edge and of the next
    real vint;
    real slow_time;
    real slow_next;

    // FCLK phase in cycles at phase_time, rising at 0 and falling at the
    // duty of the cycle in flight, with the period of the half cycle in
    // flight. A new trim or parameter file takes effect at the next FCLK edge,
    // and the duty at the next rising edge.
    real phase;
    real phase_time;
    real period_now;
    real duty_now;
    real fclk_next;
    real fclk_next_phase;
    logic [4:0] code_now;
    bit  retime = 1'b0;

    // Rising FCLK edges since enable
    longint fclk_cycles = 0;

    // Each enable starts a new run, and a wait begun in an earlier run is
    // dropped when it ends
    bit running = 1'b0;
    int unsigned run = 0;
    int unsigned slow_run;
    int unsigned fclk_run;

    longint unsigned noise_state = DEFAULT_SEED;
    bit  spare_ready = 1'b0;
    real spare_normal;

    // Outputs low until enabled
    initial begin
        longint unsigned seed;
        sclk = 1'b0;
        fclk = 1'b0;
        raw  = 1'b0;
        if ($value$plusargs("model_seed=%d", seed)) noise_state = seed;
    end

    // Draw a uniform number in (0, 1] from splitmix64
    function real uniform();
        longint unsigned z;
        noise_state = noise_state + 64'h9e3779b97f4a7c15;
        z = noise_state;
        z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
        z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
        z = z ^ (z >> 31);
        return (real'(z >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    // Draw a standard normal number by Box-Muller, using both of each pair
    function real normal();
        real radius;
        real angle;
        if (spare_ready) begin
            spare_ready = 1'b0;
            return spare_normal;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * 3.14159265358979323846 * uniform();
        spare_normal = radius * $sin(angle);
        spare_ready = 1'b1;
        return radius * $cos(angle);
    endfunction

    task fail(input string message);
        $display("model: error: %s", message);
        $fatal(1, "model: %s", message);
    endtask

    task reseed(input longint unsigned seed);
        noise_state = seed;
        spare_ready = 1'b0;
    endtask

    // Read the parameter file. A running model takes the new values at its
    // next half period and its next FCLK edge.
    task load(input string path);
        int file;
        int code;
        int fields;
        int line_number;
        string line;
        string name;
        real value;
        bit [8 + 2 * CODES - 1:0] seen;
        bit ended;

        file = $fopen(path, "r");
        if (file == 0) fail($sformatf("cannot open parameter file %s", path));
        seen = '0;
        ended = 1'b0;
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            if (line.len() > 0 && line.substr(0, 0) == "#") continue;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields <= 0) continue;
            if (ended) fail($sformatf("%s line %0d follows the end line", path, line_number));

            // Require the end line after the values. A file cut short can
            // still hold every name, with its last value cut to fewer digits.
            if (fields == 1 && name == "end") begin
                ended = 1'b1;
                continue;
            end
            if (fields != 2) fail($sformatf("%s line %0d is not a name and a value", path, line_number));
            if      (name == "vth_high")     begin vth_high = value;     seen[0] = 1'b1; end
            else if (name == "vth_low")      begin vth_low = value;      seen[1] = 1'b1; end
            else if (name == "delay_high")   begin delay_high = value;   seen[2] = 1'b1; end
            else if (name == "delay_low")    begin delay_low = value;    seen[3] = 1'b1; end
            else if (name == "slope_up")     begin slope_up = value;     seen[4] = 1'b1; end
            else if (name == "slope_down")   begin slope_down = value;   seen[5] = 1'b1; end
            else if (name == "vstart")       begin vstart = value;       seen[6] = 1'b1; end
            else if (name == "period_sigma") begin period_sigma = value; seen[7] = 1'b1; end
            else if ($sscanf(name, "fclk_period_%d", code) == 1 && code >= 0 && code < CODES
                     && name == $sformatf("fclk_period_%0d", code)) begin
                fclk_period[code] = value;
                seen[8 + code] = 1'b1;
            end else if ($sscanf(name, "fclk_duty_%d", code) == 1 && code >= 0 && code < CODES
                     && name == $sformatf("fclk_duty_%0d", code)) begin
                fclk_duty[code] = value;
                seen[8 + CODES + code] = 1'b1;
            end else begin
                fail($sformatf("%s line %0d has the unknown name %s", path, line_number, name));
            end
        end
        $fclose(file);
        if (!ended) fail($sformatf("%s has no end line and may be cut short", path));

        // Check that every name came and that the values make a triangle
        for (int index = 0; index < 8 + 2 * CODES; index++)
            if (!seen[index]) fail($sformatf("%s lacks %s", path, parameter_name(index)));
        if (!(vth_high > vth_low && slope_up > 0.0 && slope_down > 0.0 && delay_high >= 0.0
              && delay_low >= 0.0 && period_sigma >= 0.0 && vstart < vth_high))
            fail($sformatf("%s does not describe a triangle", path));
        for (int index = 0; index < CODES; index++)
            if (!(fclk_period[index] > 0.0 && fclk_duty[index] > 0.0 && fclk_duty[index] < 1.0))
                fail($sformatf("%s has FCLK period or duty out of range at code %0d", path, index));

        loaded = 1'b1;
        retime = 1'b1;
    endtask

    function string parameter_name(input int index);
        if (index == 0) return "vth_high";
        if (index == 1) return "vth_low";
        if (index == 2) return "delay_high";
        if (index == 3) return "delay_low";
        if (index == 4) return "slope_up";
        if (index == 5) return "slope_down";
        if (index == 6) return "vstart";
        if (index == 7) return "period_sigma";
        if (index < 8 + CODES) return $sformatf("fclk_period_%0d", index - 8);
        return $sformatf("fclk_duty_%0d", index - 8 - CODES);
    endfunction

    // Return half periods in ns. Noise is a time shift of the threshold
    // crossing, so the reversal points stay where the comparator delays put
    // them.
    function real up_ramp();
        real duration;
        duration = (vth_high - vint) / slope_up + delay_high + half_period_noise();
        vint = vth_high + slope_up * delay_high;
        return (duration > 0.0) ? duration * 1.0e9 : 0.0;
    endfunction

    function real down_ramp();
        real duration;
        duration = (vint - vth_low) / slope_down + delay_low + half_period_noise();
        vint = vth_low - slope_down * delay_low;
        return (duration > 0.0) ? duration * 1.0e9 : 0.0;
    endfunction

    function real half_period_noise();
        return period_sigma / $sqrt(2.0) * normal();
    endfunction

    // Compute FCLK's level at time t from the phase
    function logic level_at(input real t);
        real cycles;
        cycles = phase + (t - phase_time) / period_now;
        return (cycles - $floor(cycles)) < duty_now;
    endfunction

    // Start from vstart with FCLK low at the start of its low part
    always @(posedge enable) begin
        if (!loaded) fail("enable rose before any parameter file was loaded");
        if ((^trim) === 1'bx) fail("trim is unknown when enable rises");
        run++;
        vint = vstart;
        slow_time = $realtime;
        slow_next = slow_time + up_ramp();
        code_now = trim;
        period_now = fclk_period[code_now] * 1.0e9;
        duty_now = fclk_duty[code_now];
        phase = duty_now;
        phase_time = $realtime;
        fclk_next_phase = 1.0;
        fclk_next = phase_time + (1.0 - phase) * period_now;
        fclk_cycles = 0;
        retime = 1'b0;
        running = 1'b1;
    end

    // Stop low while disabled
    always @(negedge enable) begin
        running = 1'b0;
        sclk = 1'b0;
        fclk = 1'b0;
        raw  = 1'b0;
    end

    // Step the slow clock a half period at a time. raw is FCLK's level at the
    // exact time of the rising edge.
    always begin
        wait (running);
        slow_run = run;
        #((slow_next > $realtime) ? slow_next - $realtime : 0.0);
        if (running && slow_run == run) begin
            slow_time = slow_next;
            if (!sclk) begin
                raw  = level_at(slow_time);
                sclk = 1'b1;
                slow_next = slow_time + down_ramp();
            end else begin
                sclk = 1'b0;
                slow_next = slow_time + up_ramp();
            end
        end
    end

    // Take FCLK edges at the scheduled phase. This loop runs twice a fast cycle,
    // so it does its arithmetic in line: a call here costs Icarus more than
    // the rest of the step.
    always begin
        wait (running);
        fclk_run = run;
        #((fclk_next > $realtime) ? fclk_next - $realtime : 0.0);
        if (running && fclk_run == run) begin
            phase = (fclk_next_phase >= 1.0) ? 0.0 : fclk_next_phase;
            phase_time = fclk_next;
            fclk = ~fclk;
            if (retime || trim != code_now) begin
                if ((^trim) === 1'bx) fail("trim is unknown while enabled");
                period_now = fclk_period[trim] * 1.0e9;
                if (fclk) begin
                    code_now = trim;
                    duty_now = fclk_duty[code_now];
                    retime = 1'b0;
                end
            end
            if (fclk) begin
                fclk_cycles++;
                fclk_next_phase = duty_now;
            end else begin
                fclk_next_phase = 1.0;
            end
            fclk_next = phase_time + (fclk_next_phase - phase) * period_now;
        end
    end

endmodule
