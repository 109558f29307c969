# cp: the dummy buffer's offset became the pump's switched charge

**Symptom.** With the make-before-break steering (cp-switched-charge-break.md), equal pulses at
code 16, 0.3 Vdd, tt, read 0.09 fC nominally but -1.39 to +1.61 fC (-35 to +40 ps) over the ten
mismatch seeds of signoff's samples (scratch decks of the bench's charge run, seeds 1 to 10,
2026-12-23). With B replaced by an ideal source the same seeds read -0.72 to +1.04 fC, and B's
static offset ran from +4 mV at code 4 to -3.5 mV at code 63 (operating points, tt).

**Cause.** Each cycle zu and zd (about 170 fF with the junctions and wire loads) go from the dmy
level to the vctrl level and back: a switched capacitor between dmy and vctrl. An offset of
1 mV moves 0.15 to 0.35 fC a cycle (ideal dmy source 1 mV above vctrl: +0.18 fC at code 16,
0.3 Vdd), 4 ps at code 16. B's input pair (lvt 8/1) and lvt mirror (4/1; lvt PMOS match at
10.9 mV um) give about 4.7 mV of random offset by the kit's coefficients, and its output stage's Vsg, which follows the
code through the sink, moved the first stage off balance (the pair's Vds differ, 4.5 mV/V).

**Attempts** (the cell's B replaced in scratch copies; tt unless named).
1. Pair 32/8 and mirror 16/8 (about 1.1 mV sigma by the kit's coefficients): the mirror's 2 pF
   pole below the crossover made B ring for 0.5 us after each vctrl step, and the static rows
   read it on the bench: cp_leakage 16.9 nA, cp_flatness 1.70% (12 to 19 nA and 2.3 to 9.2%
   over the samples). Four and eight times the Miller capacitance slowed it without damping it
   (0.4 to 4 nA of input current 0.48 us after a step).
2. Folded cascode with 0.5 pF of Miller capacitance: rang (-619 nA 50 ns after a step).
3. The same with 2 pF: settled within 0.2 us, offset -0.32 to -0.88 mV (codes 16 to 63), the
   part that follows the code from a pfet 40/0.5 output stage whose Vsg moves 0.16 V with it;
   at ss, code 4 it still rang (-3.3 nA 0.48 us after a step).

**Fix.** Folded cascode (pair lvt 48/6; folding pfet 16/4 over 30 k; lvt cascodes 16/4; mirror
nfet 4/4 over 30 k), a pfet 160/0.5 output stage whose Vsg moves little with the code, 2 pF of
Miller capacitance, and a fixed 20 uA sink so the output stage keeps its phase margin at code 4.
Static offset -0.16 to -0.50 mV at code 16 and -0.30 to -0.84 mV at code 63 (tt, ss, ff); a
vctrl step settles within 0.2 us (0.06 nA 0.48 us after it at ss, code 4).
