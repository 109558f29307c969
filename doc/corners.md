# Corners

The blocks are judged in CI at three corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors
and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low). The corners pair slow
with hot and fast with cold, so a block can meet every row there and still fail where the
specification's ranges cross the other way. Before the corners count as closed, each block's
shortest bench runs once, outside CI, at five crossings:

| crossing | process | supply | temperature | R and C | how it is run |
|---|---|---|---|---|---|
| X1, slow and cold | ss | 1.71 V | -40 C | high | `signoff sim signoff/paced_ring.toml BENCH --corner ss --at temp=-40` |
| X2, fast and hot at low supply | ff | 1.71 V | 125 C | low | `... --corner ff --at temp=125 --at vdd=1.71` |
| X3, slow transistors, low passives | ss | 1.71 V | 125 C | low | `... --corner ss_rclow` |
| X4, fast transistors, high passives | ff | 1.89 V | -40 C | high | `... --corner ff_rchigh` |
| X5, fast, hot and high supply (leakage worst) | ff | 1.89 V | 125 C | low | `... --corner ff --at temp=125` |

X3 and X4 need corners that the locked limits do not have. They come from a scratch
configuration (build/scratch/corners.toml, not committed) that includes signoff/paced_ring.toml
and adds the two corners:

```toml
include = "signoff/paced_ring.toml"

[[corner]]
name = "ss_rclow"
process = "ss"
vdd = 1.71
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ff_rchigh"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"
```

The runs use `signoff sim` with that configuration for all five crossings, on one core each
(`-j 1 --samples 0`).
Rows that the configuration holds at tt alone (the power budgets) run there too, and are left out
of the tables: they judge nothing at a crossing.

## Results

This round: the cells with junction areas on every transistor and an estimated wire load on every
routed net, and the blocks mended for them (the divider's keepers, the PFD's delay as a ramp of
R C, the pump's make-before-break steering, vpreset's junction replica), 2026-12-23. All figures
are from the schematics, but the ring's, which are from its extraction. A row missed is in bold.

Runs: X1, X2 and X5 of pfd, cp, bias, lpf, vpreset and outbuf, X2 of vco, and X3 and X4 of
every block with a kit resistor or capacitor, by the commands above on the cells and benches of
commit 1e15fb6 (build/scratch, one core each); X1 and X5 of vco are the vco bench's own runs at
ss -40 C and ff 125 C in CI on 1e15fb6 (the range rows run at -40 and 125 C at each corner).
The div and mux runs at X1, X2 and X5 are in the lines under the table.

| bench | row | budget | X1 | X2 | X3 | X4 | X5 |
|---|---|---|---|---|---|---|---|
| pfd | pfd_reset (ps) | 250 to 400 | 367.3 | 301.1 | 307.3 | 336.4 | 274.8 |
| pfd | pfd_linearity (ps) | <= 20 | 7.3 | 4.3 | 8.3 | 3.7 | 4.1 |
| cp | cp_flatness (%) | <= 5 | 0.576 | 0.407 | 0.783 | 0.024 | 0.283 |
| cp | cp_match (%) | <= 5 | 1.160 | 0.351 | 0.645 | 0.118 | 0.459 |
| cp | cp_switched_charge (ps) | <= 20 | 4.41 | 6.77 | 6.45 | 3.48 | 3.42 |
| cp | cp_leakage (nA) | <= 1 | 0.111 | 0.638 | 0.326 | 0.055 | 0.293 |
| bias | bias_startup | starts | yes | yes | yes | yes | yes |
| lpf | lpf_ratio | 15.5 to 16.5 | 15.999 | 15.999 | 15.999 | 15.999 | 15.999 |
| vpreset | vpreset_taps (% Vdd) | <= 0.5 | 0.220 | 0.244 | 0.274 | 0.180 | 0.218 |
| vpreset | vpreset_settling (us) | <= 1.28 | 1.172 | 0.538 | 0.647 | 0.715 | 0.503 |
| vpreset | vpreset_leakage (nA) | <= 0.2 | 0.011 | 0.095 | 0.070 | 0.013 | 0.080 |
| outbuf | outbuf_duty, shorter phase (%) | >= 45 | 49.89 | 49.92 | 49.98 | 49.52 | 49.93 |
| outbuf | outbuf_duty_high, longer phase (%) | <= 55 | 50.11 | 50.08 | 50.02 | 50.48 | 50.07 |
| vco | range_high, vco_band7_reach (MHz) | >= 880 | 1289.4 | 1958.1 | | | 2262.8 |
| vco | range_low, vco_band0_bottom (MHz) | <= 360 | 0.003 | 14.25 | | | 30.76 |
| vco | band_overlap, vco_overlap (%) | >= 20 | 191.9 | 190.2 | | | 184.2 |

