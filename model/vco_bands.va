// PACED-RING model: the ring's eight bands and its divider in the phase domain, at one corner
`include "constants.vams"
`include "disciplines.vams"

`define cube(u) ((u) > 0 ? (u)*(u)*(u) : 0.0)

// One band's curve: V(f) is the ring's frequency in GHz at vctrl, the spline of model/fit.py
// (ln f natural cubic in x, the taps 0.30 .. 0.80 Vdd at x = 2 .. 12).
module paced_curve(vctrl, f);
    input vctrl;
    output f;
    electrical vctrl, f;

    parameter real vdd = 1.8 from (0:inf);
    parameter real a = 20.0;
    parameter real b = 0.0;
    parameter real c0 = 0.0, c1 = 0.0, c2 = 0.0, c3 = 0.0, c4 = 0.0, c5 = 0.0, c6 = 0.0,
                   c7 = 0.0, c8 = 0.0, c9 = 0.0, c10 = 0.0, c11 = 0.0, c12 = 0.0, c13 = 0.0;

    real x;

    analog begin
        x = (V(vctrl) / vdd - 0.20) / 0.05;
        V(f) <+ 1e-9 * exp(a + b * x + c0 * `cube(x) + c1 * `cube(x - 1) + c2 * `cube(x - 2)
                + c3 * `cube(x - 3) + c4 * `cube(x - 4) + c5 * `cube(x - 5) + c6 * `cube(x - 6)
                + c7 * `cube(x - 7) + c8 * `cube(x - 8) + c9 * `cube(x - 9) + c10 * `cube(x - 10)
                + c11 * `cube(x - 11) + c12 * `cube(x - 12) + c13 * `cube(x - 13));
    end
endmodule

// The band that the band bits select, divided by N from the divider's bits: the excess phase
// of f / N against fref (bounded while the loop holds lock) and fb with real edges. The bits
// switch at Vdd / 2; N below 1 counts as 1 (the bits' first instant).
module paced_bands(f0, f1, f2, f3, f4, f5, f6, f7, band0, band1, band2,
                   n0, n1, n2, n3, n4, n5, fb, phx);
    input f0, f1, f2, f3, f4, f5, f6, f7, band0, band1, band2, n0, n1, n2, n3, n4, n5;
    output fb, phx;
    electrical f0, f1, f2, f3, f4, f5, f6, f7, band0, band1, band2, n0, n1, n2, n3, n4, n5, fb, phx;

    parameter real vdd = 1.8 from (0:inf);
    parameter real fref = 25e6 from (0:inf);
    parameter real tfirst = 10e-9;
    parameter real tr = 50e-12 from (0:inf);
    parameter real rout = 500 from (0:inf);

    real half, band, n, f, theta, w;

    analog begin
        half = vdd / 2;

        // band and N
        band = (V(band0) > half ? 1 : 0) + (V(band1) > half ? 2 : 0) + (V(band2) > half ? 4 : 0);
        n = (V(n0) > half ? 1 : 0) + (V(n1) > half ? 2 : 0) + (V(n2) > half ? 4 : 0)
            + (V(n3) > half ? 8 : 0) + (V(n4) > half ? 16 : 0) + (V(n5) > half ? 32 : 0);
        if (n < 1)
            n = 1;

        // the selected band's frequency, Hz
        case (band)
            0: f = 1e9 * V(f0);
            1: f = 1e9 * V(f1);
            2: f = 1e9 * V(f2);
            3: f = 1e9 * V(f3);
            4: f = 1e9 * V(f4);
            5: f = 1e9 * V(f5);
            6: f = 1e9 * V(f6);
            default: f = 1e9 * V(f7);
        endcase

        // excess phase in fb cycles
        V(phx) <+ idt(f / n - fref, 0);

        // fb rises where theta crosses an integer; tanh's 10-90% span is 2 atanh(0.8)
        theta = fref * ($abstime - tfirst) + V(phx);
        w = 2 * 1.0986123 * n / (`M_TWO_PI * max(f, 1.0) * tr);
        I(fb) <+ (V(fb) - vdd * (1 + tanh(w * sin(`M_TWO_PI * theta))) / 2) / rout;
    end
endmodule
