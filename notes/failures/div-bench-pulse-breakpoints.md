# div: the kHz cases miscounted in the simulator, not in the circuit

**Symptom.** div at ss, 1.71 V, -40 C, clocked at 2.858 kHz (the ring's band 0 at 0.30 Vdd there),
N = 16: fb periods of 9 and 6 input periods (trap), 12 and 17 (gear); cell 1's output glitched at
a falling edge of its clock.

**Cause.** ngspice stepped across a 100 ps edge of the clock's pulse source in one step of 157 ns
(from 8.483911 ms), so the whole chain switched inside one step. The first edges were resolved;
later ones were not: the pulse source finds its next breakpoint by reducing the time modulo the
period, and with times that are not exact in binary that lands just short of the edge, so the
edge's end is never a breakpoint and the step (up to 1/15 of a period, 23 us here) runs over it.

**Fix.** benches/div.py puts the pulse's delay, edge, high time and period on a grid of 2^-50 s,
where every sum is exact. The same deck then divided right at N = 16, 17, 30, 31 and 32 (a scratch
run of the keeper cell), and the div_temp bench at ss, -40 C reads 0 wrong cases at 2.858 kHz.