The mux and the divider at X1, X2 and X5. The mux bench on the cell as it is now (clkmux's last
change, commit 36a5327, the bench run on that branch's clone, 2026-12-23; its tt, ss and ff
figures are those of CI on 1e15fb6): glitch_free 48.77, 49.61 and 49.60%, clkmux_duty 51.09,
49.74 and 49.73%, no mode error. The divider: the div_temp rows in CI on 1e15fb6 run X1 (ss,
1.71 V, -40 C) and X5 (ff, 1.89 V, 125 C) themselves, N = 16, 31 and 32 from band 0's 0.30 Vdd
frequency to 1.1 times the ring's maximum: no wrong ratio or start, fb high at least 2.56 ns at
X1 and 1.53 ns at X5; the div bench's every N at X1, X2 and X5 (cells of commit 53cfe23, run on
that branch's clone) gave no wrong case. This round's runs of the mux and div benches at X1, X2
and X5 on 1e15fb6 were started beside CI at the lowest priority and passed their 45-minute
time-outs, not measured; run alone, they are still owed.

The power rows (cp_power, outbuf_power, clkmux_power, div_power, vco_ring_power) hold at tt
alone and are left out: at X5 the pump and bias draw 0.568 mW against the 0.5 mW that the
budget states at the typical corner, which `signoff sim` prints as a miss of that row outside
its corner. X3 and X4 are the ss and ff corners for the ring, the divider and the mux, which
hold no kit resistor or capacitor (nor do their benches' drivers and loads), and were not run for
them.

## What failed and what was mended this round

With the junctions and wire loads in, three blocks missed at a crossing or a corner before their
mends, each now met at every corner and all five crossings (the table above, and the rows in CI):

- **pfd**: the reset pulse was 626.5 ps at X1 and 430 ps at ss with junctions (the earlier round
  below). The delay is now a ramp: a current of 0.4 Vdd across a res_high_po Rref, forced by an
  amplifier inside the cell, into an nfet's gate, against a comparator at 0.6 Vdd, so that it goes
  as Rref C; 269.6 to 367.3 ps over the three corners, the five crossings and the rows at 1.71 V
  and -40 and 125 C (pfd_reset_crossings and pfd_reset_temperature_ends, CI on 1e15fb6). The
  failure notes "pfd: the reset pulse leaves its window at the crossings of the ranges" (its
  mend), "pfd: a res_high_po into cap_mim_m3_1 spans more than the pulse's window" and
  "pfd: the operating point put a comparator node at -110 V" have the steps.
- **vpreset**: with junctions its switches leaked 3.10 nA off vc1 at X2 (budget 0.2). The
  switches on vc1 share their drains and an n+ junction replica on vc1 draws the same leakage
  from the other side; vctrl carries no device and follows vc1 through the filter's R. At most
  0.095 nA now (X2). Failure note "vpreset: the switches' junctions leaked 3 nA off vc1 hot".
- **div**: the TSPC cells' held nodes leaked at ff, 1.89 V, 125 C (fb stopped at N = 32, 400 MHz
  and chattered at 30 MHz). Every held node has a keeper, and the div_temp bench runs N = 16, 31
  and 32 at the ring's band-0 frequency at 0.30 Vdd, 400 MHz and 1.1 times its maximum at -40 and
  125 C at every corner, so X5 and X1 are in CI (rows div_ratios_hot and div_ratios_cold). Failure
  note "div: the TSPC divider lost its count hot and slow".

