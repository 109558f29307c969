# The drawn ring's extraction, one device a finger

Symptom: with signoff's own extraction of the drawn ring, the vco bench's six runs (three corners,
-40 and 125 C) had not finished after about 10 minutes, where the schematic's runs take 71 to
149 s each in CI.

Cause: that extraction lists every finger as a device, about 3,900 transistor instances where the
schematic has about 100 with m, and ngspice evaluates each one.

Fix: layout/vco_ring.tcl extracts the ring itself with `ext2spice merge aggressive`, which writes the
fingers of each device as one instance with m (115 instances), with the wiring and coupling
capacitance, and both configurations simulate that netlist (extracted = ... in signoff). signoff
checks that it matches the schematic and holds at least half of Magic's capacitance. The same
six runs then took 131 s in all, side by side on six cores. One 20 ns run of the
ring alone at tt took 7.9 s on this netlist and 10.2 s on the schematic.
