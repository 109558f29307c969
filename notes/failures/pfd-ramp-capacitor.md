# pfd: a res_high_po into cap_mim_m3_1 spans more than the pulse's window

**Symptom.** The reset delay made as a ramp, t = Rref C with Rref a res_high_po and C a
cap_mim_m3_1, moves with R C alone. Scratch runs of the kit devices (build/scratch, the corners of
doc/corners.md, 2026-12-23): res_high_po from 7.38 k (low, -40 C) to 10.34 k (high, 125 C) for
8.73 k at tt; a 10 x 10 um cap_mim_m3_1 from 180 fF (low) to 234 fF (high) for 206 fF. The
product spans 1.82 times, more than the 1.6 times of the 250 to 400 ps window, before any gate
delay is added.

**Cause.** The kit's resistor and capacitor corners move together (res and cap both high or both
low), so a resistor's and a MIM's spreads multiply.

**Fix.** C is the gate of an nfet in inversion (the ramp stays above 0.6 Vdd): a 10 x 1 um gate at
1.2 V read 78.9 to 80.8 fF over the same corners. The MIM is kept for nothing in the delay.
