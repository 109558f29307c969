# model: the pump's block run read code 32 still moving

**Symptom.** With the six-bit DAC the model bench stopped at ss: "the up current at code 32 is
still moving (6.29643e-05 then 6.30805e-05 A)", 0.18% between the last two 200 ns windows of a
4 us hold, over the 0.1% check.

**Cause.** Turning bit 5 on joins its gate line, 32 units of 16/4 held at vdd, to pg. A1 slews
that charge off with its few uA of tail current. The block run's deck at ss (scratch copy,
holds stretched to 12 us, i(vvc) written out) read the UP current at code 32 as 8 uA 1 us after
the step and within 2e-4 of its final 63.38 uA only after 6.2 us (code 16: 3.4 us; DN code 32:
5.4 us). At 4 us it read 63.08 uA, 0.5% low.

**Fix.** The block run holds each level 10 us (14 levels, 140 us of simulated time, a few
seconds at ss). The pump is unchanged. The logic writes the code once before it closes the
loop, so the recovery after a code write, now up to about 6 us at ss, is for the logic to wait
out. The older note names a pending row pump_code_settling for this; signoff/pending holds no such
row, and one is owed.
