# loop: the start run at ff passed its own 900 s limit in CI

**Symptom.** CI on a clean clone of 4f592f7 (2026-12-24, 8 cores, empty HOME, with the whole-loop
run of `make loop-long` at ff beside it for its first half hour) stopped the loop bench at ff:
"ngspice ran over 900 s on .../loop/ff/start.sp". The load was 20 to 22 runnable processes on 8
cores. The CI run was stopped after 32 minutes, the bench having failed, with the loop bench at tt and ss past their
start runs and the logic bench (31 cases, none failed), the vco, model and mux benches done.

**Cause.** Each of the loop bench's ngspice runs had a wall-clock limit of its own (pre-run and
start run 900 s, ring 1200 s, settling 2400 s, ten-cycle 3600 s), set from their times alone.
The start run (pll_core from the ring's lock voltage, pump tri-stated) took 443 to 544 s at ff
with the machine loaded to 6 to 15; at 20 to 22 it passes 900 s.

**Fix.** Every run of the bench may take the bench's whole 90 minutes; signoff's limit on the
bench is the one that governs. A hung ngspice still ends the bench, at signoff's limit.
