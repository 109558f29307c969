# Whole transistor loop runs

Written by `make loop-long` (the Makefile appends one section a run, failures too): the command's
exit status and the rows and figures that `signoff sim longruns/paced_ring_long.toml loop` printed
at tt, ss and ff. Each run is pll_core with every block its transistor cell, from the transistors'
own lock point, 3 us of settling and 50 whole reference periods.
The rows cycle_count, correction_sign and model_agreement belong to the ten-cycle runs and the
step comparison of the loop bench in CI; this run prints no figure for them, so `signoff sim`
reports them not measured and the run exits 1 even where every row it prints is met.

## 2026-12-22 17:54 UTC, commit 09dd572, exit 1

```
loop tt: the command of bench loop exited with 1: model: signoff's netlist holds no ['sky130_fd_sc_hd__clkbuf_4']: list them in the loop bench's cell; see build/signoff/paced_ring_long.sim.loop/spec/loop/tt/command.log
loop ss: the command of bench loop exited with 1: model: signoff's netlist holds no ['sky130_fd_sc_hd__clkbuf_4']: list them in the loop bench's cell; see build/signoff/paced_ring_long.sim.loop/spec/loop/ss/command.log
loop ff: the command of bench loop exited with 1: model: signoff's netlist holds no ['sky130_fd_sc_hd__clkbuf_4']: list them in the loop bench's cell; see build/signoff/paced_ring_long.sim.loop/spec/loop/ff/command.log
row locked, not measured: 3 of 3 runs gave no value: at tt, the command of bench loop exited with 1: model: signoff's netlist holds no ['sky130_fd_sc_hd__clkbuf_4']: list them in the loop bench's cell; see build/signoff/paced_ring_long.sim.loop/spec/loop/tt/command.log
row locked_typical, not measured: 1 of 1 runs gave no value: at tt, the command of bench loop exited with 1: model: signoff's netlist holds no ['sky130_fd_sc_hd__clkbuf_4']: list them in the loop bench's cell; see build/signoff/paced_ring_long.sim.loop/spec/loop/tt/command.log
row cycle_count, not measured: 3 of 3 runs gave no value: at tt, the command of bench loop exited with 1: model: signoff's netlist holds no ['sky130_fd_sc_hd__clkbuf_4']: list them in the loop bench's cell; see build/signoff/paced_ring_long.sim.loop/spec/loop/tt/command.log
row correction_sign, not measured: 3 of 3 runs gave no value: at tt, the command of bench loop exited with 1: model: signoff's netlist holds no ['sky130_fd_sc_hd__clkbuf_4']: list them in the loop bench's cell; see build/signoff/paced_ring_long.sim.loop/spec/loop/tt/command.log
row duty_cycle, not measured: 3 of 3 runs gave no value: at tt, the command of bench loop exited with 1: model: signoff's netlist holds no ['sky130_fd_sc_hd__clkbuf_4']: list them in the loop bench's cell; see build/signoff/paced_ring_long.sim.loop/spec/loop/tt/command.log
row spur, not measured: 3 of 3 runs gave no value: at tt, the command of bench loop exited with 1: model: signoff's netlist holds no ['sky130_fd_sc_hd__clkbuf_4']: list them in the loop bench's cell; see build/signoff/paced_ring_long.sim.loop/spec/loop/tt/command.log
row spur_stretch, not measured: 3 of 3 runs gave no value: at tt, the command of bench loop exited with 1: model: signoff's netlist holds no ['sky130_fd_sc_hd__clkbuf_4']: list them in the loop bench's cell; see build/signoff/paced_ring_long.sim.loop/spec/loop/tt/command.log
row static_phase_error, not measured: 3 of 3 runs gave no value: at tt, the command of bench loop exited with 1: model: signoff's netlist holds no ['sky130_fd_sc_hd__clkbuf_4']: list them in the loop bench's cell; see build/signoff/paced_ring_long.sim.loop/spec/loop/tt/command.log
row power, not measured: 1 of 1 runs gave no value: at tt, the command of bench loop exited with 1: model: signoff's netlist holds no ['sky130_fd_sc_hd__clkbuf_4']: list them in the loop bench's cell; see build/signoff/paced_ring_long.sim.loop/spec/loop/tt/command.log
row model_agreement, not measured: 3 of 3 runs gave no value: at tt, the command of bench loop exited with 1: model: signoff's netlist holds no ['sky130_fd_sc_hd__clkbuf_4']: list them in the loop bench's cell; see build/signoff/paced_ring_long.sim.loop/spec/loop/tt/command.log
Not a sign-off. Schematic of vco_ring, div, pfd, cp, lpf and 4 more; runs in build/signoff/paced_ring_long.sim.loop/spec
```

