// Channel real-number model
`timescale 1ns / 1ps

module laidecon_model #(
    parameter real STEP_NS = 1.0
) (
    input  real  current,
    input  logic hold,
    input  logic clk,
    input  logic en,
    input  logic range,
    output real  out,
    output logic ready
);

    localparam int COUNT = 27;
    string names [COUNT] = '{
        "csa_gain_gas", "csa_gain_si", "csa_tau_gas", "csa_tau_si", "csa_rise_gas", "csa_rise_si",
        "csa_wake_step_gas", "csa_wake_step_si", "csa_range_step_gas", "csa_range_step_si",
        "deconv_gain", "deconv_k0", "deconv_k1", "deconv_t1", "deconv_k2", "deconv_t2",
        "deconv_bypass_gain", "deconv_clamp_step",
        "shaper_gain", "shaper_tau_d", "shaper_tau_1", "shaper_tau_2", "shaper_tau_z", "shaper_dc",
        "th_gain", "th_offset", "off_level"
    };

    string positive_names [12] = '{
        "csa_tau_gas", "csa_tau_si", "csa_rise_gas", "csa_rise_si", "deconv_k0", "deconv_t1", "deconv_t2",
        "shaper_tau_d", "shaper_tau_1", "shaper_tau_2", "shaper_tau_z", "th_gain"
    };

    real value [COUNT];
    bit  seen [COUNT];

    // Peaking-time code: each shaper resistor is 0.52 + 0.08 code of its value at code 6
    localparam real TRIM_BASE = 0.52;
    localparam real TRIM_STEP = 0.08;
    localparam int TRIM_NOMINAL = 6;
    int tp_trim;
    real trim_scale;

    logic bias_en, reset, clamp, range_q;

    sequencer sequencer (
        .clk(clk),
        .en(en),
        .range(range),
        .bias_en(bias_en),
        .reset(reset),
        .clamp(clamp),
        .range_q(range_q),
        .ready(ready)
    );

    // Parameter look-up by name
    function automatic real p(input string name);
        for (int i = 0; i < COUNT; i++) begin
            if (names[i] == name) return value[i];
        end
        $fatal(1, "laidecon_model: no parameter named %s", name);
        return 0.0;
    endfunction

    // Copies of the parameters, index 0 for the gas range and 1 for the solid-state range
    real csa_gain [2], csa_tau [2], csa_rise [2], csa_wake_step [2], csa_range_step [2];
    real k0, k1, t1, k2, t2, deconv_gain, bypass_gain, clamp_step;
    real shaper_gain, tau_d, tau_1, tau_2, tau_z, shaper_dc, th_gain, th_offset, off_level;

    // Read the parameter file
    // Every line is a name and a number; blank lines and lines starting with # are skipped.
    // Anything else stops the run, because a default would hide a broken bench.
    task automatic read_parameters;
        string path, line, name, extra;
        int handle, fields, line_number, index;
        real number;

        if (!$value$plusargs("model_parameters=%s", path)) begin
            $fatal(1, "laidecon_model: give the parameter file with +model_parameters=PATH");
        end
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $fatal(1, "laidecon_model: cannot open parameter file '%s'", path);
        end
        line_number = 0;
        while ($fgets(line, handle) > 0) begin
            line_number++;
            fields = $sscanf(line, "%s %f %s", name, number, extra);
            if (fields <= 0) continue;
            if (name.len() > 0 && name.substr(0, 0) == "#") continue;
            if (fields != 2) begin
                $fatal(1, "laidecon_model: %s line %0d is not 'name value': %s", path, line_number, line);
            end
            if (number != number || number > 1e30 || number < -1e30) begin
                $fatal(1, "laidecon_model: %s line %0d holds no finite number", path, line_number);
            end
            index = -1;
            for (int i = 0; i < COUNT; i++) begin
                if (names[i] == name) index = i;
            end
            if (index < 0) begin
                $fatal(1, "laidecon_model: %s line %0d names an unknown parameter '%s'", path, line_number, name);
            end
            if (seen[index]) begin
                $fatal(1, "laidecon_model: %s line %0d repeats '%s'", path, line_number, name);
            end
            value[index] = number;
            seen[index] = 1'b1;
        end
        $fclose(handle);
        for (int i = 0; i < COUNT; i++) begin
            if (!seen[i]) begin
                $fatal(1, "laidecon_model: %s has no parameter '%s'", path, names[i]);
            end
        end

        // Check the time constants and the direct weight
        foreach (positive_names[i]) begin
            if (p(positive_names[i]) <= 0.0) $fatal(1, "laidecon_model: %s must be positive, got %g", positive_names[i], p(positive_names[i]));
        end

        // Copy them out of the table
        csa_gain = '{p("csa_gain_gas"), p("csa_gain_si")};
        csa_tau = '{p("csa_tau_gas"), p("csa_tau_si")};
        csa_rise = '{p("csa_rise_gas"), p("csa_rise_si")};
        csa_wake_step = '{p("csa_wake_step_gas"), p("csa_wake_step_si")};
        csa_range_step = '{p("csa_range_step_gas"), p("csa_range_step_si")};
        k0 = p("deconv_k0");
        k1 = p("deconv_k1");
        t1 = p("deconv_t1");
        k2 = p("deconv_k2");
        t2 = p("deconv_t2");
        deconv_gain = p("deconv_gain");
        bypass_gain = p("deconv_bypass_gain");
        clamp_step = p("deconv_clamp_step");
        shaper_gain = p("shaper_gain");
        tau_d = p("shaper_tau_d");
        tau_1 = p("shaper_tau_1");
        tau_2 = p("shaper_tau_2");
        tau_z = p("shaper_tau_z");
        shaper_dc = p("shaper_dc");
        th_gain = p("th_gain");
        th_offset = p("th_offset");
        off_level = p("off_level");

        // Scale the fitted time constants from the nominal code to the static one
        // The zero stays, because the trim leaves Cd and the pole-zero resistor alone.
        if (!$value$plusargs("tp_trim=%d", tp_trim)) tp_trim = TRIM_NOMINAL;
        if (tp_trim < 0 || tp_trim > 15) $fatal(1, "laidecon_model: tp_trim must be 0 to 15, got %0d", tp_trim);
        trim_scale = (TRIM_BASE + TRIM_STEP * tp_trim) / (TRIM_BASE + TRIM_STEP * TRIM_NOMINAL);
        tau_d = tau_d * trim_scale;
        tau_1 = tau_1 * trim_scale;
        tau_2 = tau_2 * trim_scale;
        $display("laidecon_model: read %0d parameters from %s", COUNT, path);
    endtask

    // First-order lowpass over one step, exact for an input that moves linearly
    function automatic real lowpass(input real state, input real from, input real to, input real tau);
        real h, decay, ramp;
        h = STEP_NS * 1e-9;
        decay = $exp(-h / tau);
        ramp = 1.0 - (1.0 - decay) * tau / h;
        return state * decay + from * (1.0 - decay - ramp) + to * ramp;
    endfunction

    // Weight of the new input in the same update, for the filter's implicit loop
    function automatic real ramp_weight(input real tau);
        real h;
        h = STEP_NS * 1e-9;
        return 1.0 - (1.0 - $exp(-h / tau)) * tau / h;
    endfunction

    // State of each stage, each relative to its baseline
    real integrator, csa, filter_reference, lowpass1, lowpass2, filter, filter_output;
    real shaper_input, shaper_lowpass, shaper_first, shaper_second, held;
    logic reset_before, hold_before;
    bit powered_down;

    // Empty every stage
    task automatic clear;
        integrator = 0.0;
        csa = 0.0;
        filter_reference = 0.0;
        lowpass1 = 0.0;
        lowpass2 = 0.0;
        filter = 0.0;
        filter_output = 0.0;
        shaper_input = 0.0;
        shaper_lowpass = 0.0;
        shaper_first = 0.0;
        shaper_second = 0.0;
        reset_before = 1'b1;
        hold_before = 1'b0;
        powered_down = 1'b1;
    endtask

    initial begin
        read_parameters();
        clear();
        held = 0.0;
        out = off_level;
    end

    always #(STEP_NS) begin : step
        real h, decay, previous, input_now, known1, known2, shaper_before, lowpass_before, first_before;
        real ratio, from, to, tracked;
        int r;

        h = STEP_NS * 1e-9;
        r = range_q === 1'b1 ? 1 : 0;

        if (bias_en !== 1'b1) begin
            clear();
            out = off_level;
        end else begin
            // CSA: charge integrator whose feedback decays with tau_f
            if (reset !== 1'b0) begin
                integrator = 0.0;
                csa = 0.0;
            end else begin
                if (reset_before !== 1'b0) begin
                    // Start from the output step that the reset release leaves
                    integrator = powered_down ? csa_wake_step[r] : csa_range_step[r];
                    csa = integrator;
                    powered_down = 1'b0;
                end
                previous = integrator;
                decay = $exp(-h / csa_tau[r]);
                integrator = integrator * decay + csa_gain[r] * current * csa_tau[r] * (1.0 - decay);
                csa = lowpass(csa, previous, integrator, csa_rise[r]);
            end
            reset_before = reset;

            // Deconvolution filter: K0 y + K1 y/(1+sT1) + K2 y/(1+sT2) = input
            if (clamp !== 1'b0) begin
                filter_reference = csa;
                lowpass1 = 0.0;
                lowpass2 = 0.0;
                filter = 0.0;
                filter_output = 0.0;
            end else if (r == 1) begin
                filter = 0.0;
                filter_output = bypass_gain * (csa - filter_reference + clamp_step);
            end else begin
                // Solve the summing node for the new output, then move both sections with it
                input_now = csa - filter_reference + clamp_step;
                known1 = lowpass(lowpass1, filter, 0.0, t1);
                known2 = lowpass(lowpass2, filter, 0.0, t2);
                previous = filter;
                filter = (input_now - k1 * known1 - k2 * known2) / (k0 + k1 * ramp_weight(t1) + k2 * ramp_weight(t2));
                lowpass1 = lowpass(lowpass1, previous, filter, t1);
                lowpass2 = lowpass(lowpass2, previous, filter, t2);
                filter_output = deconv_gain * filter;
            end

            // Shaper: CR with its pole-zero, then two RC sections
            shaper_before = shaper_input;
            lowpass_before = shaper_lowpass;
            first_before = shaper_first;
            shaper_input = filter_output;
            shaper_lowpass = lowpass(shaper_lowpass, shaper_before, shaper_input, tau_d);
            ratio = 1.0 - tau_d / tau_z;
            from = shaper_gain * (shaper_before - ratio * lowpass_before);
            to = shaper_gain * (shaper_input - ratio * shaper_lowpass);
            shaper_first = lowpass(shaper_first, from, to, tau_1);
            shaper_second = lowpass(shaper_second, first_before, shaper_first, tau_2);

            // Track-and-hold: follower gain and offset, frozen while hold is high
            tracked = th_gain * (shaper_dc + shaper_second) + th_offset;
            if (hold === 1'b1 && hold_before !== 1'b1) held = tracked;
            hold_before = hold;
            out = hold === 1'b1 ? held : tracked;
        end
    end

endmodule
