# flow: fb_clk was constrained below the ring's maximum over N = 16

**Symptom.** flow/pll_ctrl.sdc clocked fb_clk at 8 ns (125 MHz), from a ring maximum of about
1.6 GHz. The drawn ring's extraction, band 7 at Vctrl = Vdd, ff, 1.89 V, runs 2.563 GHz at
-40 C and 2.350 GHz at 125 C (one ngspice run each, the div bench's ring deck); over N = 16
that is 160 MHz, 6.24 ns, and the divider is built to divide right to 10% above the ring's
maximum (2.82 GHz, 176 MHz). The fb domain's paths and the fb crossings' bounds were timed
against a period 28% too long.

**Cause.** The constraint kept the architecture's first figure, fb up to 100 MHz (a ring maximum
of 1.6 GHz over 16); the ring's maximum at ff was never carried into the SDC.

**Fix.** fb_clk at 5.6 ns (178.6 MHz, above 2.82 GHz / 16), and the crossings' bounds from and to
fb_clk (a, b, c, f) at the same 5.6 ns, the faster clock's period. `signoff sim` of the flow
bench then: fb_clk's worst setup slack 0.462 ns at the slow corner (fb_count[0] to fb_count[9])
and 3.852 ns at the fast; the block's worst setup 0.326 ns (slow, the APB read path) and hold
0.146 ns (fast); no unconstrained endpoint, DRC 0, LVS 0.
