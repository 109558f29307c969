* vpreset: Vctrl preset ladder, 11 taps from 0.30 to 0.80 Vdd onto vc1 and vctrl
.subckt vpreset vctrl vc1 en t0 t1 t2 t3 vdd vss

* ---- ladder: 20 equal units Ru from ltop to vss, tap k = (0.30 + 0.05 k) Vdd ----
* Codes 11..15 select tap 10. en = 1 connects the chosen tap to vc1 directly, so C1 is not charged
* through the filter's R; vctrl follows through R (R C2 = 38 ns at tt). vctrl has no device of this
* cell on it: a gate across R would add its junctions to both nodes (0.2 nA or more each, hot)
* for 30 to 50 ns less settling.
* Each unit is 5 parallel res_high_po of w = 5.73 um, l = 3 um, written as the kit's scalable
* res_high_po with w given: ngspice 45 ignores m on the fixed-width wrappers (_5p73 and the others
* nest a second subcircuit), which read 243 ohm for m = 5.
* One unit = (58.8 ohm head + 56.7 ohm/um x 3.25 um body) / 5 = 48.6 ohm at tt (972 ohm in all,
* 1.85 mA at 1.8 V while en = 1). Every unit is the same device, so the tap ratios hold at every
* corner and temperature. Ru is set by settling, not by accuracy: 0.5% (5.3 tau) of C1 + C2 =
* 290 pF (ss) in 1.28 us needs <= 830 ohm from the ladder to vc1, and the ladder's Thevenin
* resistance is at most 5 Ru = 290 ohm at ss.
XRT1 ltop nt1  vss sky130_fd_pr__res_high_po w=5.73 l=3 m=5 mult=5
XRT2 nt1  nt2  vss sky130_fd_pr__res_high_po w=5.73 l=3 m=5 mult=5
XRT3 nt2  nt3  vss sky130_fd_pr__res_high_po w=5.73 l=3 m=5 mult=5
XRT4 nt3  tp10 vss sky130_fd_pr__res_high_po w=5.73 l=3 m=5 mult=5
XR10 tp10 tp9  vss sky130_fd_pr__res_high_po w=5.73 l=3 m=5 mult=5
XR9  tp9  tp8  vss sky130_fd_pr__res_high_po w=5.73 l=3 m=5 mult=5
XR8  tp8  tp7  vss sky130_fd_pr__res_high_po w=5.73 l=3 m=5 mult=5
XR7  tp7  tp6  vss sky130_fd_pr__res_high_po w=5.73 l=3 m=5 mult=5
XR6  tp6  tp5  vss sky130_fd_pr__res_high_po w=5.73 l=3 m=5 mult=5
XR5  tp5  tp4  vss sky130_fd_pr__res_high_po w=5.73 l=3 m=5 mult=5
XR4  tp4  tp3  vss sky130_fd_pr__res_high_po w=5.73 l=3 m=5 mult=5
XR3  tp3  tp2  vss sky130_fd_pr__res_high_po w=5.73 l=3 m=5 mult=5
XR2  tp2  tp1  vss sky130_fd_pr__res_high_po w=5.73 l=3 m=5 mult=5
XR1  tp1  tp0  vss sky130_fd_pr__res_high_po w=5.73 l=3 m=5 mult=5
XRB1 tp0  nb1  vss sky130_fd_pr__res_high_po w=5.73 l=3 m=5 mult=5
XRB2 nb1  nb2  vss sky130_fd_pr__res_high_po w=5.73 l=3 m=5 mult=5
XRB3 nb2  nb3  vss sky130_fd_pr__res_high_po w=5.73 l=3 m=5 mult=5
XRB4 nb3  nb4  vss sky130_fd_pr__res_high_po w=5.73 l=3 m=5 mult=5
XRB5 nb4  nb5  vss sky130_fd_pr__res_high_po w=5.73 l=3 m=5 mult=5
XRB6 nb5  vss  vss sky130_fd_pr__res_high_po w=5.73 l=3 m=5 mult=5
* MT: the ladder's series switch, at the top, so that the ladder and both trees sit at vss when
* off and no lvt device of the p tree has a voltage across it. Its on-resistance moves tap k down
* by (0.3 + 0.05 k) x Rs/(20 Ru) of Vdd: 1500 um of hvt gives Rs = 3 ohm at ss and at ss -40 C
* (about 225 uS/um at Vsg = Vdd), at most 0.25% of Vdd at tap 10. hvt: 79 pA/um off at ff 125 C.
XMT ltop ensd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=150 mult=150

