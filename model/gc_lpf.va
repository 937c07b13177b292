// gc_lpf behavioural filter

`include "disciplines.vams"
`include "constants.vams"

module gc_lpf(inp, inn, outp, outn, vcm, vss);
    inout inp, inn, outp, outn, vcm, vss;
    electrical inp, inn, outp, outn, vcm, vss;
    electrical xp, xn, lag_a, lag_b, lag_c;

    // code and DAC
    parameter integer code = 32 from [0:63];
    parameter real ix_base = 4.8e-6 from (0:inf);
    parameter real ix_step = 114.3e-9 from [0:inf);

    // transconductor
    parameter real kt = 6.6 from (0:inf);
    parameter real gm0 = 0;
    parameter real phase_deg = 2.5 from [0:45);
    parameter real phase_freq = 2e6 from (0:inf);

    // output leg ratios of each gm place
    parameter real legs_a = 1 from (0:inf);
    parameter real legs_b = 1 from (0:inf);
    parameter real legs_cfb = 1 from (0:inf);
    parameter real legs_cd = 1 from (0:inf);

    // node capacitance to VSS, one side
    parameter real cx = 12e-12 from (0:inf);
    parameter real cy = 5.5e-12 from (0:inf);

    // common-mode hold of both nodes
    parameter real gcm = 100e-6 from (0:inf);

    (* desc = "DAC output current", units = "A" *) real ix;
    (* desc = "gm of the input place", units = "S" *) real gm_a;
    (* desc = "gm of the integrating place", units = "S" *) real gm_b;
    (* desc = "gm of the feedback legs", units = "S" *) real gm_cfb;
    (* desc = "gm of the damping legs", units = "S" *) real gm_cd;
    (* desc = "time constant of the excess phase", units = "s" *) real tau;
    (* desc = "ideal DC gain" *) real dc_gain;
    (* desc = "ideal pole frequency", units = "Hz" *) real f0;
    (* desc = "ideal quality factor" *) real q;

    analog begin
        // gm from the code
        // The cell's gm/I_X falls by about a tenth over the DAC's range, which gm0 carries.
        ix = ix_base + ix_step * code;
        gm_a = legs_a * (kt * ix + gm0);
        gm_b = legs_b * (kt * ix + gm0);
        gm_cfb = legs_cfb * (kt * ix + gm0);
        gm_cd = legs_cd * (kt * ix + gm0);
        tau = tan(phase_deg * `M_PI / 180) / (2 * `M_PI * phase_freq);

        // ideal figures with differential capacitances cx/2 and cy/2
        dc_gain = gm_a / gm_cfb;
        f0 = sqrt(gm_b * gm_cfb / (cx * cy / 4)) / (2 * `M_PI);
        q = sqrt(gm_b * gm_cfb * cx * cy) / (cx * gm_cd);

        // excess phase of each core as one lag
        I(lag_a, vss) <+ V(lag_a, vss) + tau * ddt(V(lag_a, vss)) - V(inp, inn);
        I(lag_b, vss) <+ V(lag_b, vss) + tau * ddt(V(lag_b, vss)) - V(xp, xn);
        I(lag_c, vss) <+ V(lag_c, vss) + tau * ddt(V(lag_c, vss)) - V(outp, outn);

        // node X: gm_A in, gm_C fed back
        I(xp, vss) <+ -(gm_a * V(lag_a, vss) - gm_cfb * V(lag_c, vss));
        I(xn, vss) <+ gm_a * V(lag_a, vss) - gm_cfb * V(lag_c, vss);
        I(xp, vss) <+ cx * ddt(V(xp, vss));
        I(xn, vss) <+ cx * ddt(V(xn, vss));

        // node Y: gm_B in, gm_C damping
        I(outp, vss) <+ -(gm_b * V(lag_b, vss) - gm_cd * V(lag_c, vss));
        I(outn, vss) <+ gm_b * V(lag_b, vss) - gm_cd * V(lag_c, vss);
        I(outp, vss) <+ cy * ddt(V(outp, vss));
        I(outn, vss) <+ cy * ddt(V(outn, vss));

        // common mode of both nodes held at VCM
        I(xp, vss) <+ gcm * ((V(xp, vss) + V(xn, vss)) / 2 - V(vcm, vss));
        I(xn, vss) <+ gcm * ((V(xp, vss) + V(xn, vss)) / 2 - V(vcm, vss));
        I(outp, vss) <+ gcm * ((V(outp, vss) + V(outn, vss)) / 2 - V(vcm, vss));
        I(outn, vss) <+ gcm * ((V(outp, vss) + V(outn, vss)) / 2 - V(vcm, vss));
    end
endmodule
