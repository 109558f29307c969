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

**Fix.** The loop bench no longer takes the ring alone's voltage as the lock voltage. After the
secant search on the ring alone, a start run of pll_core's own deck (pump tri-stated, no
reference, 240 ns) reads the ring's frequency and vctrl's mean from 40 ns on; with the ring
alone's slope they give the lock voltage in the loop deck, and the ten-cycle runs start there
(tt, 2026-12-22: 0.985636 V alone, 0.985718 V in the deck, where the ring had run -124.8 ppm;
the run in lock then read 3.8 ppm).
