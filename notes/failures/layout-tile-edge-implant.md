# Implants of abutted tiles too close

Symptom: with the stage tile's diffusion 0.2 um from its left and right edges, two abutted tiles
would put their implants about 0.15 um apart, against the 0.38 um rule. Magic's DRC of the
abutted pair did not flag it: it does not check implant spacing between cells. The bias tile's
tap rows ended 0.2 and 0.3 um from its right edge in the same way.

Cause: the tile margin was set from the diffusion rules alone; the implant grows 0.125 um past the
diffusion.

Fix: every diffusion keeps 0.32 um from a tile edge that another tile abuts (layout/vco_stage.tcl,
layout/periphery.tcl), so the implants of two tiles stay 0.39 um apart or more.
