PACED-RING block run: the PFD's reset pulse at zero phase offset (model/blocks.py)
* ref and fb are one 25 MHz clock with 100 ps edges, each through its own kit buffer (buf_2), so
* the PFD's inputs carry real edges at exactly zero offset. up, upn, dn, dnn drive the pump at the
* code, its vctrl held at the lock voltage (the pump's switch gates and logic are their load).
* rst holds both flip-flops cleared until 5 ns before the first edge. Each of the @CYCLES@ cycles
* gives an up and a dn width at vdd/2; the last is read, and the one before must agree with it.
* trap; a 20 ps step ceiling and a tight truncation tolerance (the pfd bench's: crossings within
* 1 ps of a 1 ps fixed-step run).

* ---- corner: models, temperature, vdd ----
@HEADER@

.param tper=@TPER@ tedge=100p t0=10n
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {t0-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
Xbref clk 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
Xbfb  clk 0 0 vdd vdd fb  sky130_fd_sc_hd__buf_2
Vrst rst 0 pwl(0 {vdd} {t0-5n-tedge} {vdd} {t0-5n} 0)
Xpfd ref fb rst up upn dn dnn vdd 0 pfd

* ---- the load: bias + cp at the code, vctrl at the lock voltage ----
Vbe ben 0 {vdd}
Ven en 0 {vdd}
Vvc vcs 0 @V_LOCK@
@CODE_SOURCES@
Xb ben nbias vdd 0 bias
Xcp up upn dn dnn en c0 c1 c2 c3 c4 c5 nbias vcs vdd 0 cp

.options reltol=1e-4 trtol=1
.option method=trap
.save v(up) v(dn)

.control
tran 1p @TSTOP@ 0 20p
@MEASURES@
.endc
.end
