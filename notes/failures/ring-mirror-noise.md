# vco_ring: the vp mirror's flicker takes the jitter to 51 ps

**Symptom.** The jitter budget (model/jitter.py on the schematic, 10 kHz to 12.5 MHz at 800 MHz)
reads 51.2 ps at tt, 28.8 ps at ss and 25.1 ps at ff, against the specification's 15 ps and the
architecture's 8 ps. The ring gives 51.0, 28.7 and 24.8 ps, and of that the mirror through vp
gives 50.9, 28.5 and 24.4 ps; the five stages give 3.1, 3.3 and 4.7 ps, within the ring's 6 ps.

**Cause.** MN1 and MP1 are 2 units each of the balanced unit at L = 0.155 um (0.13 um2 of gate
for MN1), and vp biases 126 PMOS starving units in each of the five cells in band 7 (42 in
band 0). The mirror's noise current reaches every stage's PMOS current multiplied by that ratio,
and all five stages alike. MN1's flicker sets vp's noise (30 pA/rtHz at 1 MHz into 0.31 mS at
tt). A direct run at tt moves the ring by 5.5 MHz for each uA injected into vp; the impulse
sensitivity predicts 6.0 MHz.

**Fix.** Open: the ring is not resized in this round. vp's noise voltage falls about as 1/k for
k mirror units at one current density, and as 1/(W L) at a fixed current and W/L, so the
mirror's share falls as the square root of either. About a hundred times less noise power at vp
brings it near 5 ps at tt.
