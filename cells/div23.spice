* div23: TSPC 2/3 prescaler cell of the Vaucher kind
.subckt div23 clk modin p modout out vdd vss
* After C. S. Vaucher et al., "A family of low-power truly modular programmable dividers in
* standard 0.35-um CMOS technology", IEEE JSSC 2000. In a chain the division is
* N = 2^n + sum(p_i 2^i) for n active cells; M of cell i is high for one period of cell i's clk.
* Sizes: L = 0.15 (minimum) everywhere for speed; NMOS in two-high stacks 0.84 (2x minimum),
* single NMOS 0.42; PMOS 2x the NMOS for the hole mobility, times the stack height. They were set
* on the critical path (cell 0 at the highest input): clk rise -> bb (XNS7) -> out (XNO) -> next
* cell's clk -> its mn (XNM6) -> its modout (XPM7/XNM8) -> this cell's modin -> ma (XNM1, XNM2)
* -> md (XPM4, XPM5), settled before the next clk rise: seven stages in one input period. Top
* input frequency of div (bisection, N = 17 and 31 alike, fb into 10 fF): 3.45 to 3.50 GHz at tt,
* 2.65 to 2.70 GHz at ss (1.71 V, 125 C), 4.40 to 4.45 GHz at ff (1.89 V, -40 C).
*
* Both registers are rising-edge flip-flops on clk, each a p-latch (transparent while clk is low)
* followed by an n-latch (transparent while clk is high), both of the split-output TSPC kind (Yuan
* and Svensson): every stage has its clocked device beside its output, so a held node can only
* keep its value (no precharge, hence no output glitch). Held nodes float and are dynamic: the
* clock's coupling takes them up to 0.4 V past the rails (tt, 3.25 GHz), and the chain still
* divides right at 100 MHz input, ss 1.71 V 125 C, N = 31 and 32 (cell 4's clock then stays low
* for up to 80 ns).
* Register B (B = out): B+ = NOR(B, M & p) toggles (divide by 2), or holds B low for one extra clk
* period when M & p (divide by 3, once per division cycle).
* ---- register B, p-latch: sa = NOR(B, M & p) while clk is low; sd = NOT sa = next Bb ----
* Pull-up of sa is a three-high stack (B, M||p, clk): 2.52 = 3 x 0.84. It is on the toggle
* path, which has half a period of slack; 1.68 here cost 1 to 2% of the top frequency (the
* lighter clock load did not pay for the slower stage), so it stays at 2.52.
XPS1 xs1 out vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XPS2 xs2 ml xs1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XPS3 xs2 p xs1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XPS4 sa clk xs2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
* pull-down: B alone (single device, minimum) or M & p (two-high, 0.84)
XNS1 sa out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS2 sa ml xs3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNS3 xs3 p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* second stage: two-high PMOS (data, clk) 1.68; single NMOS 0.42
XPS5 xs4 sa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPS6 sd clk xs4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNS4 sd sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
*
* ---- register B, n-latch: sn = NOT sd, bb = sd while clk is high ----
* single PMOS 0.84, two-high NMOS (clk, data) 0.84
XPS7 sn sd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS5 sn clk xs5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNS6 xs5 sd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPS8 bb sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNS7 bb clk xs6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNS8 xs6 sn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
*
* ---- out = NOT bb: drives the next cell's clock (about 11 um of gate) and 5.5 um here ----
* out is high for exactly one clk period; a swallow lengthens its low phase. At 3 GHz, tt, this
* inverter takes 53 ps of the 257 ps critical path.
* 1.68 / 3.36: best of 0.84, 1.68 and 2.52 (NMOS) on the top frequency at tt, N = 17
* (bisection brackets 3.13-3.25, 3.38-3.50 and 3.25-3.38 GHz); larger loads bb more than it gains.
XPO out bb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
XNO out bb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
*
* Register M (M = modout): M+ = modin & B. modin rises just after a rising edge of out, so M is set
* on the next clk edge and lasts one clk period.
* ---- register M, p-latch: ma = NAND(modin, B) while clk is low; md = modin & B ----
* modin arrives last on the critical path: two-high NMOS 0.84 pull-down, PMOS 1.68 (two-high
* with the clk device)
XPM1 xm1 modin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPM2 xm1 out vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPM3 ma clk xm1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNM1 ma modin xm2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNM2 xm2 out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPM4 xm3 ma vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPM5 md clk xm3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNM3 md ma vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
*
* ---- register M, n-latch: mn = NOT md, modout = md while clk is high ----
XPM6 mn md vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNM6 mn clk xm4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNM7 xm4 md vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* modout drives the previous cell's modin gates and wire: 1.5x the latch's other stages
* (1.26 PMOS, 1.26 NMOS two-high); the gain on the top frequency is small (about 0.5%)
XPM7 modout mn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XNM8 modout clk xm5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNM9 xm5 mn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
*
* ---- ml: a local copy of M for the swallow gate (minimum inverters) ----
* keeps the 3.4 um of the sa gate off modout; the swallow path has a period of slack
XPL1 mlb modout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNL1 mlb modout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPL2 ml mlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNL2 ml mlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends div23