* ---- n tree: taps 0..6 to vsn; widths in um (w = 10 x m) ----
* A tree decoder, as in a resistor-string DAC: each level is one bit, each switch's gate a buffered
* bit or its complement. An nfet passes taps up to 0.5 Vdd well and a pfet taps from 0.6 Vdd, and
* both fade near 0.55 Vdd (per um, L = 0.15 nfet / L = 0.18 pfet, tt, ss 125 C, ff -40 C: 0.50 Vdd
* n 132/83/313 uS; 0.55 Vdd n 36/26/71, p 12/20/7; 0.60 Vdd p 34/40/32). So taps 0..3 have only
* an n path, taps 7..10 only a p path, taps 4..6 both. Every path is a series chain (up to four
* tree switches and MEN or MEP), so each switch is several times the width of a single switch.
* At ss, 1.71 V, -40 C the standard devices pass almost nothing at 0.55 and 0.6 Vdd (n 2.6, p 0.2
* and 1.6 uS/um), which left taps 4..7 unsettled (failure note "vpreset: the middle taps did not
* settle at ss, -40 C"): the p tree and the n path of taps 4 and 5 are lvt.
* Node nAB carries taps A..B. Widths follow the chain's conductance, which falls with the tap
* voltage: 100 (taps 0, 1), 150 (taps 2, 3), 400 (taps 4, 5 and the shared upper levels). Tap to
* vc1 through MEN at ss: 70 ohm (tap 0), 160 (tap 3). Tap 6's leg (n6, 100 um) is for slew only: at 0.6 Vdd an
* nfet hardly conducts, but on a step up from a low vc1 it pulls with Vgs = vdd - vc1; without it
* the step from tap 0 to tap 6 took 1.36 us at tt (failure notes "vpreset: a large step up into the
* middle tap settled late" and "vpreset: the tree's p path alone slewed tap 6 late").
*        tap   gate  node
XNL0  tp0  t0b  n01 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=10 mult=10
XNL1  tp1  t0s  n01 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=10 mult=10
XNL2  tp2  t0b  n23 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=15 mult=15
XNL3  tp3  t0s  n23 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=15 mult=15
XNL4  tp4  t0b  n45 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=40 mult=40
XNL5  tp5  t0s  n45 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=40 mult=40
XNL6  tp6  t0b  n6  vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=10 mult=10
XNA0  n01  t1b  n03 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=10 mult=10
XNA1  n23  t1s  n03 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=15 mult=15
XNA2  n45  t1b  n46 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=40 mult=40
XNA3  n6   t1s  n46 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=10 mult=10
XNB0  n03  t2b  n06 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=20 mult=20
XNB1  n46  t2s  n06 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=40 mult=40
* root: codes 0..7 open the n side; t3r = NOR(t3, ensb) keeps it off while the block is off,
* when the tree sits at vss and vsn at vdd. Standard, not lvt: off it has vdd across it (an lvt
* nfet leaks 7.8 nA/um there at ff, 1.71 V, 125 C); 800 um so that it adds about 500 ohm to tap 5
* at ss, 1.71 V, -40 C.
XNR   n06  t3r  vsn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=80 mult=80
* off-state holders of the n tree's nodes at vss, where the ladder sits (only leakage to hold)
XHN0  n01 ensb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XHN1  n23 ensb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XHN2  n45 ensb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XHN3  n6  ensb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XHN4  n03 ensb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XHN5  n46 ensb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XHN6  n06 ensb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1

* ---- p tree: taps 4..10 to vsp; lvt at L = 0.35 (the least for lvt), widths in um ----
* lvt: 48 uS/um at 0.55 Vdd and 75 at 0.6 Vdd at ss, 1.71 V, -40 C (52 and 81 at ss). Off, the
* ladder, the tree and vsp all sit at vss, so no lvt device of the tree has a voltage across it
* (with Vgs = 0 and vdd across, an lvt pfet leaks 0.5 uA/um at ff, 1.71 V, 125 C).
* Group A (codes 4..7): p45, p67 by t0, p47 by t1. Tap 4's leg (200 um) keeps p45 tied to a tap
* for every code and adds to the n path at tap 4.
XPL4  tp4  t0s  p45 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=20 mult=20
XPL5  tp5  t0b  p45 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=40 mult=40
XPL6  tp6  t0s  p67 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=40 mult=40
XPL7  tp7  t0b  p67 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=30 mult=30
XPA0  p45  t1s  p47 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=40 mult=40
XPA1  p67  t1b  p47 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=40 mult=40
XPRA  p47  g47  vsp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=50 mult=50
* Group B (codes 8..15): p89 by t0; p8b is p89 (t1 = 0) or tap 10 (t1 = 1); p8f is p8b (t2 = 0)
* or tap 10 (t2 = 1). Every node always has one leg on, so none floats.
XPL8  tp8  t0s  p89 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=30 mult=30
XPL9  tp9  t0b  p89 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=30 mult=30
XPB0  p89  t1s  p8b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=30 mult=30
XPT1  tp10 t1b  p8b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=20 mult=20
XPB1  p8b  t2s  p8f vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=30 mult=30
XPT2  tp10 t2b  p8f vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=20 mult=20
XPRB  p8f  g8f  vsp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=40 mult=40

* ---- enable pair: every tap passes through one of them ----
* When off, vsn is held at vdd and vsp at vss, so both see a reverse gate voltage whatever vc1 is
* in its window (0.3 to 0.8 Vdd): MEN has Vgs = -vc1 <= -0.51 V and MEP has Vsg = vc1 - vdd
* <= -0.34 V. A plain gate with a joined inner node left one of them at Vgs = 0.
* Both are pairs of fingers with the shared (inner) drain on vc1: half the area and almost none of
* the field-edge perimeter of single fingers, so vc1 carries the least junction (hot, an n+ drain
* leaks 3.3 pA per um of width this way against 11 as single fingers; a p+ drain 0.6 against 8).
* MEN: lvt, 280 um, the n path for taps 0..6; its channel leaks nothing at -0.51 V, its drain
* junction 0.85 nA at 125 C (compensated below).
XMEN vc1 ena  vsn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)' m=14 mult=14
* MEP: lvt for taps 4..7 at ss, -40 C (7 and 17 uS/um at 0.55 and 0.6 Vdd there); L = 1 because
* at Vsg = -0.34 V an lvt pfet leaks 215 pA/um at L = 0.35 and 0.65 pA/um at L = 1 (ff, 1.71 V,
* 125 C): 200 um leak 0.16 nA out of vc1 there at vc1 = 0.8 Vdd, and nothing at 0.3 Vdd. The
* pair's gate charge moves vc1 by at most 3.1 mV when en falls, a tenth of a preset step.
XMEP vc1 enab vsp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)' m=10 mult=10
* Off-state holders: vsn to vdd, vsp to vss (only leakage to hold; minimum-class devices).
XMHN vsn ens  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XMHP vsp ensb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1

