# vco_ring: the vp mirror's flicker took the jitter to 51 ps

**Symptom.** The jitter budget (model/jitter.py on the schematic, 10 kHz to 12.5 MHz at 800 MHz,
N = 32) read 51.2 ps at tt, 28.8 ps at ss and 25.1 ps at ff, against the specification's 15 ps and
the architecture's 8 ps. The ring gave 51.0, 28.7 and 24.8 ps, and of that the mirror through vp
gave 50.9, 28.5 and 24.4 ps; the five stages gave 3.1, 3.3 and 4.7 ps, within the ring's 6 ps.

**Cause.** MN1 and MP1 were 2 units each of the balanced unit at L = 0.155 um (0.13 um2 of gate
for MN1, 46 uA at tt), and vp biases 126 PMOS starving units in each of the five cells in band 7
(42 in band 0). The mirror's relative noise current is the legs' relative noise, common to all
five stages. At tt its share split into MN1's flicker 50.3 ps, MP1's flicker 5.3 ps, MN1's
thermal noise 4.1 ps and MP1's 3.8 ps. Flicker falls with MN1's gate area, thermal noise with the
mirror's current. More unit devices buy both only as the square root of the current: about
1300 units (30 mA) for 2 ps. A longer MN1 buys area at a fixed current, but the kit's short NMOS
has a threshold raised by its halo implants, up to about 0.1 V above a long device's at the slow
corner, and the shift differs from corner to corner, so a long MN1 no longer copies the short
starving legs. A low-pass on vp was not tried: a pole low enough to matter (below about 1 MHz)
takes the PMOS half of the tuning out of Kvco at the 1.1 MHz crossover and out of the trim's
counts, and model/jitter.py takes vp's noise as quasi-static, so it would not show the gain.

**Fix.** MN1 is a stack of 8 unit segments, 160 wide (83 um2 of gate), and MP1 is 26 units of the
unit's Wp at L + 25 nm. Unit segments keep the legs' threshold; the stack's current falls off
faster than the legs' toward low vctrl, and the longer, weaker diode gives that back, so the legs
get 0.94 to 1.23 of the 2-unit mirror's current from 0.5 to 0.8 Vdd at tt, ss and ff, -40 to
125 C (a DC comparison of the two mirrors, each into a unit PMOS leg at Vds = Vdd/2). The mirror
draws 0.35 mA at tt, 800 MHz. The sizing script substitutes the unit into the NMOS segments and
keeps the diode's 25 nm offset (sizing/size_ring.py); `make size` chose the same unit.

Attempts, each on the schematic. The jitter figures marked "estimate" are the mirror's share from
a .noise of the mirror alone at the lock point, scaled by the jitter script's loop weights of the
first runs (this reproduced the script's 50.93, 28.47 and 24.37 ps on the old mirror); the others
are model/jitter.py runs at the corner with signoff's header and netlist. The range, duty and power
figures are the vco bench (benches/vco.sp at signoff's corner header; the final design through
`signoff sim`).

| mirror | mirror jitter tt / ss / ff (ps) | total tt (ps) | ring power tt (mW) | band 7 ss 125 C (MHz) | duty min..max over the runs (%) |
|---|---|---|---|---|---|
| 2 + 2 units (as found) | 50.9 / 28.5 / 24.4 | 51.2 | 3.79 | 946.3 | 48.53..60.32 |
| 1. 16 + 16 units | 18.2 (run) / 10.1 / 8.6 (estimates) | 18.9 | 4.37 | 947.0 | 49.41..59.91 (tt 27 C, ss 125 C only) |
| 2. MN1 one device W 1.68, L 0.62, 8 units; MP1 16 units | 8.6 (run) / 5.9 (estimate) | 10.1 | 4.36 | 947.9 | 48.81..84.33 (tt 27 C, ss -40 and 125 C, ff 125 C) |
| 3. MN1 4 x (64 units) stacked, MP1 4 x (64 units) stacked | 5.4 (estimate, tt) | | | | not run: legs at 0.31 to 1.55 of the old current |
| 4. MN1 8 x (160 units) stacked, MP1 26 units at L + 25 nm | 2.83 / 1.77 / 1.49 | 6.33 | 4.32 | 959.3 | see below |

Attempt 1 tracks exactly but cuts the flicker only as the square root of the current. Attempt 2
has 8.3 um2 of gate, 64 times the old MN1's, but its current relative to the legs runs from 0.6 (ff,
125 C) to 28 (ss, -40 C, 0.3 Vdd), and the vco bench's duty reaches 84%. Attempt 3 has too little
area, and the stacked diode over-corrects in strong inversion. Attempt 4 is the design.

The design's jitter by source (model/jitter.py, schematic), in ps:

| corner | band, code | ring stages | ring mirror | ring | filter R | pump | divider and PFD | total |
|---|---|---|---|---|---|---|---|---|
| tt | 7, 12 | 3.26 | 2.83 | 4.32 | 4.54 | 0.83 | 0.21 | 6.33 |
| ss | 7, 30 | 3.15 | 1.77 | 3.61 | 2.22 | 0.62 | 0.32 | 4.29 |
| ff | 0, 11 | 4.93 | 1.49 | 5.15 | 3.75 | 0.68 | 0.19 | 6.41 |

The ring is within its 6 ps at every corner and the total is under the specification's 15 ps and
its 12 ps stretch, and under the architecture's 8 ps. The stack adds 0.64 pF to vctrl (1.05 pF
against 0.41 pF for the ring at the lock point, tt), 4% of C2; vp's own pole moves from about
40 MHz to about 310 MHz (tt), since the diode carries 7 times the current.