The pump's switched charge, which no row read before, has its rows now (cp_switched_charge at
every corner, under mismatch at tt): break-before-make steering had left up to 38 ps (failure
note "cp: equal up and dn pulses left a net charge of up to 38 ps (break-before-make
steering)"); make-before-break steering and a folded-cascode dummy buffer bring it to 6.8 ps at
worst (X2).

## Earlier round (cells without junctions or wire loads, 2026-12-22)

Final round: the benches as committed after their kit-cell drivers and next-stage loads landed
(pfd and outbuf at commit 30ebee8, bias, lpf, vpreset, cp and vco at commit 969d5c1, div at
commit 24ca53c, mux at dfa13c3), with the cells of this round (vpreset mended, mult on the
multi-unit transistors), 2026-12-22. All figures are from the schematics. A row missed is in
bold.

| bench | row | budget | X1 | X2 | X3 | X4 |
|---|---|---|---|---|---|---|
| pfd | pfd_reset (ps) | 250 to 400 | **626.5** | 301.3 | 392.3 | 278.2 |
| pfd | pfd_linearity (ps) | <= 20 | 7.2 | 4.8 | 5.5 | 4.5 |
| cp (first-cut sizes) | cp_flatness (%) | <= 5 | 0.251 | 0.391 | 0.543 | 0.027 |
| cp (first-cut sizes) | cp_match (%) | <= 5 | 0.650 | 0.462 | 0.825 | 0.188 |
| cp (first-cut sizes) | cp_leakage (nA) | <= 1 | 0.002 | 0.007 | 0.002 | 0.003 |
| bias | bias_startup | starts | yes | yes | yes | yes |
| lpf | lpf_ratio | 15.5 to 16.5 | 15.999 | 15.999 | 15.999 | 15.999 |
| vpreset | vpreset_taps (% Vdd) | <= 0.5 | 0.219 | 0.244 | 0.273 | 0.180 |
| vpreset | vpreset_settling (us) | <= 1.28 | 1.134 | 0.491 | 0.603 | 0.640 |
| vpreset | vpreset_leakage (nA) | <= 0.2 | 0.038 | 0.167 | 0.040 | 0.042 |
| outbuf | outbuf_duty, shorter phase (%) | >= 45 | 49.79 | 49.96 | 49.99 | 49.77 |
| outbuf | outbuf_duty_high, longer phase (%) | <= 55 | 50.21 | 50.04 | 50.01 | 50.23 |
| vco | range_high, vco_band7_reach (MHz) | >= 880 | 973.5 | 1524.2 | | |
| vco | range_low, vco_band0_bottom (MHz) | <= 360 | 0.002 | 13.5 | | |
| vco | band_overlap, vco_overlap (%) | >= 20 | 191.6 | 188.9 | | |
| div | div_ratios, div_start (cases) | 0 | 0, 0 | 0, 0 | | |
| div | div_fb_high (ns) | >= 1 | 3.32 | 2.21 | | |
| mux | glitch_free (%) | >= 40 | 48.69 | 49.53 | | |
| mux | clkmux_modes (windows) | 0 | 0 | 0 | | |
| mux | clkmux_duty (%) | 45 to 55 | 51.06 | 49.66 | | |

vco_ring, div, outbuf and clkmux hold no kit resistor or capacitor, and neither do their benches'
drivers and loads except outbuf's, so X3 and X4 are the ss and ff corners for the ring, the
divider and the mux and were not run for them. At X1 band 0 at 0.3 Vdd barely oscillates
(2.3 kHz), which the bottom budget (a maximum) allows: the loop's lock points lie higher in the
window at slow corners.

The cp figures are of the pump before its units and amplifier pairs grew (see Mismatch). The
resized pump passes its three corners (cp_match 0.22, 0.26, 0.15%) and reads cp_match 0.632% and
cp_flatness 0.254% at X1, 0.423% and 0.358% at X2 (commit 8820025's cell on the cp bench of
commit 5606eed, 2026-12-22); its X3 and X4 runs had not finished when this round closed. The first round (benches and cells of commit
366d17c) missed only vpreset at X1 (4.84% of Vdd, 2.48 us) and pfd_reset at X1 (617.4 ps).

