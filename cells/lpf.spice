* lpf: second-order passive loop filter, R (res_high_po) with C1 and C2 (cap_mim_m3_1)
.subckt lpf vctrl vc1 vss
* r_l: length of R in um (res_high_po, w = 1.41 um). The kit's model gives, at tt, 27 C,
*   R = 221 + 230.7 (r_l + 0.247) ohm: a head of 345.8 ohm um / (w + 0.156 um), and a body of
*   325 ohm/sq over leff = l + 0.247 um, weff = 1.409 um (tc1 +0.51e-3/K from 30 C; sheet 370
*   ohm/sq at res high, 277 at res low). So l = (R - 221)/230.7 - 0.247. At w = 1.41 um, 2.5 k
*   is 9.65 um, about 7 squares, one straight segment with a head under 10% of R. w = 0.35 needs
*   1.5 um (head-dominated, poor matching); w = 2.85 needs 21 um, and 5.73 needs 42 um for no
*   gain. An Rref of this width and length tracks R.
*   9.65 um gives R = 2.50 k at tt, 27 C (the architecture, Budgets: R about 2.5 k).
.param r_l = 9.65
* c_n: number of MIM units in C2; C1 is 16 c_n units of the same 16 x 16 um cell, so C1/C2 = 16 at
*   every corner (the kit's edge offset dw and the area capacitance scale both alike). One unit is
*   2 fF/um2 x (16 + 0.15)^2 um2 = 0.5216 pF at nominal. 29 gives C2 = 15.1 pF, C1 = 242.0 pF,
*   C1 + C2 = 257.2 pF: 493 units, 0.126 mm2 of MIM before the spacing of the array.
.param c_n = 29

* R: one res_high_po_1p41 segment; its substrate terminal to vss.
XR  vctrl vc1 vss sky130_fd_pr__res_high_po_1p41 l={r_l}
* C1: integrating capacitor, 16 c_n units; c1 (met3 bottom plate) on vss so that the bottom
* plate's parasitic to the substrate is not on the filter's nodes. mult = m keeps the kit's
* mismatch term right for the array.
XC1 vc1   vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m={16*c_n} mult={16*c_n}
* C2: ripple capacitor, c_n units of the same cell.
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m={c_n} mult={c_n}
* ---- wire loads ----
* None: vctrl and vc1 are ports, and the arrays' own plate wiring, a few fF, is lost against C2
* and C1 (15 and 242 pF).
.ends lpf
