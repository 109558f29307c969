# vpreset: the switches' junctions leaked 3 nA off vc1 hot

**Symptom.** With the junction areas of the kit's symbols on every transistor (nf = 1), the
vpreset bench read 3.10 nA into vc1 with en = 0 at ff, 1.71 V, 125 C (2.97 nA at ss, 125 C)
against the 0.2 nA budget, and 0.19 nA into vctrl; the same cell without junctions read 0.17 nA.

**Cause.** Junction leakage of n+ to the substrate, flat in reverse bias, about 11 pA per um of
width at 125 C as single fingers and the same at every corner: MEN (280 um lvt) drew 3.07 nA off
vc1 and the bypass nfet 0.66 nA off each of vc1 and vctrl; the p+ junctions (bypass pfet, MEP)
pushed 0.3 to 0.5 nA back in. On top, MEP's channel leaks 0.13 to 0.16 nA at vc1 = 0.8 Vdd.

**Fix.** Three steps, each measured with the same bench at the three corners and the crossings:
- MEN and MEP as pairs of fingers with the shared drain on vc1: 3.3 pA/um n+ (11 before) and
  0.6 pA/um p+ (8 before). Leakage then 0.86 to 1.02 nA.
- The bypass gate across R dropped: vctrl follows vc1 through R (R C2 = 38 ns). vctrl now has no
  device of the cell on it (0 nA); settling at ss, 1.71 V, -40 C went from 1.14 to 1.17 us.
- A replica of MEN's n+ junction (lvt, paired fingers, drain and source joined) whose current a
  1:1 hvt mirror returns into vc1, sized for MEN's junction plus half of MEP's largest channel
  leakage: the net stays within +-0.1 nA. A p+ diode sized to cancel the n+ junction was set aside:
  n+ and p+ leakage are separate process quantities, and a replica of the same junction tracks.

After: largest leakage 0.095 nA (ff, 1.71 V, 125 C), 0.070 nA at ss, 0.080 nA at ff, 1.89 V,
125 C, 0.011 to 0.013 nA cold (gmin); taps as before, settling up to 0.05 us longer (0.68 us at
tt, 1.17 us at ss, 1.71 V, -40 C, the slowest).
