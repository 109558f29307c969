# CI: over 40 minutes on eight cores

**Symptom.** CI on a clean clone of 66aae57 (8 cores, empty HOME) took 4312 s (71.9 min) and
485.6 core-minutes: the paced_ring spec check 3125 s, its faults check 1112 s after it, the loop
bench 2346 / 2143 / 2584 s of wall time and 47.4 / 43.6 / 54.9 core-minutes at tt / ss / ff. On
1e15fb6, with other runs beside it, 5211 s and 525.9 core-minutes. The aim is 40 minutes, the
architecture 45 (Budgets: CI).

**Cause.** Core time, not the order of the runs. Eight cores give 40 minutes only to about 290
core-minutes of benches (36 minutes after the four of pip, netlists, the model's modules, the
logic's lint and pytest); CI spends 460 to 490. The runs are all the benches need: the loop bench's ten-cycle runs of
pll_core (1053 transistors) alone are about 8 to 11 core-minutes each, six of them. The load in CI
(17 to 33 runnable processes: two configurations of 8 runs each, and the loop, div, div_temp,
mux, model and logic benches run 2 to 4 ngspice each under one of signoff's cores) makes every run
slower and its core time larger (the same loop bench at ff read 54.9 core-minutes in CI and 36.5
to 40.8 here), and it put the loop bench at ff, the longest chain, at 43 minutes.

## Measured (2026-12-24, `/usr/bin/time -v signoff sim ... BENCH --corner C`)

Other sessions loaded the machine to 6 to 20 runnable processes meanwhile, so wall times vary
with the load; core time (user + system of the whole tree) is the figure to compare, and it too
reads high under load.

| bench | corner, point | runs in CI | core-min a run | wall a run | CI core-min (est.) |
|---|---|---|---|---|---|
| loop | ff | 3 corners | 40.8 before, 36.5 after | 22.1 min before, 17.4 after | 146 (CI's own) |
| mux | tt | 3 | 9.97 before (one run), 10.6 and 10.3 after (three parts, two runs) | 10.8 min before, 4.2 and 3.8 after | about 30 (32 after) |
| div | ff | 3 | 12.9 (three decks) | 5.1 min | about 31 (ff the heaviest) |
| div_temp | ss, 125 C and -40 C (band 0 at 0.71 MHz and 2.9 kHz) | 6 + 3 (fault) | 4.3, 4.8 | 2.0, 2.2 min | about 41 |
| pfd | tt, 27 C and 1.71 V | 25 (3 + 12 at + 10 samples) | 1.36 | 1.4 min | about 34 |
| cp | tt | 13 + 3 (fault) | 1.39 | 1.5 min | about 22 |
| vpreset | ss, -40 C | 9 | 0.25 | 0.25 min | about 2 |
| lpf | tt, ss, ff | 3 + 3 (fault) | 0.015 | 1 s | 0.1 |
| vco | ss, 125 C | 7 | 2.0 | 2.0 min | about 14 |
| outbuf, bias | tt, ss | 3 each | 0.05, 0.03 | 3 s, 2 s | 0.3 |
| mux (after) | ff | 3 | 10.2 (parts 215, 189, 227 s) | 3.8 min | |

Not measured here (they run four ngspice or co-simulations at once, over this session's limit of
three): the model bench, 6 to 9 core-minutes a corner on the earlier cells (ci-time-two-cores.md;
CI on a2725d2: 304 to 428 s a corner), three corners plus three in the faults check before this
change, about 48; the logic bench, 186 s with four at a time (a2725d2), about 12, and again in
the faults check, about 24; the flow bench about 10; signoff/vco_ring.toml beside (568 s of spec
in CI on 1e15fb6), about 10; pytest 87 to 243 s. Summed, the benches come to about 420
core-minutes at these rates against CI's 485.6: CI's load adds about 16%.

## Attempts

1. **mux bench in three parts** (benches/mux.py, 45f3233). The 5.9 us run is cut at the select
   changes B8 (2003.125 ns) and C (3726.25 ns); each part is the whole deck from reset with its
   stretch of the schedule shifted by a whole number of 40 ns (the reference's period, 32 PLL
   periods), so every change meets both clocks at the same phase; a part runs on 1 ns past the
   next part's first change, which only ends its last window. At tt every figure is the same
   (min_phase_pct 49.64, 80 events, delay 312.0 / 314.1 ps, duty 50.16 %, duty_in 49.99 %,
   167.5 uW, mode_errors 0) and clk_out's 1595 crossings lie within 0.0005 ps of the whole run's;
   at ff the parts give what CI gave on 1e15fb6 (min_phase_pct 48.61, duty 51.03 %, no mode
   error). Wall time 10.8 to 3.8 to 4.2 minutes a corner; core time 4 to 6% more (two starts
   from reset, two more pairs of 16 ns width runs).
2. **loop bench's order** (f47ca7c). The block runs for the model moved beside the ten-cycle
   runs (the third slot, idle there but for the model's two short cases), so that the settling
   runs and the lock search hold the three slots alone; a halving of the settling run starts as
   soon as its pair is known to disagree, at once when the coarser run's edges do not pair (the
   ff failure of loop-settle-coarse-step.md), where it waited for both. The same runs are made
   (tests/test_loop_order.py checks every pattern of unpaired and moving runs against one halving
   after another). At ff every figure is the same (start_offset 1.527 ps, step_residual 19.59 %,
   settle_offset -6.496 ps, power 6.890 mW, ...). Per-run wall time (s, summed over processes),
   before / after: ring 50.9 / 42.2, lock search 53.2 / 42.5, start and pre-run 544.1 / 443.2,
   settling pair 892.9 / 700.8, blocks 585.5 (with its wait for a slot) / 124.4, ten-cycle in
   lock 625.2 / 513.8, step 676.2 / 502.0, model 2.9 / 1.8; the whole 1324.6 / 1041.8 s, 40.8 /
   36.5 core-minutes (the machine's load fell from about 15 to about 6 between the two runs, which
   is most of the difference). The chain is the ring runs, the 250 ps settling run and a ten-cycle
   run: about 20 minutes at ff with three cores of its own, which the order cannot shorten (the
   ten-cycle runs need the settling run's offset). Three workers stay: the bench never has more
   than three runs ready at once, and a fourth would only run a halving that may not be needed.
3. **The lpf fault on the lpf bench** (09d98c7). Row lpf_resistor: R from the filter's impedance,
   1.9 to 3.3 k (2.50, 2.98, 2.10 k at tt, ss, ff). With the patch on a copy it reads 1.39, 1.65,
   1.17 k and misses at every corner. The faults check no longer reruns the model bench at three
   corners (18 to 27 core-minutes, and the longest item of that check); it runs 1 s a corner.
4. **Looked at, not changed.** div.py's ring run takes 1 s before its cases (ff): nothing to win
   by starting cases beside it. The pfd and vpreset rows run duplicate points that signoff does
   not merge: at ss (1.71 V, 125 C) pfd_reset_crossings' points are pfd_reset_temperature_ends'
   points, and its 125 C one is the plain ss run; at ff (-40 C) pfd_reset_temperature_ends' cold
   point is the plain ff run: 4 of pfd's 25 runs (about 5.5 core-minutes), and vpreset's
   crossing at ss 125 C (0.25). Taking them out means `corners` on those rows, outside this
   brief.

## Estimate

Two bounds: the core time over 8 cores, and the longest chain (pip to pytest, about 4 minutes;
the loop bench at ff, which starts after signoff's first eight runs, the vco bench's six and two
model runs, about 5 minutes in; then the faults check).

- Before (66aae57, CI's figures): 485.6 core-minutes / 8 = 61 minutes; chain 4 + 5 + 43 (loop ff
  under CI's load) + 18.5 (faults, the model bench patched at three corners its longest item) =
  71 minutes, as measured (71.9).
- After (this branch, estimated from the table): about 24 core-minutes fewer (the model bench's
  three patched runs) and 2 more (the mux bench's parts): about 395 at the rates above, about 460
  under CI's load, so 50 to 58 minutes on eight cores. The chain: 4 + 5 + 20 to 22 (loop ff with
  three cores of its own, 17.4 and 22.1 minutes measured here) + the faults check, now the patched
  div_temp runs at 125 C (2 to 5 minutes each, side by side), cp (1.5) and logic (about 3): about
  40 minutes if the loop bench had its cores, but CI's load stretches it as it stretches
  everything; the core time sets CI's time.

40 minutes is not reachable with this work on these eight cores: it needs the benches under about
290 core-minutes under CI's load (about 250 as measured here), so about 170 of 460 must go, a
third. No bench but the loop bench (146, a third of the whole) is that large; the next are the
model bench (about 24 now), div_temp (41), mux (32), pfd (34), div (31) and logic (24). Within
the rules (no row, case, sample, corner or fault dropped, and no device taken out of a block to
save simulation time) what is left is to make the runs themselves cheaper: the loop bench's
ten-cycle runs of pll_core at a lower cost a point (the simulator's settings, checked by equal
figures; device bypass is ruled out, loop-bypass-charge.md), and the duplicate pfd and vpreset
points that signoff does not merge (about 6).
Two cores (the architecture's 110 minutes) need about 220 core-minutes at most: about 230 minutes
as it stands.

**Measured after the cuts.** CI on a clean clone of e3a0b13 (2026-12-24, 8 cores, empty HOME,
with the unit tests beside the configurations as well): 3855 s (64.3 min) and 495.5 core-minutes;
the paced_ring spec check 3510 s and faults 334 s (1112 s on 66aae57); the loop bench 2787 / 2600
/ 2986 s and 48.4 / 45.2 / 56.0 core-minutes at tt / ss / ff (its three ten-cycle pairs ran with
the machine loaded to 17 to 22). The faults check's cut shows; the spec check's does not, as core
time sets it.

**State.** Open (signoff/pending: ci_time_eight_cores, ci_time_two_cores).
