# trim: the closed-loop -3 dB above 1.8 MHz at tt, 1.89 V, -40 C

**Symptom.** The crossings bench (the model bench's sweep at each corner's 1.71 and 1.89 V, -40
and 125 C; `signoff sim signoff/paced_ring.toml crossings --corner tt,ss,ff --at vdd=1.71,1.89
--at temp=-40,125` on 5dca3ec with that bench added) missed crossings_closed_high at tt, 1.89 V,
-40 C: 1.848 MHz at N = 16 in band 5 (code 5, crossover 1.203 MHz), and 1.834 and 1.816 MHz at
N = 17 and 18 in bands 6 and 7. Every other point held both readings (crossover 0.705 to 1.167
MHz, -3 dB up to 1.777 MHz at tt, 1.89 V, 125 C); at the two points that are the model bench's
corners (ss, 1.71 V, 125 C and ff, 1.89 V, -40 C) it gave CI's figures.

**Cause.** The trim took the secant of the two neighbours of the tap nearest the lock point, 0.1
Vdd apart. A secant gives the slope near its own centre, and that centre can lie half a tap step
from the lock point. Cold and at high supply the ring's curve still bends hard at 0.45 to 0.5
Vdd: in the failing pair the lock point sits at 0.472 Vdd, the taps 0.40 and 0.50 Vdd read 52.8
and 612.3 MHz, and their secant is 0.75 times the fitted slope at the lock point. Over the 13
points (the 12 crossings and tt, 1.8 V, 27 C) the fitted slope over the secant ran from 0.83 to
1.36. G = 413 had been chosen on the three corners alone, at the edge of both readings there, so
the code's rounding (5 from 4.6) took the loop over at a crossing. Recomputing the 13 sweeps
offline for every G (the bench's printed curves, Icp by code, R, C1 and C2 at each point), no G
held both readings at all 13 with that pair: the best, G = 399, gave 0.690 MHz at ss.

**Fix.** The pair is centred on the lock point to a quarter tap step (rtl/README.md, The trim's
pair; model/trim.py's trim_pair). LOCATE already ends with the counts of the two taps around the
lock point, so the logic places it in that step from them and counts either those two taps (0.05
Vdd apart, their difference doubled) or the two neighbours of the tap that it lies within a
quarter step of. The counts, their windows and the lock time are unchanged. The same offline
sweeps gave a slope over the secant of 0.92 to 1.18, and both readings held for G = 382 to 467;
G = 420 lies near the geometric centre of that window. Also tried offline on the same sweeps, not
kept: always the two taps around the lock point (0.85 to 1.36, no better), and a correction of
the secant by the target over the pair's mean count, or by the log of their ratio (both assume an
exponential curve; they made the spread worse where the curve straightens).

Result, CI on ce035b3 (the crossings bench's twelve runs, the model bench at tt, ss and ff):
crossover 0.780 to 1.112 MHz, -3 dB 1.156 to 1.659 MHz, phase margin at least 58.6 deg, gain
spread after trim 1.20 to 1.35 over the 12 points; at tt, 1.89 V, -40 C the -3 dB is 1.575 MHz at
most. At the three corners fc 0.781 to 1.112 MHz and -3 dB 1.186 to 1.659 MHz (0.705 MHz at ss
and 1.745 MHz at ff before); lock 30.60, 31.24 and 33.72 us. The logic bench passes 31 of 31 with
the TRIM register's pair judged against model/trim.py.
