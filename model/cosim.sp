PACED-RING model loop with pll_ctrl, case @CASE@ at N = @N@ (written by model/cosim.py from model/cosim.sp)
* The model's loop: the eight fitted bands and the divider (paced_curve, paced_bands), the PFD,
* pump and filter of model/ideal.spice with the block runs' figures (reset pulse @T_RESET@ s,
* unit current @IU@ A times each bit's weight, UP @KUP@ and DN @KDN@ of it, R @R@ ohm, C1 @C1@ F, C2 @C2@ F), the preset
* ladder, and pll_ctrl with its testbench (@VVP@) through d_cosim. The reference comes from the
* testbench. vctrl and vc1 start at 0, as at power-up.

.param vdd=@VDD@
.include "@IDEAL@"
.control
pre_osdi @OSDI@
.endc

Vdd vdd 0 {vdd}

* ---- oscillator and divider ----
@CURVES@
.model bands paced_bands vdd=@VDD@ fref=@FREF@ tfirst=10e-9 tr=@TR@ rout=500
Nbands f0 f1 f2 f3 f4 f5 f6 f7 band0 band1 band2 n0 n1 n2 n3 n4 n5 fb phx bands

* ---- pll_ctrl ----
.model logic d_cosim simulation="ivlng" sim_args=["@VVP@"]
* bridges with no delay of their own (XSPICE's default is 1 ns)
.model tologic adc_bridge in_low=@VHALF@ in_high=@VHALF@ rise_delay=1e-12 fall_delay=1e-12
.model fromlogic dac_bridge out_low=0 out_high=@VDD@ t_rise=@TEDGE@ t_fall=@TEDGE@
afb [fb] [fb_d] tologic
alogic [fb_d] [ref_d bias_d band2_d band1_d band0_d c5_d c4_d c3_d c2_d c1_d c0_d cpen_d pfdrst_d
+ n5_d n4_d n3_d n2_d n1_d n0_d vpen_d t3_d t2_d t1_d t0_d selpll_d selref_d lock_d leak_d] logic
aout [ref_d bias_d band2_d band1_d band0_d c5_d c4_d c3_d c2_d c1_d c0_d cpen_d pfdrst_d
+ n5_d n4_d n3_d n2_d n1_d n0_d vpen_d t3_d t2_d t1_d t0_d leak_d]
+ [ref bias_en band2 band1 band0 c5 c4 c3 c2 c1 c0 cp_en pfd_rst n5 n4 n3 n2 n1 n0 vp_en t3 t2 t1 t0 leak]
+ fromlogic

* ---- PFD, pump, filter, presets ----
Xpfd ref fb pfd_rst up upn dn dnn vdd 0 ideal_pfd td_rst=@T_RESET@
Xcp  up upn dn dnn cp_en c0 c1 c2 c3 c4 c5 nbias vctrl vdd 0 ideal_cp iu=@IU@ kup=@KUP@ kdn=@KDN@
+ @WEIGHTS@
Vnbias nbias 0 0
Xlpf vctrl vc1 0 ideal_lpf r=@R@ c1=@C1@ c2=@C2@
Xvp  vctrl vc1 vp_en t0 t1 t2 t3 vdd 0 ideal_vpreset
* the testbench's leak: a droop of vctrl while the reference is away
Bleak vctrl 0 I = @ILEAK@*ideal_s(v(leak),0.5)

.ic v(vctrl)=0 v(vc1)=0
* The default solver: KLU stalls on the ideal blocks (notes/failures/loop-klu-solver.md).
.option method=trap

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(ref) v(fb) v(vctrl)
tran @TMAX@ @TSTOP@ 0 @TMAX@
wrdata @DATA@ v(ref) v(fb) v(vctrl)
.endc
.end
