PACED-RING block run: the divider's clock-to-fb delay at N = @N@ and @F_CLK_MHZ@ MHz (model/blocks.py)
* The clock is an ideal 100 ps-edged source through a copy of the ring's tap buffer (4 units,
* then 8), so clk carries the ring's own edges; clk also drives the mux's clock input (5 fF).
* fb drives the PFD's fb input (the pfd cell, held in reset) and the logic's clock entry (a kit
* buffer). The divider starts from the state that cells/div.spice documents (just after an fb
* rising edge, clk low), so its first fb edge follows clk's N-th rising edge; the run lasts
* @PERIODS@ division cycles. trap, @STEPS@ steps a clock period at most and a tight truncation
* tolerance: the delay then reads within 0.1 ps of a 5 ps fixed-ceiling run (8 ps off without).

* ---- corner: models, temperature, vdd ----
@HEADER@

Vdd vdd 0 {vdd}
Vsrc src 0 pulse(0 {vdd} @T_FIRST@ 100p 100p @T_HIGH@ @T_CLK@)

* ---- copy of vco_ring's tap buffer ----
XTAN t1 src 0 0 sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=4 m=4
XTAP t1 src vdd vdd sky130_fd_pr__pfet_01v8 L=0.155 W=1.41 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=4 m=4
XTBN clk t1 0 0 sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=8 m=8
XTBP clk t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.155 W=1.41 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=8 m=8
* the mux's clock input and its wire, an estimate
Cmux clk 0 5f

@N_SOURCES@
Xdiv clk n0 n1 n2 n3 n4 n5 fb vdd 0 div

* ---- fb's load: the PFD's fb input and the logic's clock entry ----
Vrst rst 0 {vdd}
Xpfd 0 fb rst up upn dn dnn vdd 0 pfd
Xlogic fb 0 0 vdd vdd fb_logic sky130_fd_sc_hd__clkbuf_1

.ic @IC@
.options reltol=1e-4 trtol=1
.option method=trap
.save v(clk) v(fb)

.control
tran @TMAX@ @TSTOP@ 0 @TMAX@
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(clk) v(fb)
.endc
.end
