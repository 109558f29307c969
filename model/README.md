# model: the behavioural loop and its entry

Two benches of signoff/paced_ring.toml run from here, each as `python3 model/run.py --bench NAME`
under `signoff sim` or `signoff run` (the corner's models, supply and temperature come from
$SIGNOFF_HEADER, the blocks' netlists from $SIGNOFF_NETLIST). Outside signoff the same commands
run at tt, 1.8 V, 27 C with the whole kit library. The Verilog-A module is compiled by `make model`
(OpenVAF) into build/model/vco_div.osdi.

The model (this folder) imports no bench, and its modules form no import circle
(tests/test_model_imports.py imports each alone); the benches (benches/model_bench.py,
benches/loop_bench.py, benches/loop_long.py, benches/logic.py) import the model; run.py is only the
entry.

| file | what it is |
|---|---|
| run.py | the entry: `--bench model`, `--bench crossings` and `--bench loop` (the signoff benches), `--transistors` and `--cell` (the whole loop and the trials, benches/loop_long.py, `make loop-long`), `--jitter N` (the jitter budget alone) |
| top.py | the analog top's names and start state that the decks share: pll_core's nets and ports, each block's ideal and transistor instance with its .ic, the control bits, N and the step limit, and the logic's choice (band, code, lock voltage) where a run starts |
| trim.py | the logic's choice as plain functions, counting with the divider at 16 as the logic does: band search against N counts in 16 cycles with the window-end recount, the trim's pair centred on the lock point from LOCATE's last two counts, pump code = clamp(round(G N / (16 dC16)), 4, 63) with G = 420 and its derivation, lock voltage; G, the clamp, the floor and the windows are read from rtl/pll_ctrl_pkg.sv |
| vco_div.va | the oscillator and divider in the phase domain (module paced_vcodiv): excess phase of f(vctrl) against N fref, bounded, and fb with real edges; no 800 MHz waveform |
| vco_bands.va | the same for all eight bands: one curve module a band (paced_curve) and the band and N bits choosing among them (paced_bands), for the runs with pll_ctrl |
| cosim.py, cosim.sp | the model's loop with pll_ctrl and its testbench (benches/logic_tb.sv) through d_cosim: the deck, the Icarus build, the run, and the lock time |
| fit.py | the module's curve for one band: a monotone spline through the ring's eleven taps, fitted at the corner |
| ring.py, ring.sp | vco_ring alone at each band and tap, whole periods a point |
| blocks.py, blocks_*.sp | the block runs at the corner for the model: Icp(code) of each bit, UP and DN, at the lock voltage; R, C1 and C2 from the filter's impedance; the PFD's reset pulse; the divider's delay |
| smallsignal.py | G(s) = Icp Z(s) Kvco / (s N): crossover, phase margin, closed-loop -3 dB and the sampled loop's margin, over every N and band after trim |
| stepfit.py | fc fitted to a step response by least squares: the linear sampled loop, its gain the one parameter |
| jitter.py | the jitter budget's equations at 800 MHz: the ring's impulse sensitivity from kicked edge times, phase noise from it, the edges' noise, each source through its closed-loop transfer, integrated 10 kHz to 12.5 MHz |
| noise.py | the jitter budget's runs at the corner: the ring kicked with charge and .noise at its cycle's bias points, the mirror, the filter resistor, the pump, the divider's and the PFD's edges; `budget` puts them through jitter.py |
| settle.sp, lockring.sp, loop.sp, step.sp | the loop bench's decks: the settling run, the ring's lock point, the ten-cycle transistor runs of pll_core, the model's two step cases |
| measure.py | the measurements on waveforms and edge times: frequency and phase error, spur, duty, jitter, power, the step figures |
| spice.py, divider.py | deck filling, running and reading; the divider's start state read from cells/div.spice |
| behavioural.sp, ideal.spice | the loop wired block by block, each ideal or its transistor cell (the first landing's swap trials) |

## The model bench (`--bench model`)

1. vco_ring alone at every band and tap (0.30 to 0.80 Vdd); each band's curve fitted (fit.py).
2. The block runs at the corner (blocks.py): the pump's current of every bit, UP and DN, at the
   800 MHz lock voltage, each code held 10 us (bit 5 settles in 6.2 us at ss); the filter's R, C1, C2; the PFD's reset pulse; the
   divider's delay.
3. For every N = 16 to 32 and every band whose range holds N fref: the logic's pair (trim.py), its
   counts over 64 reference cycles at 16, the code by trim.py, the lock voltage, Kvco as the fitted
   curve's slope there, then crossover and phase margin of G(s), the closed-loop -3 dB of
   G / (1 + G), and the margin of the sampled loop (the exact impulse-invariant loop: each
   cycle's charge at the reference edge). Printed: bw_min_mhz, bw_max_mhz, pm_min_deg,
   bw3db_min_mhz, bw3db_max_mhz, pm_sampled_min_deg with the (N, band) that sets each, gain_spread_before and _after
   (the spread of Icp Kvco / N with code 16 and with the trimmed code), trim_fail_pairs.
4. The jitter budget at 800 MHz (noise.py's runs, jitter.py's equations), each source printed, and jitter_ps. The reference
   is taken as ideal: its own phase noise is not in the budget.
5. Cold starts (cosim.py): the model's loop with the eight bands fitted here, the pump's
   measured bit currents, the filter and the PFD's reset pulse, and pll_ctrl through d_cosim
   booting from its straps, at N = 16, 24, 32 and the N nearest a band edge of the search (where
   the two bands around the target count equally far from it). vctrl starts at 0. Lock time is
   the latest of the lock flag, sel_pll and the PFD's phase error staying within 400 ps of its
   final value (the median over the last 2 us of a 50 us run), from the release of reset.
   Printed: lock_us (the worst) and lock_us_nN for each case; a case that does not lock prints
   lock_us as failed.

## The crossings bench (`--bench crossings`)

Steps 1 to 3 of the model bench alone, with the same figures, where signoff sets the supply and
temperature: at 1.71 and 1.89 V, -40 and 125 C at every corner, which takes in the crossings of
the ranges that the three corners do not pair (tt cold at 1.89 V among them, where the ring's
curve still bends at the lock point). The rows crossings_* judge the bandwidth, both readings,
and the margin there.

## The loop bench (`--bench loop`)

The specification's two runs in place of one whole transistor run (the architecture, Model):

0. The logic's choice at N = 32 on vco_ring alone (top.py), and the chosen band fitted.
1. The settling run (settle.sp): transistor pfd, cp, bias, lpf and vpreset around the fitted
   oscillator and divider, 6 us, started as CLOSE leaves the loop. Its step limit is halved from
   500 ps until the static offset moves by less than 2 ps. It prints settle_freq_error_ppm,
   settle_phase_error_ps, settle_spur_dbc (from the module's excess phase), settle_us and the
   static offset at the PFD, settle_offset_ps.
   Beside it: the ring's own lock voltage (a secant search on vco_ring alone, lockring.sp), then
   the start run: pll_core with the pump tri-stated and no reference, from that voltage, which
   gives the ring's start kick on vctrl and the ring's frequency in the loop deck, hence the lock
   voltage in that deck; then a pre-run of pll_core that finds the first fb edge. And the block
   runs for the model's step cases.
2. Two ten-cycle runs of pll_core, every block its transistor cell, side by side, 0.48 us each,
   the reference through a kit clock buffer placed so that the first fb edge meets it with the
   settling run's static offset: one in lock, one with the reference 1 ns early. From the run in
   lock: freq_error_ppm, count_errors, duty_min_pct, power_mw, start_offset_ps, and
   phase_error_ps and spur_dbc (the settling run's figure stands for either when the ten-cycle
   run's two half-windows differ by more than 10%, flagged by *_from_settle = 1).
3. The step comparison: the per-cycle offsets of the step run less those of the run in lock, for
   the transistors and for the model (step.sp, the same two cases on the module), give
   correction_sign, step_error_pct (model_agreement) and step_residual_pct; and fc fitted to each
   response (stepfit.py: the linear sampled loop with the model's filter, its gain the one
   parameter), step_fc_transistor_mhz, step_fc_model_mhz and step_fc_error_pct (model_agreement_fc).

Each run's wall time (*_s), the bench's (loop_run_s) and its core time (loop_core_min) are printed.
The failure notes loop-start-kick.md, loop-ring-load.md and loop-bypass-charge.md tell why the
start is made this way.

## The whole transistor loop (`make loop-long`)

`python3 model/run.py --transistors`: pll_core at the corner from its lock point, 3 us of
settling and 50 whole reference periods, 37 to 67 minutes a corner on one core (the run on
commit 46849a8 in longruns/record.md). It runs by
`make loop-long` (longruns/paced_ring_long.toml), out of CI, and appends what it ran and what it
gave to longruns/record.md.

The first landing's swap trials (each block swapped from ideal to its transistor cell in turn,
tt, 2026-12-21 and 22, `python3 model/run.py --cell ...`) all locked; their table is in that
landing's commit history (commit f03ac72, model/README.md).
