# cp: the pump's match under mismatch came near its budget

**Symptom.** With mult set right, the cp bench of commit 5606eed under mismatch (seeds 1 to 10 at
tt, `signoff sim signoff/paced_ring.toml cp`, 2026-12-22) read cp_match_pct from 0.88 to 4.58%
(seed 8) against the 5% budget, about 2.5% rms.

**Cause.** The error was the same at codes 4, 16 and 31, so it came from what every code shares:
the reference devices Mr and Mnr (4 units each), the reference amplifiers A1 and A3, whose input
offset sets Iref directly, and the cascode amplifiers A2 and A4, whose offset moves the units' Vsd
against Mr's. Their input pairs were 2 um2 (0.5/2 for A2, 1 um2).

**Fix.** Four times the area at the same W/L for the DAC units (16/4 pfet, 8/4 nfet), Mr, Mnr,
A1's loads, the buffer's sink copy and the four amplifiers' input pairs. The same ratios keep the
operating points and the headroom. Units alone (scratch run): 0.31 to 3.41%. Units and pairs: 0.23
to 2.92% (seed 8), with cp_match 0.22, 0.26 and 0.15% and cp_flatness 0.07, 0.11 and 0.03% at tt,
ss and ff (same bench and seeds). The gate lines pg and ng carry four times the capacitance; they
move only when the code changes.