* ---- enable sequencing: break before make, by handshake ----
* ens (ladder, p roots, holders off) = en OR ena; ena (enable pair) = en AND ens2, where
* ens2 follows the ladder switch's gate. On: ens rises first and ena follows only once the ladder
* is on; off: ena falls first and ens follows only once ena is low. So vc1 never sees the ladder
* before it is on, nor vsn/vsp on their way to the rails. The NAND's nfets are long (L = 0.5) to
* hold enab until the p roots are on. Logic pfets are hvt: 2 pA/um off at ss, 125 C (pfet_01v8 at
* L = 0.15: 1.7 nA/um).
* ensb = NOR(en, ena): the ens inverter, MHP, the n holders and t3r
XOP1 xo   en   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XOP2 ensb ena  xo  vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XON1 ensb en   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XON2 ensb ena  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
* ens = NOT ensb: ensd, MHN and the p roots' NANDs
XSN  ens  ensb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
XSP  ens  ensb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=4 mult=4
* ensd = NOT ens: the ladder switch MT (1500 um, about 2.5 pF)
XDN  ensd ens  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
XDP  ensd ens  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=4 mult=4
* ens2 = NOT ensd: the ladder is on before the enable pair closes
XE2N ens2 ensd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XE2P ens2 ensd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
* enab = NAND(en, ens2): MEP (200 um at L = 1, about 0.6 pF); pull-up 8 um for a fast turn-off
XAN1 enab en   xa  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
XAN2 xa   ens2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
XAP1 enab en   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
XAP2 enab ens2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
* ena = NOT enab: MEN (280 um, about 0.4 pF)
XEN  ena  enab vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XEP  ena  enab vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2

