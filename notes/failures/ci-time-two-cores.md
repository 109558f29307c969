# CI: over the architecture's 110 minutes on two cores

**Symptom.** CI held to two cores (taskset -c 0,1, clean clone of 92b0895, empty HOME) took
7215 s (120.3 min), 237.3 core-minutes, against the architecture's 110 minutes on 2 cores
(Budgets: CI). Since then the drawn ring's configuration and the flow bench came in: CI on eight
cores on 8c072bc used 261.8 core-minutes (257.0 user, 4.8 system), so two cores need at least
about 131 minutes.

**Cause.** The core time is the benches' own simulation, spread over three corners: in CI on
8c072bc the loop bench took 891, 879 and 1368 s of wall time at tt, ss and ff (about 20 to 35
core-minutes each, its settling runs, the ring's lock search and pre-run, the two ten-cycle
transistor runs and the model's step cases), the mux bench about 10 to 16 core-minutes a corner
(one 5.9 us run of the mux, the buffer and the kit's drivers at a 25 ps largest step), the model
bench 6 to 9 a corner, the faults check 612 s of wall time (the cp, model and logic benches again,
patched), and the flow bench about 10.

**Attempts.**
1. `.option bypass=1` in the mux bench (a copy of the tree, 2026-12-23, `signoff sim ... mux
   --corner tt`, side by side with an unchanged copy on the same loaded machine): 600 against
   666 s of user time, every figure the same (min_phase_pct 49.64, duty 50.15, 80 events, no mode
   error). About 2 core-minutes a corner, 6 in all: not enough to matter, and not run at ss and
   ff, so not taken into the bench.

**State.** Open (signoff/pending, ci_time_two_cores). Reaching 110 minutes needs about 40
core-minutes less, which only the loop bench (about 80 of them) could give; no cut of it was
tried in this session.
