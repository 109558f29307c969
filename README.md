# PACED-RING

PACED-RING is an integer-N charge-pump PLL clock generator IP for a system on chip, at transistor
level on SKY130: 400 to 800 MHz in 25 MHz steps from a 25 MHz reference (N = 16 to 32), 1.71 to
1.89 V, -40 to 125 C. A five-stage current-starved ring with eight bands, a tri-state PFD, a
current-steering pump with a binary DAC, a passive filter, a TSPC divider chain, a constant-gm
bias, an output buffer and a glitch-free bypass mux; SystemVerilog logic (pll_ctrl: start-up,
band search, gain trim, lock, loss of lock, reference loss, APB registers and straps); and a
behavioural model (a Verilog-A oscillator and divider fitted per band and corner) that carries the
loop's bandwidth, margin, jitter budget and settling, and runs pll_ctrl through ngspice's d_cosim
for the lock from cold start.

State: first cut. The ring oscillator is drawn in Magic and every bench simulates its extraction;
the other analog blocks are schematics, with junction areas on every transistor and an estimated
wire load on every routed net. The loop is judged in CI at tt, ss and ff by the
specification's two runs in place of one whole transistor run: a settling run with the fitted
oscillator and divider around the transistor pump, detector and filter, and ten-cycle runs of
the whole transistor loop started in lock. The logic is checked by lint, a reset test in Icarus
and the logic bench, which closes it around the loop model, and goes through the kit's stock
OpenROAD flow (flow/), routed and checked for timing at its slow and fast corners, DRC and LVS.
The datasheet is doc/datasheet.md. On the cells with junctions and wire loads, `signoff run`
ends SIGNOFF OPEN on signoff/paced_ring.toml (every row met but the ring's two tuning rows
vco_kvco_lock and vco_band_ratio, which stand on the pending list while a new ring is designed)
and SIGNOFF PASS on the drawn ring's signoff/vco_ring.toml (CI on ce035b3); only SIGNOFF PASS is
signed off. Six of the architecture's own budgets are not met and stand on the pending list
(signoff/pending), with their figures and attempts: CI's time on eight and on two cores, vctrl's
drift on a lost reference, the loop's bandwidth budget, the sampled margin's and the jitter's.

## Block diagram

```
 ref ──┬──────────────────────────────────────────────────────────┐ (bypass)
       ▼                                                          ▼
     ┌─────┐ up/dn ┌──────┐ vctrl ┌─────────┐  clk  ┌────────┐  ┌────────┐
 fb ►│ pfd ├──────►│  cp  ├───┬──►│vco_ring ├──┬───►│ clkmux ├─►│ outbuf ├─► clk_out (200 fF)
  ▲  └─────┘       └──┬───┘   │   └─────────┘  │    └────────┘  └────────┘
  │      code[5:0],en │     ┌─┴──┐ vc1 ┌───────┐│ band[2:0]
  │   nbias ┌────┐    │     │lpf ├─────┤vpreset││
  │  ◄──────┤bias│    │     └────┘     └───────┘│
  │         └────┘    │                         │
  └────────── div (5 x div23, N[5:0]) ◄─────────┘
      fb, ref ──► pll_ctrl (SystemVerilog, rtl/: sequencer, band search, gain trim, lock,
                  loss of lock, reference loss, APB registers, straps, mux select)
```

## Blocks and ports