The pump's DAC is now six bits (codes 1 to 63, bit 5 of 32 units, Mcu at 8 units), and the cp
bench reads codes 4, 16, 31 and 63. Run at the four crossings with the commands above and
`--samples 0` (cell of commit ba2e930, 2026-12-22), it reads cp_flatness 0.476, 0.452, 0.875 and
0.027%, cp_match 0.952, 0.508, 0.768 and 0.157%, and cp_leakage 0.003, 0.049, 0.003 and 0.002 nA
at X1, X2, X3 and X4. The fault patch, rebased on this cell and applied to a copy, reads cp_match
6.48% at tt (`--samples 0`).

### What failed and what was done then

Two blocks missed a row at a crossing on the first round (the benches and cells of commit
366d17c, 2026-12-22; the same commands). Every other block met every row at all four crossings.

**vpreset at X1.** Taps 5 and 6 (0.55 and 0.60 Vdd) never settled in the 2.5 us that the bench
gives each code: the tap error read 4.84% of Vdd and the settling time 2.48 us, against 0.5% and
1.28 us. At ss and -40 C the standard nfet and pfet of the tree pass almost nothing near mid-rail
(2.6 and 0.2 uS/um at 0.55 Vdd). The p tree, its enable device and the n path of taps 4 and 5
are now lvt, and the ladder's switch moved to the top, so that when the block is off no lvt device
has the supply across it. The mended cell meets every vpreset row at the three corners and at all
four crossings (tables above). Settling at X1 (1.13 us) and leakage at X2 (0.17 nA) are the
closest to their budgets, so the configuration now holds both as rows of their own
(vpreset_taps_crossings, vpreset_settling_crossings and vpreset_leakage_crossings, at 1.71 V,
-40 and 125 C, at every corner). The failure note "vpreset: the middle taps did not settle at ss,
-40 C" has the runs before and after.

**pfd at X1.** The reset pulse is 617 ps (626 ps on the final bench, which loads the detector with
the pump) against its 250 to 400 ps window. It is not mended. The pulse's starved stage is biased
near threshold so that its current rises with temperature, which offsets the corners as they are
paired; at slow and cold it doubles the spread instead. The deciding pair is X1 against ff: both
at -40 C, so no temperature compensation can help, and the fixed gates of the pulse alone differ
by 1.84x there, more than the window's 1.6x. Three recorded attempts (less starved, not starved,
recentred) each moved another corner out of the window. A delay locked to the reference, trimmed
by the logic, or fed a current that does not follow process and supply would hold it, and each
needs a port that the pfd does not have. The failure note "pfd: the reset pulse leaves its window
at the crossings of the ranges" has the attempts. (Mended since: the delay as a ramp of R C, this
round above.) X2, X3 and X4 are inside the window; off the
named crossings, a scratch run of the cell also reads 433 ps at ff, 1.71 V, -40 C and 234 ps at
ff, 1.89 V, 125 C.

## Mismatch

