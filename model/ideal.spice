* PACED-RING ideal blocks: the behavioural stand-ins of the loop's leaves.
*
* Each subcircuit has the ports of its block (the architecture, Blocks and ports), in the same
* order, so that the loop swaps one for the transistor cell by its name alone. Every one is
* continuous-time analog (B sources, R, C, an ideal delay line): no XSPICE bridge, whose
* threshold is read only at the analog time points and would add up to a time step of jitter
* to each edge. Logic levels are {vdd} (the corner's parameter) and 0, against ground: vss must
* be the deck's ground, and vdd is a port for the transistor cells (the pump draws from it).
* Inputs switch at fractions of {vdd}. Every switching function is a B source of its own, so
* that each expression depends on few nodes (ngspice differentiates each B expression in full
* at every iteration: one large expression costs more than the whole rest of the loop).
*
* State is held the way a latch holds it: a 1 pF node that a B source drives towards its
* target with a time constant tau while the latch is open, and leaves alone while it is shut.
* A master-slave pair of such latches, opened on the two sides of a clock, is an edge-triggered
* flip-flop. A master opens only at the bottom of its clock (below 0.03 Vdd) and a slave above
* 0.55 or 0.95 Vdd, so the two are never open at once: no race-through. So a clock that drives
* an ideal block must swing to within 3% of the rails (a transistor block's output does).
*
* Where an edge's timing matters (the PFD's outputs, fb), the output is not a latch's
* exponential but the clock's own edge, passed while the latch arms it: ngspice evaluates it at
* each time point instead of integrating it, so its timing carries no step-size error. A latch
* that switches inside a time step is placed on the step, not inside it; at 50 steps a cycle
* that wandered the loop's phase by picoseconds (notes/failures/model-pfd-timestep.md).

* ideal_s(x, th): a smooth unit step of x at th*{vdd}, 1% of {vdd} wide.
.func ideal_s(x, th) {0.5*(1+tanh((x-th*vdd)/(0.01*vdd)))}
* ideal_wave(p): the oscillator's wave at phase p (cycles), 0..1: clip(1/2 + 0.6 tanh(3 sin 2 pi p)).
* Flat at the rails except within 0.0654 of a cycle of each mid-rail crossing; the edges are of
* odd symmetry about mid-rail (10-90% in 0.086 of a cycle).
.func ideal_wave(p) {min(1, max(0, 0.5+0.6*tanh(3*sin(6.283185307179586*p))))}

* ---------------------------------------------------------------------------------------------
* pfd: tri-state phase-frequency detector. Two flip-flops with D = 1, clocked by ref (up) and
* fb (dn), both reset by rst or by up AND dn after td_rst, an ideal delay line (matched at both
* ends, so a pulse keeps its width). At lock both pulses last about td_rst and the difference
* of their areas is the phase error.
* Each flip-flop is a master that arms it while its clock is at the bottom (below 0.03 Vdd) and
* a slave that holds it once the edge is over (above 0.95 Vdd); the output is
*     up = (1 - reset) max(slave, master/Vdd * ref)
* so an armed flip-flop's rising edge is the clock's own edge, evaluated, not integrated: its
* timing carries no step-size error, and up and dn have the edge shapes of ref and fb. (A
* master that armed higher up a falling edge would add a sliver of that edge to the output.)
.subckt ideal_pfd ref fb rst up upn dn dnn vdd vss params: td_rst=300p tau=10p
* clock phases: lo_* opens a master, hi_* a slave
Blr  lo_r 0 V = 1-ideal_s(v(ref),0.03)
Bhr  hi_r 0 V = ideal_s(v(ref),0.95)
Blf  lo_f 0 V = 1-ideal_s(v(fb),0.03)
Bhf  hi_f 0 V = ideal_s(v(fb),0.95)
* the reset of both flip-flops, 0..1: rst OR the delayed AND
Br   r    0 V = 1-(1-ideal_s(v(rst),0.5))*(1-ideal_s(v(and_d),0.5))
* up flip-flop: master mu tracks 1 while ref is low, slave qu tracks mu while ref is high
Bmu  0 mu I = {1p/tau}*((1-v(r))*v(lo_r)*({vdd}-v(mu)) - v(r)*v(mu))
Cmu  mu 0 1p
Rmu  mu 0 1T
Bqu  0 qu I = {1p/tau}*((1-v(r))*v(hi_r)*(v(mu)-v(qu)) - v(r)*v(qu))
Cqu  qu 0 1p
Rqu  qu 0 1T
* dn flip-flop, clocked by fb
Bmd  0 md I = {1p/tau}*((1-v(r))*v(lo_f)*({vdd}-v(md)) - v(r)*v(md))
Cmd  md 0 1p
Rmd  md 0 1T
Bqd  0 qd I = {1p/tau}*((1-v(r))*v(hi_f)*(v(md)-v(qd)) - v(r)*v(qd))
Cqd  qd 0 1p
Rqd  qd 0 1T
Bu   u    0 V = (1-v(r))*max(v(qu), v(mu)*v(ref)/{vdd})
Bd   d    0 V = (1-v(r))*max(v(qd), v(md)*v(fb)/{vdd})
* AND, then the reset delay: a lossless line of delay td_rst between 1 k ends (the source
* gives twice the level; the matched ends halve it, and nothing reflects)
Bsu  su   0 V = ideal_s(v(u),0.5)
Bsd  sd   0 V = ideal_s(v(d),0.5)
Band and  0 V = {2*vdd}*v(su)*v(sd)
Rsrc and and_s 1k
Tdly and_s 0 and_d 0 Z0=1k TD={td_rst}
Rend and_d 0 1k
* outputs, full swing
Bup  up  0 V = v(u)
Bupn upn 0 V = {vdd}-v(u)
Bdn  dn  0 V = v(d)
Bdnn dnn 0 V = {vdd}-v(d)
.ends ideal_pfd

* ---------------------------------------------------------------------------------------------
* cp: ideal pump. Icp = iu * (w0 c0 + w1 c1 + ... + w5 c5), code = c[5:0], the weights binary
* unless a bit's measured current is given; up sources kup * Icp * up/Vdd from vdd into
* vctrl, dn sinks kdn * Icp * dn/Vdd from vctrl to vss (each clipped to 0..1); en = 0 turns both
* off (tri-state). Linear in the input, so a pulse's charge is Icp times its area over Vdd: smooth
* edges, which the integrator resolves, and no dead zone. kup and kdn carry a measured UP/DN
* mismatch (1 and 1: matched). No output conductance, no leakage. nbias is unused.
.subckt ideal_cp up upn dn dnn en c0 c1 c2 c3 c4 c5 nbias vctrl vdd vss params: iu=2.5u kup=1 kdn=1
+ w0=1 w1=2 w2=4 w3=8 w4=16 w5=32
Bicp icp 0 V = {iu*1e6}*ideal_s(v(en),0.5)*({w0}*ideal_s(v(c0),0.5) + {w1}*ideal_s(v(c1),0.5)
+ + {w2}*ideal_s(v(c2),0.5) + {w3}*ideal_s(v(c3),0.5) + {w4}*ideal_s(v(c4),0.5)
+ + {w5}*ideal_s(v(c5),0.5))
Bsu  su  0 V = min(1,max(0,v(up)/{vdd}))
Bsd  sd  0 V = min(1,max(0,v(dn)/{vdd}))
* icp is in uA
Bup vdd vctrl I = {1e-6*kup}*v(icp)*v(su)
Bdn vctrl vss I = {1e-6*kdn}*v(icp)*v(sd)
.ends ideal_cp

* ---------------------------------------------------------------------------------------------
* lpf: R from vctrl to vc1, C1 from vc1 to vss, C2 from vctrl to vss (ideal, no corner).
* Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))).
.subckt ideal_lpf vctrl vc1 vss params: r=2.5k c1=240p c2=15p
R  vctrl vc1 {r}
C1 vc1   vss {c1}
C2 vctrl vss {c2}
.ends ideal_lpf

