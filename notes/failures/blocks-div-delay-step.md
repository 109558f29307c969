# model: the divider's delay moved by 8 ps with the time step

**Symptom.** The divider's clk-to-fb delay at N = 32, 800 MHz read 368.4 ps at 50 steps a clock
period (25 ps), 373.1 ps at 25 steps and 360.4 ps at 15 steps (tt, default tolerances).

**Cause.** At the default truncation tolerance the step control leaves few points on fb's edge,
so the crossing found by linear interpolation depends on where the points fall. A 5 ps ceiling
read 360.24 ps, and a 10 ps ceiling 361.0 ps.

**Fix.** The pfd bench's setting, `reltol=1e-4 trtol=1`, with the 25 ps ceiling: 360.23 ps, within
0.1 ps of the 5 ps run, for 1.7 times the 25 ps run's time (model/blocks_div.sp).
