* cp: current-steering charge pump with a binary current DAC and a ratiometric unit current
.subckt cp up upn dn dnn en c0 c1 c2 c3 c4 c5 nbias vctrl vdd vss
* Junctions: the kit symbol's formulas for nf = 1, ad = as = 0.29 w, pd = ps = 2 (w + 0.29).

* ======================= logic: enable gating and code inverters =======================
* enb = not en
XLE1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLE2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* The up and dn paths set the pump's timing: their gates are three times the minimum width, so
* their delays (and the UP-DN skew that mismatch puts in them) stay short.
* upn_i = nand(up, en)
XLU1 upn_i up vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLU2 upn_i en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLU3 upn_i up lu_m vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLU4 lu_m en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* up_i = nor(upn, enb) = up and en (from the PFD's own complement, so both edges take one gate)
XLU5 lu_p upn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLU6 up_i enb lu_p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLU7 up_i upn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLU8 up_i enb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* dnn_i = nand(dn, en)
XLD1 dnn_i dn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLD2 dnn_i en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLD3 dnn_i dn ld_m vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLD4 ld_m en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* dn_i = nor(dnn, enb) = dn and en
XLD5 ld_p dnn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLD6 dn_i enb ld_p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLD7 dn_i dnn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLD8 dn_i enb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* code inverters: cNb = not cN (static)
XLC0P c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLC0N c0b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLC1P c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLC1N c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLC2P c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLC2N c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLC3P c3b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLC3N c3b c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLC4P c4b c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLC4N c4b c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLC5P c5b c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XLC5N c5b c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'

* ======================= reference: divider, Rref strings =======================
* The unit current is Iu = Vdd/(48 Ru), a fraction of Vdd over a resistor of the filter's kind
* (the architecture, The pump's reference current), so Icp R tracks the trim's presets.
* A divider of 12 Ru gives vmid = Vdd/2. A1 drives the PMOS gate line pg so that the tap 6 Ru up
* a string of 11 Ru (Rref, rt to vss) sits at vmid: Mr (4 units) carries Iref = (Vdd/2)/(6 Ru),
* and rt = (11/12) Vdd, so Mr runs at Vsd = Vdd/12. The DN side is the mirror image: A3 drives ng
* so that the tap 6 Ru down a string of 11 Ru from vdd to ny sits at vmid, and Mnr (4 units)
* sinks the same Iref with Vds = Vdd/12 = ny.
* Ru = res_high_po_1p41 l = 64 (15.0 k at tt); every string is made of the same unit, so the
* taps are set by counts of units.
* divider: 6 Ru from vdd to vmid, 6 Ru from vmid to vss (10 uA at 1.8 V)
XRD1  vdd  rd1  vss sky130_fd_pr__res_high_po_1p41 l=64
XRD2  rd1  rd2  vss sky130_fd_pr__res_high_po_1p41 l=64
XRD3  rd2  rd3  vss sky130_fd_pr__res_high_po_1p41 l=64
XRD4  rd3  rd4  vss sky130_fd_pr__res_high_po_1p41 l=64
XRD5  rd4  rd5  vss sky130_fd_pr__res_high_po_1p41 l=64
XRD6  rd5  vmid vss sky130_fd_pr__res_high_po_1p41 l=64
XRD7  vmid rd7  vss sky130_fd_pr__res_high_po_1p41 l=64
XRD8  rd7  rd8  vss sky130_fd_pr__res_high_po_1p41 l=64
XRD9  rd8  rd9  vss sky130_fd_pr__res_high_po_1p41 l=64
XRD10 rd9  rd10 vss sky130_fd_pr__res_high_po_1p41 l=64
XRD11 rd10 rd11 vss sky130_fd_pr__res_high_po_1p41 l=64
XRD12 rd11 vss  vss sky130_fd_pr__res_high_po_1p41 l=64
* UP Rref: 11 Ru from rt to vss, sensed at 6 Ru (su6)
XRU1  rt   ru1  vss sky130_fd_pr__res_high_po_1p41 l=64
XRU2  ru1  ru2  vss sky130_fd_pr__res_high_po_1p41 l=64
XRU3  ru2  ru3  vss sky130_fd_pr__res_high_po_1p41 l=64
XRU4  ru3  ru4  vss sky130_fd_pr__res_high_po_1p41 l=64
XRU5  ru4  su6  vss sky130_fd_pr__res_high_po_1p41 l=64
XRU6  su6  ru6  vss sky130_fd_pr__res_high_po_1p41 l=64
XRU7  ru6  ru7  vss sky130_fd_pr__res_high_po_1p41 l=64
XRU8  ru7  ru8  vss sky130_fd_pr__res_high_po_1p41 l=64
XRU9  ru8  ru9  vss sky130_fd_pr__res_high_po_1p41 l=64
XRU10 ru9  ru10 vss sky130_fd_pr__res_high_po_1p41 l=64
XRU11 ru10 vss  vss sky130_fd_pr__res_high_po_1p41 l=64
* DN Rref: 11 Ru from vdd to ny, sensed at 6 Ru (sd6)
XRN1  vdd  rn1  vss sky130_fd_pr__res_high_po_1p41 l=64
XRN2  rn1  rn2  vss sky130_fd_pr__res_high_po_1p41 l=64
XRN3  rn2  rn3  vss sky130_fd_pr__res_high_po_1p41 l=64
XRN4  rn3  rn4  vss sky130_fd_pr__res_high_po_1p41 l=64
XRN5  rn4  rn5  vss sky130_fd_pr__res_high_po_1p41 l=64
XRN6  rn5  sd6  vss sky130_fd_pr__res_high_po_1p41 l=64
XRN7  sd6  rn7  vss sky130_fd_pr__res_high_po_1p41 l=64
XRN8  rn7  rn8  vss sky130_fd_pr__res_high_po_1p41 l=64
XRN9  rn8  rn9  vss sky130_fd_pr__res_high_po_1p41 l=64
XRN10 rn9  rn10 vss sky130_fd_pr__res_high_po_1p41 l=64
XRN11 rn10 ny   vss sky130_fd_pr__res_high_po_1p41 l=64

* ======================= A1: UP reference amplifier (drives pg) =======================
* Amplifier tails from nbias (unit w = 2, l = 2: 2.55 / 2.61 / 2.65 uA at tt / ss / ff on the bias
* bench; 1.8 uA at ss, -40 C, and 3.7 to 3.9 uA at ff, 125 C and at ss with low resistors).
* NMOS pair at vmid (0.9 V): w/l = 8/4, Vgs about 0.7 V, tail node near 0.2 V. Its offset sets
* Iref directly, and with the pump's UP-DN mismatch the net charge of the reset pulse, so the
* pair has sixteen times the first cut's 2/1 area at the same ratio. The PMOS load has the UP
* unit's ratio at four times its area, so the output rests near the pg that Mr needs (about
* Vdd - 1.1 V).
* su6 on the non-inverting side: su6 low (too little current) lowers pg.
XA1T a1t nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XA1P a1d su6  a1t vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XA1M pg  vmid a1t vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XA1L a1d a1d vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XA1O pg  a1d vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* Mr: 4 UP units at Vsd = Vdd/12
XMR  rt  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=4 mult=4
* Miller capacitor across Mr (A1 and Mr form a two-stage amplifier; rt sees 165 k)
XCA1 pg rt sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=2

* ======================= A3: DN reference amplifier (drives ng) =======================
* Same amplifier as A1 (PMOS load 16/4). sd6 on the non-inverting side: sd6 low (too much current)
* lowers ng.
XA3T a3t nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XA3P a3d sd6  a3t vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XA3M ng  vmid a3t vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XA3L a3d a3d vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XA3O ng  a3d vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* Mnr: 4 DN units at Vds = Vdd/12
XMNR ny  ng  vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=4 mult=4
XCA3 ng ny sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=2

* ======================= UP DAC =======================
* Bit k has 2^k units whose gates are switched to pg (ng) or to vdd (vss) by c[k]. All UP units
* drain into xu, which A2 holds at rt through the cascode Mcu, so every unit sees the gate and the
* Vsd of Mr: the pump current is Iref * code / 4 whatever vctrl does, while Mcu keeps some Vds.
* Headroom at ss, 1.71 V, vctrl = 0.8 Vdd = 1.368 V: the UP units have 0.143 V, and Mcu and the
* transmission gate share the remaining 0.2 V (code 31: xu 1.568 V, zu 1.410 V; code 63, 124 uA:
* xu 1.5685 V, 1.8 mV above rt, so the units keep 0.142 V; zu 1.452 V).
* mult = m on every array: the kit divides a device's mismatch by sqrt(l w mult), so with m alone
* ngspice gives the m units one draw and a 16-unit bit the mismatch of a single unit.
* unit: pfet w/l = 16/4, 2.5 uA near weak inversion. The first cut's 8/2 gave 95% of its
* saturated current at Vsd = 0.15 V (tt); the same ratio at four times the area keeps the headroom
* and halves the units' share of the UP-DN mismatch (failure note "cp: the pump's match under
* mismatch came near its budget"). Bit k = 2^k units on gate line guk.
* gate switch: transmission gate pg-guk when ck = 1, pull-up to vdd when ck = 0.
XGU0N pg c0 gu0  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGU0P pg c0b gu0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGU0H gu0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGU1N pg c1 gu1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGU1P pg c1b gu1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGU1H gu1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGU2N pg c2 gu2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGU2P pg c2b gu2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGU2H gu2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGU3N pg c3 gu3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGU3P pg c3b gu3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGU3H gu3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGU4N pg c4 gu4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGU4P pg c4b gu4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGU4H gu4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* bit 5 (codes 32..63, the gain trim's reach at ss): the same switch; its gate line is static
XGU5N pg c5 gu5  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGU5P pg c5b gu5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGU5H gu5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMU0 xu gu0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XMU1 xu gu1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
XMU2 xu gu2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=4 mult=4
XMU3 xu gu3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=8 mult=8
XMU4 xu gu4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=16 mult=16
* bit 5: 32 units of the same size, mult = m (one mismatch draw a unit)
XMU5 xu gu5 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=32 mult=32

* ======================= A2: UP cascode regulation (xu = rt) =======================
* Inputs at 11/12 Vdd: NMOS pair w/l = 2/8 (the first cut's 0.5/2 at sixteen times the area, as
* its offset moves the units' Vsd against Mr's; Vgs about 0.9 V) puts the tail near 0.73 V (tt),
* so the pair stays saturated down to an output near 0.9 V; lvt PMOS load 4/4 (long, for gain
* and matching)
* rests near Vdd - 0.67 V, close to where Mcu wants its gate (1.05 to 1.2 V at tt), so A2 works
* near its own balance: xu sits within 3 mV of rt at code 31 over the window.
* xu on the inverting side: xu high lowers gcu, Mcu takes more.
XA2T a2t nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XA2P a2d rt  a2t vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XA2M gcu xu  a2t vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XA2L a2d a2d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XA2O gcu a2d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* gcu's 0.5 pF makes A2's output the loop's dominant pole, below gm(Mcu)/C(xu) even at code 1
* (pulse runs at codes 1, 16, 31 settle without ringing at tt, ss, ff; with bit 5's units on xu
* and Mcu at 8 units, a 2 uA, 20 ns kick into xu at ss, 0.8 Vdd, settles without ringing at
* codes 4 and 63)
XCA2 gcu vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1
* Mcu: lvt cascode, 8 x w/l = 16/0.5: wide, so that gcu stays inside A2's range with little Vds.
*      4 units held Vsg at 0.45 to 0.65 V up to code 31 with 0.16 V of Vds (ss, 0.8 Vdd), where a
*      single 16/0.5 device needed gcu near 0.9 V and A2's pair left saturation
*      (notes/failures/cp-up-regulation.md). Code 63 (124 uA at ss, 157 uA at tt, 197 uA at
*      ff) needs 8: at ss, 0.8 Vdd they have 0.117 V of Vds (near triode), Vsg 0.54 V and gcu
*      1.03 V. With 4, gcu fell to 0.93 V, where A2's pair leaves saturation: xu rose 7.6 mV
*      above rt, Iup fell 0.9% at the top of the window, and cp_match read 1.27% at ss (5.3%
*      under mismatch, sample 7: notes/failures/cp-code63-cascode.md).
XMCU zu gcu xu vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=8 mult=8

* ======================= DN DAC =======================
* unit: nfet w/l = 8/4, 2.5 uA (the first cut's 4/2, 93% of its saturated current at Vds = 0.15 V,
* tt, at four times the area, as for the UP unit).
XGD0N ng c0 hd0  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGD0P ng c0b hd0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGD0L hd0 c0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGD1N ng c1 hd1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGD1P ng c1b hd1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGD1L hd1 c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGD2N ng c2 hd2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGD2P ng c2b hd2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGD2L hd2 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGD3N ng c3 hd3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGD3P ng c3b hd3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGD3L hd3 c3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGD4N ng c4 hd4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGD4P ng c4b hd4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGD4L hd4 c4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGD5N ng c5 hd5  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGD5P ng c5b hd5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XGD5L hd5 c5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMD0 xd hd0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XMD1 xd hd1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
XMD2 xd hd2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=4 mult=4
XMD3 xd hd3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=8 mult=8
XMD4 xd hd4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=16 mult=16
* bit 5: 32 units, as on the UP side
XMD5 xd hd5 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=32 mult=32

* ======================= A4: DN cascode regulation (xd = ny) =======================
* Inputs at Vdd/12: PMOS pair w/l = 8/4 (the first cut's 2/1 at sixteen times the area; Vsg about
* 1.1 to 1.3 V) puts the tail at 1.22 V (ss),
* 1.35 V (tt), 1.44 V (ff), leaving the tail 0.45 V or more; NMOS load 4/4 (for gain) rests
* near 0.62 to 0.68 V, where the lvt Mcd wants its gate (0.58 to 0.79 V).
* PMOS pair: raising the gate of A4M lowers the output, so xd goes there (xd low lowers gcd).
XA4B pbi nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XA4D pbi pbi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XA4T a4t pbi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XA4P a4d ny  a4t vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XA4M gcd xd  a4t vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XA4L a4d a4d vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XA4O gcd a4d vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XCA4 gcd vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1
* Mcd: lvt cascode, 2 x w/l = 16/0.5, so that gcd sits near A4's balance (a standard 8/0.5
*      device needed 0.97 V and left xd 5 mV off ny)
XMCD zd gcd xd vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2

* ======================= steering switches =======================
* The UP current leaves Mcu at zu and goes to vctrl or to the dummy node dmy, DN the same from zd.
* Buffer B holds dmy at vctrl, so zu and zd barely move when the pump switches; en = 0 steers both
* to dmy (tri-state). Each side's two paths are driven make-before-break: a cross-coupled NAND
* pair turns the new path on one gate delay before it turns the old one off, so the cascode node
* is never left without a path (a break lets it swing 0.1 to 0.4 V, and the charge it stores goes
* to whichever path closes next: a net charge that differs between UP and DN). The overlap is
* short, so the split between the two paths while both conduct costs little.
* ---- UP overlap pair: sonu high = path to vctrl on, sofu high = path to dmy on ----
* sonu = nand(upn_i, sofu), sofu = nand(up_i, sonu); nand2 of w = 3 / 3
XOUA1 sonu upn_i vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XOUA2 sonu sofu vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XOUA3 sonu upn_i monu vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XOUA4 monu sofu vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XOUB1 sofu up_i vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XOUB2 sofu sonu vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XOUB3 sofu up_i mofu vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XOUB4 mofu sonu vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* gate drivers: inverter w = 6 / 3 onto the PMOS switch (8 um), then w = 3 / 1.5 onto the NMOS (3 um)
XWU1P ponu sonu vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XWU1N ponu sonu vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XWU2P nonu ponu vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XWU2N nonu ponu vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XWU3P pofu sofu vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XWU3N pofu sofu vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XWU4P nofu pofu vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XWU4N nofu pofu vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* ---- DN overlap pair: the same from dnn_i and dn_i ----
* sond = nand(dnn_i, sofd), sofd = nand(dn_i, sond); nand2 of w = 3 / 3
XODA1 sond dnn_i vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XODA2 sond sofd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XODA3 sond dnn_i mond vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XODA4 mond sofd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XODB1 sofd dn_i vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XODB2 sofd sond vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XODB3 sofd dn_i mofd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XODB4 mofd sond vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* gate drivers: inverter w = 6 / 3 onto the PMOS switch (8 um), then w = 3 / 1.5 onto the NMOS (3 um)
XWD1P pond sond vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XWD1N pond sond vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XWD2P nond pond vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XWD2N nond pond vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XWD3P pofd sofd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XWD3N pofd sofd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XWD4P nofd pofd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XWD4N nofd pofd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* transmission gates (the PMOS passes near 0.8 Vdd, the NMOS near 0.3 Vdd): w = 3 / 8,
* l = 0.15: 42 mV across at 0.8 Vdd, ss, code 31 (61 uA), 84 mV at code 63 (124 uA), leaving
* Mcu its 0.117 V; on the DN side 89 mV at 0.3 Vdd, ss, code 63, where Mcd keeps 0.29 V. Mid-window
* both devices are weak (up to 0.17 V across at tt, code 31), where the headroom is large.
* UP: zu to vctrl (non, pon) or to dmy (nof, pof)
XSU1N zu nonu vctrl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XSU1P zu ponu vctrl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XSU2N zu nofu dmy vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XSU2P zu pofu dmy vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* DN: zd to vctrl or to dmy, the same
XSD1N zd nond vctrl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XSD1P zd pond vctrl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XSD2N zd nofd dmy vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XSD2P zd pofd dmy vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'

* ======================= B: unity-gain buffer, dmy = vctrl =======================
* Every cycle zu and zd (about 170 fF together) move between the dmy and the vctrl level, so an
* offset of dmy moves 0.17 fC a mV into vctrl, 4 ps at code 16: B's offset is part of the pump's
* switched charge. So the first stage is a folded cascode (the pair's drains on fixed nodes, gain
* near 1000, so the output stage's code-dependent level costs under 0.5 mV), with a large input
* pair and degenerated sources and mirror, whose mismatch reaches the input divided down.
* input pair: lvt NMOS 48/6 (input down to 0.3 Vdd at ff, -40 C; 288 um2 each for matching),
* tail 2 units (5 uA) from nbias. dmy on the non-inverting side (the output stage inverts).
XBT  bt  nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
XBP  f1 dmy   bt vss sky130_fd_pr__nfet_01v8_lvt w=48 l=6 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XBM  f2 vctrl bt vss sky130_fd_pr__nfet_01v8_lvt w=48 l=6 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* folding sources: pfet 16/4 at 7.5 uA, each over 30 k of res_high_po (0.23 V): the resistor
* divides the device's share of the offset by about 3. Gate vbp from a replica on 3 units.
XRBF1 vdd sf1 vss sky130_fd_pr__res_high_po_1p41 l=128
XRBF2 vdd sf2 vss sky130_fd_pr__res_high_po_1p41 l=128
XBF1 f1 vbp sf1 vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XBF2 f2 vbp sf2 vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XRBF3 vdd sf3 vss sky130_fd_pr__res_high_po_1p41 l=128
XBF3 vbp vbp sf3 vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XBB1 vbp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=3 mult=3
* cascodes: lvt PMOS 16/4 at 5 uA; gate vbc from an lvt diode 1/8 on one unit (the folding nodes
* sit near 1.3 V at tt, leaving the sources about 0.3 V)
XBC1 g1 vbc f1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XBC2 bo1 vbc f2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XBCD vbc vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XBB2 vbc nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* mirror: nfet 4/4 over 30 k each (0.15 V), for the same reason as the folding sources
XBN1 g1 g1 sn1 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XBN2 bo1 g1 sn2 vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XRBN1 sn1 vss vss sky130_fd_pr__res_high_po_1p41 l=128
XRBN2 sn2 vss vss sky130_fd_pr__res_high_po_1p41 l=128
* output stage: pfet 160/0.5 common source into dmy: wide, so that its Vsg, and with it bo1, moves
* little with the code (a sink of 1.5 x the DN current) and the first stage stays in its range;
* at 0.8 Vdd, code 63, up on, it sources up to 2.5 x the code current with 0.3 to 0.4 V across.
XBS  dmy bo1 vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* sink: 3/2 copy of the DN DAC on its gate lines (2, 3, 6, 12, 24, 48 units)
XBK0 dmy hd0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
XBK1 dmy hd1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=3 mult=3
XBK2 dmy hd2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=6 mult=6
XBK3 dmy hd3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=12 mult=12
XBK4 dmy hd4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=24 mult=24
* bit 5: 3/2 of 32 units on hd5
XBK5 dmy hd5 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=48 mult=48
* fixed sink: 8 units (20 uA) from nbias, so the output stage keeps 35 uA at code 4 (its phase margin)
XBKF dmy nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=8 mult=8
* Miller compensation with a nulling resistor (res_high_po_1p41, about 2.5 k): 2 pF, so that the
* mirror's pole stays above the loop's crossover (settles within 0.2 us of a vctrl step)
XCB  bo1 bz sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=4
XRB  bz dmy vss sky130_fd_pr__res_high_po_1p41 l=10
* dmy reservoir: 1 pF holds dmy while a 350 ps pulse moves a source away from it
XCD  dmy vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=2

* ---- wire loads ----
* Estimates until the pump is drawn: 1 fF per device terminal on the net beyond its driver, plus
* 0.1 fF per um of wire. Stack nodes lu_m, lu_p, ld_m, ld_p and the NAND stacks monu, mofu,
* mond, mofd are shared diffusion (none).
* net              fan-out  um   C      net              fan-out  um   C
* up_i, upn_i         2     10     3f   dn_i, dnn_i          2     10     3f
* sonu, sofu           4     10     5f   sond, sofd           4     10     5f
* switch: ponu, pofu   3     15   4.5f   switch: pond, pofd   3     15   4.5f
* switch: nonu, nofu   1     15   2.5f   switch: nond, nofd   1     15   2.5f
* switch: zu         10     20    12f   switch: zd          4     20     6f
* enb                 4     15   5.5f   c0b..c5b            3    100    13f
* pg                 11     80    19f   ng                 11     80    19f
* gu0 / 1 / 2         2/3/5  20/30/40  4/6/9f     gu3 / 4 / 5   9/17/33  60/100/150  15/27/48f
* hd0 / 1 / 2         4/6/11 30/40/50  7/10/16f   hd3 / 4 / 5  21/41/81  80/120/180  29/53/99f
* xu (63 units)      72    200    92f   xd (63 units)      66    200    86f
* dmy (95 sinks)    101    200   121f   output: vctrl        3     30     6f
* gcu                 9     30    12f   gcd                  3     20     5f
* rt, ny              3     60     9f   vmid                 3     40     7f
* su6, sd6            2     20     4f   resistor links       1      5   1.5f
* amplifier nodes: a1t a1d a2t a2d a3t a3d a4t a4d pbi bt bz (2, 10 um, 3f); f1, f2, g1 (3, 10 um, 4f);
* vbp, vbc (4, 20 um, 6f); bo1 (4, 20 um, 6f); resistor links sf1, sf2, sf3, sn1, sn2 (1, 5 um, 1.5f)
CWup_i up_i vss 3f
CWupn_i upn_i vss 3f
CWdn_i dn_i vss 3f
CWdnn_i dnn_i vss 3f
CWsonu sonu vss 5f
CWsofu sofu vss 5f
CWsond sond vss 5f
CWsofd sofd vss 5f
CWponu ponu vss 4.5f
CWpofu pofu vss 4.5f
CWpond pond vss 4.5f
CWpofd pofd vss 4.5f
CWnonu nonu vss 2.5f
CWnofu nofu vss 2.5f
CWnond nond vss 2.5f
CWnofd nofd vss 2.5f
CWzu zu vss 12f
CWzd zd vss 6f
CWenb enb vss 5.5f
CWc0b c0b vss 13f
CWc1b c1b vss 13f
CWc2b c2b vss 13f
CWc3b c3b vss 13f
CWc4b c4b vss 13f
CWc5b c5b vss 13f
CWpg pg vss 19f
CWng ng vss 19f
CWgu0 gu0 vss 4f
CWgu1 gu1 vss 6f
CWgu2 gu2 vss 9f
CWgu3 gu3 vss 15f
CWgu4 gu4 vss 27f
CWgu5 gu5 vss 48f
CWhd0 hd0 vss 7f
CWhd1 hd1 vss 10f
CWhd2 hd2 vss 16f
CWhd3 hd3 vss 29f
CWhd4 hd4 vss 53f
CWhd5 hd5 vss 99f
CWxu xu vss 92f
CWxd xd vss 86f
CWdmy dmy vss 121f
CWvctrl vctrl vss 6f
CWgcu gcu vss 12f
CWgcd gcd vss 5f
CWrt rt vss 9f
CWny ny vss 9f
CWvmid vmid vss 7f
CWsu6 su6 vss 4f
CWsd6 sd6 vss 4f
CWa1t a1t vss 3f
CWa1d a1d vss 3f
CWa2t a2t vss 3f
CWa2d a2d vss 3f
CWa3t a3t vss 3f
CWa3d a3d vss 3f
CWa4t a4t vss 3f
CWa4d a4d vss 3f
CWpbi pbi vss 3f
CWbt bt vss 3f
CWbz bz vss 3f
CWbo1 bo1 vss 6f
CWf1 f1 vss 4f
CWf2 f2 vss 4f
CWg1 g1 vss 4f
CWvbp vbp vss 6f
CWvbc vbc vss 6f
CWsf1 sf1 vss 1.5f
CWsf2 sf2 vss 1.5f
CWsf3 sf3 vss 1.5f
CWsn1 sn1 vss 1.5f
CWsn2 sn2 vss 1.5f
CWrd1 rd1 vss 1.5f
CWrd2 rd2 vss 1.5f
CWrd3 rd3 vss 1.5f
CWrd4 rd4 vss 1.5f
CWrd5 rd5 vss 1.5f
CWrd7 rd7 vss 1.5f
CWrd8 rd8 vss 1.5f
CWrd9 rd9 vss 1.5f
CWrd10 rd10 vss 1.5f
CWrd11 rd11 vss 1.5f
CWru1 ru1 vss 1.5f
CWru2 ru2 vss 1.5f
CWru3 ru3 vss 1.5f
CWru4 ru4 vss 1.5f
CWru6 ru6 vss 1.5f
CWru7 ru7 vss 1.5f
CWru8 ru8 vss 1.5f
CWru9 ru9 vss 1.5f
CWru10 ru10 vss 1.5f
CWrn1 rn1 vss 1.5f
CWrn2 rn2 vss 1.5f
CWrn3 rn3 vss 1.5f
CWrn4 rn4 vss 1.5f
CWrn5 rn5 vss 1.5f
CWrn7 rn7 vss 1.5f
CWrn8 rn8 vss 1.5f
CWrn9 rn9 vss 1.5f
CWrn10 rn10 vss 1.5f

.ends cp
