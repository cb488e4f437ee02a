// ------------------------------------------------------------------------------
// vco_behav.va    behavioural oscillator with divided phase output
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module vco_behav(vctrl, out_p, out_n);
    inout vctrl, out_p, out_n;
    electrical vctrl, out_p, out_n;
    electrical phase;

    // ------------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------------

    parameter real    f0        = 16e9    from (0:inf);
    parameter real    kvco      = 330e6;
    parameter real    kvco2     = 0;
    parameter real    v0        = 1.2;
    // open-circuit differential peak-to-peak swing
    parameter real    amplitude = 0.8     from [0:inf);
    parameter real    vcm       = 2.5;
    parameter real    rout      = 50      from (0:inf);
    parameter integer divide    = 1       from [1:inf);
    parameter real    phase0    = 0;
    // time points land at most this long after each output zero crossing, 0 for off
    parameter real    edge_step = 0       from [0:inf);

    real dv, freq, vp, vn, ahead;

    analog begin
        dv   = V(vctrl) - v0;
        freq = f0 + kvco * dv + kvco2 * dv * dv;

        // Phase in cycles of the divided output, on a unit capacitor charged
        // by the frequency, because idtmod and friends misbehave in OpenVAF.
        // The transient's initial solution sets no static flag here and
        // drops ddt, so the phase is pinned to phase0 while the time is zero.
        I(phase) <+ ddt(V(phase)) - freq / divide;
        if ($abstime <= 0)
            I(phase) <+ 1e3 * (V(phase) - phase0) + freq / divide;

        // The adc bridge that reads this output puts its edge on the first
        // time point past the crossing, so the step is bounded to end just
        // after the next half cycle of the phase.
        if (edge_step > 0) begin
            ahead = (floor(2 * V(phase)) + 1 - 2 * V(phase)) * divide / (2 * max(freq, 1e6));
            $bound_step(ahead + edge_step);
        end

        vp = vcm + 0.25 * amplitude * sin(`M_TWO_PI * V(phase));
        vn = vcm - 0.25 * amplitude * sin(`M_TWO_PI * V(phase));
        I(out_p) <+ (V(out_p) - vp) / rout;
        I(out_n) <+ (V(out_n) - vn) / rout;
    end
endmodule