* ---------------------------------------------------------------------------------------------
* vco_ring: ideal oscillator, continuous-time. f = f0 + kvco (vctrl - v0); the phase in cycles
* is f0*time + ph, with ph = integral kvco (vctrl - v0) dt held on a 1 F node (so it stays
* small and exact), and out = Vdd ideal_wave(phase): a square wave with flat tops at the rails,
* rising through mid-rail at each whole cycle (10-90% in 108 ps at 800 MHz). Its chord error at
* 50 points a cycle is below 0.12 ps an edge. Band bits unused.
.subckt ideal_vco_ring vctrl b0 b1 b2 out vdd vss params: f0=800meg v0=0.99 kvco=2.5g
Bph 0 ph I = {kvco}*(v(vctrl)-{v0})
Cph ph 0 1
Bo  out 0 V = {vdd}*ideal_wave({f0}*time+v(ph))
.ends ideal_vco_ring

* ---------------------------------------------------------------------------------------------
* div: ideal divider by N = n[5:0], a counter clocked by clk's rising edge. The count c (1 V a
* count) is the slave (open above 0.55 Vdd); the master m takes c + 1, or 0 once c + 1 reaches
* N, while clk is at the bottom (below 0.03 Vdd). m = 0 arms the wrap: from the low phase before
* the wrap edge to the low phase after it, fb = clk. So fb is one clk cycle high in N, and its
* edges are the oscillator's own (no delay, and no step-size error in their timing).
.subckt ideal_div clk n0 n1 n2 n3 n4 n5 fb vdd vss params: tau=10p
Bn  nn   0 V = ideal_s(v(n0),0.5) + 2*ideal_s(v(n1),0.5) + 4*ideal_s(v(n2),0.5)
+ + 8*ideal_s(v(n3),0.5) + 16*ideal_s(v(n4),0.5) + 32*ideal_s(v(n5),0.5)
Bnx nx   0 V = (floor(v(c)+0.5)+1 > v(nn)-0.5) ? 0 : floor(v(c)+0.5)+1
Bl  lo_c 0 V = 1-ideal_s(v(clk),0.03)
Bh  hi_c 0 V = ideal_s(v(clk),0.55)
Bm  0 m  I = {1p/tau}*v(lo_c)*(v(nx)-v(m))
Cm  m  0 1p
Rm  m  0 1T
Bc  0 c  I = {1p/tau}*v(hi_c)*(v(m)-v(c))
Cc  c  0 1p
Rc  c  0 1T
Barm arm 0 V = ideal_s(0.5-v(m),0)
Bfb fb   0 V = v(arm)*v(clk)
.ends ideal_div

