* clkmux: glitch-free output clock mux with resynchronising flip-flops in each clock's domain
.subckt clkmux clk_pll clk_ref sel_pll sel_ref rst_n out vdd vss
* reset and select decoding (static, not timing critical: minimum sizes)
*   dp = sel_pll AND NOT sel_ref AND ref path idle     (ref path idle = NOT (r1 OR r2))
*   dr = sel_ref AND PLL path idle                      (PLL path idle = NOT (p1 OR p2))
* A path starts only after both flops of the other path are clear (its last pulse has ended), so
* the two gated clocks never overlap. A handover takes 2 falling edges of the clock being left,
* then 2 of the clock taken, and its next rising edge: about 85 ns next to bypass, 4 ns between
* PLL and gated. Both selects 0: out held low. Both selects 1: sel_ref wins (bypass; a scratch
* run at tt, sel_ref raised and dropped under sel_pll = 1: shortest output phase 625 ps).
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
* clock's rising and falling delays through both NANDs agree within 10 ps at tt, ss and ff
* (109/109 ps tt, 145/135 ps ss, 85/93 ps ff into 10 fF from a 50 ps edge, junctions and wire
* loads included), which keeps its duty cycle.
Xgp clk_pll p2 gpn vdd vss clkmux_nand2 wn=1.0 wp=1.15
Xgr clk_ref r2 grn vdd vss clkmux_nand2 wn=1.0 wp=1.15
* output NAND: 2.5x the gating NANDs, to drive the output buffer's first stage
Xo gpn grn out vdd vss clkmux_nand2 wn=2.5 wp=2.5
* ---- wire loads ----
* Estimates for a drawn block of about 15 x 15 um: about 1 fF per gate driven plus 0.1 fF per um
* of wire; the flip-flops' own nets are in clkmux_dffnr; the gates' stack nodes share diffusion and
* carry none.
*   net     fan-out  length um   C fF
*   rst          4        20      6.0   the four flops' reset NORs
*   sel_refn     1         5      1.5
*   pidle        1        10      2.0
*   ridle        1        10      2.0
*   dpn          1         3      1.3
*   dp           1        10      2.0
*   drn          1         3      1.3
*   dr           1        10      2.0
*   p1           3        10      4.0   p2's input, the idle NOR, its own hold inverter
*   p2           3        10      4.0   the PLL gating NAND's enable
*   r1           3        10      4.0
*   r2           3        10      4.0   the reference gating NAND's enable
*   gpn          1         5      1.5   gated PLL clock
*   grn          1         5      1.5   gated reference
*   out          1        10      2.0   output: the NAND's drains to the pin
CWrst rst vss 6f
CWsel_refn sel_refn vss 1.5f
CWpidle pidle vss 2f
CWridle ridle vss 2f
CWdpn dpn vss 1.3f
CWdp dp vss 2f
CWdrn drn vss 1.3f
CWdr dr vss 2f
CWp1 p1 vss 4f
CWp2 p2 vss 4f
CWr1 r1 vss 4f
CWr2 r2 vss 4f
CWgpn gpn vss 1.5f
CWgrn grn vss 1.5f
CWout out vss 2f
.ends clkmux

* clkmux_dffnr: static master-slave flip-flop, falling-edge clocked, asynchronous reset to q = 0
* (r = 1 with rn = 0). Master transparent while ck = 1, slave while ck = 0.
*   a = d (master node), b = NAND(a, rn) = NOT d, c = b (slave node), q = NOR(c, r) = d.
* Reset forces b = 1 (the master stores 0, so release with ck low passes 0, not a stale 1) and
* q = 0; each loop's feedback gate follows its forced gate, so reset never fights a transmission
* gate whatever the clock. Clock to q is the local clock inverters, one TG and one NOR: 0.31 ns
* (q rising) and 0.38 ns (q falling) at ss, 1.71 V, 125 C, 0.34 and 0.40 ns at ss, 1.71 V, -40 C,
* into the gating NAND and the idle NOR (a scratch run, 50 ps clock edges), inside the 0.5 ns low
* phase of a 1 GHz clock, so the enable settles before the clock rises again.
* Static (not TSPC): the reference may stop for any time, high or low, and its flops must hold.
.subckt clkmux_dffnr d ck r rn q vdd vss
* local clock: cb = NOT ck, cp = ck (a load of one unit inverter on the clock net); cp's inverter
* 2x: it opens the slave TG's pfet, the last step before q moves
Xic1 ck cb vdd vss clkmux_inv wn=0.42 wp=0.84
Xic2 cb cp vdd vss clkmux_inv wn=0.84 wp=1.68
* master: TG1 on while ck = 1; feedback TG2 on while ck = 0 (minimum TGs: node loads are a few fF)
XT1n d cp a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XT1p d cb a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* master NAND: series nfets 2x the unit for equal edges, pfets 4x: b charges the slave node
* through TG3 within the clock's low phase
Xm1 a rn b vdd vss clkmux_nand2 wn=0.84 wp=1.68
* feedback inverters: minimum, they only hold a node whose TG is off
Xm2 b af vdd vss clkmux_inv wn=0.42 wp=0.42
XT2n af cb a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XT2p af cp a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* slave: TG3 on while ck = 0 (2x the unit, into the NOR's input); feedback TG4 on while ck = 1
XT3n b cb c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XT3p b cp c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* slave NOR drives q (the gating NAND, the idle NOR and the next flop): 2x the unit, series pfets
* 4x Wn for equal edges
Xs1 c r q vdd vss clkmux_nor2 wn=0.84 wp=3.36
Xs2 q cf vdd vss clkmux_inv wn=0.42 wp=0.42
XT4n cf cp c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XT4p cf cb c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* ---- wire loads (each flip-flop) ----
*   net       fan-out  length um   C fF
*   cb           5         8      5.8   local clock: ck's inverter and four TG gates
*   cp           4         8      4.8   local clock: four TG gates
*   a            1         4      1.4
*   b            2         4      2.4
*   af           1         3      1.3
*   c            1         4      1.4
*   cf           1         3      1.3
* q is a port: its load is on the mux's net (p1, p2, r1, r2).
CWcb cb vss 5.8f
CWcp cp vss 4.8f
CWa a vss 1.4f
CWb b vss 2.4f
CWaf af vss 1.3f
CWc c vss 1.4f
CWcf cf vss 1.3f
.ends clkmux_dffnr

* static gates of the mux (sizes given by the instance); L = 0.15 um throughout for speed. Unit
* inverter Wn 0.42 / Wp 0.84: the pfet needs about twice the width for equal rise and fall (27 C,
* 1.8 V, measured on an inverter chain).
.subckt clkmux_inv a y vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
.ends clkmux_inv

* nand2: input a drives the nfet next to the output (the fast input)
.subckt clkmux_nand2 a b y vdd vss wn=0.42 wp=0.84
XMNA y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMNB n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
.ends clkmux_nand2

.subckt clkmux_nand3 a b c y vdd vss wn=0.63 wp=0.84
XMNA y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMNB n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMNC n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
.ends clkmux_nand3

* nor2: input a drives the pfet next to the output (the fast input; b is the reset or the
* slower input)
.subckt clkmux_nor2 a b y vdd vss wn=0.42 wp=1.68
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMPA y a p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMPB p1 b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
.ends clkmux_nor2
