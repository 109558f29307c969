pfd bench: phase-offset sweep through zero and the reset input, 25 MHz
.param tper=40n tedge=100p t0=10n
.csparam tper={tper} tedge={tedge} t0={t0}
* fb later than ref is positive; cycles 7 and 8 run under rst
.param o0=-2n o1=-0.5n o2=-0.1n o3=0 o4=0.1n o5=0.5n o6=2n o7=2n o8=2n
Vdd vdd 0 {vdd}
Vss vss 0 0

* ---- drivers, on a supply of their own ----
* ref from a pad-like clock buffer; fb through inv_1 and inv_2, the sizes of the divider's fb
* buffer; rst through buf_4, the logic's port buffer
Vdr vdr 0 {vdd}
Vref refs 0 pulse(0 {vdd} {t0-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
Xref refs 0 0 vdr vdr ref sky130_fd_sc_hd__clkbuf_16
Vfb fbs 0 pwl(0 0
+ {t0+0*tper+o0-tedge/2} 0 {t0+0*tper+o0+tedge/2} {vdd} {t0+0*tper+o0+tper/2-tedge/2} {vdd} {t0+0*tper+o0+tper/2+tedge/2} 0
+ {t0+1*tper+o1-tedge/2} 0 {t0+1*tper+o1+tedge/2} {vdd} {t0+1*tper+o1+tper/2-tedge/2} {vdd} {t0+1*tper+o1+tper/2+tedge/2} 0
+ {t0+2*tper+o2-tedge/2} 0 {t0+2*tper+o2+tedge/2} {vdd} {t0+2*tper+o2+tper/2-tedge/2} {vdd} {t0+2*tper+o2+tper/2+tedge/2} 0
+ {t0+3*tper+o3-tedge/2} 0 {t0+3*tper+o3+tedge/2} {vdd} {t0+3*tper+o3+tper/2-tedge/2} {vdd} {t0+3*tper+o3+tper/2+tedge/2} 0
+ {t0+4*tper+o4-tedge/2} 0 {t0+4*tper+o4+tedge/2} {vdd} {t0+4*tper+o4+tper/2-tedge/2} {vdd} {t0+4*tper+o4+tper/2+tedge/2} 0
+ {t0+5*tper+o5-tedge/2} 0 {t0+5*tper+o5+tedge/2} {vdd} {t0+5*tper+o5+tper/2-tedge/2} {vdd} {t0+5*tper+o5+tper/2+tedge/2} 0
+ {t0+6*tper+o6-tedge/2} 0 {t0+6*tper+o6+tedge/2} {vdd} {t0+6*tper+o6+tper/2-tedge/2} {vdd} {t0+6*tper+o6+tper/2+tedge/2} 0
+ {t0+7*tper+o7-tedge/2} 0 {t0+7*tper+o7+tedge/2} {vdd} {t0+7*tper+o7+tper/2-tedge/2} {vdd} {t0+7*tper+o7+tper/2+tedge/2} 0
+ {t0+8*tper+o8-tedge/2} 0 {t0+8*tper+o8+tedge/2} {vdd} {t0+8*tper+o8+tper/2-tedge/2} {vdd} {t0+8*tper+o8+tper/2+tedge/2} 0
+ )
Xfb1 fbs 0 0 vdr vdr fbn sky130_fd_sc_hd__inv_1
Xfb2 fbn 0 0 vdr vdr fb sky130_fd_sc_hd__inv_2
* rst clears the flip-flops' power-up state (which mismatch makes random) until 5 ns before the
* first reference edge (3 ns before the first feedback edge), then rises again 10 ns before
* cycle 7 and stays high to the end
Vrst rsts 0 pwl(0 {vdd} {t0-5n-tedge} {vdd} {t0-5n} 0 {t0+7*tper-10n} 0 {t0+7*tper-10n+tedge} {vdd})
Xrst rsts 0 0 vdr vdr rst sky130_fd_sc_hd__buf_4

Xdut ref fb rst up upn dn dnn vdd vss pfd

* ---- load: the pump at code 16 with its bias and the filter, on a supply of their own ----
Vdl vdl 0 {vdd}
Xbias vdl nbias vdl 0 bias
Xcp up upn dn dnn vdl 0 0 0 0 vdl 0 nbias vctrl vdl 0 cp
Xlpf vctrl vc1 0 lpf
.ic v(vctrl)={0.55*vdd} v(vc1)={0.55*vdd}

* trap; a 20 ps step ceiling and a tight truncation tolerance keep the crossings within 1 ps of a
* 1 ps fixed-step run
.options reltol=1e-4 trtol=1

.control
let vdv = @vdd[dc]
let vh = vdv/2
set vdv = "$&vdv"

* ---- the drivers' skew: delay the reference so that the offsets hold at the detector's pins ----
let tcal = t0 + 4n
tran 1p $&tcal 0 20p
meas tran trs when v(refs)=$&vh rise=1
meas tran trp when v(ref)=$&vh rise=1
meas tran tfs when v(fbs)=$&vh rise=1
meas tran tfp when v(fb)=$&vh rise=1
let skew = (tfp - tfs) - (trp - trs)
let tdref = t0 - tedge/2 + skew
let pwref = tper/2 - tedge
set tdref = "$&tdref"
set tedge = "$&tedge"
set pwref = "$&pwref"
set tper = "$&tper"
alter @vref[pulse] = [ 0 $vdv $tdref $tedge $tedge $pwref $tper ]
destroy all

* ---- the sweep ----
let tstop = t0 + 9*tper
tran 1p $&tstop 0 20p
let fail = 0
let widest = 0
let gainmax = 0
let skewmax = 0
let pulsemin = 1
let zero = 0
let k = 0
while k < 7
  let ta = t0 + k*tper - 5n
  let tb = t0 + k*tper + 15n
  foreach name ur uf unf unr dr df dnf dnr tref tfb
    let $name = -1
  end
  meas tran ur when v(up)=$&vh rise=1 from=$&ta to=$&tb
  meas tran uf when v(up)=$&vh fall=1 from=$&ta to=$&tb
  meas tran unf when v(upn)=$&vh fall=1 from=$&ta to=$&tb
  meas tran unr when v(upn)=$&vh rise=1 from=$&ta to=$&tb
  meas tran dr when v(dn)=$&vh rise=1 from=$&ta to=$&tb
  meas tran df when v(dn)=$&vh fall=1 from=$&ta to=$&tb
  meas tran dnf when v(dnn)=$&vh fall=1 from=$&ta to=$&tb
  meas tran dnr when v(dnn)=$&vh rise=1 from=$&ta to=$&tb
  meas tran tref when v(ref)=$&vh rise=1 from=$&ta to=$&tb
  meas tran tfb when v(fb)=$&vh rise=1 from=$&ta to=$&tb
  foreach name ur uf unf unr dr df dnf dnr tref tfb
    if $name < 0
      let fail = fail + 1
    end
  end
  * offset at the pins, pulse widths, |(up - dn) - offset|, true against complement
  let offset = tfb - tref
  let wu = uf - ur
  let wd = df - dr
  let gerr = abs(wu - wd - offset)
  let edges = vector(4)
  let edges[0] = abs(ur - unf)
  let edges[1] = abs(uf - unr)
  let edges[2] = abs(dr - dnf)
  let edges[3] = abs(df - dnr)
  let sk = vecmax(edges)
  let short = wu
  if wd < wu
    let short = wd
  end
  let offps = offset*1e12
  let wup = wu*1e12
  let wdp = wd*1e12
  echo "cycle $&k: offset at the pins $&offps ps, up $&wup ps, dn $&wdp ps"
  if k = 3
    let widest = wu
    if wd > wu
      let widest = wd
    end
    let zero = offset
  end
  if gerr > gainmax
    let gainmax = gerr
  end
  if sk > skewmax
    let skewmax = sk
  end
  if short < pulsemin
    let pulsemin = short
  end
  let k = k + 1
end

* rst held: neither output may rise
let ta = t0 + 7*tper - 5n
meas tran rstu max v(up) from=$&ta to=$&tstop
meas tran rstd max v(dn) from=$&ta to=$&tstop

if fail > 0
  echo "pfd: $&fail measures failed; no figures"
else
  * the longer of up and dn with the edges together: the shortest pulse in lock
  let pfd_reset_ps = widest*1e12
  * largest |(up width - dn width) - offset| over the seven offsets
  let pfd_gain_error_ps = gainmax*1e12
  * largest skew of up against upn and of dn against dnn, at vdd/2
  let pfd_skew_ps = skewmax*1e12
  * shortest up or dn pulse over the seven offsets (the dead-zone side)
  let pfd_pulse_min_ps = pulsemin*1e12
  * highest level of up or dn while rst = 1
  let pfd_rst_max_mv = rstu*1e3
  if rstd > rstu
    let pfd_rst_max_mv = rstd*1e3
  end
  * what is left of the drivers' skew at zero offset
  let pfd_zero_offset_ps = zero*1e12
  echo "pfd_reset_ps = $&pfd_reset_ps"
  echo "pfd_gain_error_ps = $&pfd_gain_error_ps"
  echo "pfd_skew_ps = $&pfd_skew_ps"
  echo "pfd_pulse_min_ps = $&pfd_pulse_min_ps"
  echo "pfd_rst_max_mv = $&pfd_rst_max_mv"
  echo "pfd_zero_offset_ps = $&pfd_zero_offset_ps"
end
.endc
.end
