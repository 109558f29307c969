# vpreset: the middle taps did not settle at ss, -40 C

**Symptom.** The vpreset bench at ss, 1.71 V, -40 C (`signoff sim ... vpreset --corner ss --at
temp=-40`, 2026-12-22) read a tap error of 4.84% of Vdd and a settling time of 2.48 us against
budgets of 0.5% and 1.28 us. Taps 5 and 6 (0.55 and 0.60 Vdd) never reached their value in the
2.5 us that the bench gives each code, and taps 4 and 7 took 1.38 and 2.30 us. At tt, ss, ff and
at the other crossings every tap settled within 0.9 us.

**Cause.** The taps near 0.55 Vdd pass through an nfet with Vgs = Vdd - Vtap or a pfet with
Vsg = Vtap, both about 0.8 to 1.0 V. At ss and -40 C both thresholds are high: a standard nfet
conducts 2.6 uS/um and a pfet 0.2 uS/um at 0.55 Vdd (26 and 21 at ss, 125 C). The tree was sized
at the three corners, where slow comes with hot.

**Fix.** The p tree and its enable device are lvt, and so is the n path of taps 4 and 5
(48 uS/um for an lvt pfet at 0.55 Vdd, ss, -40 C). An lvt device must not sit with Vgs = 0 and
the supply across it when the block is off: an lvt pfet leaks 0.5 uA/um there at ff, 1.71 V,
125 C. So the ladder's switch moved from the bottom (nfet) to the top (hvt pfet, 1500 um): off,
the ladder, both trees and vsp sit at vss, the n tree's holders pull to vss, and the n root
(standard) is held off by t3r = NOR(t3, ensb). MEP is lvt with L = 1 and 200 um, because its
reverse Vsg is only 0.34 V at vc1 = 0.8 Vdd and a shorter lvt device leaks 215 pA/um there.
The vpreset bench (committed bench, with the mended cell, 2026-12-22):

| corner | taps (% Vdd) | settling (us) | leakage (nA) |
|---|---|---|---|
| tt | 0.210 | 0.624 | 0.040 |
| ss | 0.207 | 0.875 | 0.040 |
| ff | 0.237 | 0.424 | 0.042 |
| ss, -40 C | 0.219 | 1.134 | 0.038 |
| ff, 1.71 V, 125 C | 0.244 | 0.491 | 0.167 |
| ss, low R and C | 0.273 | 0.603 | 0.040 |
| ff, high R and C | 0.180 | 0.640 | 0.042 |

Before the mend the same bench read 0.136, 0.168 and 0.090% of Vdd for the taps at tt, ss and ff:
the top switch moves every tap down by up to 0.25% of Vdd. Settling at ss, -40 C (1.13 us) and
leakage at ff, 1.71 V, 125 C (0.17 nA) are the closest to their budgets. The supply current when
off fell from 0.77 to 0.15 uA at ff, 1.71 V, 125 C. The lvt enable device's gate charge moves vc1
by up to 4 mV when en falls (a scratch run at taps 0, 5, 6, 10 over five corners), a tenth of one
preset step.
