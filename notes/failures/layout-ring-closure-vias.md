# Loop closure vias of the drawn ring

Symptom: the first assembly of the ring (layout/vco_ring.tcl) had 23 Magic DRC errors, all at the
two via stacks that take the loop from stage 5's out up to metal4 and back down to stage 1's in:
metal4 overlap of via3, metal3 minimum area and metal3 overlap of via3 in one direction.

Cause: via2 and via3 were stacked on the 0.3 um metal2 pin with no pad of their own, and the
metal4 wire was 0.3 um wide, narrower than the via3 with its enclosure.

Fix: a 0.5 um square of metal3 and of metal4 around each stack (0.25 um2, the metal3 minimum
area), and the metal4 wire 0.4 um wide. The ring is then clean in Magic's full rules and in the
kit's KLayout deck (signoff/vco_ring.toml).