One block a file in cells/, sizes explained beside the devices. Supplies are vdd and vss. Every
transistor carries its junction areas and perimeters (as, ad, ps, pd from its width and fingers,
as the kit's symbols compute them), and every net that a drawn block would route an estimated
wire load, with a table of the estimates in each cell (tests/test_cells.py fails on either
missing).

| block | file | ports | what it is |
|---|---|---|---|
| vco_cell | cells/vco_cell.sch (netlist cells/vco_cell.spice, by `make netlists`) | in out vctrl vp b0 b1 b2 b0n b1n b2n | current-starved inverter; band legs K = 1 + 2b/7 |
| vco_ring | cells/vco_ring.spice | vctrl b0 b1 b2 out | five cells of 42 balanced units, 1:1 mirror for vp, band-bit inverters, tap buffer; drawn (layout/), its extraction simulated in every bench |
| div23 | cells/div23.spice | clk modin p modout out | TSPC 2/3 cell with a keeper on every held node, so that it divides from the lowest frequency the band search counts (band 0 at 0.30 Vdd, hot) to 1.1 times the ring's maximum |
| div | cells/div.spice | clk n0..n5 fb | five div23 with extended-range logic, N = 16..32; start state by .ic, documented in the file |
| pfd | cells/pfd.spice | ref fb rst up upn dn dnn | tri-state PFD of kit flip-flops (dfrtp_4); its reset delay is a ramp of R C: 0.4 Vdd across a res_high_po (forced by an amplifier in the cell) into an nfet's gate, against a comparator at 0.6 Vdd |
| cp | cells/cp.spice | up upn dn dnn en c0..c5 nbias vctrl | ratiometric unit current, six-bit binary DAC (code 1..63), make-before-break steering to vctrl or a dummy node held by a folded-cascode unity-gain buffer; en = 0 tri-states |
| lpf | cells/lpf.spice | vctrl vc1 | R 2.5 k (res_high_po), C1 242 pF, C2 15.1 pF (cap_mim_m3_1), at tt |
| vpreset | cells/vpreset.spice | vctrl vc1 en t0..t3 | 11-tap res_high_po ladder, 0.30 to 0.80 Vdd, onto vc1 (vctrl follows through the filter's R); a junction replica on vc1 cancels its switches' leakage when off |
| bias | cells/bias.spice | en nbias | constant-gm bias with start-up |
| outbuf | cells/outbuf.spice | in out | tapered inverter chain into 200 fF |
| clkmux | cells/clkmux.spice | clk_pll clk_ref sel_pll sel_ref rst_n out | glitch-free mux, transistor resynchronising flip-flops |
| pll_core | cells/pll_core.spice | ref clk_out fb vctrl vc1 bias_en band0..2 code0..5 cp_en pfd_rst n0..n5 vp_en vp_t0..3 sel_pll sel_ref rst_n | the analog top that wires the blocks; included by the loop decks |

The pump's DAC has six bits, where the architecture's port list has five (c0..c4, code 1..31):
at ss the trim needs codes up to 57 where the ring's gain is lowest, near the top of the vctrl
window (the design review's table, pump code range). pll_ctrl's cp_code is six bits and its
clamp 4..63, with the same trim constant G = 420, which model/trim.py reads from the logic's
package (rtl/pll_ctrl_pkg.sv).

pll_ctrl (rtl/, one module a file) has its ports, sequence, crossings and registers in
rtl/README.md.

## Results

The ring is drawn and extracted (layout/, the extraction that both configurations simulate); every
other block is a schematic. Figures are at the specification's corners: tt 1.8 V 27 C; ss 1.71 V
125 C, resistors and capacitors high; ff 1.89 V -40 C, low. Each names its run.

The figures are from CI's `.ci/run` on a clean clone of commit ce035b3 (2026-12-25, 8 cores,
empty HOME, exit 0, nothing else simulating on the machine), "CI" below, unless a line says
otherwise. In that run signoff/paced_ring.toml passed 85 of the 87 items of its spec check, every
row of the specification among them, faults 4 of 4, and ended SIGNOFF OPEN: the two open items are
the ring's tuning rows vco_kvco_lock and vco_band_ratio, listed in signoff/pending (today's ring
misses them; a new ring is being designed). signoff/vco_ring.toml ended SIGNOFF PASS (DRC, LVS,
extraction, range_high, its fault). Since CI on f7fcb1b: the trim counts a pair of taps centred
on the lock point to a quarter tap step (rtl/README.md, The trim's pair), the trim constant is
G = 420 (413 before), and the crossings bench judges the loop after trim at 1.71 and 1.89 V, -40
and 125 C at every corner (rows crossings_*, below). The project's own open items stand in
signoff/pending. The datasheet (doc/datasheet.md) has the same run's figures in full, per band
and per source.

### Specification rows

Worst value at each corner (the range rows over -40 and 125 C at that corner).

| row | limit | tt | ss | ff | run | status |
|---|---|---|---|---|---|---|
| range_low: band 0 at 0.3 Vdd, MHz | <= 400 | 6.15 | 0.71 | 30.8 | vco bench, extracted ring | met |
| range_high: band 7 at 0.8 Vdd, MHz | >= 800 | 1721.5 | 1210.9 | 2262.8 | vco bench, extracted ring (both configurations) | met |
| band_overlap, least of seven, % | >= 10 | 192.2 | 191.9 | 184.2 | vco bench, extracted ring | met |
| bandwidth_low: crossover, MHz | >= 0.7 | 0.798 | 0.781 | 0.827 | model bench, small-signal loop after trim, every N and band | met |
| bandwidth_high: crossover, MHz | <= 1.8 | 1.004 | 0.962 | 1.112 | model bench | met |
| bandwidth_closed_low, bandwidth_closed_high: closed-loop -3 dB, least and greatest, MHz | >= 0.7, <= 1.8 | 1.189, 1.518 | 1.186, 1.493 | 1.226, 1.659 | model bench, the same pairs | met |
| phase_margin, deg (the sampled loop's beside it) | >= 55 | 61.6 (60.8) | 62.4 (61.5) | 58.9 (57.9) | model bench | met |
| jitter at 800 MHz, ps rms | <= 15 (stretch 12) | 8.36 | 7.03 | 9.40 | model bench, jitter budget (an estimate from device noise and sensitivities) | met, and the stretch |
| locked, locked_typical: mean frequency error, ppm | -100 to 100 | 21.03 | -5.04 | -28.91 | loop bench, ten-cycle transistor run in lock | met |
| settled: mean frequency error over the settling run's last 2 us, ppm | -100 to 100 | -0.05 | -5.81 | 0.11 | loop bench, settling run | met |
| settled_phase: mean offset at the PFD over the same 2 us, ps | <= 300 | 4.51 | 2.03 | 6.17 | loop bench, settling run | met |
| cycle_count: wrong fb counts | 0 | 0 | 0 | 0 | loop bench, both ten-cycle runs | met |
| correction_sign | >= 1 | 1 | 1 | 1 | loop bench, step comparison | met |
| duty_cycle, % | >= 40 | 49.58 | 49.50 | 48.80 | loop bench, ten-cycle run in lock | met |
| spur at 800 MHz, dBc | <= -32 (stretch -35) | -73.4 | -62.3 | -92.1 (settling run) | loop bench, ten-cycle run in lock, or the settling run where marked | met, and the stretch |
| static_phase_error, ps | <= 300 | 15.06 | 2.03 (settling run) | 6.17 (settling run) | loop bench | met |
| power at 800 MHz, mW | <= 28 (tt) | 6.07 | | | loop bench, ten-cycle run in lock | met |
| model_agreement: step_error_pct | <= 20 | 3.02 | 2.61 | 3.70 | loop bench, step comparison | met |
| model_agreement_fc: fc fitted to the step responses, transistors against model, % (fc, MHz) | <= 20 | 3.45 (0.902, 0.934) | 1.54 (0.842, 0.855) | 2.69 (0.933, 0.959) | loop bench, step comparison (model/stepfit.py) | met |
| glitch_free (mux bench), % | >= 40 | 49.64 | 48.61 | 48.61 | mux bench | met |
| lock_time: cold start to lock, worst of N = 16, 24, 32 and a band edge, us | <= 40 | 30.60 | 31.24 | 33.72 | model bench, the model's loop with pll_ctrl through d_cosim | met |
| logic_bench: failed cases | 0 | 0 of 31 | | | logic bench (no corners: pll_ctrl in the loop model) | met |
| flow_setup, flow_setup_fast: worst setup slack, slow and fast corners, ns | >= 0 | 0.422, 2.689 | | | flow bench (no corners: the cells' slow Liberty, ss 1.60 V 100 C, and fast, ff 1.95 V -40 C, 5% derate) | met |
| flow_hold, flow_hold_slow: worst hold slack, fast and slow corners, ns | >= 0 | 0.149, 0.386 | | | flow bench | met |
| flow_unconstrained: endpoints no constraint reaches | 0 | 0 | | | flow bench | met |
| flow_drc, flow_lvs: errors | 0, 0 | 0, 0 | | | flow bench (Magic's full rules; netgen on Magic's extraction) | met |

A ten-cycle run's figure whose two half-windows differ by more than 10% is still moving from the
start, and the settling run's stands for the row (the rule of the architecture, Model); in CI the
settling run's phase error stood at ss and ff and its spur at ff (marked). At tt the ten-cycle
run's own figures stood (15.06 ps and -73.4 dBc, its half-windows within 10%), where in CI on
e3a0b13 the settling run's 4.46 ps and -107.6 dBc stood. At ff the ten-cycle run in lock reads
-28.9 ppm over its ten cycles, where the settling run reads 0.11 ppm over its last 2 us. The same
run read -81.9 ppm in CI on f7fcb1b with the same band and code (0, 7): the ring's lock search
now starts from the trim pair's secant, taps 4 and 5 where it was 3 and 5, and the run starts
from a lock voltage that reads 0.9900 V to four places in both. A ten-cycle mean is that
sensitive to where the run starts, and the settling run's figure is the loop's own.

The crossings bench runs the model bench's sweep alone (the ring at every band and tap, the block
runs, the loop over every N and band after trim) at each corner's 1.71 and 1.89 V, -40 and 125 C,
so that the crossings of the supply and temperature ranges that the corners do not pair are
judged too; its rows crossings_bandwidth_low, _high, crossings_closed_low, _high,
crossings_phase_margin and crossings_trim_fail hold the specification's limits there. CI, model,
MHz but the margin:

| corner, supply, temperature | fc least | fc most | -3 dB least | -3 dB most | PM least, deg |
|---|---|---|---|---|---|
| tt, 1.71 V, -40 C | 0.811 | 1.001 | 1.207 | 1.509 | 61.6 |
| tt, 1.89 V, -40 C | 0.812 | 1.041 | 1.209 | 1.575 | 61.6 |
| tt, 1.71 V, 125 C | 0.814 | 0.979 | 1.217 | 1.485 | 62.1 |
| tt, 1.89 V, 125 C | 0.784 | 1.035 | 1.171 | 1.578 | 61.9 |
| ss, 1.71 V, -40 C | 0.788 | 0.981 | 1.189 | 1.513 | 62.6 |
| ss, 1.89 V, -40 C | 0.791 | 0.973 | 1.194 | 1.498 | 62.6 |
| ss, 1.71 V, 125 C | 0.781 | 0.962 | 1.186 | 1.493 | 62.4 |
| ss, 1.89 V, 125 C | 0.790 | 0.947 | 1.201 | 1.467 | 62.4 |
| ff, 1.71 V, -40 C | 0.810 | 1.054 | 1.201 | 1.569 | 58.6 |
| ff, 1.89 V, -40 C | 0.827 | 1.112 | 1.226 | 1.659 | 58.9 |
| ff, 1.71 V, 125 C | 0.799 | 1.037 | 1.184 | 1.548 | 59.5 |
| ff, 1.89 V, 125 C | 0.780 | 1.040 | 1.156 | 1.552 | 59.2 |

Every row is met at every point, and no pair fails the trim. The model bench's own corners (ss,
1.71 V, 125 C and ff, 1.89 V, -40 C) give the same figures in both benches.

With the cells' junctions, wire loads and new devices, the loop's figures moved from CI on
8c072bc (the earlier cells): the frequency error in lock from -6.99, -15.82 and -17.02 ppm to
12.07, -10.27 and -35.32 at tt, ss and ff; the power at tt from 5.18 to 6.08 mW (the divider's
three-times devices and keepers, 0.128 to 0.608 mW on its own bench, and the pump's and PFD's
new devices); the static phase error from 15.5, 16.0 and 2.5 ps to 4.3, 2.8 and 6.5.

Between CI on c7f5685 and CI on 6725085 (the same circuits and benches) the loop bench's figures
moved: Magic wrote the ring's extraction in another order each time, and ngspice's results follow
the order of a netlist's elements. Since d362892 the extraction is put in one fixed order
(layout/canonical.py) before any bench reads it, and separate clones and runs of the same
commit give every value of every row the same (spec/values.csv; CI on 8c072bc and f3a6513, and
on 66aae57 and 1e15fb6).

The whole transistor loop, out of CI (`make loop-long` on commit e1fe9b1, 2026-12-24,
longruns/record.md): pll_core with every block its cell and the drawn ring's extraction, from its
own lock point, 3 us of settling and 50 whole reference periods, one ngspice run a corner (106,
97 and 137 minutes at tt, ss and ff, one core each beside other runs). It ran with G = 510 (the
trim constant before G = 411; codes 10, 18 and 9) and has not been run with 420, today's.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| mean frequency error, ppm | <= 100 | 1.37 | 0.07 | -1.62 |
| static phase error, ps | <= 300 | 1.2 | 4.1 | 1.7 |
| spur at 800 MHz, dBc | <= -32 | -72.0 | -68.2 | -51.9 |
| duty cycle, shorter phase, % | >= 40 | 49.57 | 49.48 | 48.79 |
| power at 800 MHz, mW | <= 28 (tt) | 6.08 | 5.63 | 6.89 |

Every figure of it stays far inside its limit.

The loop bench's own rows and figures (the project's), CI:

| figure | budget | tt | ss | ff |
|---|---|---|---|---|
| start_offset_ps: first offset at the PFD against the settling run's | <= 10 | 2.86 | 1.87 | 1.91 |
| step_residual_pct: of a 1 ns reference step after ten cycles | <= 50 | 14.6 | 12.1 | 19.6 |
| band and code of the logic's choice at 800 MHz | | 3, 9 | 7, 14 | 0, 7 |
| lock voltage in the loop deck, V | | 0.9814 | 1.0209 | 0.9900 |
| the bench's wall time in CI, s, and its core time, min | | 2653, 46.5 | 2562, 44.4 | 2845, 53.0 |

The model bench's gain spread (Icp Kvco / N over every N and band, largest over smallest): before
trim 2.25, 4.78 and 1.81 at tt, ss and ff; after trim 1.26, 1.23 and 1.35 (CI), over the
architecture's 1.3 at ff (signoff/pending, loop_bandwidth_budget). The trim counts a pair of taps
centred on the lock point, so that its secant is near the ring's slope there, and the trim
constant G = 420 sets a nominal crossover of 0.905 MHz: on the crossings bench's twelve sweeps and
tt's, recomputed offline for each G, both readings of the bandwidth hold for G = 382 to 467, and
420 lies near the middle of that window (notes/failures/trim-pair-crossings.md). With the two
neighbours of the nearest tap and G = 413 the closed-loop -3 dB reached 1.85 MHz at tt, 1.89 V,
-40 C. The jitter
budget at 800 MHz by source, ps rms at tt / ss / ff: ring 6.05 / 5.13 / 7.52, filter resistor
5.67 / 4.68 / 5.55, pump 1.03 / 1.00 / 0.97, divider and PFD 0.16 / 0.28 / 0.12, in all 8.36 /
7.03 / 9.40 (CI); the narrower loop lets more of the ring's and the
resistor's noise through than with G = 510 (7.85 / 6.12 / 8.02 ps in all), over the
architecture's 8 ps budget at tt and ff (signoff/pending, jitter_budget) and within the
specification's 15 and its 12 ps stretch. The reference is taken as ideal: its own phase noise
is not in the budget.

The vco bench's tuning at the 800 MHz lock point (CI; extracted ring): the band that the logic
picks (the one nearest 800 MHz at the preset tap 0.55 Vdd), the Vctrl where that band crosses
800 MHz (linear between grid points), Kvco there (the slope of the 0.05 Vdd step that holds the
crossing), band 7 over band 0 at that Vctrl, and the supply pushing at the lock Vctrl (Vdd +-
0.05 V). The rows vco_kvco_lock (<= 1500 MHz/V) and vco_band_ratio (>= 2) are missed at every
temperature end and stand on the pending list while a new ring is designed; vco_lock_point
(0.45 to 0.75 Vdd) is met. The rows judge -40 and 125 C; tt at 27 C is printed beside them.

| figure | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|---|
| band_pick | 5 | 3 | 1 | 7 | 7 | 0 | 0 |
| lock_vdd, Vctrl / Vdd | 0.551 | 0.545 | 0.544 | 0.638 | 0.597 | 0.524 | 0.486 |
| kvco_lock_mhz_per_v | 4113 | 3578 | 2988 | 3473 | 2469 | 4190 | 3806 |
| band_ratio_lock | 1.78 | 1.68 | 1.56 | 1.71 | 1.56 | 1.69 | 1.67 |
| push_mhz_per_v | 350 | 222 | 59 | 505 | 335 | 136 | -297 |

### The drawn ring

![vco_ring layout](doc/vco_ring_layout.png)

vco_ring is drawn in Magic by script (layout/, `make layout`): a bias tile (the 1:1 mirror's eight-
segment stack and its PMOS diode, the band-bit inverters) and five stage tiles, each a vco_cell with
its load inverters, abutted left to right on shared rails and metal3 control buses; the loop closes
on metal4 over the tiles. It is 146.3 x 26.8 um, 3926 um2, with 1722 fF of extracted wiring in all
and 43.7 fF on a stage node (the schematic's estimate was 75 fF). `signoff run
signoff/vco_ring.toml` in CI on c7f5685, and with the same figures in CI on 8c072bc: SIGNOFF PASS,
DRC 0 (Magic's full rules and the kit's KLayout deck), LVS matched, and range_high on the extracted
ring 1721.5 / 1210.9 / 2262.8 MHz (worst of -40 and 125 C at tt / ss / ff). The extracted ring runs
band 7 at 0.8 Vdd at tt about 0.88 of the bare schematic's speed (1.79 against 2.04 GHz, one 20 ns
run each), so it is faster than the schematic was with its estimated loads, and the cell was not
resized (sizing/README.md).

### The logic

pll_ctrl passes Verilator's lint (-Wall) and Yosys's elaboration with read_slang, and the reset
test in Icarus (4000 samples from reset through 25 reference cycles, no output X or Z). rst_n
resets the whole IP and presetn only the bus interface: the CTRL word and its request toggle live
in rst_n's domain (rst_n synchronised into pclk), the ref domain clamps a received N as it clamps
the straps, and a reference loss in CLOSE resumes CLOSE with its whole wait (rtl/README.md). CTRL
answers pslverr to a write until it holds the straps, two pclk edges after rst_n's release. The
logic bench runs pll_ctrl in the model's loop, one ngspice run a case, on the vco bench's curves
of CI's run of 4f592f7 (the drawn ring's extraction) at tt, ss 125 C and ff -40 C and that run's
model-bench pump, filter and PFD figures at tt (tests/cases). Every case below passed in CI
(31 of 31); each line is from that run. Each reference-loss case also judges the detection
latency, fb edges from the last reference edge to ref_lost against the design's count (the
sampled heartbeat's unchanged samples, 2 in ACQUIRE and LOCKED, 4 from CLOSE, 16 in the search,
plus the first sample and the two synchronising flops), and the pump off at ref_lost.

| case | curves, N | what is checked | result |
|---|---|---|---|
| lock_*_n16, n24, n32 and the band edge (n29 tt, n21 ss; the ff -40 C curves have none: band 0 runs 1007 MHz at the preset tap) | each set, booted over APB | locks within 45 us; sel_pll never without lock and follows it; LOCKTIME reads the reference cycles to lock from the write that enabled the PLL; STATUS; TRIM's band and code read those driven | pass, each with the band, tap, code and the TRIM register's pair of model/trim.py; lock 27.64 to 33.88 us |
| unreachable_frequency | tt, a reference 25% above band 7's top at 0.80 Vdd over 32 (70 MHz) | out_of_range, output gated, pump off, never locked | pass |
| ring_does_not_run | a ring at 1 Hz in every band | trim_fail, code 16, output gated, pump off | pass |
| reference_stops_in_lock | tt, 32 | latency; within 0.3 us pump tri-stated, PFD reset, output gated, lock pin low; band and code held; STATUS in the gap reads lock 0, ref_lost 1; gated until relock | pass; latency 5 fb edges; vctrl moved 13.0 mV |
| reference_stops_in_lock_ss_125c | ss 125 C, 32 | the same | pass; latency 5; vctrl moved 21.0 mV |
| reference_stops_in_band, _in_trim | tt, 32 | latency; pump off, band and code held in the gap, STATUS; the search again after it, then lock | pass; latency 19 and 19 |
| reference_stops_in_close | tt, 32 | latency; on return CLOSE resumes with its whole wait (the pump's code step) | pass; latency 7; CLOSE 160 cycles |
| reference_returns_after_long_outage | tt, 32, 8 us gap with a 2 uA droop on vctrl | latency; the ring moved (33.9%); output gated and lock pin low until relock | pass |
| reference_returns_for_four_edges | tt, 32 | back for 4 edges, then for 12, each time stopped again: latency each time, pump off through the second gap, vctrl held (0.00 mV) | pass |
| frequency_steps_in_lock | tt, 32 | a 5% reference step keeps lock (the 1 MHz loop follows it inside one 32-cycle window); a 50% step sets loss_of_lock, drops lock and sel_pll, holds band and code in ACQUIRE, relocks | pass |
| frequency_step_times_acquire_out | tt, 32 | the reference steps beyond the ring's top: ACQUIRE times out after its eight windows (281 cycles), BAND runs again and ends out of range, output gated; a restart at 25 MHz locks | pass |
| reset_presetn_alone_after_one_write, _two_writes | tt, 32 | presetn alone: CTRL's read-back equals the ref domain's en, N (and n_div) and state; the sequence not restarted; STATUS not busy; a later write taken | pass |
| reset_rst_n_alone_after_one_write, _two_writes | tt, 32 | rst_n alone: the IP restarts from its straps and CTRL reads the straps; the same checks | pass |
| offset_sweep_through_zero | tt, 32, in lock | the logic's reference -1 to +1 ns through 0 against fb, 50 cycles at each of 9 offsets: no ref_lost, lock held | pass |
| new_n_and_restart | tt, 32 then 24 | a new N over APB, then restart: output gated, then relock | pass |
| bypass_on_and_off | tt, 32 | sel_ref on and sel_pll off, the loop still locked; and back | pass |
| straps_alone | tt, 24, no APB clock or reset release | boots, locks and selects the PLL on its straps | pass; lock 30.60 us |
| bus_unused_address_and_busy_write | tt, 32 | pslverr for an unused address, a read-only register and N = 40, nothing written; a CTRL write while the last is unanswered refused | pass |

Each new case was shown to fail once, from a deliberate-bug patch on a copy (not committed): the
reset fix reverted failed all four reset cases; the LOCKED watchdog's limit off by one failed
reference_stops_in_lock and reference_returns_for_four_edges (6 fb edges against 5); ACQUIRE's
window start dropped after a loss of lock failed frequency_steps_in_lock. The drift of vctrl on a
reference loss stays a printed figure against the architecture's 30 mV (signoff/pending,
reference_loss_drift): a 4 ns limit on the pump pulse's width, enabled in LOCKED, brought it to
0.4 and 0.7 mV in the model loop, and is in neither transistor cell yet.

The model bench's cold starts in CI, with the searches and the trim counting at 16 (the model's
loop on the extracted ring's bands fitted at the corner and its block runs, pll_ctrl booting from
its straps), lock time in us:

| corner | N = 16 | 24 | 32 | band edge |
|---|---|---|---|---|
| tt | 30.60 | 30.60 | 29.20 | 29.20 (N = 29) |
| ss | 28.56 | 27.48 | 31.24 | 29.20 (N = 21) |
| ff | 33.72 | 32.32 | 30.60 | none: every band at 0.55 Vdd runs above 800 MHz, so no N lies at a band edge |

The sequence takes 27.5 to 33.7 us to lock in CI. Before the counts at 16 (CI on c7f5685, 27 to
32 us) its phases were: bias 2, band search 3.9 to 7.0 (with the window-end
recount), locate 3.5 to 5.2, trim 8.4, close 6.4 (the pump's settling after the code step) and two
lock windows 2.8; the phases' lengths have not been measured since. The lock time is over the
architecture's 30 us budget at some corners and N, and within the specification's 40 us.

### The logic's flow

pll_ctrl goes through the kit's stock OpenROAD flow (ORFS, sky130hd) by one script, flow/run.py,
which is the flow bench: synthesis (Yosys with read_slang), floorplan, placement, clock tree, repair
at the slow and fast corners together (CORNERS = slow fast with the kit's ss 1.60 V 100 C and ff
1.95 V -40 C Liberty, the SDC's 5% derate early and late, setup margin 0.3 ns and hold margin 0.15
ns), routing and the GDS streamed with the kit's own cell layouts (notes/failures/flow-platform-
cell-gds.md). The bench then times the routed block with the flow's extracted parasitics one corner
at a time, runs Magic's full DRC on the GDS, and compares Magic's extraction with the routed netlist
in netgen. The SDC (flow/pll_ctrl.sdc) holds the three clocks (ref_clk 40 ns, fb_clk 5.6 ns: the drawn ring's maximum at ff, 2.56 GHz, 10% over, over 16; pclk 20
ns), the APB ports' budgets against pclk, a 20 ns bound on the analog controls and the lock pin, a
20 ns bound on the reset and the straps, and a bound on each direction of the crossings of
rtl/README.md (the faster clock's period, hold not checked across domains).

In CI: 3187 cells without fill and taps, a 90287 um2 core; setup slack 0.422 ns at the slow
corner and 2.689 ns at the fast; hold slack 0.149 ns at the fast corner and 0.386 ns at the slow;
no unconstrained endpoint; DRC 0; LVS: circuits match uniquely; the flow bench's wall time
991 s, of it 827 s in ORFS. The clock tree is clustered at
14 sinks (CTS_CLUSTER_SIZE in flow/config.mk), so that each leaf stays within the SDC's max
fanout of 16 (CTS puts one pin more on a leaf than its cluster size;
notes/failures/flow-cts-leaf-fanout.md). The project's rows on the
routed block, each read from the flow's own reports (a report or section missing fails the
bench): the router's DRC violations 0, antenna violations after repair 0 nets, max slew, max
capacitance and max fanout violators 0 at both corners (flow_route_drc, flow_antenna,
flow_max_slew, flow_max_cap, flow_max_fanout). fb_clk's constraint is the drawn ring's maximum,
band 7 at Vctrl = Vdd, 2.56 GHz at ff -40 C, 10% over, divided by the smallest ratio 16: 5.6 ns
(8 ns before, shorter than the ring's maximum over 16).

### The project's own rows (each block's budget, from the architecture's budget table)

CI.

| row | budget | tt | ss | ff |
|---|---|---|---|---|
| vco_band7_reach (band 7, 0.8 Vdd, worst of -40 and 125 C, extracted ring), MHz | >= 880 | 1721.5 | 1210.9 | 2262.8 |
| vco_band0_bottom (band 0, 0.3 Vdd, worst of -40 and 125 C, extracted ring), MHz | <= 360 | 6.15 | 0.71 | 30.8 |
| vco_overlap (extracted ring), % | >= 20 | 192.2 | 191.9 | 184.2 |
| vco_kvco_lock (Kvco at the 800 MHz lock point, worst of -40 and 125 C, extracted ring), MHz/V: missed, signoff/pending | <= 1500 | 4113 | 3473 | 4190 |
| vco_band_ratio (band 7 over band 0 at that Vctrl, worst of -40 and 125 C): missed, signoff/pending | >= 2 | 1.56 | 1.56 | 1.67 |
| vco_lock_point (Vctrl of the 800 MHz crossing, -40 and 125 C, range), Vdd | 0.45 to 0.75 | 0.544 to 0.551 | 0.597 to 0.638 | 0.486 to 0.524 |
| vco_ring_power at 800 MHz (extracted ring), mW | 3 to 5 (tt) | 3.79 | | |
| div_ratios, div_start: wrong cases (N = 16..32 at 400 MHz and 1.1 x the ring's maximum) | 0 | 0, 0 | 0, 0 | 0, 0 |
| div_fb_high, ns | >= 1 | 1.89 | 2.71 | 1.39 |
| div_power, mW | <= 1.5 (tt) | 0.608 | | |
| div_ratios_hot, div_ratios_cold, div_start_temp: wrong cases at 125 and -40 C (N = 16, 31, 32 at band 0's 0.30 Vdd frequency, 400 MHz and 1.1 x the maximum) | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| div_fb_high_temp, worst of -40 and 125 C, ns | >= 1 | 1.84 | 2.56 | 1.40 |
| pfd_reset, ps | 250 to 400 | 309.6 | 365.9 | 269.6 |
| pfd_reset_crossings (1.71 V) and pfd_reset_temperature_ends (the corner's supply), -40 and 125 C, range, ps | 250 to 400 | 310.5 to 330.7 | 365.9 to 367.3 | 269.6 to 302.0 |
| pfd_linearity, ps | <= 20 | 4.3 | 6.0 | 3.7 |
| pfd_offset, ten mismatch samples at tt, ps | <= 79 | 5.9 to 33.1 | | |
| cp_flatness, cp_match (codes 4, 16, 31, 63), % | <= 5, <= 5 | 0.081, 0.175 | 0.081, 0.155 | 0.052, 0.135 |
| cp_match_mismatch, ten samples at tt, % | <= 5 | 0.25 to 1.58 | | |
| cp_switched_charge: net charge of equal 400 ps UP and DN pulses over Icp, codes 16 and 63, vctrl 0.3 and 0.8 Vdd, ps | <= 20 | 3.25 | 5.24 | 2.66 |
| cp_switched_charge_mismatch, ten samples at tt, ps | <= 20 | 3.96 to 15.22 | | |
| cp_leakage, nA | <= 1 | 0.066 | 0.095 | 0.026 |
| cp_power (pump and bias at code 16), mW | <= 0.5 (tt) | 0.426 | | |
| bias_startup | starts | yes | yes | yes |
| lpf_ratio C1/C2 | 15.5 to 16.5 | 16.00 | 16.00 | 16.00 |
| lpf_resistor: R from the filter's impedance, kohm | 1.9 to 3.3 (res_high_po's spread about 2.5) | 2.50 | 2.98 | 2.10 |
| vpreset_taps, % of Vdd | <= 0.5 | 0.210 | 0.209 | 0.237 |
| vpreset_settling, us | <= 1.28 | 0.680 | 0.951 | 0.466 |
| vpreset_leakage, nA | <= 0.2 | 0.013 | 0.070 | 0.013 |
| vpreset rows at 1.71 V, -40 and 125 C (worst): taps %, settling us, leakage nA | as above | 0.228, 0.757, 0.072 | 0.220, 1.172, 0.070 | 0.275, 0.539, 0.095 |
| outbuf_duty, shorter and longer phase, % | 45 to 55 | 49.85, 50.15 | 49.98, 50.02 | 49.52, 50.48 |
| outbuf_power into 200 fF, mW | <= 2 (tt) | 0.864 | | |
| clkmux_modes, clkmux_duty | 0, 45 to 55 % | 0, 50.16 | 0, 48.82 | 0, 51.03 |
| clkmux_power, uW | <= 500 (tt) | 167.5 | | |
| model_trim_fail: pairs without a trim | 0 | 0 | 0 | 0 |

The switched-charge budget comes from the static phase error budget of 100 ps (the architecture,
Budgets): the pump's share is 5% of a 400 ps reset pulse, 20 ps, and the row holds |Q| / Icp of
one cycle's equal UP and DN pulses to it (the arithmetic stands beside the rows in
signoff/paced_ring.toml).

Faults (signoff's faults check, 4 of 4 in CI; in signoff/vco_ring.toml 1 of 1): cp_dn_bit4_short
(the DN DAC's bit 4 one unit short) is caught by cp_match (6.46 to 6.60% at the three corners),
lpf_half_resistor (the filter resistor at half its length) by lpf_resistor (1.17 to 1.65 kohm at the three corners; before, the whole model bench ran again at three corners for phase_margin),
logic_clear_level (ref_lost cleared on the acknowledge's level) by logic_bench (one failed case,
reference_returns_for_four_edges), and div_sd_keeper (the hold-low keeper of div23's sd node left
out, so that the node is dynamic again) by div_ratios_hot (three wrong cases at 125 C at every
corner). In signoff/vco_ring.toml, layout_b0n_strap (the b0 band leg's PMOS switch gates left
without their strap to the b0n bus) is caught by lvs.

Open (signoff/pending): every row of the specification is built and met; the ring's tuning rows
vco_kvco_lock and vco_band_ratio (the architecture, Ring tuning) are missed at every corner
(Kvco up to 4190 MHz/V against at most 1500, the ratio down to 1.56 against at least 2) and listed while a new ring is
designed. The project's own items: vctrl's drift when the reference is lost in lock (13.0 mV at tt and 21.0 mV on the ss
125 C curves at N = 32 in the logic bench, about 1.6 mV a code unit against the architecture's
30 mV, so over it above code 18; four recorded attempts, the failure note on the reference-loss
drift), the loop's budget (fc 0.8 to 1.15 and -3 dB 1.2 to 1.7 MHz, spread 1.3), the sampled
margin's 58 deg at ff (57.9), the 8 ps jitter budget at tt and ff, CI's time on eight cores (Run
time, below) and CI's time on two cores.

## Release check

`signoff run --release` has not been run on the cells with junctions and wire loads, nor on this
round's tree, where every row of the specification is built and met and CI's `signoff run` on
ce035b3 ended SIGNOFF OPEN on signoff/paced_ring.toml (the two ring tuning rows, listed) and
SIGNOFF PASS on signoff/vco_ring.toml; the release check is still owed. It ran on each configuration of the
earlier cells, on clean clones beside the shared folder (8 cores,
empty HOME), twice:

- on 8c072bc (2026-12-23, 2866 s for both): signoff/paced_ring.toml SIGNOFF PASS, 56 of 56 rows
  met, faults 3 of 3, every value the same as CI's on that commit; signoff/vco_ring.toml SIGNOFF
  PASS (DRC, LVS, extraction, range_high, the layout fault).
- on d362892, before it (2783 s): signoff/paced_ring.toml SIGNOFF FAIL with every row met and
  faults 3 of 3: its four failed items were the pending rows flow_setup, flow_hold, flow_drc and
  flow_lvs, under which nothing failed any more ("remove the row"); they left signoff/pending in
  a2162c8. signoff/vco_ring.toml SIGNOFF PASS.

The project's own open items (signoff/pending: CI's time on eight and on two cores, the drift on a
reference loss, the loop's, the sampled margin's and the jitter's budgets) are budgets of the architecture, not rows of the specification, and signoff does
not judge them; each stands with its figure and its attempts for the lead.

## Run time

Measured on this machine (8 cores), 2026-12-22 to 25. A bench's core time is the user and system time
of its processes. With every core busy the same run reads about 40% more core time than alone
(the loop bench below), so core time taken from a full run is an upper figure.

| run | wall time | core time |
|---|---|---|
| CI: `.ci/run` on a clean clone of ce035b3 beside the shared folder, empty HOME, 8 cores, exit 0, nothing else simulating on the machine (the crossings bench added: 12 runs) | 4314 s (71.9 min) | 547.9 min |
| its paced_ring spec check, faults check; vco_ring's spec check beside; loop bench tt / ss / ff; model bench tt / ss / ff; crossings bench, its 12 runs; flow bench; logic bench | 4018 s, 286 s; 311 s; 2653 / 2562 / 2845 s; 1104 / 972 / 1383 s; 226 to 425 s each, 75.9 core-minutes in all; 991 s; 324 s | 46.5 / 44.4 / 53.0 min for the loop bench |
| CI: `.ci/run` on a clean clone of f7fcb1b beside the shared folder, empty HOME, 8 cores, exit 0; other simulations (up to about four more processes at a time, load average up to 33) ran beside it, so this is not CI's own time on 8 cores | 4967 s (82.8 min) | 487.0 min |
| its paced_ring spec check, faults check; vco_ring's spec check beside; loop bench tt / ss / ff; model bench tt / ss / ff; flow bench; logic bench | 4618 s, 340 s; 401 s; 3630 / 3527 / 3902 s; 1415 / 1239 / 1665 s; 1866 s; 402 s | 46.7 / 43.7 / 54.4 min for the loop bench |
| CI: `.ci/run` on a clean clone of 2994df7 (e3a0b13's code and README text) beside the shared folder, empty HOME, 8 cores; every value of values.csv the same as e3a0b13's | 4249 s (70.8 min) | 546.7 min |
| its paced_ring spec check, faults check | 3884 s, 352 s | |
| CI: `.ci/run` on a clean clone of e3a0b13 beside the shared folder, empty HOME, 8 cores (the configurations and pytest side by side, the mux bench in three parts, the lpf fault on the lpf bench) | 3855 s (64.3 min) | 495.5 min |
| its paced_ring spec check, faults check; vco_ring's spec check beside; loop bench tt / ss / ff | 3510 s, 334 s; 294 s; 2787 / 2600 / 2986 s | 48.4 / 45.2 / 56.0 min for the loop bench |
| CI: `.ci/run` on a clean clone of 1e15fb6 beside the shared folder, empty HOME, 8 cores; the crossing runs of doc/corners.md shared the machine for its first 29 minutes, and six more at the lowest priority for the rest | 5211 s (86.9 min) | 525.9 min |
| CI on 66aae57, the same but for the flow bench, which stopped after 49 s (alone on the machine but for a 6-minute trial of the flow in its faults check) | 4312 s (71.9 min) | 485.6 min |
| its paced_ring spec check, faults check; loop bench tt / ss / ff | 3125 s, 1112 s; 2346 / 2143 / 2584 s | 47.4 / 43.6 / 54.9 min for the loop bench |
| CI on e5828e1, the new cells but for the loop bench's 90-minute time-out: the loop bench timed out at tt and ff after 45 minutes, and the flow bench stopped after 49 s | 4487 s (74.8 min) | 481.4 min |
| CI: `.ci/run` on a clean clone of f3a6513 beside the shared folder, empty HOME, 8 cores (the same benches as 8c072bc) | 2728 s (45.5 min) | 295.1 min |
| its paced_ring spec check, faults check; the flow bench; loop bench tt / ss / ff | 1862 s, 612 s; 606 s; 1239 / 1165 / 1633 s | |
| CI: `.ci/run` on a clean clone of 8c072bc beside the shared folder, empty HOME, 8 cores (the flow bench in) | 2455 s (40.9 min) | 261.8 min |
| its paced_ring spec check, faults check; vco_ring configuration | 1624 s, 612 s; about 2.5 min | |
| the flow bench in that run (4 cores), loop bench tt / ss / ff | 532 s; 891 / 879 / 1368 s | |
| CI: `.ci/run` on a clean clone of 6725085 beside the shared folder, empty HOME, 8 cores (before the flow; a trial of the flow on four other cores through its last 6 minutes) | 2300 s (38.3 min) | 245.5 min |
| `signoff run --release` on both configurations, clean clones of d362892 and of 8c072bc | 2783 s, 2866 s | |
| CI: `.ci/run` on a clean clone of c7f5685 beside the shared folder, empty HOME, held to six cores (`taskset -c 2-7`) | 3202 s (53.4 min) | 275.7 min |
| its paced_ring spec check, faults check; vco_ring configuration | 2307 s, 657 s; about 3 min | |
| loop bench in that run (six cores), tt / ss / ff | 1111 / 1073 / 1765 s | |
| CI held to two cores (`taskset -c 0,1`, clean clone of 92b0895, before the drawn ring; other runs on the six other cores) | 7215 s (120.3 min) | 237.3 min |
| CI: `.ci/run` on a clean clone of a2725d2 beside the shared folder, empty HOME, 8 cores | 1946 s (32.4 min) | 219.8 min |
| its faults check (the cp, model and logic benches again, patched) | 432 s | |
| model bench in CI, tt / ss / ff (with the four cold starts, 29 to 41 s each) | 334 / 304 / 428 s | |
| logic bench in CI (25 cases, four at a time) | 186 s | |
| CI: `.ci/run` on a clean clone of 09dd572 beside the shared folder, empty HOME, 8 cores | 1783 s (29.7 min) | 217 min |
| its sign-off's spec check (every bench at every corner, mismatch samples included) | 1475 s | |
| its faults check (the cp bench and the model bench again at each corner, patched) | 244 s | |
| loop bench in CI, tt / ss / ff | 934 / 923 / 1337 s | |
| model bench in CI, tt / ss / ff | 360 / 307 / 404 s | |
| mux bench in CI, tt / ss / ff | 959 / 952 / 976 s | |
| div bench in CI (three decks side by side), tt / ss / ff | 243 / 231 / 365 s | |
| cp bench in CI, each of its 13 runs (three corners, ten samples) | 142 to 169 s | |
| pfd bench in CI, each of its 13 runs | 52 to 95 s | |
| vco bench in CI, each of its 7 runs | 71 to 149 s | |
| loop bench alone, tt / ss / ff (`signoff sim ... loop --corner C`, commits 6b0b311 to 51527e3, other runs on the machine) | 554 / 609 / 809 s | 17.8 / 16.6 / 28.4 min |
| its runs at tt / ss / ff, alone: settling runs (two or three step limits, two at once) | 214 / 452 / 416 s | |
| the ring's lock search, start run and pre-run (one thread) | 345 / 259 / 440 s | |
| the two ten-cycle transistor runs, side by side | 341 / 262 / 438 s | |
| the block runs for the model's step cases | 134 / 250 / 154 s | |
| loop bench in the full run on cd7de7a, tt / ss / ff | 1140 / 1050 / 1599 s | 25.4 / 23.4 / 35.6 min |
| CI held to 2 cores (`taskset -c 0,1 .ci/run`, clean clone of 09dd572) | 5916 s (98.6 min) | 194.5 min |
| its spec check | 5235 s | |
| `make loop-long` on 46849a8, tt / ss / ff (one core each, three cores beside the 2-core CI) | 2438 / 2216 / 4010 s | |

CI's core time is the second line of `times` at the end of .ci/run (215.4 min user, 4.4 min
system on a2725d2; 215.6 and 1.4 on 09dd572). The same .ci/run on 09dd572, held to two cores
(`taskset -c 0,1`, a clean clone, empty HOME), took 5916 s (98.6 min) and 194.5 core-minutes,
within the architecture's CI budget of 110 minutes on 2 cores (Budgets: CI), with every figure
the same as on 8 cores; the `make loop-long` run in the table ran on three other cores for 80
minutes of it. Since then the logic and the drawn ring were added: CI held to two cores took 120.3
minutes on 92b0895 (with the logic, before the drawn ring), and CI on c7f5685 took 53.4 minutes on
six cores. On eight cores CI took 38.3 minutes on 6725085, and with the flow bench 40.9 minutes
on 8c072bc and 45.5 minutes on f3a6513 (the same benches; that run spent 13% more core time on
the same simulations), against the architecture's 45; the specification's aim is 30. On the
cells with junctions, wire loads and the new devices, CI took 71.9 minutes and 485.6 core-minutes
on 66aae57 without the flow bench, 86.9 minutes on 1e15fb6 with other runs beside it, and 64.3
minutes and 495.5 core-minutes on e3a0b13 (70.8 minutes and 546.7 core-minutes on 2994df7, the same code) after the cuts of that round (the mux bench in three
parts side by side, the lpf fault on the lpf bench's row in place of the model bench at three
corners, the loop bench's runs started as soon as their inputs exist, the unit tests beside the
configurations; notes/failures/ci-time-eight-cores.md). The loop bench's three corners alone take
about 150 core-minutes there (pll_core has 1053 transistors against 780), and its ff corner, 50
minutes of wall time under CI's load, is the longest chain: eight cores cannot finish under
about 62 minutes at that core time (signoff/pending, ci_time_eight_cores), nor two cores under
about 248 (ci_time_two_cores), against the architecture's 45 and 110 and the 40 minutes aimed at.
CI on f7fcb1b (the counts at 16, G = 413, the vco bench's tuning rows, the clock tree at 14
sinks) took 4967 s (82.8 minutes) and 487.0 core-minutes with other simulations running beside
it (up to about four more processes at a time, load average up to 33), so its
time is not CI's own time on eight cores and is not compared with the clean runs above; its loop
bench took 3630 / 3527 / 3902 s at tt / ss / ff under that load. CI on ce035b3, with the crossings
bench's twelve runs added (75.9 core-minutes), took 4314 s (71.9 minutes) and 547.9 core-minutes
with nothing else simulating on the machine.

## Commands

    make            # the main job: netlists from the schematics, the model's module (OpenVAF),
                    # and the ring's sizing run beside the whole sign-off
    make test       # the tests: netlists and modules from source, the logic's lint and reset
                    # test, then the unit tests (pytest) beside `signoff run` on each
                    # configuration in signoff/; .ci/run calls this

Other targets: `make size` (the balanced-cell sizing run, sizing/README.md), `make netlists`,
`make model`, `make rtl` (Verilator lint, Yosys elaboration with read_slang, the Icarus reset
test), `make layout` (the drawn ring: Magic by script, its GDS and extraction under build/layout,
its picture doc/vco_ring_layout.png), `make flow` (the logic through the kit's stock OpenROAD flow
and its timing, DRC and LVS, in build/flow; the same bench that `make test` runs through
signoff), `make unit`, and `make loop-long`: the whole transistor loop at every corner
(`python3 model/run.py --transistors`, 97 to 137 minutes a corner on one core each), out of CI,
which appends what it ran and what it gave, failures too, to longruns/record.md. One bench at
one corner while working: `signoff sim signoff/paced_ring.toml BENCH --corner tt`. The
datasheet's plots and tables come from a CI run's folder: `python3 doc/datasheet.py
build/signoff/paced_ring COMMIT` (needs matplotlib; not run in CI).

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict:
  only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
  pending list, signoff/pending, which .ci/run prints first.
- ngspice (45) with d_cosim's Icarus shim (ivlng), xschem, OpenVAF (compiles model/vco_div.va
  and model/vco_bands.va), Icarus Verilog (iverilog, vvp), Verilator, Yosys with read_slang,
  Magic and netgen (the drawn ring and the logic's layout), OpenROAD with OpenROAD-flow-scripts
  under `$FLOW_HOME` (the logic's flow, sky130hd), and the SKY130 kit under `$PDK_ROOT`
  (sky130A). .ci/run checks each and stops with a clear message if one is missing.
- Python 3 with numpy, pytest and klayout (the layout's picture, the area table); .ci/run
  installs them with pip. matplotlib for the datasheet's plots only (doc/datasheet.py, outside CI).
- make and rsync (.ci/run installs them with apt when they are missing).

The locked limits are signoff/paced_ring.limits.toml and signoff/vco_ring.limits.toml, equal
copies of the shared lock, never edited; the second is included by signoff/vco_ring.toml, the
drawn ring's own configuration (kind analog). The
project's own rows (each block's budget from the architecture's budget table, and the loop
bench's start_offset and step_residual) are in signoff/paced_ring.toml.

## Where things are

- cells/: one block a file.
- layout/: the drawn ring's scripts (Magic): devices.tcl, vco_stage.tcl (a stage and its load),
  periphery.tcl (the mirror and band inverters), vco_ring.tcl (the ring), plot.py (its picture).
- rtl/: pll_ctrl, one module a file, and its README (ports, sequence, crossings, registers).
- flow/: the logic's flow: run.py (the flow bench), config.mk (ORFS), pll_ctrl.sdc (clocks,
  ports, crossings, derate), timing.tcl, magic.tcl, lvs.tcl, netlist.tcl.
- benches/: one short bench a block (plain ngspice decks; div.py and mux.py run several decks side by side),
  the logic bench (logic.py, with its testbench logic_tb.sv), and the benches around the model:
  model_bench.py, loop_bench.py, loop_long.py (the whole loop, `make loop-long`).
- model/: the model: the Verilog-A modules, the curve fit, the small-signal loop, the trim, the
  jitter equations and the runs that feed them, the measurements, the analog top's names and
  start state (top.py); run.py is the benches' entry; the model imports no bench
  (model/README.md).
- sizing/: the balanced-cell sizing script and its last report.
- tests/: unit tests; tests/rtl/ the reset test; tests/cases/ the logic bench's curves and
  block figures, generated from the vco and model benches' logs by tests/cases/make_cases.py; tests/faults/ the planted
  faults (patches applied to a copy).
- longruns/: `make loop-long`'s configuration and record.
- doc/datasheet.md: the datasheet; doc/datasheet.py writes its plots and its generated tables
  from a CI run, doc/area.py its area table.
- doc/design_review.rst: the design review's findings, what covers each, and its status.
- doc/corners.md: each block's shortest bench at the crossings of the ranges, and the mismatch runs.
- notes/failures/: each design failure: symptom, cause, fix.
