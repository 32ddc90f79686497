// ----------------------------------------------------------------------
// equalizer.va          Behavioural model of the five-tap equalizer
// ----------------------------------------------------------------------
//
// Every filter is H(s) = N(s) / D(s) with D(0) = 1, in s normalised to
// 2 pi fscale, as the fit writes it. D(s) W = U holds on the states
// x(k) = s^k W, and the output is N(s) W. States above the order of D are
// held at zero, so that a low-order fit leaves no spare derivative of the
// input to upset the time step of a transient.

`include "disciplines.vams"
`include "constants.vams"

// ----------------------------------------------------------------------
// Delay stage and input buffer
// ----------------------------------------------------------------------

module equalizer_stage(in_p, in_n, out_p, out_n);
    inout in_p, in_n, out_p, out_n;
    electrical in_p, in_n, out_p, out_n;
    electrical x0, x1, x2, x3;

    parameter real n0     = 1.0;
    parameter real n1     = 0.0;
    parameter real n2     = 0.0;
    parameter real n3     = 0.0;
    parameter real n4     = 0.0;
    parameter real d1     = 0.0;
    parameter real d2     = 0.0;
    parameter real d3     = 0.0;
    parameter real d4     = 0.0;
    parameter real fscale = 10e9 from (0:inf);
    parameter real rterm  = 0.0 from [0:inf);
    parameter real vcm    = 0.0;

    real w, y;
    integer order;

    analog begin
        w = 2 * `M_PI * fscale;
        order = d4 != 0 ? 4 : d3 != 0 ? 3 : d2 != 0 ? 2 : d1 != 0 ? 1 : 0;

        // states
        I(x0) <+ V(x0) + d1 * V(x1) + d2 * V(x2) + d3 * V(x3) + d4 * ddt(V(x3)) / w - V(in_p, in_n);
        I(x1) <+ V(x1) - (order >= 1) * ddt(V(x0)) / w;
        I(x2) <+ V(x2) - (order >= 2) * ddt(V(x1)) / w;
        I(x3) <+ V(x3) - (order >= 3) * ddt(V(x2)) / w;

        // output, and the termination of the buffer's pins
        y = n0 * V(x0) + n1 * V(x1) + n2 * V(x2) + n3 * V(x3) + n4 * ddt(V(x3)) / w;
        V(out_p) <+ vcm + y / 2;
        V(out_n) <+ vcm - y / 2;
        I(in_p, in_n) <+ (rterm > 0 ? 0.5 / rterm : 0.0) * V(in_p, in_n);
    end
endmodule

// ----------------------------------------------------------------------
// Tap
// ----------------------------------------------------------------------
//
// Tap current into the summer: w(code) G(s) C(code, s) + F(s), over rsum.
// The code sets x, the share of the DAC current that it steers, as the
// code-0 fraction plus one step for each set bit of its sign. w is the DC
// law x / (1 + kdc (1 - x^2)) with the tap's odd terms, and C carries the
// compression against x = 31/32 at every frequency, K(s) = NK(s) / DK(s):
// C = (1 + kdc u) / (1 + kdc u31) * (DK + u31 NK) / (DK + u NK), u = 1 - x^2.

module equalizer_tap(in_p, in_n, out_p, out_n);
    inout in_p, in_n, out_p, out_n;
    electrical in_p, in_n, out_p, out_n;
    electrical g0, g1, g2, g3, c0, c1, f0, f1, f2, f3;

    (* type="instance" *) parameter integer code = 0 from [-31:31];

    // full-code response less the feedthrough
    parameter real gn0 = 1.0;
    parameter real gn1 = 0.0;
    parameter real gn2 = 0.0;
    parameter real gn3 = 0.0;
    parameter real gn4 = 0.0;
    parameter real gd1 = 0.0;
    parameter real gd2 = 0.0;
    parameter real gd3 = 0.0;
    parameter real gd4 = 0.0;
    parameter real gscale = 10e9 from (0:inf);

    // zero-code feedthrough
    parameter real fn0 = 0.0;
    parameter real fn1 = 0.0;
    parameter real fn2 = 0.0;
    parameter real fn3 = 0.0;
    parameter real fn4 = 0.0;
    parameter real fd1 = 0.0;
    parameter real fd2 = 0.0;
    parameter real fd3 = 0.0;
    parameter real fd4 = 0.0;
    parameter real fscale = 10e9 from (0:inf);

    // weight compression K(s) and its DC value
    parameter real kn0 = 0.0;
    parameter real kn1 = 0.0;
    parameter real kn2 = 0.0;
    parameter real kd1 = 0.0;
    parameter real kd2 = 0.0;
    parameter real kscale = 10e9 from (0:inf);
    parameter real kdc = 0.0;

    parameter real rsum = 50.0 from (0:inf);

    // DAC: code-0 fraction and the step of each bit, for each sign
    parameter real xz  = 0.0;
    parameter real xp0 = 0.03125;
    parameter real xp1 = 0.0625;
    parameter real xp2 = 0.125;
    parameter real xp3 = 0.25;
    parameter real xp4 = 0.5;
    parameter real xn0 = -0.03125;
    parameter real xn1 = -0.0625;
    parameter real xn2 = -0.125;
    parameter real xn3 = -0.25;
    parameter real xn4 = -0.5;

    // odd terms of the DC law beyond x / (1 + K (1 - x^2))
    parameter real s3 = 0.0;
    parameter real s5 = 0.0;
    parameter real s7 = 0.0;

    real weight, x, x31, u, u31, scale, cn0, cn1, cn2, cd1, cd2;
    real wg, wf, wk, yg, yc, yf;
    integer magnitude, b0, b1, b2, b3, b4, gorder, corder, forder;

    analog begin
        // fraction of the DAC current that the code steers
        magnitude = code < 0 ? -code : code;
        b0 = magnitude % 2;
        b1 = (magnitude / 2) % 2;
        b2 = (magnitude / 4) % 2;
        b3 = (magnitude / 8) % 2;
        b4 = (magnitude / 16) % 2;
        if (code > 0)
            x = xz + b0 * xp0 + b1 * xp1 + b2 * xp2 + b3 * xp3 + b4 * xp4;
        else if (code < 0)
            x = xz + b0 * xn0 + b1 * xn1 + b2 * xn2 + b3 * xn3 + b4 * xn4;
        else
            x = xz;

        // DC weight through the law, normalised at x = 31/32
        x31 = 31.0 / 32.0;
        u = 1 - x * x;
        u31 = 1 - x31 * x31;
        weight = (x / (1 + kdc * u) + s3 * pow(x, 3) + s5 * pow(x, 5) + s7 * pow(x, 7))
                 / (x31 / (1 + kdc * u31) + s3 * pow(x31, 3) + s5 * pow(x31, 5) + s7 * pow(x31, 7));

        // shape of the code's response against its DC weight
        scale = 1 + u * kn0;
        cn0 = (1 + u31 * kn0) / scale;
        cn1 = (kd1 + u31 * kn1) / scale;
        cn2 = (kd2 + u31 * kn2) / scale;
        cd1 = (kd1 + u * kn1) / scale;
        cd2 = (kd2 + u * kn2) / scale;
        weight = weight * (1 + kdc * u) / (1 + kdc * u31);

        wg = 2 * `M_PI * gscale;
        wk = 2 * `M_PI * kscale;
        wf = 2 * `M_PI * fscale;
        gorder = gd4 != 0 ? 4 : gd3 != 0 ? 3 : gd2 != 0 ? 2 : gd1 != 0 ? 1 : 0;
        corder = cd2 != 0 ? 2 : cd1 != 0 ? 1 : 0;
        forder = fd4 != 0 ? 4 : fd3 != 0 ? 3 : fd2 != 0 ? 2 : fd1 != 0 ? 1 : 0;

        // full-code response
        I(g0) <+ V(g0) + gd1 * V(g1) + gd2 * V(g2) + gd3 * V(g3) + gd4 * ddt(V(g3)) / wg - V(in_p, in_n);
        I(g1) <+ V(g1) - (gorder >= 1) * ddt(V(g0)) / wg;
        I(g2) <+ V(g2) - (gorder >= 2) * ddt(V(g1)) / wg;
        I(g3) <+ V(g3) - (gorder >= 3) * ddt(V(g2)) / wg;
        yg = gn0 * V(g0) + gn1 * V(g1) + gn2 * V(g2) + gn3 * V(g3) + gn4 * ddt(V(g3)) / wg;

        // compression, in series
        I(c0) <+ V(c0) + cd1 * V(c1) + cd2 * ddt(V(c1)) / wk - yg;
        I(c1) <+ V(c1) - (corder >= 1) * ddt(V(c0)) / wk;
        yc = cn0 * V(c0) + cn1 * V(c1) + cn2 * ddt(V(c1)) / wk;

        // feedthrough, in parallel
        I(f0) <+ V(f0) + fd1 * V(f1) + fd2 * V(f2) + fd3 * V(f3) + fd4 * ddt(V(f3)) / wf - V(in_p, in_n);
        I(f1) <+ V(f1) - (forder >= 1) * ddt(V(f0)) / wf;
        I(f2) <+ V(f2) - (forder >= 2) * ddt(V(f1)) / wf;
        I(f3) <+ V(f3) - (forder >= 3) * ddt(V(f2)) / wf;
        yf = fn0 * V(f0) + fn1 * V(f1) + fn2 * V(f2) + fn3 * V(f3) + fn4 * ddt(V(f3)) / wf;

        // current into the summing node
        I(out_p, out_n) <+ -(weight * yc + yf) / rsum;
    end
endmodule

// ----------------------------------------------------------------------
// Summer
// ----------------------------------------------------------------------
//
// Each summing node returns to ground through rsum / 2, so the summed tap
// current appears across them times rsum, and the output repeats it. The
// taps' fits already hold the summer's and the load's response.

module equalizer_summer(in_p, in_n, out_p, out_n);
    inout in_p, in_n, out_p, out_n;
    electrical in_p, in_n, out_p, out_n;

    parameter real rsum = 50.0 from (0:inf);
    parameter real vcm  = 0.0;

    analog begin
        I(in_p) <+ 2 * V(in_p) / rsum;
        I(in_n) <+ 2 * V(in_n) / rsum;
        V(out_p) <+ vcm + V(in_p, in_n) / 2;
        V(out_n) <+ vcm - V(in_p, in_n) / 2;
    end
endmodule