## 2026-12-22 19:14 UTC, commit 46849a8, exit 1

```
loop tt: freq_error_ppm=0.16306, phase_error_ps=6.0332, spur_dbc=-75.679, duty_min_pct=49.361, power_mw=5.5847, loop_band=7, loop_code=12, loop_dc=42, loop_vlock_v=0.98564, loop_run_s=2438.2
loop ss: freq_error_ppm=0.10714, phase_error_ps=9.0014, spur_dbc=-72.977, duty_min_pct=49.606, power_mw=5.5819, loop_band=7, loop_code=30, loop_dc=17, loop_vlock_v=1.1356, loop_run_s=2215.9
loop ff: freq_error_ppm=0.24322, phase_error_ps=1.0016, spur_dbc=-61.259, duty_min_pct=48.538, power_mw=6.7682, loop_band=0, loop_code=11, loop_dc=45, loop_vlock_v=1.0517, loop_run_s=4010.1
row locked, met on the schematic: 0.24322 ppm (at most 100) at ff; 3 values from 0.10714 to 0.24322
row locked_typical, met on the schematic: 0.163064 ppm (at most 100) at tt
row cycle_count, not measured: 3 of 3 runs gave no value: at tt, no line 'count_errors = number' was printed (only: freq_error_ppm, phase_error_ps, spur_dbc, duty_min_pct, power_mw, loop_band, loop_code, loop_dc and 2 more); see build/signoff/paced_ring_long.sim.loop/spec/loop/tt/command.log
row correction_sign, not measured: 3 of 3 runs gave no value: at tt, no line 'correction_sign = number' was printed (only: freq_error_ppm, phase_error_ps, spur_dbc, duty_min_pct, power_mw, loop_band, loop_code, loop_dc and 2 more); see build/signoff/paced_ring_long.sim.loop/spec/loop/tt/command.log
row duty_cycle, met on the schematic: 48.5375 % (at least 40) at ff; 3 values from 48.538 to 49.606
row spur, met on the schematic: -61.2587 dBc (at most -32) at ff; 3 values from -75.679 to -61.259
row spur_stretch, met on the schematic: -61.2587 dBc (at most -35) at ff; 3 values from -75.679 to -61.259
row static_phase_error, met on the schematic: 9.00135 ps (at most 300) at ss; 3 values from 1.0016 to 9.0014
row power, met on the schematic: 5.58472 mW (at most 28) at tt
row model_agreement, not measured: 3 of 3 runs gave no value: at tt, no line 'step_error_pct = number' was printed (only: freq_error_ppm, phase_error_ps, spur_dbc, duty_min_pct, power_mw, loop_band, loop_code, loop_dc and 2 more); see build/signoff/paced_ring_long.sim.loop/spec/loop/tt/command.log
Not a sign-off. Schematic of vco_ring, div, pfd, cp, lpf and 5 more; runs in build/signoff/paced_ring_long.sim.loop/spec
```

## 2026-12-24 03:37 UTC, commit e1fe9b1, exit 1