* ---- p roots: g47 = NAND(ens, t2, t3b) for codes 4..7, g8f = NAND(ens, t3) for codes 8..15 ----
* Off while ens = 0, so that vsp's holder does not fight the ladder. ens is at the top of each
* nfet stack: off, it cuts the stack from the output. Roots of 400 to 500 um (about 0.8 pF).
XGA1 g47  ens  xg1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
XGA2 xg1  t2s  xg2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
XGA3 xg2  t3b  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
XGA4 g47  ens  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XGA5 g47  t2s  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XGA6 g47  t3b  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XGB1 g8f  ens  xg3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
XGB2 xg3  t3   vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
XGB3 g8f  ens  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XGB4 g8f  t3   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1

* ---- bit buffers: tkb = NOT tk, tks = tk buffered ----
* The port sees one 2/4 um inverter. t0b and t0s each drive 1.6 to 1.8 mm of tree gates (t1, t2
* less): their edges end within 8 ns of the code change at every corner, against 1.28 us of
* settling. t3 needs no true copy (the n root takes t3b, g8f takes t3 itself).
XI0N t0b  t0   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XI0P t0b  t0   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XB0N t0s  t0b  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XB0P t0s  t0b  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
XI1N t1b  t1   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XI1P t1b  t1   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XB1N t1s  t1b  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XB1P t1s  t1b  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
XI2N t2b  t2   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XI2P t2b  t2   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XB2N t2s  t2b  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XB2P t2s  t2b  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
XI3N t3b  t3   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XI3P t3b  t3   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
* t3r = NOR(t3, ensb): the n root (400 um)
XR3A xr3  t3   vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
XR3B t3r  ensb xr3 vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
XR3C t3r  t3   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XR3D t3r  ensb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1

* ---- leakage compensation: a replica of vc1's n+ junction, mirrored back into vc1 ----
* Off, MEN's drain junction draws 0.85 nA out of vc1 at 125 C and MEP's channel up to 0.16 nA more
* at 0.8 Vdd. XJR is the same junction (lvt, paired fingers, drain and source joined, no channel
* current), so it tracks corner and temperature; sized for MEN's drain plus half of MEP's largest
* leakage, which leaves +-0.1 nA.
XJR  rj  vss rj  vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 nf=2 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)' m=3 mult=3
* 1:1 mirror, hvt, L = 2: little drain-voltage dependence, no current of its own at Vsg = 0; its
* two drains carry equal p+ junctions, which cancel.
XPM1 rj  rj  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=2 nf=2 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)'
XPM2 vc1 rj  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=2 nf=2 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)'

