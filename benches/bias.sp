bias bench: start-up from a supply ramp and from en, power-down, unit tail current
* A: supply ramps in 1 us, en tied to it; B: the same in 20 us; C: supply steady, en rises at
* 1 us, falls at 6 us, rises at 9 us; D: supply steady, en high (for the operating point)
VDA vdda 0 pwl(0 0 1u {vdd})
VDB vddb 0 pwl(0 0 20u {vdd})
VDC vddc 0 {vdd}
VDD vddd 0 {vdd}
* C's en from buf_4, the logic's port buffer, on a supply of its own
Vdr vdr 0 {vdd}
VEN ens 0 pwl(0 0 1u 0 1.01u {vdd} 6u {vdd} 6.01u 0 9u 0 9.01u {vdd})
XEN ens 0 0 vdr vdr enc sky130_fd_sc_hd__buf_4

XBA vdda nba vdda 0 bias
XBB vddb nbb vddb 0 bias
XBC enc nbc vddc 0 bias
XBD vddd nbd vddd 0 bias

* each loaded by one unit tail of the pump, its drain held at Vdd/2
VTA tda 0 {vdd/2}
VTB tdb 0 {vdd/2}
VTC tdc 0 {vdd/2}
VTD tdd 0 {vdd/2}
XTA tda nba 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
XTB tdb nbb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
XTC tdc nbc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
XTD tdd nbd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2

.control
tran 2n 24u 0 10n
* the final value: C's, 5 us after its last en edge
meas tran fin find v(nbc) at=14u
* en high: A at 1 us, B at 20 us (ends of the ramps), C at 1 us and 9 us
meas tran va2 find v(nba) at=3u
meas tran vb2 find v(nbb) at=22u
meas tran vc2 find v(nbc) at=3u
meas tran vc4 find v(nbc) at=11u
meas tran vae find v(nba) at=24u
meas tran vbe find v(nbb) at=24u
meas tran vce find v(nbc) at=24u
let lo = 0.99*fin
let hi = 1.01*fin
* entry into the band (last upward crossing of the lower edge after each edge)
meas tran ta when v(nba)=lo rise=last
meas tran tb when v(nbb)=lo rise=last
meas tran tc1 when v(nbc)=lo rise=1
meas tran tc2 when v(nbc)=lo rise=last
meas tran voff find v(nbc) at=8u
let ok = 1
if abs(va2/fin - 1) > 0.01
  let ok = 0
end
if abs(vb2/fin - 1) > 0.01
  let ok = 0
end
if abs(vc2/fin - 1) > 0.01
  let ok = 0
end
if abs(vc4/fin - 1) > 0.01
  let ok = 0
end
if abs(vae/fin - 1) > 0.01
  let ok = 0
end
if abs(vbe/fin - 1) > 0.01
  let ok = 0
end
if abs(vce/fin - 1) > 0.01
  let ok = 0
end
let tsa = ta - 1e-6
let tsb = tb - 20e-6
let tsc1 = tc1 - 1e-6
let tsc2 = tc2 - 9e-6
let tmax = tsa
if tsb > tmax
  let tmax = tsb
end
if tsc1 > tmax
  let tmax = tsc1
end
if tsc2 > tmax
  let tmax = tsc2
end
* 1 if nbias is within 1% of its final value 2 us after en reaches its high level (A: 1 us,
* B: 20 us, C: 1 us and 9 us) and still at the end (24 us)
let bias_started = ok
* the latest entry into the 1% band after en reaches its high level (negative: before it)
let bias_start_us = tmax*1e6
* C's nbias with en = 0, 2 us after en falls
let bias_off_mv = voff*1e3
let bias_nbias_v = fin
echo "bias_started = $&bias_started"
echo "bias_start_us = $&bias_start_us"
echo "bias_nbias_v = $&bias_nbias_v"
echo "bias_off_mv = $&bias_off_mv"
* operating point with every source at its t = 0 value: C is off (en = 0), D runs
op
* supply current with en = 0 at full supply (C at t = 0)
let bias_off_na = abs(i(vdc))*1e9
* the unit tail's current (D); a transient reads it with tens of nA of numerical noise
let bias_tail_ua = -i(vtd)*1e6
echo "bias_off_na = $&bias_off_na"
echo "bias_tail_ua = $&bias_tail_ua"
.endc
.end
