PACED-RING transistor loop at N = @N@, @RUN@ (written by model/run.py from model/loop.sp)
* pll_core with every block its cell, after CLOSE: bias on, band @BAND@, pump code @CODE@,
* pump @PUMP@, presets off, the output mux on the PLL. vc1 starts at @V_LOCK@ V and vctrl at @V_START@ V,
* below it by the step that the ring's start couples onto vctrl. The ring is kicked and the
* divider starts in the state that @DIV_STATE@. pfd_rst and rst_n are held for the first
* @T_HOLD@ s, since an operating point may leave a kit flip-flop set.
* The reference comes through a kit clock buffer, as from a pad, on its own supply so that
* power_mw is pll_core's. Its source's first rising edge crosses mid-rail at @T_SRC0@ s.

* ---- corner: models, temperature, vdd; the leaves, then the level above ----
@HEADER@

* ---- supplies, reference and the logic's controls ----
Vdd     vdd     0 {vdd}
Vddref  vddref  0 {vdd}
Vrefsrc ref_src 0 pulse(0 {vdd} @T_SRC_DELAY@ @T_EDGE@ @T_EDGE@ @T_HIGH@ @T_PERIOD@)
Xrefbuf ref_src 0 0 vddref vddref ref sky130_fd_sc_hd__clkbuf_4
Vbias   bias_en 0 {vdd}
Vcpen   cp_en   0 @CP_EN@
Vpfdrst pfd_rst 0 pwl(0 {vdd} @T_HOLD@ {vdd} @T_HOLD_END@ 0)
Vvpen   vp_en   0 0
Vselp   sel_pll 0 {vdd}
Vselr   sel_ref 0 0
Vrstn   rst_n   0 pwl(0 0 @T_HOLD@ 0 @T_HOLD_END@ {vdd})
@CONTROLS@

* ---- the loop ----
Xcore ref clk_out fb vctrl vc1 bias_en band0 band1 band2 code0 code1 code2 code3 code4 code5
+ cp_en pfd_rst n0 n1 n2 n3 n4 n5 vp_en vp_t0 vp_t1 vp_t2 vp_t3 sel_pll sel_ref rst_n vdd 0 pll_core

* ---- loads ----
Cload clk_out 0 200f

* ---- start ----
.ic @IC@
* The default solver: KLU took 18 Newton iterations a time point on the whole loop against 5
* for this one (2.3 times the run time over 20 ns at tt), though it is faster on single cells.
.option method=trap
* No device bypass: with bypass=1 the ring's gates drew a false 92 nA from vctrl, a static phase
* error of its own (notes/failures/loop-bypass-charge.md).
.option bypass=0

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save @SAVE@
tran @TSTEP@ @TSTOP@ @TSAVE@ @TMAX@
wrdata @DATA@ @WRITE@
.endc
.end
