# loop: vco_ring alone into 20 fF runs 200 ppm faster than in the loop

**Symptom.** The ten-cycle transistor run in lock at tt, started at vco_ring's own lock voltage
found alone into 20 fF (0.991167 V, -7.6 ppm there), read -45.6 ppm over its ten cycles: fb fell
18 ps behind the reference.

**Cause.** At that vctrl held by a source, the ring in pll_core's own deck ran at -187.6 ppm over
200 ns, and alone but loaded by its next stages (div, clkmux, outbuf into 200 fF, as pll_core
wires them) at -222.8 ppm: the load on `out`, not the rest of the loop, moves the ring by about
200 ppm. The 20 fF of the vco bench stands for the divider's and the mux's clock inputs well
enough for the range rows, not for 20 ppm. Over 64 clk periods the loaded ring's period also
moves by +-30 ppm with the divider's events (+-10 ppm over 96). The step limit matters as much:
the ring alone read -1560 ppm at 12.5 ps against -7.6 ppm at the loop's 25 ps, so every lock
run uses 25 ps.

**Fix.** None yet. A secant on the loaded ring costs about 3.5 minutes a point at tt (200 ns of
edges for the divider's wobble), which the loop bench's 45 core-minutes at ff cannot hold beside
the ten-cycle runs. The search stays on vco_ring alone into 20 fF, read from 40 ns (where the
ten-cycle runs read it) over 200 ns, and the ten-cycle runs start about 200 ppm slow at tt: their
freq_error_ppm carries that start (-45.6 ppm at tt).
