* clkmux: glitch-free output clock mux with resynchronising flip-flops in each clock's domain
.subckt clkmux clk_pll clk_ref sel_pll sel_ref rst_n out vdd vss
* reset and select decoding (static, not timing critical: minimum sizes)
*   dp = sel_pll AND NOT sel_ref AND ref path idle     (ref path idle = NOT (r1 OR r2))
*   dr = sel_ref AND PLL path idle                      (PLL path idle = NOT (p1 OR p2))
* A path starts only after both flops of the other path are clear (its last pulse has ended), so
* the two gated clocks never overlap. A handover takes 2 falling edges of the clock being left,
* then 2 of the clock taken, and its next rising edge: about 85 ns next to bypass, 4 ns between
* PLL and gated. Both selects 0: out held low. Both selects 1: sel_ref wins (bypass; a scratch
* run at tt, sel_ref raised and dropped under sel_pll = 1: shortest output phase 621 ps).
* sel_pll and sel_ref are asynchronous to both clocks; a setting must be held until its handover
* has finished. A clock that stops while its path is selected parks out at its level until it
* runs again or rst_n clears the mux.
Xirst rst_n rst vdd vss clkmux_inv wn=0.42 wp=0.84
Xisr sel_ref sel_refn vdd vss clkmux_inv wn=0.42 wp=0.84
Xpid p1 p2 pidle vdd vss clkmux_nor2 wn=0.42 wp=1.68
Xrid r1 r2 ridle vdd vss clkmux_nor2 wn=0.42 wp=1.68
Xdpn sel_pll sel_refn ridle dpn vdd vss clkmux_nand3 wn=0.63 wp=0.84
Xdp dpn dp vdd vss clkmux_inv wn=0.42 wp=0.84
Xdrn sel_ref pidle drn vdd vss clkmux_nand2 wn=0.42 wp=0.84
Xdr drn dr vdd vss clkmux_inv wn=0.42 wp=0.84
* Each enable (ep = p2, er = r2) comes from a two-flop synchroniser clocked on the falling edge of
* its own clock, so it only changes while its clock is low. rst_n = 0 clears all four flops at
* once and out goes low; on release every flop holds 0 until a falling edge of its clock, so a path
* restarts with whole pulses.
* PLL-domain synchroniser (falling edge of clk_pll)
Xp1 dp clk_pll rst rst_n p1 vdd vss clkmux_dffnr
Xp2 p1 clk_pll rst rst_n p2 vdd vss clkmux_dffnr
* reference-domain synchroniser (falling edge of clk_ref)
Xr1 dr clk_ref rst rst_n r1 vdd vss clkmux_dffnr
Xr2 r1 clk_ref rst rst_n r2 vdd vss clkmux_dffnr
* out = clk_pll AND ep OR clk_ref AND er: an enable changes only while its clock is low, so the
* AND never cuts a phase short. Gating and OR as NAND-NAND. The clock drives the nfet next to the output in each gate (its
* stack node is already settled by the enable). Two series nfets of Wn against one pfet of
* about Wn give about equal rise and fall; the gating NAND's pfet is 1.15 Wn so that the PLL
* clock's rising and falling delays through both NANDs agree within 9 ps at tt, ss and ff
* (93/93 ps tt, 119/111 ps ss, 74/80 ps ff into 10 fF), which keeps its duty cycle.
Xgp clk_pll p2 gpn vdd vss clkmux_nand2 wn=1.0 wp=1.15
Xgr clk_ref r2 grn vdd vss clkmux_nand2 wn=1.0 wp=1.15
* output NAND: 2.5x the gating NANDs, to drive the output buffer's first stage
Xo gpn grn out vdd vss clkmux_nand2 wn=2.5 wp=2.5
.ends clkmux

* clkmux_dffnr: static master-slave flip-flop, falling-edge clocked, asynchronous reset to q = 0
* (r = 1 with rn = 0). Master transparent while ck = 1, slave while ck = 0.
*   a = d (master node), b = NAND(a, rn) = NOT d, c = b (slave node), q = NOR(c, r) = d.
* Reset forces b = 1 (the master stores 0, so release with ck low passes 0, not a stale 1) and
* q = 0; each loop's feedback gate follows its forced gate, so reset never fights a transmission
* gate whatever the clock. Clock to q is the local clock inverter, one TG and one NOR: 0.19 ns
* (q rising) and 0.26 ns (q falling) at ss, 1.71 V, 125 C into the gating NAND, inside the 0.5 ns
* low phase of a 1 GHz clock, so the enable settles before the clock rises again.
* Static (not TSPC): the reference may stop for any time, high or low, and its flops must hold.
.subckt clkmux_dffnr d ck r rn q vdd vss
* local clock: cb = NOT ck, cp = ck (a load of one inverter on the clock net)
Xic1 ck cb vdd vss clkmux_inv wn=0.42 wp=0.84
Xic2 cb cp vdd vss clkmux_inv wn=0.42 wp=0.84
* master: TG1 on while ck = 1; feedback TG2 on while ck = 0 (minimum TGs: node loads are a few fF)
XT1n d cp a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1p d cb a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master NAND: series nfets 2x the unit for equal edges
Xm1 a rn b vdd vss clkmux_nand2 wn=0.84 wp=0.84
* feedback inverters: minimum, they only hold a node whose TG is off
Xm2 b af vdd vss clkmux_inv wn=0.42 wp=0.42
XT2n af cb a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT2p af cp a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave: TG3 on while ck = 0; feedback TG4 on while ck = 1
XT3n b cb c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT3p b cp c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave NOR drives q (the gating NAND and the next flop): series pfets 4x Wn for equal edges
Xs1 c r q vdd vss clkmux_nor2 wn=0.42 wp=1.68
Xs2 q cf vdd vss clkmux_inv wn=0.42 wp=0.42
XT4n cf cp c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT4p cf cb c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends clkmux_dffnr

* static gates of the mux (sizes given by the instance); L = 0.15 um throughout for speed. Unit
* inverter Wn 0.42 / Wp 0.84: the pfet needs about twice the width for equal rise and fall (27 C,
* 1.8 V, measured on an inverter chain).
.subckt clkmux_inv a y vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends clkmux_inv

* nand2: input a drives the nfet next to the output (the fast input)
.subckt clkmux_nand2 a b y vdd vss wn=0.42 wp=0.84
XMNA y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMNB n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends clkmux_nand2

.subckt clkmux_nand3 a b c y vdd vss wn=0.63 wp=0.84
XMNA y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMNB n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMNC n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends clkmux_nand3

* nor2: input a drives the pfet next to the output (the fast input; b is the reset or the
* slower input)
.subckt clkmux_nor2 a b y vdd vss wn=0.42 wp=1.68
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMPA y a p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XMPB p1 b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends clkmux_nor2
