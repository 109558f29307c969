# pfd: the first pulse after power-up was longer than the later ones

**Symptom.** With the ramp cell, the first up and dn pulses of a run read 4.3 ps longer than every
later one at tt (339.7 against 335.4 ps; scratch deck of the model's PFD run: one clock through
two buf_2, the pump as load, 2026-12-23). The model bench's PFD run reads its last two cycles and
fails when they differ by more than 2 ps.

**Cause.** The nodes between the ramp's and the comparator's switches float between pulses. The
operating point sets them by leakage (s1 0.78 V, s2 +0.02 V, ct 1.61 V at tt); after a pulse the
switches' gate charge leaves them elsewhere (0.52 V, -0.28 V, 1.34 V), and they stay there for
microseconds. So the first pulse starts from another state than the rest.

**Fix.** Six bleeders (nfet 0.42 / 4 from the amplifier's bias, 0.4 uA each) bring every such
node back to one level well within a reference period. The first and later pulses then agree to
0.1 ps at tt, ss, ff and ss, -40 C; the bleeders cost 2.4 uA.
