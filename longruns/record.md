# Whole transistor loop runs

Written by `make loop-long` (the Makefile appends one section a run, failures too): the command's
exit status and the rows and figures that `signoff sim longruns/paced_ring_long.toml loop` printed
at tt, ss and ff. Each run is pll_core with every block its transistor cell, from the transistors'
own lock point, 3 us of settling and 50 whole reference periods.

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
