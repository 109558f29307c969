* pll_core: the analog top, wiring the leaf blocks; decks include $SIGNOFF_NETLIST, then this file
.subckt pll_core ref clk_out fb vctrl vc1 bias_en band0 band1 band2 code0 code1 code2 code3 code4 code5
+ cp_en pfd_rst n0 n1 n2 n3 n4 n5 vp_en vp_t0 vp_t1 vp_t2 vp_t3 sel_pll sel_ref rst_n vdd vss
xbias bias_en nbias vdd vss bias
xpfd ref fb pfd_rst up upn dn dnn vdd vss pfd
xcp up upn dn dnn cp_en code0 code1 code2 code3 code4 code5 nbias vctrl vdd vss cp
xlpf vctrl vc1 vss lpf
xvp vctrl vc1 vp_en vp_t0 vp_t1 vp_t2 vp_t3 vdd vss vpreset
xvco vctrl band0 band1 band2 clk vdd vss vco_ring
xdiv clk n0 n1 n2 n3 n4 n5 fb vdd vss div
xmux clk ref sel_pll sel_ref rst_n mux_out vdd vss clkmux
xob mux_out clk_out vdd vss outbuf
* ---- wire loads ----
* Each leaf carries the wire from its output to its pin, except vco_ring: it is drawn and its
* extraction stops at its out pin, so the top-level run of clk is here. About 1 fF per gate
* driven plus 0.1 fF per um of wire.
*   net      fan-out  length um   C fF
*   clk          7       150      22.0   ring's out pin to the divider's first cell (its clocked
*                                        gates) and the mux (two flip-flop clock inverters, the
*                                        gating NAND)
* Covered in the leaves: up, upn, dn, dnn (pfd), vctrl (cp), vc1 (vpreset), nbias (bias),
* fb (div), mux_out (clkmux), clk_out (outbuf).
CWclk clk vss 22f
.ends pll_core
