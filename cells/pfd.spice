* pfd: tri-state phase-frequency detector of kit flip-flops, with a compensated reset delay
.subckt pfd ref fb rst up upn dn dnn vdd vss

* ---- state: dfrtp_1, the smallest kit flip-flop with an asynchronous active-low reset; D high ----
* Kit cells: VNB to vss, VPB to vdd.
XFU ref vdd rstb vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_1
XFD fb vdd rstb vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_1

* ---- reset path: nand of the Q's, starved delay stage that also takes rst, inverter to RESET_B ----
* Both flip-flops set: after the reset delay rstb clears them and, through XGU and XGD, ends both
* pulses at once, so up and dn are both on for the reset delay in lock. The delay must be 250 to
* 400 ps at every corner (the architecture, Budgets: <= 400 ps for static phase error, >= 250 ps
* against the dead zone). Kit gates alone spread 1.6 to 1.9x from ss to ff, the whole 1.6x
* window, and a resistor-MIM delay 2x. Hence the starved stage below.
* nand2_1: the AND of the two Q's, inverted; the delay stage inverts it back
XNA qu qd vss vss vdd vdd nab sky130_fd_sc_hd__nand2_1
* starving bias: Vsg = 0.8 Vdd, near the threshold of this l = 0.5 pfet, so its current rises
* with temperature and offsets the slow-and-hot, fast-and-cold pairing of the corners (the pulse
* spreads about 1.4x there). It holds only for that pairing: ss at 1.71 V, -40 C gives 617 ps
* (failure note "pfd: the reset pulse leaves its window at the crossings of the ranges").
* The divider (80 um over 20 um, about 100 k: 18 uA, 32 uW at tt) is a ratio of like resistors,
* so the bias follows Vdd and not the resistor corner.
XRT vdd vbp vss sky130_fd_pr__res_high_po_0p35 l=80
XRB vbp vss vss sky130_fd_pr__res_high_po_0p35 l=20
* 4 x 4 um PMOS gate capacitor (about 0.13 pF) from vbp to vdd holds Vsg against the stage's kick
XCB vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4
* starved pull-up: w 1.2 / l 0.5 near threshold sets the rising (asserting) edge of b, nab to b
* 130 ps at tt, 126 at ss, 118 at ff (the slow edge of b adds to the next inverter's delay too);
* w sets the pulse width, which is centred in its window: 340 ps tt, 386 ss, 274 ff
XMS ms vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.5
* switch in series with it: 2 x 1 um so that it adds little to the starved delay
XMP b nab ms vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 mult=2
* pull-down, unstarved: b falls fast when the flip-flops clear, so the reset is released at once;
* XMR in series opens it while rst = 1
XMN b nab mr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMR mr rstn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* rst = 1 pulls b high, holding both flip-flops in reset and both outputs low
XMRP b rstn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XIR rst vss vss vdd vdd rstn sky130_fd_sc_hd__inv_1
* inv_1 to RESET_B: an inverter in place of a nor2 (rst is taken in the stage above) keeps the
* fixed gate delay of the loop, which spreads 1.6x over the corners, short
XIRB b vss vss vdd vdd rstb sky130_fd_sc_hd__inv_1

* ---- output gating: x = not (Q and rstb); an output pulse ends on rstb, not on the reset-to-Q ----
* The flip-flops' reset-to-Q (about 170 ps at tt) is the slowest and widest-spread delay of the
* loop, so it is kept out of the pulse.
* nand2_2: double drive, so that x settles within the shortest pulse and up and dn end alike
XGU qu rstb vss vss vdd vdd xu sky130_fd_sc_hd__nand2_2
XGD qd rstb vss vss vdd vdd xd sky130_fd_sc_hd__nand2_2

* ---- up / upn: xu is upn in sense ----
* up/upn and dn/dnn steer the pump's differential switches, so true and complement must cross
* near mid-rail together: each pair comes from one node through two matched stages.
* complement: inv_1 then inv_2 (inv_2 drives the 5 fF of switch gates)
XIU1 xu vss vss vdd vdd au sky130_fd_sc_hd__inv_1
XIU2 au vss vss vdd vdd upn sky130_fd_sc_hd__inv_2
* true: a transmission gate, always on, stands in for one inverter's delay without inverting;
* nmos at 0.42 / 0.2 and pmos at 1 / 0.15 match it to inv_1 on both edges (skew within 10 ps)
XTUN tu vdd xu vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2
XTUP tu vss xu vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XIU3 tu vss vss vdd vdd up sky130_fd_sc_hd__inv_2

* ---- dn / dnn: the same as up / upn ----
XID1 xd vss vss vdd vdd ad sky130_fd_sc_hd__inv_1
XID2 ad vss vss vdd vdd dnn sky130_fd_sc_hd__inv_2
XTDN td vdd xd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2
XTDP td vss xd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XID3 td vss vss vdd vdd dn sky130_fd_sc_hd__inv_2

.ends pfd