```
loop tt: freq_error_ppm=1.3714, phase_error_ps=1.2491, spur_dbc=-72.046, duty_min_pct=49.569, power_mw=6.0751, loop_band=3, loop_code=10, loop_dc=49, loop_vlock_v=0.98131, loop_run_s=6374.6
loop ss: freq_error_ppm=0.065476, phase_error_ps=4.1033, spur_dbc=-68.156, duty_min_pct=49.484, power_mw=5.6257, loop_band=7, loop_code=18, loop_dc=29, loop_vlock_v=1.0209, loop_run_s=5801.4
loop ff: freq_error_ppm=-1.6234, phase_error_ps=1.7408, spur_dbc=-51.886, duty_min_pct=48.792, power_mw=6.8911, loop_band=0, loop_code=9, loop_dc=59, loop_vlock_v=0.99023, loop_run_s=8232.5
row locked, met on the schematic: -1.6234 ppm (at least -100, at most 100) at ff; 3 values from -1.6234 to 1.3714
row locked_typical, met on the schematic: 1.37142 ppm (at least -100, at most 100) at tt
row settled, not measured: 3 of 3 runs gave no value: at tt, no line 'settle_freq_error_ppm = number' was printed (only: freq_error_ppm, phase_error_ps, spur_dbc, duty_min_pct, power_mw, loop_band, loop_code, loop_dc and 2 more); see build/signoff/paced_ring_long.sim.loop/spec/loop/tt/command.log
row settled_phase, not measured: 3 of 3 runs gave no value: at tt, no line 'settle_phase_error_ps = number' was printed (only: freq_error_ppm, phase_error_ps, spur_dbc, duty_min_pct, power_mw, loop_band, loop_code, loop_dc and 2 more); see build/signoff/paced_ring_long.sim.loop/spec/loop/tt/command.log
row cycle_count, not measured: 3 of 3 runs gave no value: at tt, no line 'count_errors = number' was printed (only: freq_error_ppm, phase_error_ps, spur_dbc, duty_min_pct, power_mw, loop_band, loop_code, loop_dc and 2 more); see build/signoff/paced_ring_long.sim.loop/spec/loop/tt/command.log
row correction_sign, not measured: 3 of 3 runs gave no value: at tt, no line 'correction_sign = number' was printed (only: freq_error_ppm, phase_error_ps, spur_dbc, duty_min_pct, power_mw, loop_band, loop_code, loop_dc and 2 more); see build/signoff/paced_ring_long.sim.loop/spec/loop/tt/command.log
row duty_cycle, met on the schematic: 48.7921 % (at least 40) at ff; 3 values from 48.792 to 49.569
row spur, met on the schematic: -51.886 dBc (at most -32) at ff; 3 values from -72.046 to -51.886
row spur_stretch, met on the schematic: -51.886 dBc (at most -35) at ff; 3 values from -72.046 to -51.886
row static_phase_error, met on the schematic: 4.10328 ps (at most 300) at ss; 3 values from 1.2491 to 4.1033
row power, met on the schematic: 6.07511 mW (at most 28) at tt
row model_agreement, not measured: 3 of 3 runs gave no value: at tt, no line 'step_error_pct = number' was printed (only: freq_error_ppm, phase_error_ps, spur_dbc, duty_min_pct, power_mw, loop_band, loop_code, loop_dc and 2 more); see build/signoff/paced_ring_long.sim.loop/spec/loop/tt/command.log
row model_agreement_fc, not measured: 3 of 3 runs gave no value: at tt, no line 'step_fc_error_pct = number' was printed (only: freq_error_ppm, phase_error_ps, spur_dbc, duty_min_pct, power_mw, loop_band, loop_code, loop_dc and 2 more); see build/signoff/paced_ring_long.sim.loop/spec/loop/tt/command.log
Not a sign-off. Schematic of div, pfd, cp, lpf, vpreset and 4 more; runs in build/signoff/paced_ring_long.sim.loop/spec
```
