PACED-RING ring tuning points (written by model/run.py from model/ring.sp)
* vco_ring alone at the corner, one short transient a point (band, vctrl): the frequency of `out`
* over 6 whole periods (rising edges 3 to 9 at mid-rail) after start-up, trap, 50 steps of the
* guessed period. A point whose period is more than 7% off the guess is run again at that period
* (model/ring.py, STEP_MATCH); one that shows no 9 rising edges is run again over a longer window;
* after @TRIES@ runs a point is printed as dead (no oscillation within the last window). `out`
* drives 20 fF, about the divider's clock input and the output mux's (as on the vco bench). The
* ring starts from the operating point with its first stage's output held low (.ic, no uic).

* ---- corner: models, temperature, vdd ----
@HEADER@

Vdd vdd   0 {vdd}
Vc  vctrl 0 0
Vb0 b0    0 0
Vb1 b1    0 0
Vb2 b2    0 0
Xring vctrl b0 b1 b2 out vdd 0 vco_ring
Cout out 0 20f
.ic @KICK@
* The default solver: KLU took 18 Newton iterations a time point on the whole loop against 5
* for this one (2.3 times the run time over 20 ns at tt), though it is faster on single cells.
.option method=trap

.control
* every vector that outlives an analysis lives in the const plot
let tg = 0
let tries = 0
let done = 0
let tstop = 0
let tmax = 0
let vth = @VTH@
@POINTS@
.endc
.end
