// ============================================================================
// thorel_model.sv  --  real-number model of transducers and modulator
// ============================================================================
`timescale 1ns / 1ps

module thorel_model (
    input  logic CLK,
    input  logic RST_N,
    input  logic DRV,
    input  logic SNS,
    input  logic REF,
    input  logic CMPCLK,
    output logic BS
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam real COUNT_S    = 100e-9;
    localparam real PERIOD_S   = 1050 * COUNT_S;
    localparam real ALPHA      = 0.0017;
    localparam real RTH        = 14.6e3;
    localparam real TAU_S      = 17e-6;
    localparam real DRIVE_A    = 2.5e-3;
    localparam real SENSE_A    = 0.5e-3;
    localparam real TRIM_BASE  = 0.88;
    localparam real TRIM_LSB   = 0.00094;
    localparam real TWO_PI     = 6.283185307179586;

    // ------------------------------------------------------------------------
    // Parameters from the file
    // ------------------------------------------------------------------------
    real gm_s, rout_ohm, cint_f, noise_v_rthz, cmp_delay_s, drift_v_period;
    real tau_scale, temp_c, poly_left_ohm, poly_right_ohm, r0_left_ohm, r0_right_ohm;
    int  tdl, tdr, ts1, ts2, ts3, heat, linear, sense_heat;
    longint seed;

    // derived
    real drive_left_a, drive_right_a, sense1_a, sense2_a, sense3_a;
    real cth, tau_leak_s, drift_rate;
    int  decision_counts;

    string keys[$] = '{"gm_s", "rout_ohm", "cint_f", "noise_v_rthz", "cmp_delay_s", "drift_v_period",
                       "tau_scale", "temp_c", "poly_left_ohm", "poly_right_ohm", "r0_left_ohm",
                       "r0_right_ohm", "tdl", "tdr", "ts1", "ts2", "ts3", "heat", "linear",
                       "sense_heat", "seed"};
    string integer_keys[$] = '{"tdl", "tdr", "ts1", "ts2", "ts3", "heat", "linear", "sense_heat", "seed"};
    string code_keys[$]    = '{"tdl", "tdr", "ts1", "ts2", "ts3"};

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    function automatic bit is_space(byte c);
        return c == " " || c == "\t" || c == "\n" || c == "\r";
    endfunction

    function automatic string trimmed(string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && is_space(text.getc(first))) first++;
        while (last >= first && is_space(text.getc(last))) last--;
        return first > last ? "" : text.substr(first, last);
    endfunction

    function automatic bit is_digit(byte c);
        return c >= "0" && c <= "9";
    endfunction

    // optional sign, digits with one optional point, optional exponent
    function automatic bit is_number(string text, bit whole);
        int at = 0;
        int digits = 0;
        if (text.len() == 0) return 0;
        if (text.getc(at) == "+" || text.getc(at) == "-") at++;
        while (at < text.len() && is_digit(text.getc(at))) begin at++; digits++; end
        if (!whole && at < text.len() && text.getc(at) == ".") begin
            at++;
            while (at < text.len() && is_digit(text.getc(at))) begin at++; digits++; end
        end
        if (digits == 0) return 0;
        if (!whole && at < text.len() && (text.getc(at) == "e" || text.getc(at) == "E")) begin
            at++;
            digits = 0;
            if (at < text.len() && (text.getc(at) == "+" || text.getc(at) == "-")) at++;
            while (at < text.len() && is_digit(text.getc(at))) begin at++; digits++; end
            if (digits == 0) return 0;
        end
        return at == text.len();
    endfunction

    function automatic bit listed(string name, string names[$]);
        foreach (names[index]) if (names[index] == name) return 1;
        return 0;
    endfunction

    task automatic read_parameters();
        string path, line, name, text;
        real   values[string];
        int    handle, equals, number;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "thorel_model: no +model_params=FILE");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "thorel_model: cannot open parameter file '%s'", path);

        number = 0;
        while ($fgets(line, handle) != 0) begin
            number++;
            for (int at = 0; at < line.len(); at++)
                if (line.getc(at) == "#") begin
                    line = at == 0 ? "" : line.substr(0, at - 1);
                    break;
                end
            line = trimmed(line);
            if (line.len() == 0) continue;

            equals = -1;
            for (int at = 0; at < line.len(); at++)
                if (line.getc(at) == "=") begin equals = at; break; end
            if (equals <= 0)
                $fatal(1, "thorel_model: %s line %0d is not 'name = value': %s", path, number, line);
            name = trimmed(line.substr(0, equals - 1));
            text = equals == line.len() - 1 ? "" : trimmed(line.substr(equals + 1, line.len() - 1));

            if (!listed(name, keys))
                $fatal(1, "thorel_model: %s line %0d: unknown key '%s'", path, number, name);
            if (values.exists(name))
                $fatal(1, "thorel_model: %s line %0d: key '%s' given twice", path, number, name);
            if (!is_number(text, listed(name, integer_keys)))
                $fatal(1, "thorel_model: %s line %0d: '%s' is not a value for %s", path, number, text, name);
            values[name] = text.atoreal();
        end
        $fclose(handle);

        foreach (keys[index])
            if (!values.exists(keys[index]))
                $fatal(1, "thorel_model: %s has no key '%s'", path, keys[index]);

        gm_s           = values["gm_s"];
        rout_ohm       = values["rout_ohm"];
        cint_f         = values["cint_f"];
        noise_v_rthz   = values["noise_v_rthz"];
        cmp_delay_s    = values["cmp_delay_s"];
        drift_v_period = values["drift_v_period"];
        tau_scale      = values["tau_scale"];
        temp_c         = values["temp_c"];
        poly_left_ohm  = values["poly_left_ohm"];
        poly_right_ohm = values["poly_right_ohm"];
        r0_left_ohm    = values["r0_left_ohm"];
        r0_right_ohm   = values["r0_right_ohm"];
        tdl            = int'(values["tdl"]);
        tdr            = int'(values["tdr"]);
        ts1            = int'(values["ts1"]);
        ts2            = int'(values["ts2"]);
        ts3            = int'(values["ts3"]);
        heat           = int'(values["heat"]);
        linear         = int'(values["linear"]);
        sense_heat     = int'(values["sense_heat"]);
        seed           = longint'(values["seed"]);

        // ranges
        if (gm_s <= 0 || rout_ohm <= 0 || cint_f <= 0 || tau_scale <= 0)
            $fatal(1, "thorel_model: gm_s, rout_ohm, cint_f and tau_scale must be positive");
        if (noise_v_rthz < 0 || cmp_delay_s < 0)
            $fatal(1, "thorel_model: noise_v_rthz and cmp_delay_s cannot be negative");
        if (poly_left_ohm <= 0 || poly_right_ohm <= 0 || r0_left_ohm <= 0 || r0_right_ohm <= 0)
            $fatal(1, "thorel_model: bridge resistances must be positive");
        foreach (code_keys[index])
            if (values[code_keys[index]] < 0 || values[code_keys[index]] > 255)
                $fatal(1, "thorel_model: trim code %s outside 0 to 255", code_keys[index]);
        if (heat > 1 || heat < 0 || linear > 1 || linear < 0 || sense_heat > 1 || sense_heat < 0)
            $fatal(1, "thorel_model: heat, linear and sense_heat are 0 or 1");
        if (seed < 0)
            $fatal(1, "thorel_model: seed cannot be negative");
    endtask

    function automatic real trimmed_current(real nominal, int code);
        return nominal * (TRIM_BASE + code * TRIM_LSB);
    endfunction

    initial begin
        read_parameters();
        drive_left_a  = trimmed_current(DRIVE_A, tdl);
        drive_right_a = trimmed_current(DRIVE_A, tdr);
        sense1_a      = trimmed_current(SENSE_A, ts1);
        sense2_a      = trimmed_current(SENSE_A, ts2);
        sense3_a      = trimmed_current(SENSE_A, ts3);
        cth           = TAU_S * tau_scale / RTH;
        tau_leak_s    = 2.0 * rout_ohm * cint_f;
        drift_rate    = drift_v_period / PERIOD_S;
        decision_counts = int'($floor(cmp_delay_s / COUNT_S));
    end

    // ------------------------------------------------------------------------
    // Noise source
    // ------------------------------------------------------------------------
    // xorshift64* with splitmix64 seeding, so a seed gives the same sequence
    // on every host and simulator
    function automatic longint unsigned mixed(longint unsigned value);
        longint unsigned z = value + 64'h9E3779B97F4A7C15;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        return z == 0 ? 64'h1 : z;
    endfunction

    function automatic longint unsigned stepped(longint unsigned state);
        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        return state ^ (state >> 27);
    endfunction

    function automatic real unit(longint unsigned state);
        return (real'((state * 64'd2685821657736338717) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Box-Muller from two uniform numbers in (0, 1)
    function automatic real normal(real first, real second);
        return $sqrt(-2.0 * $ln(first)) * $cos(TWO_PI * second);
    endfunction

    // ------------------------------------------------------------------------
    // Transducers
    // ------------------------------------------------------------------------
    function automatic real wire_ohm(real r0, real rise);
        return r0 * (1.0 + ALPHA * (temp_c - 27.0) + ALPHA * rise);
    endfunction

    // C_th d(dT)/dt = I^2 R - dT/R_th with R linear in dT stays a first-order
    // equation, so a constant current gives an exact exponential over the step
    // with a time constant stretched by the electrothermal feedback. The mean
    // rise is returned over the whole piece and over its REF-high part.
    function automatic void heat_wire(input real current, input real r0, input real seconds,
                                      input real high_from, input real high_to,
                                      inout real rise, output real mean_rise, output real mean_high);
        real power, feedback, conductance, tau_e, settled, decay;
        if (heat == 0) begin
            rise      = 0.0;
            mean_rise = 0.0;
            mean_high = 0.0;
            return;
        end
        if (linear != 0) begin
            power    = current * current * r0;
            feedback = 0.0;
        end else begin
            power    = current * current * r0 * (1.0 + ALPHA * (temp_c - 27.0));
            feedback = current * current * r0 * ALPHA;
        end
        conductance = 1.0 / RTH - feedback;
        if (conductance <= 0.0)
            $fatal(1, "thorel_model: thermal runaway at %g A", current);
        tau_e     = cth / conductance;
        settled   = power / conductance;
        decay     = $exp(-seconds / tau_e);
        mean_rise = settled + (rise - settled) * tau_e / seconds * (1.0 - decay);
        mean_high = high_to > high_from
                  ? settled + (rise - settled) * tau_e / (high_to - high_from)
                    * ($exp(-high_from / tau_e) - $exp(-high_to / tau_e))
                  : mean_rise;
        rise      = settled + (rise - settled) * decay;
    endfunction

    // ------------------------------------------------------------------------
    // Integrator
    // ------------------------------------------------------------------------
    function automatic real one_minus_exp(real x);
        return x < 1e-6 ? x * (1.0 - 0.5 * x) : 1.0 - $exp(-x);
    endfunction

    // The floating capacitor leaks through Rout at each output, so
    // tau_L = 2 Rout C; the F5 term enters as a steady rate.
    function automatic real integrate(real start, real seconds, real input_v);
        real rate = gm_s / cint_f * input_v + drift_rate;
        real x = seconds / tau_leak_s;
        return start * $exp(-x) + rate * tau_leak_s * one_minus_exp(x);
    endfunction

    // ------------------------------------------------------------------------
    // One piece of a sense half-period
    // ------------------------------------------------------------------------
    // Sense routing of Table 1. Phase A (SNS = 1): Is1 and Is2 into XL, Is3
    // into TR. Phase B: Is1 into TL, Is2 and Is3 into XR. The chopper passes
    // TL - TR in phase A and crosses it in phase B.
    function automatic real chopped(bit sense, real wire_left, real wire_right, real ohm_left, real ohm_right);
        if (sense)
            return ohm_left * wire_left - (ohm_right * wire_right + poly_right_ohm * sense3_a);
        return -(ohm_left * wire_left + poly_left_ohm * sense1_a - ohm_right * wire_right);
    endfunction

    // REF is high for counts high_from to high_to - 1 of the piece. The input
    // is weighted by that share, and its thermal transient is averaged over the
    // high part on its own, because the sense-heating sawtooth inside a step
    // that REF splits carries charge that the step's mean does not show.
    function automatic void advance(input int counts, input int high_from, input int high_to,
                                    input bit drive, input bit sense, input real deviate,
                                    inout real rise_left, inout real rise_right, inout real level);
        real seconds, high_s, drive_left, drive_right, wire_left, wire_right, heat_left, heat_right;
        real mean_left, mean_right, high_left, high_right, whole_v, high_v, input_v, noise;

        if (counts == 0) return;
        seconds     = counts * COUNT_S;
        high_s      = (high_to - high_from) * COUNT_S;
        drive_left  = drive ? drive_left_a : 0.0;
        drive_right = drive ? drive_right_a : 0.0;

        // currents through each wire
        wire_left  = sense ? drive_left + sense1_a + sense2_a : drive_left + sense1_a;
        wire_right = sense ? drive_right + sense3_a : drive_right + sense2_a + sense3_a;
        heat_left  = sense_heat != 0 ? wire_left : drive_left;
        heat_right = sense_heat != 0 ? wire_right : drive_right;

        // thermal nodes
        heat_wire(heat_left, r0_left_ohm, seconds, high_from * COUNT_S, high_to * COUNT_S,
                  rise_left, mean_left, high_left);
        heat_wire(heat_right, r0_right_ohm, seconds, high_from * COUNT_S, high_to * COUNT_S,
                  rise_right, mean_right, high_right);

        // bridge and chopper, whole piece and REF-high part
        whole_v = chopped(sense, wire_left, wire_right, wire_ohm(r0_left_ohm, mean_left),
                          wire_ohm(r0_right_ohm, mean_right));
        high_v  = chopped(sense, wire_left, wire_right, wire_ohm(r0_left_ohm, high_left),
                          wire_ohm(r0_right_ohm, high_right));

        // Commutated input: +1 while REF is high, -1 while low. White noise
        // stays white when commutated, so it is added unweighted.
        input_v = (2.0 * high_v * high_s - whole_v * seconds) / seconds;
        noise   = noise_v_rthz / $sqrt(2.0 * seconds) * deviate;
        level   = integrate(level, seconds, input_v + noise);
    endfunction

    // ------------------------------------------------------------------------
    // Sense half-period steps
    // ------------------------------------------------------------------------
    // Inputs are read at each rising CLK edge, before the controller's
    // registers update, so they describe the count that the edge ends.
    real             rise_left, rise_right, level;
    longint unsigned step_state;
    bit              running, step_drive, step_sense;
    int              step_counts, step_high, step_high_from, step_high_to, step_index;

    // state left by the comparator's sample inside the open step
    real             split_left, split_right, split_level;
    int              split_index, split_counts;
    longint unsigned sample_state;

    task automatic draw_step(output real deviate);
        real first, second;
        step_state = stepped(step_state);
        first      = unit(step_state);
        step_state = stepped(step_state);
        second     = unit(step_state);
        deviate    = normal(first, second);
    endtask

    function automatic int remainder(int count);
        return count > split_counts ? count - split_counts : 0;
    endfunction

    task automatic close_step();
        real left = rise_left, right = rise_right, value = level;
        real deviate;
        draw_step(deviate);
        if (split_index == step_index) begin
            left  = split_left;
            right = split_right;
            value = split_level;
            advance(step_counts - split_counts, remainder(step_high_from), remainder(step_high_to),
                    step_drive, step_sense, deviate, left, right, value);
        end else
            advance(step_counts, step_high_from, step_high_to, step_drive, step_sense, deviate,
                    left, right, value);
        rise_left   = left;
        rise_right  = right;
        level       = value;
        step_index  = step_index + 1;
        step_counts    = 0;
        step_high      = 0;
        step_high_from = 0;
        step_high_to   = 0;
    endtask

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            running     = 1'b0;
            rise_left   = 0.0;
            rise_right  = 0.0;
            level       = 0.0;
            step_counts    = 0;
            step_high      = 0;
            step_high_from = 0;
            step_high_to   = 0;
            step_index     = 0;
            step_drive  = 1'b0;
            step_sense  = 1'b0;
            step_state  = mixed(64'(seed));
        end else if (!running) begin
            // the count that this edge ends began in reset
            running = 1'b1;
        end else begin
            if (step_counts > 0 && (DRV != step_drive || SNS != step_sense))
                close_step();
            if (step_counts == 0) begin
                step_drive = DRV;
                step_sense = SNS;
            end
            if (REF) begin
                if (step_high == 0)
                    step_high_from = step_counts;
                else if (step_high_to != step_counts)
                    $fatal(1, "thorel_model: REF rises twice in one sense half-period");
                step_high    = step_high + 1;
                step_high_to = step_counts + 1;
            end
            step_counts = step_counts + 1;
        end
    end

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    // CMPCLK rises after the CLK process has counted every count before the
    // edge, so the sample splits the open step there. The model runs without
    // timing, so the comparator delay is counted in CLK edges: the decision
    // reaches BS for the first CLK edge later than the delay.
    real sample_level, first, second;
    int  samples, decision_wait;
    bit  decision;

    always @(posedge CLK)
        if (decision_wait > 0) begin
            decision_wait = decision_wait - 1;
            if (decision_wait == 0)
                BS <= decision;
        end

    always @(posedge CMPCLK or negedge RST_N) begin
        if (!RST_N) begin
            BS           <= 1'b0;
            split_index   = -1;
            split_counts  = 0;
            samples       = 0;
            sample_level  = 0.0;
            decision_wait = 0;
            sample_state  = mixed(64'(seed) ^ 64'h5A5A5A5A5A5A5A5A);
        end else if (running) begin
            sample_state = stepped(sample_state);
            first        = unit(sample_state);
            sample_state = stepped(sample_state);
            second       = unit(sample_state);
            split_left   = rise_left;
            split_right  = rise_right;
            split_level  = level;
            advance(step_counts, step_high_from, step_high_to, step_drive, step_sense, normal(first, second),
                    split_left, split_right, split_level);
            split_index  = step_index;
            split_counts = step_counts;
            sample_level = split_level;
            samples      = samples + 1;
            decision     = split_level > 0.0;
            if (decision_counts == 0)
                BS <= decision;
            else
                decision_wait = decision_counts;
        end
    end

endmodule
