# pfd: the operating point put a comparator node at -110 V

**Symptom.** An operating point of the cell alone (ref, fb and rst at 0 V; scratch deck, ff,
1.89 V, 125 C, 2026-12-23) converged with b at -109.7 V and 6.8 mA from vdd through the comparator's
pull-up.

**Cause.** b was held only by a pfet pulling up and a res_xhigh_po pulling down. The kit's
res_xhigh_po has a body resistance that falls with the voltage across it and with its substrate
bias, so a large negative b is a solution of the nonlinear equations; Newton found it.

**Fix.** The pull-down on b is a res_high_po (28 k, a linear body). The operating point then reads
b between 0.03 and 0.24 V at tt, ss, ff and X1 to X5. The other res_xhigh_po of the cell sit
between nodes that a diode or a diode-connected device holds (nb, out at vpb).
