# Sizing of the ring's delay cell (vco_cell)

The balanced-cell method of the specification (the oscillator paragraph) and of the reference note on
sizing current-starved ring VCOs (sections 2 and 3), as a Python script on ngspice.

## How to run

    make size                          # = python3 sizing/size_ring.py; about 11 minutes, one ngspice at a time
    python3 -m pytest -q tests/test_sizing.py     # its tests, under a second (ngspice, no kit)

The script reads the cell from `cells/vco_cell.spice` (made by `make netlists` from the xschem
schematic), the ring's dummy load and mirror from `cells/vco_ring.spice`, and the wiring of a stage
node from the drawn ring's extraction (`build/layout/vco_ring_extracted.spice`, `make layout`: every
capacitor on n1, to ground and coupling). Every chain
and ring it simulates is built from those netlists with the unit's sizes put in (NMOS on `in` or
`vctrl`: Wn, L; PMOS on `in` or `vp`: Wp, L; the mirror's NMOS segments XMN1*: Wn, L; its PMOS diode
XMP1: Wp at L plus the 25 nm by which it is drawn longer; the band switches, the legs' unit counts and m
are the schematic's). The kit models come from `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`.
Scratch decks go to `build/sizing/`; the result goes to stdout and `sizing/sizing_report.txt`.
Options: `--iterations N` (halvings of the L interval, default 8), `--l-max` (default 0.6 um),
`--cell`, `--ring`, `--extracted`, `--out`, `--report`. A missing netlist stops it before it writes anything.

Steps:
1. Wn = 0.42 um; Wp (0.01 um grid) gives the NMOS's current at Vgs = Vds = Vdd/2, tt, 1.8 V, 27 C.
2. td from a 17-cell chain (each node with that wiring capacitance and a copy of the tap buffer
   as dummy, vp from the ring's mirror, a stack of unit NMOS segments into the PMOS diode), from the input of cell 6 to the output of cell 15,
   rising and falling edges averaged: td = delay / 10, f = 1 / (10 td). Edges are paired in order
   and must keep their polarity over the ten inversions, else the run stops with an error.
3. Dichotomy on L in [0.15, 0.6] um (one L for core and starving devices, Wp balanced again at each
   L), 8 halvings, for the longest L with f >= 880 MHz in band 7 (K = 3) at Vctrl = 0.8 Vdd, ss,
   1.71 V, 125 C; L is then rounded down to the kit's 5 nm grid.
4. f of the chain against the closed ring (`cells/vco_ring.spice` at those sizes).
5. Every band at 0.3 and 0.8 Vdd on the chain at ss, tt and ff, 125 C: band 0's bottom at ff and tt
   (budget <= 360 MHz, the design review DR-5) and the least overlap of adjacent bands (>= 20%).

## What the sizing run found (`make size`, the report in sizing_report.txt)

Sizing run 1 chose the unit with a mirror of 2 units each. The run was repeated with the stacked mirror
(8 unit NMOS segments into a PMOS diode 25 nm longer than the unit, notes/failures/ring-mirror-noise.md)
and chose the same unit; the figures below are that run's (2026-12-22).

| L (um) | balanced Wp (um) | f band 7, 0.8 Vdd, ss 125 C (MHz) |
|---|---|---|
| 0.150 | 1.15 | 1019 |
| 0.600, 0.375, 0.2625 | none <= 20 um | out of range |
| 0.2062 | 12.79 | 259 |
| 0.1781 | 3.75 | 565 |
| 0.1641 | 2.07 | 817 |
| 0.1570 | 1.53 | 931 |
| 0.1605 | 1.78 | 877 |
| 0.1588 | 1.65 | 905 |

Chosen: **Wn = 0.42 um, Wp = 1.41 um, L = 0.155 um**, m = 42 units a device (legs 12, 24, 48).
Band 7 at 0.8 Vdd, ss 125 C: chain 959.5 MHz (td = 104.2 ps), closed ring 959.0 MHz (0.0%),
budget 880 MHz met. Band 0 bottom at 125 C: 5.0 MHz (tt), 24.2 MHz (ff), budget 360 MHz met.
Least overlap: 191.8% (ss), 190.7% (tt), 183.4% (ff), budget 20% met.

Until the ring was drawn, a node's wiring was an estimate in the ring's schematic, 75 fF. With the
drawn ring's extraction (43.79 fF on n1; `make size` on the tree of 2026-12-23, the report now in
sizing_report.txt) the method would choose L = 0.160 um and Wp = 1.74 um (band 7 at 0.8 Vdd, ss
125 C: chain 999.4 MHz, closed ring 1222.2 MHz). The cell keeps run 1's sizes: the drawn ring at
those sizes runs band 7 at 1210.9 MHz there (the vco bench on the extracted ring,
signoff/vco_ring.toml), over the 880 MHz budget, so it was not resized.

