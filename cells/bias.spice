* bias: constant-gm (beta-multiplier) bias with start-up and power-down
.subckt bias en nbias vdd vss
* Junctions: the kit symbol's formulas for nf = 1, ad = as = 0.29 w, pd = ps = 2 (w + 0.29).

* ---- enable inverter: enb = not en (static, no standing current) ----
XMI1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMI2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'

* ---- beta multiplier ----
* The loop M1-M2-M4-M3 has two states: zero current, and I about n kT/q ln(4) / Rs (weak to
* moderate inversion), so gm of M1 is set by Rs alone. nbias is M1's gate: an NMOS of M1's size in
* saturation gets the branch current, the unit tail current of the pump's amplifiers (bias bench,
* drain at Vdd/2): 2.55 uA at tt, 2.61 at ss, 2.65 at ff, 1.80 at ss, -40 C, 3.68 at ff, 1.71 V,
* 125 C and 3.93 at ss with low resistors (the crossing runs). It settles within 0.17 us of en.
* M1: the unit. l = 2 for output resistance and matching with the tails it sets; w = 2 puts
*     2.6 uA in moderate inversion (Vgs 0.68 to 0.72 V), so the tails keep Vdsat near 0.15 V.
XM1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
* M2: K = 4 units of M1: Vgs(M1) - Vgs(M2) = I Rs, about 70 mV at 2.6 uA.
XM2 pb nbias ns vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=4 mult=4
* Rs: res_high_po_1p41, l = 120 um, about 28 k at tt: sets 2.6 uA with K = 4 (l swept 100 to
*     180 um at tt).
*     The filter's resistor kind, so the amplifiers' gm follows 1/R like the rest of the loop.
XRs ns vss vss sky130_fd_pr__res_high_po_1p41 l=120
* M3, M4: 1:1 PMOS mirror. l = 4 for output resistance: the diode M4 (Vsd 1.1 to 1.3 V) and
*     M3 (Vsd 1.0 to 1.2 V) see different Vds; w = 8 keeps Vsg under 1.3 V, leaving M2 0.37 V
*     of Vds at ss, -40 C (operating point: pb 0.42 V, ns 0.05 V).
XM4 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1
XM3 nbias pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=1

* ---- start-up ----
* While nbias is below MS2's threshold, the weak pull-up MS1 holds su high and MS3 pulls pb low,
* so M3 pushes current into nbias; once nbias passes MS2's threshold su falls and MS3 is off. In
* the running state only MS1's current remains.
* MS1: weak pull-up, only while en = 1: two w/l = 0.42/20 in series (the kit's models stop at
*      l = 20; one 0.42/10 drew 0.8 to 1.6 uA, a sixth of the block's current, for nothing in
*      the running state).
XMS1 su enb ms1m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMS1B ms1m enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* MS2: senses nbias; w/l = 2/0.5, four times M1's w/l at M1's Vgs, so it sinks far more than
*      MS1 gives and su sits near vss in the running state.
XMS2 su nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* MS3: pulls pb down while su is high (kicks the loop out of its zero state).
XMS3 pb su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* MS4: holds su at vss when en = 0.
XMS4 su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'

* ---- power-down ----
* en = 0: pb to vdd (M3, M4 off), nbias to vss (M1, M2 off), the start-up's pull-up cut and su
* held low, so no current but leakage.
* MPD: pb to vdd when en = 0 (M3, M4 off). MND: nbias to vss when en = 0.
XMPD pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XMND nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'

* ---- decoupling ----
* nbias runs to the pump's tails: 0.5 pF MIM (16 x 16 um) to vss keeps switching kicks
* coupled through their gate-drain capacitance off it.
XCN nbias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1

* ---- wire loads ----
* Estimates until the bias is drawn: 1 fF per device terminal on the net beyond its driver, plus
* 0.1 fF per um of wire. ms1m is the shared diffusion of MS1 and MS1B (none).
* net               fan-out  um   C
* enb                  4     10    5f
* pb                   5     15  6.5f
* ns                   1      5  1.5f
* su                   3     10    4f
* output: nbias        6     20    8f
CWenb enb vss 5f
CWpb pb vss 6.5f
CWns ns vss 1.5f
CWsu su vss 4f
CWnbias nbias vss 8f

.ends bias
