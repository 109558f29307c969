# model: the loop, from ideal blocks to the whole transistor loop

One entry, `python3 model/run.py`, the command of the `loop` bench with `--transistors`
(the architecture, Model). What each file is:

| file | what it is |
|---|---|
| run.py | the entry: the ring's tuning curve, the choice, the loop run and its figures |
| trim.py | the logic's choice as plain functions: band, bracket pair, pump code (trim constant G, with its derivation), lock voltage |
| measure.py | the measurements on waveforms and edge times (frequency error, phase error, spur, duty, jitter, power) |
| ring.sp | template: vco_ring alone, one short transient a tuning point |
| behavioural.sp | template: the loop wired block by block, each ideal or its transistor cell (the trials) |
| loop.sp | template: pll_core, every block its cell (the `loop` bench) |
| ideal.spice | the ideal blocks, with the architecture's ports |

## How the transistor loop starts at lock

1. vco_ring alone at the corner: every band at the 0.55 Vdd preset, then the band chosen at
   every tap, 0.30 to 0.80 Vdd (6 whole periods a point, trap, 50 steps a period).
2. The choice, as the logic will make it (the architecture, pll_ctrl, steps 2 to 4): the band
   nearest N fref at the preset (with the window-end recount), the tap pair 0.1 Vdd apart around
   the tap nearest the lock point, the counts C = floor(64 f / (N fref)) there, and
   code = clamp(round(G / dC), 4, 63) with G = 510 (model/trim.py). The lock voltage is where the
   curve, linear between taps, crosses N fref.
3. vctrl and vc1 start there by .ic, the ring is kicked (its first stage's output held low in the
   operating point), the divider starts in the state that cells/div.spice documents, and
   pfd_rst and rst_n are held for the first 2 ns. A 60 ns run without reference finds the first
   fb edge; the reference's first rising edge is placed on it.
4. 3 us of settling, then a window of 50 whole reference periods (2 us): trap, 25 ps steps at
   most (50 a VCO cycle).

## The swap: from ideal blocks to transistors, at tt (1.8 V, 27 C)

Each line adds blocks as their transistor cells to the line above. The trials (`--cell`) start
5 mV above the lock voltage on C2 and with the reference 100 ps after the first fb edge (an
acquisition test); the last line (`--transistors`) starts on the lock point itself. Run time is
the wall time of the whole command, one core, on a shared 8-core machine.

Run on 2026-12-21 and 22 with this commit's cells, the trials four at a time in scratch
folders, each `python3 model/run.py --cell ...` with the cells of its line (outside signoff: the
kit's tt models, the decks' own 1.8 V and 27 C).

| blocks as transistors | freq_error_ppm | phase_offset_ps | spur_dbc | duty_min_pct | run time, s |
|---|---|---|---|---|---|
| none (every block ideal) | 0.0907 | -0.063 | -75.4 | 49.99 | 34 |
| lpf | -0.0079 | -0.063 | -77.9 | 49.99 | 67 |
| + pfd | -0.0296 | -0.449 | -114.9 | 49.99 | 404 |
| + cp, bias | 0.0453 | -8.34 | -89.1 | 49.99 | 1 184 |
| + vpreset | -1.12 | -12.98 | -91.8 | 49.99 | 1 880 |
| + outbuf | -2.53 | -11.11 | -64.5 | 49.46 | 2 275 |
| + clkmux | -0.888 | -9.90 | -68.3 | 49.23 | 3 452 |
| every block, pll_core (`--transistors`) | 1.48 | +4.29 | -78.7 | 49.23 | 10 535 |

The last line is the first whole run (`python3 model/run.py --transistors`, 2026-12-21, before
`.option bypass=1` and the leaner vpreset); the loop bench's own runs at every corner are in the
README's table of results. The ring and the divider were not swapped one at a time: each line
with the transistor ring costs about as much as the whole loop, so the last line swaps both.
The ideal lines' spur is the numerical floor of the 25 ps step (an ideal matched pump leaves no
ripple); why the line with the transistor PFD shows a lower floor was not examined.
From the pump on, the transistor pump's mismatch and the PFD's skew leave fb a few ps ahead of
ref (phase_offset_ps < 0); in the whole loop fb lags by 4.3 ps.

## Cost of the transistor loop

The first whole run at tt took 10 535 s on one core, against the bench's budget of 25
core-minutes (notes/failures/loop-run-time.md): about 205 000 time points at the 25 ps cap, about
5 Newton iterations a point, every device evaluated at each. Measured on 10 ns of the whole deck,
one block transistors at a time: the PFD, the ring, the mux, the pump and the divider each cost
0.3 to 0.4 ms an iteration, the first vpreset 1.1 ms. `.option bypass=1` (model/loop.sp) and the
leaner vpreset bring the whole run to the times in the README's table of results; the miss
stands in signoff/pending (loop_bench_time).
