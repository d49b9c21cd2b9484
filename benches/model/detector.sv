// Detector charge for the model's testbenches
// The same two detectors as benches/include/detector.spice: the gas
// counter's hyperbolic ion current q/(t0 ln(1 + tcut/t0))/(1 + t/t0), cut
// at tcut, and a fast charge flat over 5 ns with 1 ns edges.
package detector;

    localparam real GAS_T0 = 2e-9;
    localparam real GAS_CUT = 50e-6;

    // Charge that an event has delivered by time t after its start, in coulombs
    function automatic real delivered(input bit fast, input real charge, input real t);
        real ramp;
        if (t <= 0.0) return 0.0;
        if (!fast) begin
            if (t > GAS_CUT) t = GAS_CUT;
            return charge * $ln(1.0 + t / GAS_T0) / $ln(1.0 + GAS_CUT / GAS_T0);
        end
        ramp = charge / 5e-9;
        if (t < 1e-9) return 0.5 * ramp * t * t / 1e-9;
        if (t < 5e-9) return ramp * (t - 0.5e-9);
        if (t < 6e-9) return charge - 0.5 * ramp * (6e-9 - t) * (6e-9 - t) / 1e-9;
        return charge;
    endfunction

    // Mean current over the step of length h that starts at t
    function automatic real mean_current(input bit fast, input real charge, input real t, input real h);
        return (delivered(fast, charge, t + h) - delivered(fast, charge, t)) / h;
    endfunction

endpackage