L = 2 Lmin is out of reach of the method: the kit's PMOS is in weak inversion at Vdd/2 and its
balanced width grows steeply with L (failure note vco-balance-long-l). m = 42 is set by the power
budget (3 to 5 mW at 800 MHz, tt; the design review DR-7); the estimated wire load, 75 fF a stage
node, made the loaded ring run at 0.69 of its bare speed (948 against 1370 MHz on the chain, in
sizing run 1).

## The ring on the `vco` bench

The figures below are the schematic's with the 75 fF estimate, before the ring was drawn; the
extracted ring's are in the README's results.

`signoff sim -j 1 signoff/paced_ring.toml vco --corner C` (C = tt, ss, ff; the rows run at -40 and
125 C, the power row at tt, 27 C). Band 800 is the band that holds 800 MHz nearest 0.55 Vdd; Kvco
is the slope of the 0.05 Vdd step holding 800 MHz there.

| corner, temp | fmin (MHz) | fmax (MHz) | band 7 at Vdd (MHz) | overlap (%) | band 800 at Vctrl/Vdd | Kvco (MHz/V) | duty there (%) | ring power at 800 MHz (mW) |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 0.67 | 1393 | 1459 | 193.0 | 7 at 0.548 | 3197 | 49.6 | 4.32 |
| tt -40 C | 0.063 | 1426 | 1490 | 192.8 | 7 at 0.569 | 3330 | 49.1 | 4.28 |
| tt 125 C | 5.1 | 1358 | 1424 | 191.7 | 4 at 0.549 | 2508 | 50.5 | 4.58 |
| ss -40 C | 0.0021 | 999 | 1075 | 191.6 | 7 at 0.686 | 1968 | 49.3 | 4.18 |
| ss 125 C | 0.60 | 959 | 1037 | 192.6 | 7 at 0.666 | 996 | 50.3 | 4.31 |
| ff -40 C | 1.0 | 1896 | 1955 | 193.4 | 0 at 0.557 | 2810 | 50.5 | 4.61 |
| ff 125 C | 25.2 | 1779 | 1840 | 183.6 | 0 at 0.522 | 2618 | 51.5 | 5.35 |

The ring's duty over every band and tap (duty_min_pct to duty_max_pct) is 49.6 to 53.8% at tt, 27 C,
48.8 to 57.2% over all seven runs; with the 2-unit mirror it was 49.4 to 55.3% and 48.5 to 60.3%. Its
widest points are band 0 at 0.3 Vdd, where the ring crawls below threshold.

Tuning curves at tt, 1.8 V, 27 C (MHz at Vctrl = 0.30, 0.35, ... 0.80 Vdd; Kvco at 0.55 Vdd):

| band | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | Kvco (MHz/V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.67 | 5.6 | 31 | 110 | 271 | 476 | 675 | 829 | 932 | 1002 | 1049 | 2245 |
| 1 | 0.85 | 7.1 | 38 | 133 | 316 | 540 | 748 | 904 | 1007 | 1077 | 1122 | 2397 |
| 2 | 1.03 | 8.5 | 45 | 156 | 358 | 596 | 812 | 969 | 1070 | 1139 | 1184 | 2519 |
| 3 | 1.20 | 9.9 | 52 | 176 | 396 | 647 | 868 | 1025 | 1126 | 1193 | 1237 | 2620 |
| 4 | 1.38 | 11.3 | 59 | 196 | 432 | 694 | 919 | 1076 | 1174 | 1241 | 1283 | 2706 |
| 5 | 1.55 | 12.6 | 66 | 215 | 465 | 737 | 965 | 1120 | 1218 | 1283 | 1324 | 2779 |
| 6 | 1.72 | 13.9 | 72 | 233 | 496 | 776 | 1007 | 1161 | 1256 | 1321 | 1360 | 2840 |
| 7 | 1.89 | 15.2 | 78 | 249 | 525 | 813 | 1046 | 1198 | 1292 | 1355 | 1393 | 2892 |

Start-up (a scratch run of the ring at tt, 27 C, band 7, 0.55 Vdd, without the bench's .ic kick):
from the operating point, where every node sits at the trip point, `out` rises first at 2.0 ns; from
every node at 0 V (uic, vp and the mirror's stack starting from 0 V too) at 3.0 ns, and it runs at
814 MHz by 20 ns. So the ring needs no reset. (With the 2-unit mirror: 1.6 and 9.5 ns.)

Reading for the loop: the bottom of the window is below threshold (kHz to a few MHz), so each band
tunes over most of the range and adjacent bands overlap by about 190%; the bands' span at one Vctrl
is 1.7x at 0.55 Vdd and 1.3x at 0.8 Vdd (the core limits there), less than the 2 to 2.4x the
architecture assumed; 800 MHz locks between 0.52 and 0.69 Vdd with Kvco from 1.0 to 3.3 GHz/V
over the corners and temperatures above.