* ---------------------------------------------------------------------------------------------
* bias: nbias at vnb while en is high (for a transistor pump beside an ideal bias; vnb is a
* placeholder until the bias cell's own level is measured), 0 when en is low.
.subckt ideal_bias en nbias vdd vss params: vnb=0.6
Bnb nbias 0 V = {vnb}*ideal_s(v(en),0.5)
.ends ideal_bias

* ---------------------------------------------------------------------------------------------
* vpreset: while en is high, vctrl and vc1 each tied through ron to the tap
* (0.30 + 0.05 t[3:0]) Vdd, t at most 10; open (no load at all) while en is low.
.subckt ideal_vpreset vctrl vc1 en t0 t1 t2 t3 vdd vss params: ron=1k
Btap tap 0 V = {vdd}*(0.30 + 0.05*min(10, ideal_s(v(t0),0.5) + 2*ideal_s(v(t1),0.5)
+ + 4*ideal_s(v(t2),0.5) + 8*ideal_s(v(t3),0.5)))
Ben  gon 0 V = ideal_s(v(en),0.5)/{ron}
Bv   0 vctrl I = v(gon)*(v(tap)-v(vctrl))
Bc   0 vc1   I = v(gon)*(v(tap)-v(vc1))
.ends ideal_vpreset

* ---------------------------------------------------------------------------------------------
* clkmux: out = clk_pll when sel_pll, else clk_ref when sel_ref, else low; rst_n low holds it
* low. The selects are static in these runs, so no resynchronising is modelled.
.subckt ideal_clkmux clk_pll clk_ref sel_pll sel_ref rst_n out vdd vss
Bgp gp 0 V = ideal_s(v(rst_n),0.5)*ideal_s(v(sel_pll),0.5)
Bgr gr 0 V = ideal_s(v(rst_n),0.5)*(1-ideal_s(v(sel_pll),0.5))*ideal_s(v(sel_ref),0.5)
Bo  out 0 V = v(gp)*v(clk_pll) + v(gr)*v(clk_ref)
.ends ideal_clkmux

* ---------------------------------------------------------------------------------------------
* outbuf: an ideal voltage follower into whatever load the deck puts on out.
.subckt ideal_outbuf in out vdd vss
Bo out 0 V = v(in)
.ends ideal_outbuf

* ---------------------------------------------------------------------------------------------
* ref: the ideal reference (a stimulus, not a block). Rising through mid-rail at t0 + k/fref for
* k = 0, 1, ..., falling half a period later, low before t0 - 1/(4 fref). Each edge is the
* oscillator's edge at fe (ideal_wave), so at lock the PFD compares two edges of one shape.
.subckt ideal_ref out vss params: t0=40n fref=25meg fe=800meg
* q: the phase in reference periods from the nearest rising edge, -1/4 .. 3/4
Bq  q   0 V = (time-{t0})*{fref} - floor((time-{t0})*{fref}+0.25)
Bo  out 0 V = (time < {t0-0.25/fref}) ? 0 : {vdd}*(v(q) < 0.25 ?
+ ideal_wave(max(-0.25, min(0.25, v(q)*{fe/fref}))) :
+ 1-ideal_wave(max(-0.25, min(0.25, (v(q)-0.5)*{fe/fref}))))
.ends ideal_ref
