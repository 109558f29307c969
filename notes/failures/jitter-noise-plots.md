# jitter: .noise wrote another analysis's spectra

**Symptom.** The ring's bias points each wrote a raw file, but ngspice ended with "no such plot
named noise1" fifty times, and the first point's file for vp held the ring node's spectra.

**Cause.** The control block chose the spectra by name (`setplot noise1`). ngspice names the
spectra and totals of each noise analysis anew (noise1, noise2, then noise3 and so on), so
after the first analysis of a point the name pointed at the wrong plot or at none.

**Fix.** `setplot previous` after each `noise` (the spectra are the plot before the totals), and
every point checks that its plot holds frequency, onoise_spectrum and the devices' flicker terms.
