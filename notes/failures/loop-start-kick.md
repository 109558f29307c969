# loop: the ten-cycle run started 1200 ppm fast

**Symptom.** The ten-cycle transistor run in lock at tt, started with vctrl and vc1 at the ring's
own lock voltage (0.991168 V, vco_ring alone within 7 ppm), ran 1217 ppm fast over its first
20 ns and still 270 ppm fast at 80 ns; the offset at the PFD moved from +6.5 ps to -21 ps over
the first three cycles and the run read 80 ppm over its ten cycles, near the locked row's 100 ppm.

**Cause.** As the ring starts, its starving devices couple charge onto vctrl: vctrl's mean over
whole clk periods stepped by about +350 uV within the first nanosecond, then leaked into C1
through R with a time constant of about 40 ns. vco_ring alone, driven by a source, shows no such
step, so its lock voltage was right and the loop's start was not.

**Fix.** A 16 ns run of the same deck without reference measures the step (vctrl's mean fitted as
A + B exp(-t / tau), the step being its value at 0 less the start), and the pre-run and the
ten-cycle runs start vctrl that much lower, with vc1 at the lock voltage, so that vctrl's mean
sits at the lock voltage once the ring runs.
The kick is now fitted in the start run (notes/failures/loop-ring-load.md), which holds the pump
tri-stated: without a reference every fb edge would pump vctrl down once the first fb edge came.
