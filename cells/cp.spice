* cp: current-steering charge pump with a binary current DAC and a ratiometric unit current
.subckt cp up upn dn dnn en c0 c1 c2 c3 c4 c5 nbias vctrl vdd vss

* ======================= logic: enable gating and code inverters =======================
* enb = not en
XLE1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLE2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* upn_i = nand(up, en)
XLU1 upn_i up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XLU2 upn_i en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XLU3 upn_i up lu_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XLU4 lu_m en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* up_i = nor(upn, enb) = up and en (from the PFD's own complement, so both edges take one gate)
XLU5 lu_p upn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLU6 up_i enb lu_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLU7 up_i upn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XLU8 up_i enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* dnn_i = nand(dn, en)
XLD1 dnn_i dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XLD2 dnn_i en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XLD3 dnn_i dn ld_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XLD4 ld_m en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* dn_i = nor(dnn, enb) = dn and en
XLD5 ld_p dnn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLD6 dn_i enb ld_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLD7 dn_i dnn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XLD8 dn_i enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* code inverters: cNb = not cN (static)
XLC0P c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLC0N c0b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLC1P c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLC1N c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLC2P c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLC2N c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLC3P c3b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLC3N c3b c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLC4P c4b c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLC4N c4b c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XLC5P c5b c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLC5N c5b c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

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
* NMOS pair at vmid (0.9 V): w/l = 4/2, Vgs about 0.7 V, tail node near 0.2 V. Its offset sets
* Iref directly, so the pair has four times the first cut's 2/1 area, at the same ratio. The PMOS load
* is the UP unit's own size, so the output rests near the pg that Mr needs (about Vdd - 1.1 V).
* su6 on the non-inverting side: su6 low (too little current) lowers pg.
XA1T a1t nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
XA1P a1d su6  a1t vss sky130_fd_pr__nfet_01v8 w=4 l=2
XA1M pg  vmid a1t vss sky130_fd_pr__nfet_01v8 w=4 l=2
XA1L a1d a1d vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4
XA1O pg  a1d vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4
* Mr: 4 UP units at Vsd = Vdd/12
XMR  rt  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=4 mult=4
* Miller capacitor across Mr (A1 and Mr form a two-stage amplifier; rt sees 165 k)
XCA1 pg rt sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=2

* ======================= A3: DN reference amplifier (drives ng) =======================
* Same amplifier as A1. sd6 on the non-inverting side: sd6 low (too much current) lowers ng.
XA3T a3t nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
XA3P a3d sd6  a3t vss sky130_fd_pr__nfet_01v8 w=4 l=2
XA3M ng  vmid a3t vss sky130_fd_pr__nfet_01v8 w=4 l=2
XA3L a3d a3d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
XA3O ng  a3d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
* Mnr: 4 DN units at Vds = Vdd/12
XMNR ny  ng  vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=4 mult=4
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
XGU0N pg c0 gu0  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGU0P pg c0b gu0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XGU0H gu0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XGU1N pg c1 gu1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGU1P pg c1b gu1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XGU1H gu1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XGU2N pg c2 gu2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGU2P pg c2b gu2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XGU2H gu2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XGU3N pg c3 gu3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGU3P pg c3b gu3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XGU3H gu3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XGU4N pg c4 gu4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGU4P pg c4b gu4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XGU4H gu4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* bit 5 (codes 32..63, the gain trim's reach at ss): the same switch; its gate line is static
XGU5N pg c5 gu5  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGU5P pg c5b gu5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XGU5H gu5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMU0 xu gu0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=1
XMU1 xu gu1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=2 mult=2
XMU2 xu gu2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=4 mult=4
XMU3 xu gu3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=8 mult=8
XMU4 xu gu4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=16 mult=16
* bit 5: 32 units of the same size, mult = m (one mismatch draw a unit)
XMU5 xu gu5 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=32 mult=32

* ======================= A2: UP cascode regulation (xu = rt) =======================
* Inputs at 11/12 Vdd: NMOS pair w/l = 1/4 (the first cut's 0.5/2 at four times the area, as its
* offset moves the units' Vsd against Mr's; Vgs about 0.9 V) puts the tail near 0.73 V (tt),
* so the pair stays saturated down to an output near 0.9 V; lvt PMOS load (l = 2 for gain)
* rests near Vdd - 0.67 V, close to where Mcu wants its gate (1.05 to 1.2 V at tt), so A2 works
* near its own balance: xu sits within 3 mV of rt at code 31 over the window.
* xu on the inverting side: xu high lowers gcu, Mcu takes more.
XA2T a2t nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
XA2P a2d rt  a2t vss sky130_fd_pr__nfet_01v8 w=1 l=4
XA2M gcu xu  a2t vss sky130_fd_pr__nfet_01v8 w=1 l=4
XA2L a2d a2d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XA2O gcu a2d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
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
XMCU zu gcu xu vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 m=8 mult=8

* ======================= DN DAC =======================
* unit: nfet w/l = 8/4, 2.5 uA (the first cut's 4/2, 93% of its saturated current at Vds = 0.15 V,
* tt, at four times the area, as for the UP unit).
XGD0N ng c0 hd0  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGD0P ng c0b hd0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XGD0L hd0 c0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGD1N ng c1 hd1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGD1P ng c1b hd1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XGD1L hd1 c1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGD2N ng c2 hd2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGD2P ng c2b hd2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XGD2L hd2 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGD3N ng c3 hd3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGD3P ng c3b hd3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XGD3L hd3 c3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGD4N ng c4 hd4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGD4P ng c4b hd4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XGD4L hd4 c4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGD5N ng c5 hd5  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGD5P ng c5b hd5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XGD5L hd5 c5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMD0 xd hd0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=1
XMD1 xd hd1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=2 mult=2
XMD2 xd hd2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=4 mult=4
XMD3 xd hd3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=8 mult=8
XMD4 xd hd4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=16 mult=16
* bit 5: 32 units, as on the UP side
XMD5 xd hd5 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=32 mult=32

* ======================= A4: DN cascode regulation (xd = ny) =======================
* Inputs at Vdd/12: PMOS pair w/l = 4/2 (the first cut's 2/1 at four times the area; Vsg about
* 1.1 to 1.3 V) puts the tail at 1.22 V (ss),
* 1.35 V (tt), 1.44 V (ff), leaving the tail 0.45 V or more; NMOS load (l = 2 for gain) rests
* near 0.62 to 0.68 V, where the lvt Mcd wants its gate (0.58 to 0.79 V).
* PMOS pair: raising the gate of A4M lowers the output, so xd goes there (xd low lowers gcd).
XA4B pbi nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
XA4D pbi pbi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XA4T a4t pbi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XA4P a4d ny  a4t vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XA4M gcd xd  a4t vdd sky130_fd_pr__pfet_01v8 w=4 l=2
XA4L a4d a4d vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
XA4O gcd a4d vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
XCA4 gcd vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1
* Mcd: lvt cascode, 2 x w/l = 16/0.5, so that gcd sits near A4's balance (a standard 8/0.5
*      device needed 0.97 V and left xd 5 mV off ny)
XMCD zd gcd xd vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 m=2 mult=2

* ======================= steering switches =======================
* The UP current leaves Mcu at zu and goes to vctrl (up_i = up and en) or to the dummy node dmy
* (otherwise), DN the same from zd. Buffer B holds dmy at vctrl, so zu and zd do not move when the
* pump switches; en = 0 steers both to dmy (tri-state).
* transmission gates (the PMOS passes near 0.8 Vdd, the NMOS near 0.3 Vdd): w = 3 / 8,
* l = 0.15: 42 mV across at 0.8 Vdd, ss, code 31 (61 uA), 84 mV at code 63 (124 uA), leaving
* Mcu its 0.117 V; on the DN side 89 mV at 0.3 Vdd, ss, code 63, where Mcd keeps 0.29 V. Mid-window
* both devices are weak (up to 0.17 V across at tt, code 31), where the headroom is large.
* UP: zu to vctrl when up_i, to dmy when not
XSU1N zu up_i  vctrl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
XSU1P zu upn_i vctrl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
XSU2N zu upn_i dmy   vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
XSU2P zu up_i  dmy   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
* DN: zd to vctrl when dn_i, to dmy when not
XSD1N zd dn_i  vctrl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
XSD1P zd dnn_i vctrl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
XSD2N zd dnn_i dmy   vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
XSD2P zd dn_i  dmy   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15

* ======================= B: unity-gain buffer, dmy = vctrl =======================
* Two stages: an lvt NMOS input pair (input down to 0.3 Vdd at ff, -40 C) and an lvt PMOS output
* device. Its sink is a 3/2 copy of the DN DAC on the same gate lines, so it can sink the UP
* current (dn = 1, up = 0) at any code, and its standing current follows the code.
* first stage: lvt NMOS pair w/l = 8/1 (weak inversion, Vgs about 0.4 V), tail 2 units (5 uA)
* from nbias; lvt PMOS mirror. dmy on the first stage's non-inverting side (the second stage
* inverts).
XBT  bt  nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2
XBP  bd  dmy   bt  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1
XBM  bo1 vctrl bt  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1
XBL  bd  bd  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XBO  bo1 bd  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
* second stage: lvt PMOS common source w/l = 40/0.5 (sources up to 2.5 x code current). At code
* 63, 0.8 Vdd, up on, it sources 335 uA at ss (527 uA at ff) with Vsg 0.81 V; bo1 then sits only
* 0.11 V above the tail bt and dmy 10 mV below vctrl at ss (8 mV tt, 7 mV ff; 3 mV at code 31).
* The static current into vctrl does not see it (leakage 0.005 nA at ss); a switching edge moves
* zu by that much.
XBS  dmy bo1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5
* sink: 3/2 copy of the DN DAC on its gate lines (2, 3, 6, 12, 24, 48 units)
XBK0 dmy hd0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=2 mult=2
XBK1 dmy hd1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=3 mult=3
XBK2 dmy hd2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=6 mult=6
XBK3 dmy hd3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=12 mult=12
XBK4 dmy hd4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=24 mult=24
* bit 5: 3/2 of 32 units on hd5
XBK5 dmy hd5 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 m=48 mult=48
* Miller compensation with a nulling resistor (res_high_po_1p41, about 2.5 k)
XCB  bo1 bz sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1
XRB  bz dmy vss sky130_fd_pr__res_high_po_1p41 l=10
* dmy reservoir: 1 pF holds dmy while a 350 ps pulse moves a source away from it
XCD  dmy vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=2

.ends cp
