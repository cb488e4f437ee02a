// ------------------------------------------------------------------------------
// vco_banded.va    banded oscillator model with divided phase output
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module vco_banded(vctrl, band0, band1, band2, band3, out_p, out_n);
    inout vctrl, band0, band1, band2, band3, out_p, out_n;
    electrical vctrl, band0, band1, band2, band3, out_p, out_n;
    electrical phase;

    // ------------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------------

    // Each band's 1/f^2 is a + b u + c u^2 with u = vctrl - vref, fitted over
    // vref + ulow to vref + uhigh and carried on with the slope at its ends.
    parameter real    vref      = 1.2;
    parameter real    ulow      = -0.3;
    parameter real    uhigh     = 0.3;
    parameter real    a0  = 3.90625e-21,  b0  = 0,  c0  = 0;
    parameter real    a1  = 3.90625e-21,  b1  = 0,  c1  = 0;
    parameter real    a2  = 3.90625e-21,  b2  = 0,  c2  = 0;
    parameter real    a3  = 3.90625e-21,  b3  = 0,  c3  = 0;
    parameter real    a4  = 3.90625e-21,  b4  = 0,  c4  = 0;
    parameter real    a5  = 3.90625e-21,  b5  = 0,  c5  = 0;
    parameter real    a6  = 3.90625e-21,  b6  = 0,  c6  = 0;
    parameter real    a7  = 3.90625e-21,  b7  = 0,  c7  = 0;
    parameter real    a8  = 3.90625e-21,  b8  = 0,  c8  = 0;
    parameter real    a9  = 3.90625e-21,  b9  = 0,  c9  = 0;
    parameter real    a10 = 3.90625e-21,  b10 = 0,  c10 = 0;
    parameter real    a11 = 3.90625e-21,  b11 = 0,  c11 = 0;
    parameter real    a12 = 3.90625e-21,  b12 = 0,  c12 = 0;
    parameter real    a13 = 3.90625e-21,  b13 = 0,  c13 = 0;
    parameter real    a14 = 3.90625e-21,  b14 = 0,  c14 = 0;
    parameter real    a15 = 3.90625e-21,  b15 = 0,  c15 = 0;

    // band inputs are 0 or 1 V, read as high above this level
    parameter real    vbit      = 0.5;
    parameter real    amplitude = 0.8     from [0:inf);
    parameter real    vcm       = 0.6;
    parameter real    rout      = 50      from (0:inf);
    parameter integer divide    = 16      from [1:inf);
    parameter real    phase0    = 0;
    // time points land at most this long after each output zero crossing, 0 for off
    parameter real    edge_step = 0       from [0:inf);

    integer code;
    real a, b, c, u, ufit, square, freq, vp, vn, ahead;

    analog begin

        // ------------------------------------------------------------------------------
        // Band and tuning curve
        // ------------------------------------------------------------------------------

        code = 0;
        if (V(band0) > vbit) code = code + 1;
        if (V(band1) > vbit) code = code + 2;
        if (V(band2) > vbit) code = code + 4;
        if (V(band3) > vbit) code = code + 8;
        case (code)
            0 : begin a = a0; b = b0; c = c0; end
            1 : begin a = a1; b = b1; c = c1; end
            2 : begin a = a2; b = b2; c = c2; end
            3 : begin a = a3; b = b3; c = c3; end
            4 : begin a = a4; b = b4; c = c4; end
            5 : begin a = a5; b = b5; c = c5; end
            6 : begin a = a6; b = b6; c = c6; end
            7 : begin a = a7; b = b7; c = c7; end
            8 : begin a = a8; b = b8; c = c8; end
            9 : begin a = a9; b = b9; c = c9; end
            10: begin a = a10; b = b10; c = c10; end
            11: begin a = a11; b = b11; c = c11; end
            12: begin a = a12; b = b12; c = c12; end
            13: begin a = a13; b = b13; c = c13; end
            14: begin a = a14; b = b14; c = c14; end
            15: begin a = a15; b = b15; c = c15; end
            default: begin a = a0; b = b0; c = c0; end
        endcase

        u = V(vctrl) - vref;
        if (u < ulow)
            ufit = ulow;
        else if (u > uhigh)
            ufit = uhigh;
        else
            ufit = u;
        square = a + b * ufit + c * ufit * ufit + (b + 2 * c * ufit) * (u - ufit);

        // no faster than twice the band's frequency at vref, far off the fit
        freq = 1 / sqrt(max(square, 0.25 * a));

        // ------------------------------------------------------------------------------
        // Phase and output
        // ------------------------------------------------------------------------------

        // Phase in cycles of the divided output on a unit capacitor. The
        // transient's initial solution drops ddt, so the phase is pinned to
        // phase0 while the time is zero.
        I(phase) <+ ddt(V(phase)) - freq / divide;
        if ($abstime <= 0)
            I(phase) <+ 1e3 * (V(phase) - phase0) + freq / divide;

        // The adc bridge that reads this output puts its edge on the first
        // time point past the crossing, so the step is bounded to end just
        // after the next half cycle of the phase.
        if (edge_step > 0) begin
            ahead = (floor(2 * V(phase)) + 1 - 2 * V(phase)) * divide / (2 * freq);
            $bound_step(ahead + edge_step);
        end

        vp = vcm + 0.25 * amplitude * sin(`M_TWO_PI * V(phase));
        vn = vcm - 0.25 * amplitude * sin(`M_TWO_PI * V(phase));
        I(out_p) <+ (V(out_p) - vp) / rout;
        I(out_n) <+ (V(out_n) - vn) / rout;
    end
endmodule
