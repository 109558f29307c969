* pfd: tri-state phase-frequency detector of kit flip-flops; the reset delay is a ramp of R C
.subckt pfd ref fb rst up upn dn dnn vdd vss

* ---- state: dfrtp_4, the kit flip-flop with an asynchronous active-low reset; D high ----
* Four times dfrtp_1's output drive for the same clock and reset load: Q drives the ramp's switches
* as well as the output gating. Kit cells: VNB to vss, VPB to vdd.
XFU ref vdd rstb vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_4
XFD fb vdd rstb vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_4

* ==== reset delay: a ramp of Rref C, independent of Vth and mobility to first order ====
* With both flip-flops set, the ramp r falls from vdd at 8 I, I = 0.4 Vdd / Rref, into C; when it
* crosses vt = 0.6 Vdd the comparator fires and rstb falls: t = C (0.4 Vdd) / (8 I) = Rref C / 8.
* The rest of the pulse is gate delay (switch turn-on, comparator, rstb, output gating).

* ---- reference: I = (Vdd - vt) / Rref, Rref forced to 0.4 Vdd by A ----
* divider 2:3 of like resistors: vt = 0.6 Vdd at every corner (80 k each, 4.5 uA at tt)
XRD1 vdd rd1 vss sky130_fd_pr__res_high_po_0p35 l=80
XRD2 rd1 vt  vss sky130_fd_pr__res_high_po_0p35 l=80
XRD3 vt  rd3 vss sky130_fd_pr__res_high_po_0p35 l=80
XRD4 rd3 rd4 vss sky130_fd_pr__res_high_po_0p35 l=80
XRD5 rd4 vss vss sky130_fd_pr__res_high_po_0p35 l=80
* 8 x 8 um gate (0.5 pF): holds vt against the comparator's kicks
XCVT vss vt vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* Rref: res_high_po, 3 x 25 k (9.7 uA at tt), the pump's kind. An n-diffusion Rref (its width
* follows the transistors', +0.14 %/K) narrowed the named corners but, with high R, ff, 125 C and
* 1.71 V together, took the pulse to 398 ps; this one spans the whole box evenly
XRR1 vdd rr1 vss sky130_fd_pr__res_high_po_0p35 l=24
XRR2 rr1 rr2 vss sky130_fd_pr__res_high_po_0p35 l=24
XRR3 rr2 ny  vss sky130_fd_pr__res_high_po_0p35 l=24
* Mnr: one finger of Mo (w 0.42, l 0.5: Vov near 0.3 V at 10 uA); its source sees a copy of Mo's
* switch stack at the same current density, so Mo's two switches cost the ratio nothing
XMNR  ny  ng  rs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMNR1 rs1 vdd rs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMNR2 rs2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* A: five-transistor amplifier; ny high (too little current) raises ng. Its tail bias is made here:
* 500 k of res_xhigh_po into a diode, 1.7 uA at tt (only the delay current need be ratiometric)
XRB  vdd nb vss sky130_fd_pr__res_xhigh_po_0p35 l=87
XMAB nb  nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMAT at  nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* pair l = 1: offset well under 1 % of the 0.72 V across Rref
XMA1 a1 ny at vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMA2 ng vt at vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMAL1 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMAL2 ng a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* 10 x 10 um gate (about 0.8 pF) on ng: the loop's dominant pole; it holds ng against Mo's turn-on
* charge, and A slews it to its level within 0.5 us of a full supply (ss, -40 C)
XCNG vss ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'

* ---- ramp: r held at vdd until both flip-flops are set, then discharged by Mo ----
* precharge: the nand's pull-ups, minimum width (little kick into r when the Q's rise)
XMPU r qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMPD r qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* Mo: 8 fingers of Mnr (68 uA at tt, 48 to 94 uA over the corners as Rref and Vdd move); switched
* at its source, so that r shares no charge at the start
XMO r ng s1 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 nf=8 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)'
* switches: the nand's pull-down, 8 fingers of the replica's switches, as two stacks of four in
* opposite order, so that qu and qd each drive one upper and one lower switch and see one load
XMSU1 s1  qu s2a vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)'
XMSD1 s2a qd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)'
XMSD2 s1  qd s2b vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)'
XMSU2 s2b qu vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad='int((nf+1)/2)*w/nf*0.29' as='int((nf+2)/2)*w/nf*0.29' pd='2*int((nf+1)/2)*(w/nf+0.29)' ps='2*int((nf+2)/2)*(w/nf+0.29)'
* C: a gate in inversion over the whole ramp (r stays above 0.6 Vdd); a MOS gate moves 2 % over
* the corners where cap_mim_m3_1 follows the resistors (R C of high_po and MIM spans 1.8 times).
* l sets the pulse: 1.0 x 1.35 um, about 11 fF of the node's 15 fF
XCT vss r vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.35 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* bleeders, 0.4 uA each from nb: the nodes between switches return to one level between pulses,
* so the first pulse after power-up is the same as every later one
XBL1 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XBL2 s2a nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XBL3 t2a nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XBL5 s2b nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XBL6 t2b nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XBL4 t1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'

