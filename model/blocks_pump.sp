PACED-RING block run: the pump's currents at the lock voltage (model/blocks.py)
* bias + cp, vctrl held by a source at the lock voltage; its current is the pump's. One static
* state a level of @HOLD@ s: UP on (DN off) at each code in turn, then DN on (UP off) at the same
* codes. Controls are static levels from sources (no edge is timed here). Each level is read as
* the mean over its last @WINDOW@ s, and the window before it checks that the level has settled.
* Gear integration: trapezoidal rings for hundreds of pA on a step (the cp bench's finding).

* ---- corner: models, temperature, vdd ----
@HEADER@

Vdd vdd 0 {vdd}
* bias enable: always on (the architecture keeps bias_en and cp_en apart)
Vbe ben 0 {vdd}
Ven en 0 {vdd}
Vvc vcs 0 @V_LOCK@
@SOURCES@
Xb ben nbias vdd 0 bias
Xdut up upn dn dnn en c0 c1 c2 c3 c4 c5 nbias vcs vdd 0 cp
.option method=gear
.save i(vvc)

.control
tran @TMAX@ @TSTOP@ 0 @TMAX@
@MEASURES@
.endc
.end
