# cp bench: 50 ns steps misread the folded-cascode buffer's settling as leakage

**Symptom.** With buffer B as a folded cascode (cp-buffer-offset.md) the cp bench read cp_leak_na
0.30 nA at tt and 0.88 nA at ss (budget 1 nA), against 0.003 nA before; the operating point of
the same idle state read 0.4 pA at tt, and a scratch deck of one vctrl step with 1 ns steps read
0.055 to 0.080 nA 0.48 us after it at ss (codes 4 to 63), the junction leakage at 125 C.

**Cause.** The static states are transients of 50 us with steps of up to 50 ns. After each level's
18 mV step B settles over 0.2 us through its large input pair (the current into vctrl is 50 to
100 nA in the first 0.1 us); Gear integration with 50 ns steps gets that tail wrong, and the
level is read 0.48 us after the step: 0.88 nA at code 4, 0.25 nA at codes 31 and 63 (ss).

**Fix.** The off and idle states (which read pA) run with 20 ns steps at most: 64 to 95 pA at ss
against 71 to 84 pA with 5 ns steps; the up and dn states (uA) keep 50 ns. The four off and idle
transients a code take about 4 s each instead of 2.4 s at ss.