* ---- comparator: r against vt ----
* lvt pair, w 3: its common source stays high enough for the tail as r nears 0.6 Vdd
XM1 vdd r  ct vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XM2 out vt ct vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* tail: 1.4 k of res_high_po (no saturation voltage; 120 to 280 uA at the crossing), switched like
* Mo, so the comparator draws nothing between pulses
XRTL ct t1 vss sky130_fd_pr__res_high_po_1p41 l=4.5
XMTU1 t1  qu t2a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMTD1 t2a qd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMTD2 t1  qd t2b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMTU2 t2b qu vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* out rests at vpb, a diode of the b pull-up's kind at 0.5 uA: that pull-up is at its threshold,
* so out need fall only a few hundred mV to turn it on (the slow PMOS at ss, -40 C)
XPR  vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNPR vpb nb  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XRO  vpb out vss sky130_fd_pr__res_xhigh_po_0p35 l=10
* b: the pull-up, half the diode's width (1 to 9 uA between pulses, its Vds being larger) against
* 28 k; res_high_po here, as res_xhigh_po's voltage-dependent body let the operating point put b at
* -110 V at ff, 125 C
XIBP b out vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XRBD b vss vss sky130_fd_pr__res_high_po_0p35 l=28

* ---- rstb: pulled down by b, or by rst; a weak pull-up releases it ----
* rst = 1 holds both flip-flops in reset and both outputs low; the pull-up is off then (hvt, l 0.5:
* a minimum pfet_01v8 there leaked 19 uA into the rst pull-down at ff, 125 C).
* w 5 on b: rstb carries two nand2_4 inputs
XNRB rstb b   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNRR rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XNRP rstb rst vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'

* ---- output gating: x = not (Q and rstb); an output pulse ends on rstb, not on the reset-to-Q ----
* The flip-flops' reset-to-Q (about 170 ps at tt) is the slowest and widest-spread delay of the
* loop, so it is kept out of the pulse.
* nand2_4: x must settle within the lagging pulse (under 300 ps at ss, 125 C, low R), or the
* lagging output ends early and up and dn differ by more than the offset
XGU qu rstb vss vss vdd vdd xu sky130_fd_sc_hd__nand2_4
XGD qd rstb vss vss vdd vdd xd sky130_fd_sc_hd__nand2_4

* ---- up / upn: xu is upn in sense ----
* up/upn and dn/dnn steer the pump's differential switches, so true and complement must cross
* near mid-rail together: each pair comes from one node through two matched stages.
* complement: inv_1 then inv_2 (inv_2 drives the pump's switch gates, about 15 fF)
XIU1 xu vss vss vdd vdd au sky130_fd_sc_hd__inv_1
XIU2 au vss vss vdd vdd upn sky130_fd_sc_hd__inv_2
* true: a transmission gate, always on, stands in for one inverter's delay without inverting;
* nmos at 0.42 / 0.2 and pmos at 1 / 0.15 match it to inv_1 on both edges (skew within 10 ps)
XTUN tu vdd xu vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XTUP tu vss xu vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XIU3 tu vss vss vdd vdd up sky130_fd_sc_hd__inv_2

* ---- dn / dnn: the same as up / upn ----
XID1 xd vss vss vdd vdd ad sky130_fd_sc_hd__inv_1
XID2 ad vss vss vdd vdd dnn sky130_fd_sc_hd__inv_2
XTDN td vdd xd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XTDP td vss xd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XID3 td vss vss vdd vdd dn sky130_fd_sc_hd__inv_2

* ---- wire loads ----
* net     fan-out  length um  C
* qu, qd     6        25      8.5 fF   (clock of the ramp: four switches, a pull-up, the nand)
* rstb       4        40      8 fF     (two flip-flop resets, two nands)
* r          2        10      3 fF     (ramp)
* vt, ng     2        30      5 fF
* nb         9        30      12 fF    (static bias)
* ny, a1     1 to 2   10      2.5 to 3 fF
* b, out     1        5 to 10  1.5 to 2 fF (comparator)
* xu, xd     2        10      3 fF     (switch nets of the outputs)
* au ad tu td 1       10      2 fF
* up upn dn dnn (outputs) 1   10      2 fF
* others     0 to 1   5       1 fF     (resistor taps, stack nodes with a bleeder, ct, vpb, at)
* rs1 and rs2 are stacks of two transistors alone (shared diffusion): no load.
CWqu   qu   vss 8.5f
CWqd   qd   vss 8.5f
CWrstb rstb vss 8f
CWr    r    vss 3f
CWvt   vt   vss 5f
CWng   ng   vss 5f
CWnb   nb   vss 12f
CWny   ny   vss 3f
CWa1   a1   vss 2.5f
CWat   at   vss 1f
CWrd1  rd1  vss 1f
CWrd3  rd3  vss 1f
CWrd4  rd4  vss 1f
CWrr1  rr1  vss 1f
CWrr2  rr2  vss 1f
CWs1   s1   vss 1f
CWs2a  s2a  vss 1f
CWs2b  s2b  vss 1f
CWt1   t1   vss 1f
CWt2a  t2a  vss 1f
CWt2b  t2b  vss 1f
CWct   ct   vss 1.5f
CWvpb  vpb  vss 1.5f
CWout  out  vss 1.5f
CWb    b    vss 2f
CWxu   xu   vss 3f
CWxd   xd   vss 3f
CWau   au   vss 2f
CWad   ad   vss 2f
CWtu   tu   vss 2f
CWtd   td   vss 2f
CWup   up   vss 2f
CWupn  upn  vss 2f
CWdn   dn   vss 2f
CWdnn  dnn  vss 2f

.ends pfd
