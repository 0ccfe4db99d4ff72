// tutti-pilot biquad, two-node current-mode model
`include "disciplines.vams"
`include "constants.vams"

module tutti_biquad(iin, vpd, ilp, ibp, vss, code0, code1, code2, code3, code4, code5, code6);
    inout iin, vpd, ilp, ibp, vss;
    input code0, code1, code2, code3, code4, code5, code6;
    electrical iin, vpd, ilp, ibp, vss;
    electrical code0, code1, code2, code3, code4, code5, code6;
    electrical x2, xf, xn;

    // Defaults are placeholders near the model bench's fit at tt, and the code step near the
    // ladder's planned step. The model bench and the model records pass the fit of their own run,
    // and the logic bench sets the capacitances for its own lock point.

    // X1: MN1 law, MP1 source, output conductance and capacitance
    parameter real is1 = 1.7075e-07 from (0:inf);
    parameter real vt1 = 5.2217e-01;
    parameter real n1 = 1.0000e+00 from (0:inf);
    parameter real g1 = 0.0 from [0:inf);
    parameter real c1 = 3.2244e-11 from [0:inf);

    // X2: mirror ratio, MN5 law, MPQ bias, output conductance and capacitance
    parameter real k = 2.4918e-01 from (0:inf);
    parameter real is5 = 1.5892e-06 from (0:inf);
    parameter real vt5 = 4.8444e-01;
    parameter real n5 = 1.4665e+00 from (0:inf);
    parameter real iq = 2.7504e-05;
    parameter real g2 = 2.1455e-08 from [0:inf);
    parameter real c2 = 3.6250e-11 from [0:inf);
    parameter real cff = 6.0223e-13 from [0:inf);
    parameter real tau5 = 1.0446e-07 from [0:inf);

    // operating point and input offset
    parameter real v1q = 8.5459e-01;
    parameter real v2q = 8.2667e-01;
    parameter real ioff = -3.4342e-09;

    // current noise at the two nodes and at F, white in A^2/Hz and flicker as A^2 at 1 Hz
    parameter real sw1 = 2.0945e-23 from [0:inf);
    parameter real kf1 = 1.2592e-20 from [0:inf);
    parameter real sw2 = 4.2037e-25 from [0:inf);
    parameter real kf2 = 1.7591e-22 from [0:inf);
    parameter real swf = 4.1960e-23 from [0:inf);

    // bias scale per code step, geometric about the untrimmed code, and the code pins' high level
    parameter real cstep = 1.0105 from (0:inf);
    parameter real ccode = 64.0;
    parameter real vsel = 1.8 from (0:inf);

    real ut, code, scale, ib1, i1, i5, ifb;

    // conductance of the normalised nodes of F
    localparam real gf = 1.0e-6;

    // EKV interpolation from weak to strong inversion
    analog function real ekv;
        input v, is, vt, n, ut;
        real v, is, vt, n, ut, x, f;
        begin
            x = (v - vt) / (2.0 * n * ut);
            if (x > 40.0)
                f = x;
            else
                f = ln(1.0 + exp(x));
            ekv = is * f * f;
        end
    endfunction

    analog begin
        ut = $vt;

        // Each pin weighs in by its voltage, so a pin between the rails counts as part of its bit.
        code = (V(code0, vss) + 2.0 * V(code1, vss) + 4.0 * V(code2, vss) + 8.0 * V(code3, vss)
              + 16.0 * V(code4, vss) + 32.0 * V(code5, vss) + 64.0 * V(code6, vss)) / vsel;
        scale = pow(cstep, code - ccode);

        // device currents
        ib1 = scale * ekv(v1q, is1, vt1, n1, ut);
        i1 = scale * ekv(V(iin, vss), is1, vt1, n1, ut);
        i5 = scale * ekv(V(xf, vss), is5, vt5, n5, ut);
        ifb = 0.5 * (i5 - scale * iq + gf * V(xn, vss));

        // lossy integrator node X1
        I(iin, vss) <+ i1 - ib1 + ifb - ioff + g1 * (V(iin, vss) - v1q);
        I(iin, vss) <+ c1 * ddt(V(iin, vss));
        I(iin, vss) <+ white_noise(sw1, "x1_white") + flicker_noise(kf1, 1.0, "x1_flicker");

        // lossless integrator node X2
        I(x2, vss) <+ k * (ib1 - i1) + g2 * (V(x2, vss) - v2q);
        I(x2, vss) <+ c2 * ddt(V(x2, vss));
        I(x2, vss) <+ white_noise(sw2, "x2_white") + flicker_noise(kf2, 1.0, "x2_flicker");
        I(iin, x2) <+ cff * ddt(V(iin, x2));

        // noise of MN5 and MPQ at F, which the split sends to X1 and ilp alike
        I(xn, vss) <+ gf * V(xn, vss);
        I(xn, vss) <+ white_noise(swf, "f_white");

        // node F lags X2 by tau5 on its way into MN5
        I(xf, vss) <+ gf * (V(xf, vss) - V(x2, vss));
        I(xf, vss) <+ gf * tau5 * ddt(V(xf, vss));

        // outputs sink their currents, vpd holds the X1 level
        I(ilp, vss) <+ ifb;
        I(ibp, vss) <+ i1;
        V(vpd, vss) <+ v1q;
    end
endmodule
