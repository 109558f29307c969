# cp bench: the switched-charge run's time step

**Symptom.** The first switched-charge run took 25 s a case (123 ns with 5 ps steps), 100 s for
the four cases on top of the bench's 113 s; with 20 ps steps it read -2.82 fC where 2 ps steps
read -2.63 fC (code 63, 0.8 Vdd, tt).

**Cause.** The net is about 1% of each pulse's charge (16 to 63 fC), so a step error of a few
tenths of a percent at the edges shows directly; a coarse fixed step misses the inverters' edges.

**Fix.** Steps of 50 ps at most with trtol = 1 and reltol = 1e-4: the step control resolves the
edges and the flat 39 ns between pulses costs little. Code 16, 0.8 Vdd: 0.823 fC against 0.809
with 2 ps steps (0.35 ps); code 63: -2.635 against -2.630 fC. 4 s a case.
