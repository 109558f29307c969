# cp: the pump's unit arrays took the mismatch of a single unit

**Symptom.** The first mismatch run of the cp bench (`signoff sim ... cp --corner tt --samples 10`,
seeds 1 to 10, 2026-12-22) read cp_match_pct up to 5.24% (sample 4) against the 5% budget, with
an rms of 2.9% over the ten samples. The spread was in the codes with large bits: sample 4 had
0.6% of mismatch at code 4 and 5.2% at code 16.

**Cause.** Each DAC bit is one kit instance with m = 2^k. The kit scales a device's mismatch by
1/sqrt(l w mult), and mult defaults to 1, so ngspice drew one threshold offset for the whole
16-unit bit and gave it to all sixteen copies: the bit matched like one 16 um2 device instead of
sixteen. The circuit as drawn would be sixteen devices, which average.

**Fix.** mult = m on every multi-unit transistor of cp (and, so that no later mismatch run meets
the same trap, of pfd, bias, outbuf and vpreset; vco_ring and the xschem netlist of vco_cell
already carry it). mult only enters the mismatch term, so the nominal runs are unchanged. The
same ten seeds then read 0.50 to 2.31% (seed 9 the worst; rms 1.3%), on the cp bench as committed
at the time.
