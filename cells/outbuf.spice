* outbuf: tapered inverter chain driving clk_out (200 fF) at up to 800 MHz
.subckt outbuf in out vdd vss
* Four inverters (an even count, so out follows in, and the stages' rise and fall mismatches
* cancel pairwise) taper by about 2.7 a stage, fanout about 3 for the 80x ratio of load to input,
* which keeps every edge sharp, so a small difference of rise and fall delay barely moves the duty
* cycle. P:N width ratio 2:1 at L = 0.15: about equal rise and fall drive (hole mobility about
* half), so each stage switches near vdd/2 and a 50% input comes out 49 to 51% (tt, ss, ff, and ss
* at -40 C, ff at 125 C). Budget (the architecture, Budgets): duty 45 to 55% at every corner, power
* <= 2 mW at 800 MHz, tt, 200 fF included (the load alone is C Vdd^2 f = 0.52 mW).
* stage 1: 2.5 fF, the load the mux's weak driver sees
XN1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XP1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* stage 2: x2.7
XN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
XP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
* stage 3: x7.2, as 2 fingers
XN3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2.35 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
XP3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.7 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=2 mult=2
* stage 4: x19, as 4 fingers, about 50 fF of gate driving the 200 fF pin load with 10-90% edges
* of 106 ps at tt and 126 ps at ss (junctions and wire loads included)
XN4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=3.15 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=4 mult=4
XP4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' m=4 mult=4
* ---- wire loads ----
* Estimates for the drawn block: about 1 fF per gate driven plus 0.1 fF per um of wire.
*   net   fan-out  length um   C fF
*   n1        1         5       1.5
*   n2        1         8       1.8
*   n3        1        15       2.5   across stage 4's four fingers
*   out       1        20       3.0   output: stage 4's drains to the pin
CWn1 n1 vss 1.5f
CWn2 n2 vss 1.8f
CWn3 n3 vss 2.5f
CWout out vss 3f
.ends outbuf