Two rows run under mismatch, with signoff's fixed seeds 1 to 10 at tt (`signoff sim
signoff/paced_ring.toml cp` and `... pfd`, which run each row's samples): cp_match_mismatch holds
every sample of the pump's UP-DN match to its 5% budget, and pfd_offset holds the detector's
offset. Ten samples keep each bench's share of CI near ten core-minutes (a cp or pfd run takes one
to two minutes on one core), and the worst of ten already shows how far a figure stands from its
budget; a row whose worst sample came near its budget would need more.

pfd_offset takes pfd_gain_error_ps, the largest |(up width - dn width) - offset| over the bench's
seven offsets, which holds |up - dn| at zero offset. Its budget follows from the static phase
error budget of 100 ps (the architecture, Budgets): in lock the loop cancels the net charge of
each cycle, so a detector offset d and a pump mismatch m with a reset pulse t leave a phase error
of about d + m t. With m at its 5% budget and t at its 400 ps maximum the pump takes 20 ps, the
1 nA leakage budget over 40 uA for a 40 ns cycle takes 1 ps, and the detector is left 79 ps.

| row | budget | worst sample | seed | samples | run |
|---|---|---|---|---|---|
| pfd_offset (ps) | <= 79 | 33.1 | 1 | 5.9 to 33.1 | pfd bench in CI on 1e15fb6 (the ramp PFD, with junctions), 2026-12-23 |
| cp_match_mismatch (%) | <= 5 | 1.58 | 7 | 0.25 to 1.58 | cp bench in CI on 1e15fb6 |
| cp_switched_charge_mismatch (ps) | <= 20 | 15.2 | 1 | 3.96 to 15.22 | cp bench in CI on 1e15fb6 |
| pfd_offset (ps), earlier cells | <= 79 | 25.0 | 6 | 4.3 to 25.0 | pfd bench of commit 30ebee8, 2026-12-22 |
| cp_match_mismatch (%), earlier cells | <= 5 | 2.92 | 8 | 0.23 to 2.92 | cp bench of commit 8820025, 2026-12-22 |

On the earlier cells, at seed 6 the up pulse was 22.5 ps wider than the dn pulse at zero offset
(347.1 against 324.6 ps). The switched charge under mismatch comes nearest its budget of the
three (15.2 of 20 ps) against a nominal 3.3 ps at tt; which devices' mismatch carries it was not
traced. Ten samples were kept, as for the other rows.

The first cp run under mismatch read 5.24% at seed 4 with an rms of 2.9%: each DAC bit, one kit
instance with m units, took the mismatch of a single unit, because the kit divides mismatch by
mult and not by m. With mult = m on every array (failure note "cp: the pump's unit arrays took
the mismatch of a single unit") the same bench read 0.50 to 2.31%. The pump bench of commit
5606eed (a second pump into the filter, kit drivers) then read 0.88 to 4.58% (seed 8), too
close to the budget: the error was the same at every code, so it came from the reference and
the amplifiers rather than the bits. The DAC units, the reference devices and the four amplifiers' input pairs now have four times
the area at the same W/L (failure note "cp: the pump's match under mismatch came near its
budget"), and the same seeds read 0.23 to 2.92%.

The settling run under mismatch ran once, outside CI, at tt with the same ten seeds: the loop
bench's settling run alone (`python3 model/run.py --bench loop --only settle`: transistor pfd,
cp, bias, lpf and vpreset around the fitted oscillator and divider, 6 us) as a bench of a scratch
configuration (build/scratch/settle_mc.toml, not committed) that includes signoff/paced_ring.toml
and gives the figure settle_phase_error_ps ten samples (`signoff sim build/scratch/settle_mc.toml
settle --corner tt -j 3`, commit 6b0b311, 2026-12-22). The static phase error read 0.28 to 48.4 ps
(worst at seed 4, fb 48.4 ps ahead of ref), against 19.8 ps without mismatch and the
specification's 300 ps; the mean frequency error stayed within -1.31 to +0.23 ppm. Each sample
draws its own mismatch for every device of the deck (ngspice draws in netlist order), so seed 4
there is not seed 4 of the cp or pfd bench: the run shows the spread of the whole settling deck,
whose worst sample carries the worst combined pump and detector offset of the ten. The ring's
mismatch moved the logic's choice too (band 6 in some samples, 7 in others; code 12).

## Faults

signoff's faults check in CI on 66aae57 (and again in CI on 1e15fb6, 4 of 4) planted each of the configuration's four faults in a copy
and caught each: cp_dn_bit4_short (tests/faults/cp_dn_bit4_short.patch: the DN DAC's bit 4 fifteen
units in place of sixteen) by cp_match, 6.46 to 6.60% at tt, ss and ff against 0.14 to 0.18%
without it; div_sd_keeper (tests/faults/div_sd_keeper.patch: div23's hold-low keeper on sd left
out) by div_ratios_hot, three wrong cases at 125 C at every corner against none;
lpf_half_resistor by phase_margin (44.4 to 52.3 deg); logic_clear_level by logic_bench. Since e3a0b13 lpf_half_resistor is judged on the lpf bench's row lpf_resistor (1.17 to 1.65 kohm in CI on e3a0b13).

Earlier (2026-12-22), applied to a copy with `patch -p1` and run on the cp bench, the cp fault
read cp_match 6.43, 6.57 and 6.39% at tt, ss and ff with the first-cut pump, and 6.42% at tt with
the resized one, against 0.33, 0.43 and 0.21% (and 0.22% at tt) without it.
