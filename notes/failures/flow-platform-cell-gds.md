# flow: 190 DRC marks in the routed logic, all in two standard cells

**Symptoms.** The flow bench's first run on pll_ctrl: Magic's full rule deck gave 190 marks on
the routed GDS, all "poly overlap of poly contact < 0.08um in one direction (licon.8a)", two in
each of the 94 clkdlybuf4s15_1 the flow used as port buffers and one in an a2111oi_0 (found by
the marks' coordinates against the placed instances). With the clkdlybuf4s cells set as don't-use,
two marks remained, in two a2111oi_0.

**Cause.** The flow streams the standard cells from the platform's own copy of the library's GDS
($FLOW_HOME/platforms/sky130hd/gds), which differs from the kit's (sky130A/libs.ref). Every cell
of the kit's GDS, checked alone in Magic, shows no licon.8a mark; the platform's clkdlybuf4s15_1
and a2111oi_0, checked alone the same way, show two and one.

**Fix.** flow/run.py passes GDS_FILES with the kit's sky130_fd_sc_hd GDS, so the flow merges the
kit's cell layouts; no cell is left out of synthesis, and the rule deck is the kit's full one.
