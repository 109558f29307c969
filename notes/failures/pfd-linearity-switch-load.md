# pfd: the lagging output came out short once Q drove the ramp's switches

**Symptom.** With the ramp's and the comparator's switches on the flip-flops' Q (dfrtp_1), the pfd
bench read pfd_gain_error_ps 20.9 at tt and 28.9 at ss against 20 (`signoff sim
signoff/paced_ring.toml pfd --corner tt|ss --samples 0`, 2026-12-23), and only with ref leading:
at +2 ns up was 2304.2 ps against dn 283.3 ps. After the fix below, ss, 1.71 V, 125 C with low R
(X3) still read 16.0 ps.

**Cause.** (a) The output that arrives second is the one whose Q closes the switch stacks: its Q
edge meets the stacks' charge as they start to conduct, the other's does not, and the upper and
lower switches of one stack differ. (b) At X3 the lagging pulse is under 300 ps and nand2_2 with the
transmission gate behind it had not settled x (0.14 V left on td) when rstb came, so that output
ended early.

**Fix.** (a) dfrtp_4 (the same flip-flop, four times the output drive, the same clock and reset
load): 8.3 and 12.5 ps; then each stack split in two of opposite order, so qu and qd each drive one
upper and one lower switch: 4.3 and 7.3 ps. (b) nand2_4 for the output gating, with a w 5 pull-down
on rstb: 6.4 ps at X3.
