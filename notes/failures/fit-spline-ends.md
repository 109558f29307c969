# fit: the band's curve 1.7% off between the two lowest taps

**Symptom.** A natural cubic spline in ln f with its knots on the 11 taps reproduced vco_ring at
tt within 0.42% from 0.35 to 0.80 Vdd, but missed by 1.72% (band 0) and 1.54% (band 7) between
0.30 and 0.35 Vdd (41 points a band, 0.0125 Vdd apart, build/scratch).

**Cause.** A natural spline is straight at its end knots. At the bottom of the window ln f of the
starved ring still bends hard (its slope falls from 1.9 to 1.3 a tap step over the first three
taps), and the end condition forced the first interval straight.

**Fix.** The end knots move one tap beyond the lowest and the highest running taps (0.25 and
0.85 Vdd for a ring that runs at every tap): the spline still passes through every tap, the end
intervals bend with the data, and ln f is straight only outside 0.25 to 0.85 Vdd. Worst error
on the same points 0.81% (band 0, 0.3125 Vdd) and 0.52% (band 7); from 0.35 Vdd up 0.43%.
