# ring: a point's period measured at 35 to 50 steps, by its guess

**Symptom.** The frequency of a vco_ring point moved with the period guess it started from. At
50 steps of its period a point reads 0.22 to 0.27% below its 200-step value (band 0 at 0.55 Vdd
and band 7 at 0.55 and 0.775 Vdd, tt: 467.52 against 468.79 MHz, for one).

**Cause.** model/ring.py accepted a period anywhere from 0.7 times the guess up, so a point ran
at 35 to 50 or more steps of its period, and trap's error (-0.27% at 50 steps, about twice that
at 35) went with the guess. Taps and points between them, each found from another guess, then
differed by up to a quarter of a percent before any fit.

**Fix.** A period counts only when it is within 7% of the period the run was stepped for
(STEP_MATCH); otherwise the point runs again at the measured period. Every point is then measured
at 47 to 54 steps of its period, and its step error, which goes with the square of the step,
varies by about 0.04% from point to point.
