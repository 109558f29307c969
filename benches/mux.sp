mux bench: glitch-free switching of clkmux, through outbuf into 200 fF
* benches/mux.py runs this deck in three parts side by side: it rewrites the schedule's PWL sources,
* tstop and the raw file of each part, and judges the parts together as one run.
.param tp=1.25n tstop=5906n
Vdd vdd 0 {vdd}
* the mux alone on vdm, for its power
Vdm vdm 0 {vdd}
Vss vss 0 0

* ---- drivers, on a supply of their own ----
* clk_pll from clkbuf_8 (the size of the ring's tap buffer), clk_ref from a pad-like clock buffer,
* the selects and rst_n from buf_4 (the logic's port buffer)
Vdr vdr 0 {vdd}
Vpll plls 0 PULSE(0 {vdd} 0.3n 80p 80p 545p {tp})
Xpll plls 0 0 vdr vdr clk_pll sky130_fd_sc_hd__clkbuf_8
* the reference: 25 MHz, its rising edges 0.70 ns after a PLL rising edge; refi while ren = 1,
* held at rhold while ren = 0 (ren ramps 0.2 ns inside a flat phase), so it can stop mid-phase
* and restart in phase
Vrefi refi 0 PULSE(0 {vdd} 1n 80p 80p 19.92n 40n)
Bref refs 0 V = v(refi)*v(ren) + v(rhold)*(1 - v(ren))
Xref refs 0 0 vdr vdr clk_ref sky130_fd_sc_hd__clkbuf_16
Vrst rsts 0 PWL(0 0 4n 0 4.1n {vdd})
Xrst rsts 0 0 vdr vdr rst_n sky130_fd_sc_hd__buf_4
* The select changes (100 ps ramps) step over the clocks' phases. Each setting is held until its
* handover has finished (the mux's use condition): 7.7 ns at least between PLL and gated, 89 ns
* next to bypass.
*  A  PLL <-> gated, 16 rounds 15.390625 ns (12.3125 PLL periods) apart, gated for 7.7 ns: both
*     edges visit the 16 sixteenths of the PLL period
*  B  PLL <-> bypass, 16 rounds 215.390625 ns apart (172.3125 PLL periods and 5.385 reference
*     periods), bypass for 125.7 ns
*  C  PLL to bypass, then bypass <-> gated, 3 rounds 255.390625 ns apart, gated for 125.7 ns
*  D2 bypass, the reference stops high mid-phase for 125 ns, then low for 125 ns
*  D3 bypass, the reference stops high; 45 ns later bypass to PLL is asked; the reference returns
*     167 ns after the stop and the mux then hands over
*  D1 PLL, 4 cases: the reference stops (high, low, high, low), sel_pll falls 30 ns later at PLL
*     phases 9/16 of a period apart, the reference returns 80 to 86 ns after the stop, and
*     sel_pll rises 25 ns later
Vselp selps 0 PWL(0 {vdd}
+ 20n {vdd} 20.1n 0   $ A0 PLL to gated
+ 27.7n 0 27.8n {vdd}   $ A0 gated to PLL
+ 35.3906n {vdd} 35.4906n 0   $ A1 PLL to gated
+ 43.0906n 0 43.1906n {vdd}   $ A1 gated to PLL
+ 50.7812n {vdd} 50.8812n 0   $ A2 PLL to gated
+ 58.4813n 0 58.5813n {vdd}   $ A2 gated to PLL
+ 66.1719n {vdd} 66.2719n 0   $ A3 PLL to gated
+ 73.8719n 0 73.9719n {vdd}   $ A3 gated to PLL
+ 81.5625n {vdd} 81.6625n 0   $ A4 PLL to gated
+ 89.2625n 0 89.3625n {vdd}   $ A4 gated to PLL
+ 96.9531n {vdd} 97.0531n 0   $ A5 PLL to gated
+ 104.6531n 0 104.7531n {vdd}   $ A5 gated to PLL
+ 112.3438n {vdd} 112.4438n 0   $ A6 PLL to gated
+ 120.0438n 0 120.1438n {vdd}   $ A6 gated to PLL
+ 127.7344n {vdd} 127.8344n 0   $ A7 PLL to gated
+ 135.4344n 0 135.5344n {vdd}   $ A7 gated to PLL
+ 143.125n {vdd} 143.225n 0   $ A8 PLL to gated
+ 150.825n 0 150.925n {vdd}   $ A8 gated to PLL
+ 158.5156n {vdd} 158.6156n 0   $ A9 PLL to gated
+ 166.2156n 0 166.3156n {vdd}   $ A9 gated to PLL
+ 173.9062n {vdd} 174.0062n 0   $ A10 PLL to gated
+ 181.6062n 0 181.7062n {vdd}   $ A10 gated to PLL
+ 189.2969n {vdd} 189.3969n 0   $ A11 PLL to gated
+ 196.9969n 0 197.0969n {vdd}   $ A11 gated to PLL
+ 204.6875n {vdd} 204.7875n 0   $ A12 PLL to gated
+ 212.3875n 0 212.4875n {vdd}   $ A12 gated to PLL
+ 220.0781n {vdd} 220.1781n 0   $ A13 PLL to gated
+ 227.7781n 0 227.8781n {vdd}   $ A13 gated to PLL
+ 235.4688n {vdd} 235.5688n 0   $ A14 PLL to gated
+ 243.1687n 0 243.2687n {vdd}   $ A14 gated to PLL
+ 250.8594n {vdd} 250.9594n 0   $ A15 PLL to gated
+ 258.5594n 0 258.6594n {vdd}   $ A15 gated to PLL
+ 280n {vdd} 280.1n 0   $ B0 PLL to bypass
+ 405.7n 0 405.8n {vdd}   $ B0 bypass to PLL
+ 495.3906n {vdd} 495.4906n 0   $ B1 PLL to bypass
+ 621.0906n 0 621.1906n {vdd}   $ B1 bypass to PLL
+ 710.7812n {vdd} 710.8812n 0   $ B2 PLL to bypass
+ 836.4813n 0 836.5813n {vdd}   $ B2 bypass to PLL
+ 926.1719n {vdd} 926.2719n 0   $ B3 PLL to bypass
+ 1051.8719n 0 1051.9719n {vdd}   $ B3 bypass to PLL
+ 1141.5625n {vdd} 1141.6625n 0   $ B4 PLL to bypass
+ 1267.2625n 0 1267.3625n {vdd}   $ B4 bypass to PLL
+ 1356.9531n {vdd} 1357.0531n 0   $ B5 PLL to bypass
+ 1482.6531n 0 1482.7531n {vdd}   $ B5 bypass to PLL
+ 1572.3438n {vdd} 1572.4438n 0   $ B6 PLL to bypass
+ 1698.0438n 0 1698.1438n {vdd}   $ B6 bypass to PLL
+ 1787.7344n {vdd} 1787.8344n 0   $ B7 PLL to bypass
+ 1913.4344n 0 1913.5344n {vdd}   $ B7 bypass to PLL
+ 2003.125n {vdd} 2003.225n 0   $ B8 PLL to bypass
+ 2128.825n 0 2128.925n {vdd}   $ B8 bypass to PLL
+ 2218.5156n {vdd} 2218.6156n 0   $ B9 PLL to bypass
+ 2344.2156n 0 2344.3156n {vdd}   $ B9 bypass to PLL
+ 2433.9062n {vdd} 2434.0062n 0   $ B10 PLL to bypass
+ 2559.6062n 0 2559.7062n {vdd}   $ B10 bypass to PLL
+ 2649.2969n {vdd} 2649.3969n 0   $ B11 PLL to bypass
+ 2774.9969n 0 2775.0969n {vdd}   $ B11 bypass to PLL
+ 2864.6875n {vdd} 2864.7875n 0   $ B12 PLL to bypass
+ 2990.3875n 0 2990.4875n {vdd}   $ B12 bypass to PLL
+ 3080.0781n {vdd} 3080.1781n 0   $ B13 PLL to bypass
+ 3205.7781n 0 3205.8781n {vdd}   $ B13 bypass to PLL
+ 3295.4688n {vdd} 3295.5688n 0   $ B14 PLL to bypass
+ 3421.1687n 0 3421.2687n {vdd}   $ B14 bypass to PLL
+ 3510.8594n {vdd} 3510.9594n 0   $ B15 PLL to bypass
+ 3636.5594n 0 3636.6594n {vdd}   $ B15 bypass to PLL
+ 3726.25n {vdd} 3726.35n 0   $ C PLL to bypass
+ 5092.24n 0 5092.34n {vdd}   $ D3 bypass to PLL, reference stopped
+ 5360.14n {vdd} 5360.24n 0   $ D1.0 sel_pll falls (reference lost)
+ 5435.44n 0 5435.54n {vdd}   $ D1.0 sel_pll rises (reference back)
+ 5500.8431n {vdd} 5500.9431n 0   $ D1.1 sel_pll falls (reference lost)
+ 5577.8306n 0 5577.9306n {vdd}   $ D1.1 sel_pll rises (reference back)
+ 5641.5463n {vdd} 5641.6463n 0   $ D1.2 sel_pll falls (reference lost)
+ 5720.2213n 0 5720.3213n {vdd}   $ D1.2 sel_pll rises (reference back)
+ 5782.2494n {vdd} 5782.3494n 0   $ D1.3 sel_pll falls (reference lost)
+ 5862.6119n 0 5862.7119n {vdd})   $ D1.3 sel_pll rises (reference back)
Vselr selrs 0 PWL(0 0
+ 280n 0 280.1n {vdd}   $ B0 PLL to bypass
+ 405.7n {vdd} 405.8n 0   $ B0 bypass to PLL
+ 495.3906n 0 495.4906n {vdd}   $ B1 PLL to bypass
+ 621.0906n {vdd} 621.1906n 0   $ B1 bypass to PLL
+ 710.7812n 0 710.8812n {vdd}   $ B2 PLL to bypass
+ 836.4813n {vdd} 836.5813n 0   $ B2 bypass to PLL
+ 926.1719n 0 926.2719n {vdd}   $ B3 PLL to bypass
+ 1051.8719n {vdd} 1051.9719n 0   $ B3 bypass to PLL
+ 1141.5625n 0 1141.6625n {vdd}   $ B4 PLL to bypass
+ 1267.2625n {vdd} 1267.3625n 0   $ B4 bypass to PLL
+ 1356.9531n 0 1357.0531n {vdd}   $ B5 PLL to bypass
+ 1482.6531n {vdd} 1482.7531n 0   $ B5 bypass to PLL
+ 1572.3438n 0 1572.4438n {vdd}   $ B6 PLL to bypass
+ 1698.0438n {vdd} 1698.1438n 0   $ B6 bypass to PLL
+ 1787.7344n 0 1787.8344n {vdd}   $ B7 PLL to bypass
+ 1913.4344n {vdd} 1913.5344n 0   $ B7 bypass to PLL
+ 2003.125n 0 2003.225n {vdd}   $ B8 PLL to bypass
+ 2128.825n {vdd} 2128.925n 0   $ B8 bypass to PLL
+ 2218.5156n 0 2218.6156n {vdd}   $ B9 PLL to bypass
+ 2344.2156n {vdd} 2344.3156n 0   $ B9 bypass to PLL
+ 2433.9062n 0 2434.0062n {vdd}   $ B10 PLL to bypass
+ 2559.6062n {vdd} 2559.7062n 0   $ B10 bypass to PLL
+ 2649.2969n 0 2649.3969n {vdd}   $ B11 PLL to bypass
+ 2774.9969n {vdd} 2775.0969n 0   $ B11 bypass to PLL
+ 2864.6875n 0 2864.7875n {vdd}   $ B12 PLL to bypass
+ 2990.3875n {vdd} 2990.4875n 0   $ B12 bypass to PLL
+ 3080.0781n 0 3080.1781n {vdd}   $ B13 PLL to bypass
+ 3205.7781n {vdd} 3205.8781n 0   $ B13 bypass to PLL
+ 3295.4688n 0 3295.5688n {vdd}   $ B14 PLL to bypass
+ 3421.1687n {vdd} 3421.2687n 0   $ B14 bypass to PLL
+ 3510.8594n 0 3510.9594n {vdd}   $ B15 PLL to bypass
+ 3636.5594n {vdd} 3636.6594n 0   $ B15 bypass to PLL
+ 3726.25n 0 3726.35n {vdd}   $ C PLL to bypass
+ 3856.25n {vdd} 3856.35n 0   $ C0 bypass to gated
+ 3981.95n 0 3982.05n {vdd}   $ C0 gated to bypass
+ 4111.6406n {vdd} 4111.7406n 0   $ C1 bypass to gated
+ 4237.3406n 0 4237.4406n {vdd}   $ C1 gated to bypass
+ 4367.0312n {vdd} 4367.1312n 0   $ C2 bypass to gated
+ 4492.7312n 0 4492.8312n {vdd}   $ C2 gated to bypass
+ 5092.24n {vdd} 5092.34n 0)   $ D3 bypass to PLL, reference stopped
Vren ren 0 PWL(0 1
+ 4609.34n 1 4609.54n 0 4734.14n 0 4734.34n 1   $ D2 stop high in bypass
+ 4827.74n 1 4827.94n 0 4952.94n 0 4953.14n 1   $ D2 stop low in bypass
+ 5046.94n 1 5047.14n 0 5214.24n 0 5214.44n 1   $ D3 stop high, switch asked
+ 5330.14n 1 5330.34n 0 5410.14n 0 5410.34n 1   $ D1.0 stop high with PLL
+ 5470.14n 1 5470.34n 0 5552.14n 0 5552.34n 1   $ D1.1 stop low with PLL
+ 5610.14n 1 5610.34n 0 5694.14n 0 5694.34n 1   $ D1.2 stop high with PLL
+ 5750.14n 1 5750.34n 0 5836.14n 0 5836.34n 1)   $ D1.3 stop low with PLL
Vrhold rhold 0 PWL(0 0
+ 4604.34n 0 4604.44n {vdd}
+ 4822.74n {vdd} 4822.84n 0
+ 5041.94n 0 5042.04n {vdd}
+ 5465.14n {vdd} 5465.24n 0
+ 5605.14n 0 5605.24n {vdd}
+ 5745.14n {vdd} 5745.24n 0)
Xselp selps 0 0 vdr vdr sel_pll sky130_fd_sc_hd__buf_4
Xselr selrs 0 0 vdr vdr sel_ref sky130_fd_sc_hd__buf_4

Xdut clk_pll clk_ref sel_pll sel_ref rst_n mux_out vdm vss clkmux
* the output buffer into the pin load; benches/mux_post.py takes the figures at clk_out
Xob mux_out clk_out vdd vss outbuf
Cpin clk_out 0 200f
* only what mux_post.py reads is kept (a fifth less run time than keeping every node)
.save v(clk_out) v(clk_pll) v(clk_ref) v(sel_pll) v(sel_ref) i(vdm)
.csparam tp={tp} tstop={tstop}
.control
let vdv = @vdd[dc]
let vh = vdv/2
set vdv = "$&vdv"
set tp = "$&tp"

* ---- the PLL source's width, set twice so that clk_pll is high for half its period at the pin ----
let width = tp/2 - 80p
let pass = 0
while pass < 2
  set width = "$&width"
  alter @vpll[pulse] = [ 0 $vdv 0.3n 80p 80p $width $tp ]
  tran 2p 16n 0 25p
  let pr = -1
  let pf = -1
  let pr2 = -1
  meas tran pr when v(clk_pll)=$&vh rise=8
  meas tran pf when v(clk_pll)=$&vh fall=1 from=$&pr
  meas tran pr2 when v(clk_pll)=$&vh rise=9
  let width = width + (pr2 - pr)/2 - (pf - pr)
  destroy all
  let pass = pass + 1
end
set width = "$&width"
alter @vpll[pulse] = [ 0 $vdv 0.3n 80p 80p $width $tp ]

* ---- the run ----
* trap, 25 ps largest step: over the first 262 ns at ss the output's crossings agree within 5 ps
* with a 10 ps step; 50 ps and 100 ps were 24 ps and 50 ps off on the kit drivers' sharp edges
tran 2p $&tstop 0 25p
write mux.raw v(clk_out) v(clk_pll) v(clk_ref) v(sel_pll) v(sel_ref) i(vdm)
.endc
.end
