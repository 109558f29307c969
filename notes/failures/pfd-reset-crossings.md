# pfd: the reset pulse leaves its window at the crossings of the ranges

**Symptom.** The pfd bench's pfd_reset_ps is 340 ps at tt, 386 at ss and 274 at ff, inside its
250 to 400 ps budget, but 617 ps at ss, 1.71 V, -40 C (`signoff sim signoff/paced_ring.toml pfd
--corner ss --at temp=-40`, 2026-12-22). Scratch runs of the same cell over the whole box of
process, supply and temperature (the deck of the bench, zero offset only, 5 fF loads) give
433 ps at ff, 1.71 V, -40 C and 234 ps at ff, 1.89 V, 125 C. ff at 1.71 V, 125 C (296 ps) and the
swapped passives (387 and 274 ps) stay inside.

**Cause.** The starved stage's bias, Vsg = 0.8 Vdd, is near the threshold of a pfet_01v8 of
l = 0.5 um, so its current rises with temperature and falls steeply with supply and with the slow
process: 8.6 uA at ss, 1.71 V, -40 C against 19.5 uA at ss, 125 C. That offsets the corners as
they are paired (slow with hot, fast with cold) and doubles the spread where they are not. The
pair that decides it is ss, 1.71 V, -40 C against ff, 1.89 V, -40 C: one temperature, so no
temperature compensation can help, and the fixed gates of the pulse alone (nand2, inverter,
output gating) differ by 1.84x there (237 against 129 ps in attempt 2), more than the window's
1.6x. Only a current that holds still over process and supply would fit. With an ideal 15 uA
source in place of the starved device (scratch only, not a design) the pulse spans 348 to 417 ps
over nine points of the box, a 1.2x spread.

**Attempts** (scratch copies of cells/pfd.spice, the bench's zero-offset cycle, 2026-12-22; ps at
tt, ss, ff, ss -40 C, ff 1.71 V 125 C, ff 1.89 V 125 C, ff 1.71 V -40 C):

| attempt | change | tt | ss | ff | ss -40 C | ff 1.71 V 125 C | ff 125 C | ff 1.71 V -40 C |
|---|---|---|---|---|---|---|---|---|
| as built | w 1.2, l 0.5, Vsg 0.8 Vdd | 340 | 386 | 274 | 617 | 296 | 234 | 433 |
| 1 | less starved: Vsg 0.9 Vdd | 257 | 316 | 200 | 381 | 242 | 199 | 276 |
| 2 | not starved: w 2, l 1, Vsg 0.95 Vdd | 214 | 275 | 163 | 306 | 209 | 172 | 220 |
| 3 | attempt 1 lengthened to recentre: w 0.7 | 338 | 410 | 262 | 513 | 311 | 254 | 366 |

Each narrows the ratio of the slow-cold to the fast-cold pulse (2.26 as built, 1.91, 1.88, 1.96)
but none reaches the 1.6 that the window allows, and each moves a corner out (ff, or ss). Kit
delay cells and a res_high_po into cap_mim_m3_1 were tried before (pfd-reset-delay.md): the
resistor and capacitor corners alone spread 1.7x.

**Fix.** None inside the block as its ports stand. The cell is left as built, which holds the
three corners and the crossings that the specification names except slow and cold. A reset
delay locked to the reference, trimmed by the logic, or fed a current that does not follow
process and supply would hold the window, and each needs a port that the architecture does not
give the pfd.

**Mended since, by a new delay.** The starved stage is gone. The reset delay is now a ramp: a
current I = 0.4 Vdd / Rref, forced by an amplifier inside the cell (its tail bias from a
resistor, since the pfd has no bias port), discharges a MOS gate from vdd to a comparator's
threshold at 0.6 Vdd, so the ramp lasts Rref C / 8 and follows neither a threshold nor mobility
to first order. Rref is n-diffusion rather than res_high_po and C a gate in inversion rather than
cap_mim_m3_1, because the kit's res_high_po and MIM corners move together and their product alone
spans 1.82 times (pfd-ramp-capacitor.md), and n-diffusion's corner and temperature coefficient
work against the gate delays that remain in the pulse. The pfd bench on the new cell with the
pump of this release as its load (`signoff sim signoff/paced_ring.toml pfd -j 8`, and X3, X4
from the scratch corners of doc/corners.md, 2026-12-23), pfd_reset_ps: tt 309.6, ss 365.9,
ff 269.6; X1 (ss, 1.71 V, -40 C) 367.3, X2 (ff, 1.71 V, 125 C) 301.1, X3 307.3, X4 336.4,
X5 (ff, 1.89 V, 125 C) 274.8; over every corner at 1.71 V and at the corner's supply, -40 and
125 C, 269.6 to 371.5 ps. pfd_linearity 3.7 to 9.2 ps at all of those points.
