# model: the filter's R, C1 and C2 did not settle from 1 kHz and 1 MHz

**Symptom.** The first form of model/blocks.py took C1 + C2 from the lpf cell's admittance at
1 kHz and solved R and C1 at 1 MHz, alternating the two. At tt it ran away: R went from 2.1 k to
0.2 k and C1 negative in 30 rounds, and the run stopped with "did not settle".

**Cause.** C2 is a sixteenth of C1, so C2 = (C1 + C2) - C1 carries sixteen times the error of
C1, and at 1 MHz (w R C1 = 3.8) C1's error grows with C2's: the alternation has a gain above 1.

**Fix.** C2 from 100 MHz, above the pole, where the branch R + 1/(s C1) is nearly 1/R and adds
a hundred-thousandth of C1 to Im(Y)/w; then R and C1 at 1 MHz. This settles in three rounds.
The 1 kHz reading now checks the three: the cell's admittance there is matched to 1.2e-6 at tt.
