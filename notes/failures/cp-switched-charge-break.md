# cp: equal up and dn pulses left a net charge of up to 38 ps (break-before-make steering)

**Symptom.** The cp bench's new switched-charge run (equal 400 ps up and dn pulses every 40 ns,
vctrl held at 0.3 and 0.8 Vdd, codes 16 and 63) on the cell with its junctions and wire loads
read |Q| / Icp of 13.0, 20.1, 8.0 and 16.8 ps at tt (code 16 at 0.3 and 0.8 Vdd, code 63 at 0.3
and 0.8 Vdd), 7.0, 28.7, 37.8 and 28.2 ps at ss and 10.7, 16.5, 4.0 and 9.7 ps at ff, against
20 ps (`signoff sim signoff/paced_ring.toml cp --corner tt|ss|ff --samples 0`, 2026-12-23).

**Cause.** Each side's two transmission gates (to vctrl and to dmy) took complementary gates
from one nand and one nor that cross near mid-swing. At the ends of the window only one device
type conducts (the PMOS at 0.8 Vdd, the NMOS at 0.3 Vdd), and at the crossing both gates of a
side were barely on: a break. The cascode node stored the current meanwhile (zd fell 150 mV at
code 63, 0.8 Vdd, tt) and gave it to whichever path closed next. The switches' thresholds follow
their source node, which is zu (above vctrl) for UP and vctrl or zd for DN, so the two sides'
breaks differ: UP's effective window was 374 ps and DN's 390 ps (code 63, 0.8 Vdd, tt). The
charge went as a + b x code with b = -15 to -50 ps (a timing skew) and a = +1 to +2.4 fC.

**Attempts** (scratch copies of the cell, tt unless named; fC at code 16 0.3 / 0.8 Vdd, code 63
0.3 / 0.8 Vdd):

| attempt | change | code 16 | code 63 |
|---|---|---|---|
| 1 | skewed drivers (PMOS gates fast fall, slow rise; NMOS the reverse) | -2.96 / -4.20 | -4.96 / -6.27 |
| 2 | make-before-break from nands fed back through two inverters (200 ps overlap) | +0.49 / -0.86 | -0.83 / -0.54 |
| 3 | as 2 with the nands cross-coupled directly (one gate delay of overlap) | +0.09 / +0.01 | -0.74 / -1.16 |

Attempt 1 turns each switch on fast and off slowly, so its channel charge leaves by a different
terminal than it came: worse. In attempt 2 the long overlap splits the current between two paths
whose drops are 10 to 20 mV at code 16, so a dmy offset of 1 mV moves the split by 5 to 10%. At
ss attempt 3 read 0.19 / 0.12 / -0.78 / -1.15 fC; the rest at code 63 came from B's offset
(with an ideal dmy source, -0.18 / +0.26 fC): see cp-buffer-offset.md.

**Fix.** Attempt 3: a cross-coupled nand pair per side turns the new path on one gate delay
before it turns the old one off, so the cascode node always has a path.
