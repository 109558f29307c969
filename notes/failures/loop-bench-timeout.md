# loop: the bench passed its 45-minute time-out in CI

**Symptom.** CI on a clean clone of e5828e1 (2026-12-23, 8 cores, empty HOME) failed: the loop
bench at tt and ff had not finished after its 45 minutes, so every loop row gave no value. At ss
it finished in 2596 s of wall time and 50.2 core-minutes (loop_core_min), 1600 s of it in the two
ten-cycle runs side by side; the same runs had taken 262 to 438 s alone before this round. The whole
CI run took 4487 s (74.8 min) and 481 core-minutes.

**Cause.** Two things together. The ten-cycle deck is pll_core with every block its cell, and the
blocks grew: the divider's keepers (5 x 36 transistors more), the PFD's ramp, amplifier and
four-drive flip-flops, the pump's make-before-break switches and buffer: 1053 transistors against
780 (the extracted ring counted in both). The step stays at its 25 ps cap (19 723 points at ss), so
the cost goes with the device evaluations: 30 ns of the tt deck alone took 29.2 s of transient
analysis (1285 points, 4.6 Newton iterations a point; ngspice's rusage), about 470 s for a
ten-cycle run. And the machine was loaded to 17 runnable processes on 8 cores (the div and
div_temp benches run three decks side by side, the loop bench two), so each run had about half
a core.

**Fix.** The bench's time-out is 90 minutes. The cost itself stands: CI's time is over the
architecture's 45 minutes on eight cores and stays on the pending list with its figures.
