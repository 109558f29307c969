* div23: 2/3 prescaler cell of the Vaucher kind, TSPC latches with a keeper on every held node
.subckt div23 clk modin p modout out vdd vss
* After C. S. Vaucher et al., "A family of low-power truly modular programmable dividers in
* standard 0.35-um CMOS technology", IEEE JSSC 2000. In a chain the division is
* N = 2^n + sum(p_i 2^i) for n active cells; M of cell i is high for one period of cell i's clk.
*
* Both registers are rising-edge flip-flops on clk, each a p-latch (transparent while clk is low)
* followed by an n-latch (transparent while clk is high), both of the split-output TSPC kind (Yuan
* and Svensson): every stage has its clocked device beside its output, so a held node can only
* keep its value (no precharge, no output glitch). A held node is cut off from both rails; alone
* it keeps its value only as long as leakage lets it (tens of ns at ff, 1.89 V, 125 C), and the
* chain runs down to the ring's lowest counted frequency (kHz at ss, -40 C) with its later cells
* at up to 1/32 of that. So every node that a stage can leave floating has a keeper (below), and
* the cell holds its state for any clock period. One cell serves all five places of the chain.
*
* Sizes: L = 0.15 in the logic for speed. Unit: a single NMOS 1.26, NMOS in two-high stacks 2.52,
* PMOS 2x the NMOS for the hole mobility, times the stack height (three times the first cut, which
* had no junctions or wire loads: at 1x the top frequency fell from 3.45 to 1.6 GHz at tt with
* them and the keepers; 3x gives 2.6 GHz). The critical path is the modulus path of cell 0 at the
* top frequency: clk rise -> bb -> out -> the next cell's clk -> its mn (XNM6/7) -> its modout
* (XPM7) -> this cell's modin -> ma (XNM1/2) -> md (XPM4/5), settled before the next clk rise;
* its devices are 1.5x the unit.
* Junctions: ad = as = 0.29 w, pd = ps = 2 (w + 0.29) (nf = 1, the kit symbol's formulas).
*
* Register B (B = out): B+ = NOR(B, M & p) toggles (divide by 2), or holds B low for one extra clk
* period when M & p (divide by 3, once per division cycle).
* ---- register B, p-latch: sa = NOR(B, M & p) while clk is low; sd = NOT sa = next Bb ----
* pull-up of sa: three-high stack (B, M||p, clk), 3 x 2.52
XPS1 xs1 out vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XPS2 xs2 ml xs1 vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XPS3 xs2 p xs1 vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XPS4 sa clk xs2 vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* pull-down: B alone (single) or M & p (two-high)
XNS1 sa out vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNS2 sa ml xs3 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNS3 xs3 p vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* second stage: two-high PMOS (data, clk), single NMOS
XPS5 xs4 sa vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XPS6 sd clk xs4 vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNS4 sd sa vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
*
* ---- register B, n-latch: sn = NOT sd, bb = sd while clk is high ----
* single PMOS 2.52, two-high NMOS (clk, data) 2.52
XPS7 sn sd vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNS5 sn clk xs5 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNS6 xs5 sd vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XPS8 bb sn vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNS7 bb clk xs6 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNS8 xs6 sn vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
*
* ---- out = NOT bb: drives the next cell's clock (41 um of gate) and 18 um here ----
* out is high for exactly one clk period; a swallow lengthens its low phase.
* 2x the unit: the ratio to the stages that was best in the first cut (1x and 3x were slower)
XPO out bb vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNO out bb vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
*
* Register M (M = modout): M+ = modin & B. modin rises just after a rising edge of out, so M is set
* on the next clk edge and lasts one clk period.
* ---- register M, p-latch: ma = NAND(modin, B) while clk is low; md = modin & B ----
* modin arrives last: its two-high NMOS and the md pull-up are 1.5x the unit (modulus path)
XPM1 xm1 modin vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XPM2 xm1 out vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XPM3 ma clk xm1 vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNM1 ma modin xm2 vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNM2 xm2 out vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XPM4 xm3 ma vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XPM5 md clk xm3 vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNM3 md ma vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
*
* ---- register M, n-latch: mn = NOT md, modout = md while clk is high ----
* mn's clocked pull-down and modout's pull-up are on the modulus path: 1.5x
XPM6 mn md vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNM6 mn clk xm4 vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNM7 xm4 md vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* modout drives the previous cell's modin gates and wire
XPM7 modout mn vdd vdd sky130_fd_pr__pfet_01v8 w=5.67 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNM8 modout clk xm5 vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNM9 xm5 mn vss vss sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
*
* ---- ml: a local copy of M for the swallow gate ----
* keeps the sa gate off modout (the swallow path has a period of slack); mlb also reads modout
* for its keeper
XPL1 mlb modout vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNL1 mlb modout vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XPL2 ml mlb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNL2 ml mlb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
*
* ---- keepers: each held node is driven back from its own inverse (its k node) ----
* A p-latch stage floats only while clk is high, an n-latch stage only while clk is low. A node's
* hold-high device joins the data part of its pull-up (on exactly when its pull-down is off) or a
* clocked device that is off while the stage's clocked device is on; the hold-low device likewise.
* So a keeper never meets its stage's own drive; it meets the stage only while the k node lags a
* change, which the weak keeper (L = 0.5) keeps small. Each keeper has its own clocked device:
* keepers that share one connect, through their shared foot, a node being driven with a node
* that is still held (seen in simulation: a rising sa fought a held-low ma through the foot).
* ---- reading inverters: minimum, the least load on the node; bb and modout are read by out and mlb ----
XRSAP sak sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XRSAN sak sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XRSDP sdk sd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XRSDN sdk sd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XRSNP snk sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XRSNN snk sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XRMAP mak ma vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XRMAN mak ma vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XRMDP mdk md vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XRMDN mdk md vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XRMNP mnk mn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XRMNN mnk mn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* ---- p-latch nodes: high through the pull-up's data part, low through a clocked NMOS ----
XHSA sa sak xs2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLSA sa sak ksa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XCSA ksa clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XHSD sd sdk xs4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLSD sd sdk ksd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XCSD ksd clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XHMA ma mak xm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLMA ma mak kma vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XCMA kma clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XHMD md mdk xm3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLMD md mdk kmd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XCMD kmd clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* ---- n-latch nodes: low through the pull-down's data part, high through a clocked PMOS ----
XLSN sn snk xs5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XHSN sn snk ksn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XCSN ksn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLBB bb out xs6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XHBB bb out kbb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XCBB kbb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLMN mn mnk xm4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XHMN mn mnk kmn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XCMN kmn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLMO modout mlb xm5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XHMO modout mlb kmodout vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XCMO kmodout clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
*
* ---- wire loads (the cell about 22 x 12 um; 1 fF a gate driven + 0.1 fF/um) ----
* net            fan-out                          um   C fF
* sa sd sn       next stage, reading inverter      5   2.5 each
* ma md mn       next stage, reading inverter      5   2.5 each
* bb             out                               4   1.4
* out (output)   sa, ma, bb's keeper; to its pin  10   4.0   (switching, clock of the next cell)
* modout (output) mlb; to its pin                  5   1.5
* mlb            ml, modout's keeper               4   2.4
* ml             sa's pull-up and pull-down        6   1.6
* k nodes        one keeper pair each              3   1.3   (sak sdk snk mak mdk mnk)
* stack nodes of three or more devices, no gate    4   0.4   (xs1 xs2 xs4 xs5 xs6 xm1 xm3 xm4 xm5)
* clk and the other input ports carry none; xs3, xm2 and the keepers' clocked feet are shared
* diffusion of two devices.
CWsa sa vss 2.5f
CWsd sd vss 2.5f
CWsn sn vss 2.5f
CWma ma vss 2.5f
CWmd md vss 2.5f
CWmn mn vss 2.5f
CWbb bb vss 1.4f
CWout out vss 4f
CWmodout modout vss 1.5f
CWmlb mlb vss 2.4f
CWml ml vss 1.6f
CWsak sak vss 1.3f
CWsdk sdk vss 1.3f
CWsnk snk vss 1.3f
CWmak mak vss 1.3f
CWmdk mdk vss 1.3f
CWmnk mnk vss 1.3f
CWxs1 xs1 vss 0.4f
CWxs2 xs2 vss 0.4f
CWxs4 xs4 vss 0.4f
CWxs5 xs5 vss 0.4f
CWxs6 xs6 vss 0.4f
CWxm1 xm1 vss 0.4f
CWxm3 xm3 vss 0.4f
CWxm4 xm4 vss 0.4f
CWxm5 xm5 vss 0.4f
.ends div23
