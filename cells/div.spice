* div: feedback divider, five div23 cells with extended-range logic, N = n[5:0] = 16..32
*
* ---- Known start state for the closed-loop run (.ic) ----
* The state the divider has just after an fb rising edge, with clk low; the same for every
* N = 16..32. Replace XDIV by the instance name of div (xdiv in pll_core, which prefixes the
* names: v(xpll.xdiv.c1) ...). Set with .ic (no uic): the stack nodes inside the gates and the
* keepers' k nodes (sak .. mnk, each its node's inverse) and clocked feet are left to the
* operating point. H is vdd, L is 0.
*   top of div:  c1 H  c2 H  c3 L  c4 L  c5 L  m0 L  m1 L  m2 H  m3 H  m4 H  m4b L  mi3 H
*                fbb L; and fb H, which is a port: set it by the parent's net name
*   cell  bb  sd  sn  sa  md  mn  ma  ml  mlb      (cells 3 and 4: their p-latch sa, sd, sn
*   x0    L   H   H   L   L   H   H   L   H         are transparent and follow p; leave them
*   x1    L   L   H   L   L   H   L   L   H         out)
*   x2    H   H   L   L   H   L   L   H   L
*   x3    H   .   .   .   L   H   H   H   L
*   x4    H   .   .   .   L   H   H   H   L
* e.g. .ic v(XDIV.c1)={vdd} v(XDIV.c3)=0 v(XDIV.x0.bb)=0 v(XDIV.x0.sd)={vdd} ...
* With clk low at t = 0 and its first rising edge at t1 > 0 (period T), the first rising edge
* of fb follows clk's N-th rising edge (at t1 + (N-1) T) by the clock-to-fb delay (cell 0,
* 1 and 2's clock-to-output and the fb buffer, at most 0.47 ns at tt, 0.61 ns at ss, 0.35 ns at ff
* over N = 16..32 at 400 MHz), then one every N periods.
* The div bench starts every case from this state and checks it (row div_start): N = 16..32
* at 400 MHz and at the high test frequency, at every corner; div_temp (row div_start_temp) at
* N = 16, 31, 32 at -40 and 125 C, down to the ring's lowest counted frequency.
*
.subckt div clk n0 n1 n2 n3 n4 n5 fb vdd vss
* ---- the chain: c1..c4 are the divided clocks, m0..m4 the modout signals ----
* Cells 0..3 take p = n0..n3 and are always active; cell 4 takes p = n4. modin of cell 3 =
* modout4 OR NOT n5, so with n5 = 0 cell 3 is the last active cell and N = 16 + n[3:0] (16..31,
* four cells; n4 is then the implicit 16), and with n5 = 1 cell 4 is the last and
* N = 32 + 16 n4 + n[3:0] (32 is 100000; five cells).
* The chain starts by itself: from any state of the ten registers it is dividing right after at
* most two fb periods (all 1024 states enumerated on div23's equations, N = 16..32; the keepers
* leave the equations as they were).
* clk is about 41 um of gate (cell 0's clocked devices and its keepers' clocked feet).
X0 clk m1 n0 m0 c1 vdd vss div23
X1 c1 m2 n1 m1 c2 vdd vss div23
X2 c2 m3 n2 m2 c3 vdd vss div23
X3 c3 mi3 n3 m3 c4 vdd vss div23
X4 c4 vdd n4 m4 c5 vdd vss div23
*
* ---- extended range: mi3 = m4 OR NOT n5 = NAND(n5, NOT m4) ----
* minimum sizes: the path has a whole period of cell 3's clock (8 input periods)
XPX1 m4b m4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNX1 m4b m4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XPX2 mi3 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XPX3 mi3 m4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNX2 mi3 n5 xx1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNX3 xx1 m4b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
*
* ---- fb buffer: minimum first inverter keeps cell 2's modout light; the second (x3) drives
* the PFD flip-flop's clock pin, the logic's clock entry and their wire ----
* fb is cell 2's modout through two inverters: one pulse per division cycle, rising one cell-2
* clock-to-output delay after an input edge, high for 4 + n0 + 2 n1 input periods (at least 4,
* less the difference of its rise and fall delays: at least 1.89 ns at 2.07 GHz at tt, 1.39 ns at
* 2.82 GHz at ff, 2.71 ns at 1.44 GHz at ss), so the PFD's kit flip-flops see a wide clock. Cell 0's modout is one
* input period wide, too narrow at the top of the range.
XPF1 fbb m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNF1 fbb m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XPF2 fb fbb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNF2 fb fbb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
*
* ---- wire loads (cells in a row, about 22 um apart; 1 fF a gate or cell driven + 0.1 fF/um) ----
* net   fan-out               um  C fF     net   fan-out              um  C fF
* c1    X1 (clock)            22  3.2      m1    X0 (modin)           22  3.2
* c2    X2 (clock)            22  3.2      m2    X1 (modin), fbb      25  4.5
* c3    X3 (clock)            22  3.2      m3    X2 (modin)           22  3.2
* c4    X4 (clock)            22  3.2      m4    m4b                  10  2.0
* c5    none (stub)            5  0.5      m0    none (stub)           5  0.5
* mi3   X3 (modin)            22  3.2      m4b   mi3 (NAND)            5  1.5
* fbb   fb inverter            3  1.3      fb    output: wire to pin   5  0.5
* c1..c4 are the clocks of cells 1..4; xx1 is shared diffusion of two devices.
CWc1 c1 vss 3.2f
CWc2 c2 vss 3.2f
CWc3 c3 vss 3.2f
CWc4 c4 vss 3.2f
CWc5 c5 vss 0.5f
CWm0 m0 vss 0.5f
CWm1 m1 vss 3.2f
CWm2 m2 vss 4.5f
CWm3 m3 vss 3.2f
CWm4 m4 vss 2f
CWm4b m4b vss 1.5f
CWmi3 mi3 vss 3.2f
CWfbb fbb vss 1.3f
CWfb fb vss 0.5f
.ends div
