vpreset bench: tap accuracy, settling into the loop filter, leakage and supply current when off
.options reltol=1e-5

Vdd vdd 0 {vdd}
* into the loop filter, as in pll_core
Xdut vctrl vc1 en t0 t1 t2 t3 vdd 0 vpreset
Xlpf vctrl vc1 0 lpf
* en = 1 from the start with code 10, so the operating point starts settled on tap 10. Then
* 2.5 us each: codes 0 to 10 (the first step, 10 to 0, is the largest, 0.5 Vdd); 0.5 us each:
* codes 11 to 15 (all tap 10); 2.5 us each: codes 6, 0, 6, 0, 10 (into and out of tap 6, where
* the switches are weakest, and the largest step up)
Ven en 0 {vdd}
Vt0 t0 0 pwl(0u 0 3u 0 3.001u {vdd} 5.5u {vdd} 5.501u 0 8u 0 8.001u {vdd} 10.5u {vdd} 10.501u 0 13u 0 13.001u {vdd} 15.5u {vdd} 15.501u 0 18u 0 18.001u {vdd} 20.5u {vdd} 20.501u 0 23u 0 23.001u {vdd} 25.5u {vdd} 25.501u 0 28u 0 28.001u {vdd} 28.5u {vdd} 28.501u 0 29u 0 29.001u {vdd} 29.5u {vdd} 29.501u 0 30u 0 30.001u {vdd} 30.5u {vdd} 30.501u 0)
Vt1 t1 0 pwl(0u {vdd} 0.5u {vdd} 0.501u 0 5.5u 0 5.501u {vdd} 10.5u {vdd} 10.501u 0 15.5u 0 15.501u {vdd} 20.5u {vdd} 20.501u 0 25.5u 0 25.501u {vdd} 28.5u {vdd} 28.501u 0 29.5u 0 29.501u {vdd} 33u {vdd} 33.001u 0 35.5u 0 35.501u {vdd} 38u {vdd} 38.001u 0 40.5u 0 40.501u {vdd})
Vt2 t2 0 pwl(0u 0 10.5u 0 10.501u {vdd} 20.5u {vdd} 20.501u 0 28.5u 0 28.501u {vdd} 33u {vdd} 33.001u 0 35.5u 0 35.501u {vdd} 38u {vdd} 38.001u 0)
Vt3 t3 0 pwl(0u {vdd} 0.5u {vdd} 0.501u 0 20.5u 0 20.501u {vdd} 30.5u {vdd} 30.501u 0 40.5u 0 40.501u {vdd})

* off: en = 0, code 5 (the decoder is gated by en, so the code is moot); vctrl and vc1 held
* together, as in the loop they differ only by the pump's ripple across R
Vddl vddl 0 {vdd}
Xlk vctrll vc1l 0 vddl 0 vddl 0 vddl 0 vpreset
Vlc vctrll 0 {0.3*vdd}
Vl1 vc1l 0 {0.3*vdd}

.control
* ---- off first (each op makes its own plot, so the results go to shell variables) ----
op
let vh = 0.3*v(vddl)
echo "off at vctrl = vc1 = 0.3 Vdd = $&vh V"
let ic = abs(i(Vlc))*1e9
let i1 = abs(i(Vl1))*1e9
let isup = -i(Vddl)*1e6
echo "off, vctrl = vc1 = 0.3 Vdd: |into vctrl| $&ic nA, |into vc1| $&i1 nA, supply $&isup uA"
set lkc_lo = "$&ic"
set lk1_lo = "$&i1"
set sup_lo = "$&isup"
let vh = 0.8*v(vddl)
alter Vlc dc = vh
alter Vl1 dc = vh
op
let vh = v(vc1l)
echo "off at vctrl = vc1 = 0.8 Vdd = $&vh V"
let ic = abs(i(Vlc))*1e9
let i1 = abs(i(Vl1))*1e9
let isup = -i(Vddl)*1e6
echo "off, vctrl = vc1 = 0.8 Vdd: |into vctrl| $&ic nA, |into vc1| $&i1 nA, supply $&isup uA"
set lkc_hi = "$&ic"
set lk1_hi = "$&i1"
set sup_hi = "$&isup"

* ---- on: the code sequence ----
tran 1n 43u 0 5n
let vd = v(vdd)[0]
compose tstart values 0.5u 3u 5.5u 8u 10.5u 13u 15.5u 18u 20.5u 23u 25.5u 28u 28.5u 29u 29.5u 30u 30.5u 33u 35.5u 38u 40.5u
compose code   values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 6 0 6 0 10
compose tdur   values 2.5u 2.5u 2.5u 2.5u 2.5u 2.5u 2.5u 2.5u 2.5u 2.5u 2.5u 0.5u 0.5u 0.5u 0.5u 0.5u 2.5u 2.5u 2.5u 2.5u 2.5u
compose tstep  values 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 1 1 1 1 1
let fail = 0
let errmax = 0
let tsmax = 0
let idx = 0
while idx < 21
  let ta = tstart[idx]
  let tp = ta - 2n
  let te = ta + tdur[idx] - 2n
  let k = code[idx]
  if k > 10
    let k = 10
  end
  let vt = (0.30 + 0.05*k)*vd
  let cn = code[idx]
  foreach node vc1 vctrl
    let vprev = -1
    let vend = -1
    meas tran vprev find v($node) at=$&tp
    meas tran vend find v($node) at=$&te
    if vprev < 0
      let fail = fail + 1
    end
    if vend < 0
      let fail = fail + 1
    end
    let err = 100*abs(vend - vt)/vd
    if err > errmax
      let errmax = err
    end
    if tstep[idx] > 0
      let band = 0.005*abs(vend - vprev)
      let e = abs(v($node) - vend)
      let tlast = -1
      meas tran tlast when e=$&band cross=last from=$&ta to=$&te
      if tlast < 0
        let fail = fail + 1
        echo "vpreset: no settling crossing on $node at code $&cn"
      end
      let ts = (tlast - ta)*1e6
      echo "code $&cn $node: from $&vprev V to $&vend V, error $&err % of Vdd, settled in $&ts us"
      if ts > tsmax
        let tsmax = ts
      end
    else
      echo "code $&cn $node: $&vend V, error $&err % of Vdd"
    end
  end
  let idx = idx + 1
end

* the leakage read includes ngspice's gmin (1 pS across each junction), which is most of it
compose lks values $lkc_lo $lk1_lo $lkc_hi $lk1_hi
compose sups values $sup_lo $sup_hi
let leakmax = vecmax(lks)
let offmax = vecmax(sups)
if fail > 0
  echo "vpreset: $&fail measures failed; no figures"
else
  * largest |v - (0.30 + 0.05 k) Vdd| at the end of a code's interval, vctrl and vc1, % of Vdd
  echo "vpreset_tap_err_pct = $&errmax"
  * worst time from a code change to the last exit from 0.5% of the step (32 reference cycles
  * are allowed, 1.28 us)
  echo "vpreset_settle_us = $&tsmax"
  * largest |current| into vctrl or vc1 when off, and the larger supply current
  echo "vpreset_leak_na = $&leakmax"
  echo "vpreset_off_ua = $&offmax"
end
.endc
.end
