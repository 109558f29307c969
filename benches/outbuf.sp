outbuf bench: 800 MHz into 200 fF, 50% at its input
.param per=1.25n tedge=150p td0=1n
.csparam per={per} tedge={tedge} td0={td0}
Vdd vdd 0 {vdd}
Vss vss 0 0

* ---- driver: the mux's output gate, on a supply of its own ----
* nand2_4 (stacked 2.6 um nfets) for the mux's nand2 of 2.5 um, its other input high; the source
* carries the complement of in
Vdr vdr 0 {vdd}
Vin ins 0 pulse(0 {vdd} {td0} {tedge} {tedge} {per/2-tedge} {per})
Xdrv ins vdr 0 0 vdr vdr in sky130_fd_sc_hd__nand2_4

Xdut in out vdd vss outbuf
Cload out 0 200f

.control
let vdv = @vdd[dc]
let vh = vdv/2
let v10 = 0.1*vdv
let v90 = 0.9*vdv
set vdv = "$&vdv"
set td0 = "$&td0"
set tedge = "$&tedge"
set per = "$&per"
* twelve cycles settle the chain; cycles 12 to 19 are measured
let t12 = td0 + 12*per
let tstop = td0 + 20*per

* ---- the source's width, set twice so that in is high for half the period ----
* trap, 5 ps step ceiling: 250 steps a cycle for crossings within 0.1% of the period
let width = per/2 - tedge
let pass = 0
while pass < 3
  set width = "$&width"
  alter @vin[pulse] = [ 0 $vdv $td0 $tedge $tedge $width $per ]
  tran 1p $&tstop 0 5p
  let inr = -1
  let inf = -1
  let inr2 = -1
  meas tran inr when v(in)=$&vh rise=1 from=$&t12
  meas tran inf when v(in)=$&vh fall=1 from=$&inr
  meas tran inr2 when v(in)=$&vh rise=2 from=$&t12
  let inhigh = inf - inr
  let inper = inr2 - inr
  if pass < 2
    let width = width + inhigh - inper/2
    destroy all
  end
  let pass = pass + 1
end

* ---- out: high and low phases, delay, power, edge ----
let fail = 0
foreach name inr inf inr2
  if $name < 0
    let fail = fail + 1
  end
end
let outr1 = -1
let outr5 = -1
meas tran outr1 when v(out)=$&vh rise=1 from=$&t12
meas tran outr5 when v(out)=$&vh rise=5 from=$&t12
let tperiod = (outr5 - outr1)/4
let thigh = 0
let k = 1
while k < 5
  let tx = -1
  let ty = -1
  meas tran tx when v(out)=$&vh rise=$&k from=$&t12
  meas tran ty when v(out)=$&vh fall=1 from=$&tx
  if ty < 0
    let fail = fail + 1
  end
  if tx < 0
    let fail = fail + 1
  end
  let thigh = thigh + (ty - tx)/4
  let k = k + 1
end
let outr = -1
let outf = -1
let r10 = -1
let r90 = -1
meas tran outr when v(out)=$&vh rise=1 from=$&inr
meas tran outf when v(out)=$&vh fall=1 from=$&inf
meas tran ivdd avg i(vdd) from=$&t12 to=$&tstop
meas tran r10 when v(out)=$&v10 rise=1 from=$&t12
meas tran r90 when v(out)=$&v90 rise=1 from=$&r10
foreach name outr1 outr5 outr outf r10 r90
  if $name < 0
    let fail = fail + 1
  end
end

if fail > 0
  echo "outbuf: $&fail measures failed; no figures"
else
  * shorter and longer of the high and low phases of out at vdd/2, in % of the period
  let outbuf_duty_min_pct = 100*thigh/tperiod
  let outbuf_duty_max_pct = 100 - outbuf_duty_min_pct
  if thigh > tperiod/2
    let outbuf_duty_max_pct = 100*thigh/tperiod
    let outbuf_duty_min_pct = 100 - outbuf_duty_max_pct
  end
  * in to out at vdd/2, mean of the rising and falling edges
  let outbuf_delay_ps = ((outr - inr) + (outf - inf))/2*1e12
  * supply power over eight whole periods, the 200 fF load included
  let outbuf_power_mw = -ivdd*vdv*1e3
  * 10-90% rise time of out
  let outbuf_edge_ps = (r90 - r10)*1e12
  * in's own high phase, in % of the period
  let outbuf_in_duty_pct = 100*inhigh/inper
  echo "outbuf_duty_min_pct = $&outbuf_duty_min_pct"
  echo "outbuf_duty_max_pct = $&outbuf_duty_max_pct"
  echo "outbuf_delay_ps = $&outbuf_delay_ps"
  echo "outbuf_power_mw = $&outbuf_power_mw"
  echo "outbuf_edge_ps = $&outbuf_edge_ps"
  echo "outbuf_in_duty_pct = $&outbuf_in_duty_pct"
end
.endc
.end
