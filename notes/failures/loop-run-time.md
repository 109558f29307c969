# loop: the whole transistor loop runs far over its time budget

**Symptom.** The first whole run of `python3 model/run.py --transistors` at tt (1.8 V, 27 C;
pll_core with every block its cell; 3 us settling and a 2 us window, trap, 25 ps steps at
most) locked, but took 10 535 s of wall time on one core (loop_run_s = 10534.5, 2026-12-21,
build/loop/tt/run.out): seven times the loop bench's budget of 25 core-minutes a corner (the
architecture, Budgets: transistor loop run). The whole CI budget (45 minutes on 8 cores) cannot
hold it.

**Cause.** The run is about 205 000 time points (the 25 ps cap, 50 steps a VCO cycle, sets
nearly all of them: the window saved 41 points a ns), about 5 Newton iterations a point, and
every iteration evaluates every device of the loop. Timed on 10 ns of the same deck at tt
(about 430 points, one core): about 20 s for the whole loop; by block, with the others ideal,
about 0.3 to 0.4 ms an iteration each for the PFD, the ring, the mux, the pump and the divider,
and 1.1 ms for the first vpreset (since made leaner). KLU took three times the iterations
(loop-klu-solver.md); a 50 ps cap saved only a fifth of the points, because the truncation
error then sets the step (and the tool facts ask for 50 steps a cycle); the kit's start-up file
(`ngbehavior=hsa`) cost about 1.7 times against none on the same deck with the same result, but
it is the sign-off tool's setting for this kit and is kept.

**Fix, in part.** `.option bypass=1` in model/loop.sp (about 1.5 times faster on the 10 ns
deck) and the leaner vpreset (about a fifth of the iteration time). The bench's time-out is
160 minutes (signoff/paced_ring.toml) so that the run can finish. The run is still over its
budget: the miss stands in signoff/pending (loop_bench_time, ci_time) with the measured times.
What is left to try: fewer devices in the blocks that switch at 800 MHz (the mux's resynchronising
flops, the PFD's kit flip-flops, the divider's first cells).

**What the speed-up moved.** The same tt loop with bypass and the leaner vpreset (signoff sim,
2026-12-22) gave spur_dbc -65.9 and phase_error_ps 10.6, against -78.7 and 4.3 in the first
whole run; freq_error_ppm 1.98 against 1.48, duty 49.25 against 49.23 %, power 5.08 mW both.
The two runs differ in both changes, so which one moved the figures was not separated; the
vpreset is off in lock (en = 0, leakage 0.03 nA), which points at bypass. Both stay far inside
their rows (-32 dBc, 300 ps), but below about -60 dBc and 10 ps these runs do not resolve the
figures: a run without bypass at a tighter reltol is the check still owed.

**Later.** The bypass is gone from every loop deck: it drew a false current from vctrl
(notes/failures/loop-bypass-charge.md). The loop bench's three runs replaced the whole run in
CI; the whole run stays as `make loop-long`.
