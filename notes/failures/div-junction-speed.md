# div: junctions and wire loads took a third of the divider's speed

**Symptom.** Top input frequency of the chain (bisection, N = 17 and 31, tt, the div bench's drivers
and loads): 3.45 to 3.50 GHz for the first cut without junctions or wire loads; 2.90 to 3.05 GHz with
junctions alone; 2.13 to 2.25 GHz with junctions and the wire-load estimates; 1.60 to 1.70 GHz with
the keepers as well, under the 2.07 GHz test frequency at tt (1.1 x the ring's 1881 MHz).

**Cause.** The first cut was sized on gate loads only, with 0.42 um single NMOS devices. The wire
estimates (1.3 to 4 fF a net) are as large as the gates they drive, and the limiting path, cell 0's
modulus path (clk -> out0 -> cell 1's mn and modout -> cell 0's ma and md before the next clk
edge, six stages in one input period), took 412 ps at tt in the 2x cell.

**Fix.** All logic devices three times the first cut (the fixed wire and keeper loads then count for
less), and the modulus path's devices (XNM1/2, XPM4/5, XNM6/7, XPM7) 1.5 times that. Scans at tt:
2x 2.15 to 2.28 GHz, 3x 2.35 to 2.48, 4x 2.48 to 2.60, 3x with the modulus path at 1.5x 2.60 to
2.68 (at 2x it was slower: 2.95 to 3.03 GHz at ff -40 C against 3.20 to 3.30). The committed cell:
2.56 to 2.63 GHz at tt (24% over 2.07), 3.25 to 3.30 GHz at ff, -40 C (15% over 2.82), power at
800 MHz, N = 32, tt in the div bench's figures of the report.
