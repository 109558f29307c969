# flow: the stock flow stopped at the floorplan under `make signoff`

**Symptom.** In CI on e5828e1 and on 66aae57 (2026-12-23) the flow bench ended after 49 s with
"make exited 2": orfs.log began "No rule to make target .../2_1_floorplan.sdc, needed by
.../2_floorplan.sdc", and every flow row was not measured. The same bench had passed in CI on
8c072bc.

**Cause.** `make signoff` now runs the two configurations side by side (`$(MAKE) -k -O -j2`).
Its flags reach flow/run.py through MAKEFLAGS, and the stock flow's own make then ran with -j2;
its Makefile is not safe in parallel. `MAKEFLAGS="-O -j2" python3 flow/run.py` gave the same
failure outside signoff.

**Fix.** flow/run.py drops MAKEFLAGS, MFLAGS, GNUMAKEFLAGS, MAKELEVEL and MAKEOVERRIDES from the
flow's environment. With MAKEFLAGS="-O -j2" set the bench then ran whole in 326 s (4 cores):
setup slack 0.333 ns slow and 2.621 ns fast, hold 0.132 ns fast and 0.357 ns slow, no
unconstrained endpoint, DRC 0, LVS 0, the figures of CI on 8c072bc.
