PACED-RING model loop at N = @N@, @RUN@ (written by model/run.py from model/step.sp)
* The model's PFD, pump and filter (model/ideal.spice) around its oscillator and divider
* (paced_vcodiv, band @BAND@ fitted at this corner), each with the figures that the block runs give
* at this corner: reset pulse @T_RESET@ s, UP @ICP_UP@ A and DN @ICP_DN@ A at code @CODE@,
* R @R@ ohm, C1 @C1@ F, C2 @C2@ F; the divider's delay is in the module's first edge. vctrl and
* vc1 start at the fitted curve's lock voltage @V_LOCK@ V, and the reference's first rising
* edge is at @T_REF0@ s.

.param vdd=@VDD@
.include "@IDEAL@"

* ---- supply, reference and controls ----
Vdd     vdd     0 {vdd}
Xref    ref     0 ideal_ref t0=@T_REF0@ fref=@FREF@ fe=@FE@
Vcpen   cp_en   0 {vdd}
Vpfdrst pfd_rst 0 pwl(0 {vdd} @T_HOLD@ {vdd} @T_HOLD_END@ 0)
@CONTROLS@

* ---- the loop ----
Xpfd ref fb pfd_rst up upn dn dnn vdd 0 ideal_pfd td_rst=@T_RESET@
Xcp  up upn dn dnn cp_en code0 code1 code2 code3 code4 code5 nbias vctrl vdd 0 ideal_cp iu=@IU@ kup=@KUP@ kdn=@KDN@
Xlpf vctrl vc1 0 ideal_lpf r=@R@ c1=@C1@ c2=@C2@
Vnbias  nbias   0 0
@VCO@

* ---- start ----
.ic v(vctrl)=@V_LOCK@ v(vc1)=@V_LOCK@
* The default solver: KLU stalls on the ideal blocks (notes/failures/loop-klu-solver.md).
.option method=trap

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(ref) v(fb)
tran @TMAX@ @TSTOP@ 0 @TMAX@
wrdata @DATA@ v(ref) v(fb)
.endc
.end
