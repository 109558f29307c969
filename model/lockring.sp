PACED-RING ring lock point (written by model/run.py from model/lockring.sp)
* vco_ring alone at the corner, band @BAND@, vctrl @VCTRL@ V from a source: the frequency of `out`
* from its rising edges after @T_START@ s of start-up, with the loop deck's time step and options
* (trap, @TMAX@ s at most, no device bypass), so that it is the frequency the ring runs at in that deck.
* `out` drives 20 fF, about the divider's clock input and the output mux's (as on the vco bench).

* ---- corner: models, temperature, vdd ----
@HEADER@

Vdd vdd   0 {vdd}
Vc  vctrl 0 @VCTRL@
@BANDS@
Xring vctrl b0 b1 b2 out vdd 0 vco_ring

Cout out 0 20f
.ic @KICK@
.option method=trap
.option bypass=0

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(out)
tran @TMAX@ @TSTOP@ @T_START@ @TMAX@
wrdata @DATA@ v(out)
.endc
.end
