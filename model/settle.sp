PACED-RING settling run at N = @N@, step limit @TMAX@ s (written by model/run.py from model/settle.sp)
* The transistor pfd, cp, bias, lpf and vpreset, wired as pll_core wires them, around the model's
* oscillator and divider (paced_vcodiv, band @BAND@ fitted at this corner). It starts as CLOSE
* leaves the loop: pump code @CODE@ and enabled, presets off, vctrl and vc1 on tap @TAP@
* (@V_TAP@ V), the reference's first edge at @T_SRC0@ s at its source and the first fb edge
* @T_FB_AFTER@ s later. The module makes no 800 MHz waveform: the PFD and the pump set the steps.

* ---- corner: models, temperature, vdd; the leaves ----
@HEADER@

* ---- supplies, reference and the logic's controls ----
Vdd     vdd     0 {vdd}
Vddref  vddref  0 {vdd}
Vrefsrc ref_src 0 pulse(0 {vdd} @T_SRC_DELAY@ @T_EDGE@ @T_EDGE@ @T_HIGH@ @T_PERIOD@)
Xrefbuf ref_src 0 0 vddref vddref ref sky130_fd_sc_hd__clkbuf_4
Vbias   bias_en 0 {vdd}
Vcpen   cp_en   0 {vdd}
Vpfdrst pfd_rst 0 pwl(0 {vdd} @T_HOLD@ {vdd} @T_HOLD_END@ 0)
Vvpen   vp_en   0 0
@CONTROLS@

* ---- the loop ----
@BLOCKS@
@VCO@

* ---- start ----
.ic v(vctrl)=@V_TAP@ v(vc1)=@V_TAP@
.option method=trap
* no device bypass (notes/failures/loop-bypass-charge.md)
.option bypass=0
* reltol=1e-4: the module's excess phase phx grows to several cycles while the loop pulls in, and
* its tolerance with it (reltol of phx); the pump's pulses also need the tighter truncation
* error. At the default the static offset moved by tens of ps with the step limit, and at ff the
* loop lost lock at 500 ps (notes/failures/loop-settle-tolerance.md).
.option reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save @SAVE@
tran @TMAX@ @TSTOP@ 0 @TMAX@
wrdata @DATA@ @WRITE@
.endc
.end
