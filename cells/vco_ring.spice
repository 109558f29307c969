* vco_ring: five-stage current-starved ring oscillator with band legs, bias mirror and tap buffer
.subckt vco_ring vctrl b0 b1 b2 out vdd vss

* Unit devices (the mirror's NMOS segments, the tap buffer and its dummies) are of the cell's balanced unit,
* Wn = 0.42 um, Wp = 1.41 um, L = 0.155 um (sizing run 1, named in cells/vco_cell.sch), so that the mirror keeps the
* starving legs' threshold and the buffer trips where the cell does (Vdd/2 at tt, 27 C). Junction areas are the kit
* symbol's formulas for nf=1: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
* ---- 1:1 mirror: MN1 copies the starving NMOS current on vctrl into the diode MP1, whose gate is vp ----
* vp biases every PMOS leg of all five stages alike, so the mirror's noise is common to the whole ring; with
* 2 units each it gave 51 ps of the jitter at tt (notes/failures/ring-mirror-noise.md). MN1's flicker sets it
* and falls with MN1's gate area, so MN1 is 83 um2 of gate at the current of about 15 units (0.35 mA at
* 800 MHz, tt). It is a stack of 8 unit segments, 160 wide: a single long device has a threshold about 0.1 V
* lower than the short legs at the slow corner and does not track them over the corners; unit segments do.
* The stack's current falls off faster than the legs' toward low vctrl, and MP1, 25 nm longer than a unit and so
* weaker, gives that back: the legs get 0.94 to 1.23 of the 2-unit mirror's current from 0.5 to 0.8 Vdd at
* every corner, and less at 0.3 Vdd, where their P side was the stronger. The stack adds 0.64 pF to vctrl.
XMN1A vp vctrl vm1 vss sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=160 m=160
XMN1B vm1 vctrl vm2 vss sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=160 m=160
XMN1C vm2 vctrl vm3 vss sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=160 m=160
XMN1D vm3 vctrl vm4 vss sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=160 m=160
XMN1E vm4 vctrl vm5 vss sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=160 m=160
XMN1F vm5 vctrl vm6 vss sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=160 m=160
XMN1G vm6 vctrl vm7 vss sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=160 m=160
XMN1H vm7 vctrl vss vss sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=160 m=160
* 26 units at L + 25 nm: their count sets the mirror's current, and with it the thermal noise of both devices
* and MP1's own flicker.
XMP1 vp vp vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=1.41 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=26 m=26

* ---- band-bit inverters: static logic, minimum devices (L = Lmin); they drive only the PMOS switch gates ----
XB0N b0n b0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=1 m=1
XB0P b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.00 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=1 m=1
XB1N b1n b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=1 m=1
XB1P b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.00 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=1 m=1
XB2N b2n b2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=1 m=1
XB2P b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.00 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=1 m=1

* ---- the ring: stage k drives n(k); n5 closes the loop into stage 1 ----
* Band code b = 4*b2 + 2*b1 + b0 sets K = 1 + 2b/7 in every cell; vctrl tunes within a band (0.3 to 0.8 Vdd).
* A five-stage single-ended ring has one DC state, every node at the trip point, and it is unstable: the ring
* starts by itself from any state, so it has no reset pin (seen from the trip point and from 0 V: sizing/README.md).
X1 n5 n1 vctrl vp b0 b1 b2 b0n b1n b2n vdd vss vco_cell
X2 n1 n2 vctrl vp b0 b1 b2 b0n b1n b2n vdd vss vco_cell
X3 n2 n3 vctrl vp b0 b1 b2 b0n b1n b2n vdd vss vco_cell
X4 n3 n4 vctrl vp b0 b1 b2 b0n b1n b2n vdd vss vco_cell
X5 n4 n5 vctrl vp b0 b1 b2 b0n b1n b2n vdd vss vco_cell

* ---- wiring ----
* No wire-load capacitors: the stage nodes' wiring comes from the drawn ring's extraction (layout/vco_ring.tcl,
* signoff/vco_ring.toml), which every configuration simulates. The estimate that stood here until then was 75 fF a
* node, set so that the schematic ran at about 0.7 of its bare speed at the sizing point.

* ---- dummy loads on n1..n4: each a copy of the tap buffer without its output load ----
* so that every stage sees the load of the tap
XD1AN d1 n1 vss vss sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=4 m=4
XD1AP d1 n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.155 W=1.41 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=4 m=4
XD1BN e1 d1 vss vss sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=8 m=8
XD1BP e1 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.155 W=1.41 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=8 m=8
XD2AN d2 n2 vss vss sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=4 m=4
XD2AP d2 n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.155 W=1.41 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=4 m=4
XD2BN e2 d2 vss vss sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=8 m=8
XD2BP e2 d2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.155 W=1.41 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=8 m=8
XD3AN d3 n3 vss vss sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=4 m=4
XD3AP d3 n3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.155 W=1.41 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=4 m=4
XD3BN e3 d3 vss vss sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=8 m=8
XD3BP e3 d3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.155 W=1.41 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=8 m=8
XD4AN d4 n4 vss vss sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=4 m=4
XD4AP d4 n4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.155 W=1.41 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=4 m=4
XD4BN e4 d4 vss vss sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=8 m=8
XD4BP e4 d4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.155 W=1.41 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=8 m=8

* ---- tap buffer n5 -> out: 4 units then 8 units; out drives about 20 fF (the divider's clock input and the mux) ----
XTAN t1 n5 vss vss sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=4 m=4
XTAP t1 n5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.155 W=1.41 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=4 m=4
XTBN out t1 vss vss sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=8 m=8
XTBP out t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.155 W=1.41 nf=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' mult=8 m=8
.ends vco_ring
