# loop: device bypass drew a false current from vctrl

**Symptom.** The loop bench's start run (pll_core at the ring's lock voltage, pump tri-stated,
no reference; tt) showed vctrl settling 0.5 mV below vc1 and vc1 falling about 1.2 mV a
microsecond: about 0.2 to 0.3 uA leaving the filter, which in lock is a static phase error of
some 270 ps at code 12.

**Cause.** `.option bypass=1` in the loop decks (model/loop.sp, settle.sp, lockring.sp), added to
cut the whole loop's run time. vco_ring alone at 0.9856 V from a source (trap, 25 ps steps,
band 7) drew a mean of +92 nA from that source over 50 to 200 ns with bypass=1, against -6 nA
with bypass=0; an operating point of the same ring draws 0 A. A bypassed device keeps its last
charges, so the gate charge of the ring's starving devices is not conserved over a cycle.

**Fix.** No device bypass in any loop deck. The earlier whole-loop figures made with bypass
(tt: -65.9 dBc and 10.6 ps, against -78.7 dBc and 4.3 ps without it; notes/failures/loop-run-time.md)
carried this error.