* ---- wire loads ----
* Estimates for the drawn block: about 1 fF per gate or cell driven plus 0.1 fF per um of wire.
* Stack nodes of two series devices (xo, xa, xg1, xg2, xg3, xr3) share diffusion and carry none.
*   net    fan-out  length um   C fF
*   ladder
*   ltop       2        40      6.0   MT's drain to the first unit
*   nt1        2         5      2.5
*   nt2        2         5      2.5
*   nt3        2         5      2.5
*   tp10       4        60     10.0   tap: two units, XPT1, XPT2
*   tp9        3        50      8.0
*   tp8        3        50      8.0
*   tp7        3        50      8.0
*   tp6        4        50      9.0   tap: two units, n and p legs
*   tp5        4        50      9.0
*   tp4        4        50      9.0
*   tp3        3        40      7.0
*   tp2        3        40      7.0
*   tp1        3        40      7.0
*   tp0        3        40      7.0
*   nb1        2         5      2.5
*   nb2        2         5      2.5
*   nb3        2         5      2.5
*   nb4        2         5      2.5
*   nb5        2         5      2.5
*   n tree
*   n01        4        20      6.0
*   n23        4        20      6.0
*   n45        4        30      7.0
*   n6         3        20      5.0
*   n03        4        30      7.0
*   n46        4        30      7.0
*   n06        4        30      7.0
*   vsn        3        40      7.0   switch: XNR, MEN, MHN
*   p tree
*   p45        3        20      5.0
*   p67        3        20      5.0
*   p47        3        20      5.0
*   p89        3        20      5.0
*   p8b        3        20      5.0
*   p8f        3        20      5.0
*   vsp        4        40      8.0   switch: two roots, MEP, MHP
*   output and compensation
*   vc1        3        60      9.0   output: MEN, MEP, XPM2 and the wire to the pin
*   rj         3        10      4.0
*   enable logic and switch gates
*   ensb      12       120     24.0   MHP, seven n holders, ens, t3r
*   ens        7        80     15.0   MHN, ensd, both root NANDs
*   ensd       3       100     13.0   switch gate: MT, 150 fingers
*   ens2       2        10      3.0
*   enab       3        60      9.0   switch gate: MEP, ena
*   ena        3        60      9.0   switch gate: MEN, ensb
*   g47        1        40      5.0   switch gate: XPRA
*   g8f        1        40      5.0   switch gate: XPRB
*   bit lines
*   t0b        9       200     29.0   tree gates over the whole tree
*   t0s        6       200     26.0
*   t1b        6       150     21.0
*   t1s        4       150     19.0
*   t2b        4       120     16.0
*   t2s        4       120     16.0
*   t3b        2        30      5.0
*   t3r        1        60      7.0   switch gate: XNR, 80 fingers
CWltop ltop vss 6f
CWnt1 nt1 vss 2.5f
CWnt2 nt2 vss 2.5f
CWnt3 nt3 vss 2.5f
CWtp10 tp10 vss 10f
CWtp9 tp9 vss 8f
CWtp8 tp8 vss 8f
CWtp7 tp7 vss 8f
CWtp6 tp6 vss 9f
CWtp5 tp5 vss 9f
CWtp4 tp4 vss 9f
CWtp3 tp3 vss 7f
CWtp2 tp2 vss 7f
CWtp1 tp1 vss 7f
CWtp0 tp0 vss 7f
CWnb1 nb1 vss 2.5f
CWnb2 nb2 vss 2.5f
CWnb3 nb3 vss 2.5f
CWnb4 nb4 vss 2.5f
CWnb5 nb5 vss 2.5f
CWn01 n01 vss 6f
CWn23 n23 vss 6f
CWn45 n45 vss 7f
CWn6 n6 vss 5f
CWn03 n03 vss 7f
CWn46 n46 vss 7f
CWn06 n06 vss 7f
CWvsn vsn vss 7f
CWp45 p45 vss 5f
CWp67 p67 vss 5f
CWp47 p47 vss 5f
CWp89 p89 vss 5f
CWp8b p8b vss 5f
CWp8f p8f vss 5f
CWvsp vsp vss 8f
CWvc1 vc1 vss 9f
CWrj rj vss 4f
CWensb ensb vss 24f
CWens ens vss 15f
CWensd ensd vss 13f
CWens2 ens2 vss 3f
CWenab enab vss 9f
CWena ena vss 9f
CWg47 g47 vss 5f
CWg8f g8f vss 5f
CWt0b t0b vss 29f
CWt0s t0s vss 26f
CWt1b t1b vss 21f
CWt1s t1s vss 19f
CWt2b t2b vss 16f
CWt2s t2s vss 16f
CWt3b t3b vss 5f
CWt3r t3r vss 7f
.ends vpreset
