// PACED-RING model: the ring and its divider in the phase domain, one band at one corner
`include "constants.vams"
`include "disciplines.vams"

// (u)+^3, the spline's basis
`define cube(u) ((u) > 0 ? (u)*(u)*(u) : 0.0)

module paced_vcodiv(vctrl, fb, phx);
    input vctrl;
    output fb, phx;
    electrical vctrl, fb, phx;

    parameter real vdd = 1.8 from (0:inf);
    parameter integer n = 32 from [1:inf);
    parameter real fref = 25e6 from (0:inf);
    // first fb rising edge. The divider's clk-to-fb delay goes in here too: at a steady
    // frequency it is a constant shift, and absdelay is wrong in OpenVAF.
    parameter real tfirst = 10e-9;
    parameter real tr = 50e-12 from (0:inf);
    parameter real rout = 500 from (0:inf);

    // The band's curve from model/fit.py: ln(f / 1 Hz) is a natural cubic spline in x, vctrl in
    // taps above 0.20 Vdd (the taps 0.30 .. 0.80 Vdd at x = 2 .. 12). Its knots are the inner
    // taps where the ring runs, two taps below the lowest and one above the highest (c = 0
    // elsewhere), so it is linear in x below the lowest knot and above x = 13.
    parameter real a = 20.0;
    parameter real b = 0.0;
    parameter real c0 = 0.0, c1 = 0.0, c2 = 0.0, c3 = 0.0, c4 = 0.0, c5 = 0.0, c6 = 0.0,
                   c7 = 0.0, c8 = 0.0, c9 = 0.0, c10 = 0.0, c11 = 0.0, c12 = 0.0, c13 = 0.0;

    real x, f, theta, w;

    analog begin
        // ring frequency
        x = (V(vctrl) / vdd - 0.20) / 0.05;
        f = exp(a + b * x + c0 * `cube(x) + c1 * `cube(x - 1) + c2 * `cube(x - 2)
                + c3 * `cube(x - 3) + c4 * `cube(x - 4) + c5 * `cube(x - 5) + c6 * `cube(x - 6)
                + c7 * `cube(x - 7) + c8 * `cube(x - 8) + c9 * `cube(x - 9) + c10 * `cube(x - 10)
                + c11 * `cube(x - 11) + c12 * `cube(x - 12) + c13 * `cube(x - 13));

        // excess phase in fb cycles
        V(phx) <+ idt(f / n - fref, 0);

        // fb: rises where theta crosses an integer, falls half a cycle later
        theta = fref * ($abstime - tfirst) + V(phx);
        // d theta / dt = f / n, and tanh's 10-90% span is 2 atanh(0.8)
        w = 2 * 1.0986123 * n / (`M_TWO_PI * f * tr);
        I(fb) <+ (V(fb) - vdd * (1 + tanh(w * sin(`M_TWO_PI * theta))) / 2) / rout;
    end
endmodule
