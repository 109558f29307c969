vco bench: vco_ring alone, every band at Vctrl 0.30 to 0.80 Vdd in 0.05 Vdd steps
.param vdd=1.8
Vdd vdd 0 {vdd}
Vc vctrl 0 {0.8*vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Xdut vctrl b0 b1 b2 out vdd 0 vco_ring
* the divider's clock input and the output mux
Cout out 0 20f
* the ring starts from the operating point with n1 held low (no uic); it needs no reset
.ic v(xdut.n1)=0
.option method=trap

.control
* every vector that must outlive an analysis is made in the const plot before the first one, and is set as const.NAME
let qvs = 0
let qvth = 0
let qf = vector(88)*0
let qpw = vector(88)*0
let qdy = vector(88)*0
let qbad = 0
let qtg = 0.5n
let qband = 0
let qbit0 = 0
let qbit1 = 0
let qbit2 = 0
let qlevel = 0
let qk = 0
let qi = 0
let qvc = 0
let qtries = 0
let qdone = 0
let qtstop = 0
let qtmax = 0
let qpick = -1
let qlock = -1
let qklock = 0
let qslot = 0
let qfp = vector(2)*0
let qs = 0
let qvp = 0
let qx = 0
op
let const.qvs = v(vdd)
let const.qvth = const.qvs/2
while const.qband < 8
  let const.qbit2 = floor(const.qband/4)
  let const.qbit1 = floor(const.qband/2) - 2*const.qbit2
  let const.qbit0 = const.qband - 2*floor(const.qband/2)
  let const.qlevel = const.qbit0*const.qvs
  alter vb0 dc = $&const.qlevel
  let const.qlevel = const.qbit1*const.qvs
  alter vb1 dc = $&const.qlevel
  let const.qlevel = const.qbit2*const.qvs
  alter vb2 dc = $&const.qlevel
  if const.qband > 0
    let const.qtg = 0.9/const.qf[11*const.qband - 1]
  end
  let const.qk = 10
  while const.qk >= 0
    let const.qi = 11*const.qband + const.qk
    let const.qvc = (0.3 + 0.05*const.qk)*const.qvs
    alter vc dc = $&const.qvc
    let const.qtries = 0
    let const.qdone = 0
    * a point: trap at about 50 steps a cycle, 6 whole periods (rising edges 3 to 9); step and
    * length follow a guess of the period from the points before. A period under 0.7 of the
    * guess, or fewer than 9 rising edges, runs again with the period shown or 8 times longer,
    * 10 runs at most; a point that never gives 6 whole periods voids the figures. The probes
    * ta, tb, t2, t3 may fail while a point is found.
    while const.qdone = 0
      let const.qtstop = 11*const.qtg
      let const.qtmax = const.qtg/50
      tran $&const.qtmax $&const.qtstop 0 $&const.qtmax
      let ta = -1
      let tb = -1
      let t2 = -1
      let t3 = -1
      meas tran ta when v(out)=$&const.qvth rise=3
      meas tran tb when v(out)=$&const.qvth rise=9
      if tb > 0
        let tper = (tb - ta)/6
        if tper < 0.7*const.qtg
          let const.qtg = tper
        else
          * power of the whole ring (mirror, band inverters, dummies, tap buffer into 20 fF) and
          * duty of out as the time average of v(out) over Vdd
          meas tran iavg avg i(vdd) from=$&ta to=$&tb
          meas tran vavg avg v(out) from=$&ta to=$&tb
          let const.qf[const.qi] = 1/tper
          let const.qpw[const.qi] = -iavg*const.qvs
          let const.qdy[const.qi] = 100*vavg/const.qvs
          let const.qdone = 1
        end
      else
        meas tran t2 when v(out)=$&const.qvth rise=1
        meas tran t3 when v(out)=$&const.qvth rise=2
        if t3 > 0
          let const.qtg = 1.05*(t3 - t2)
        else
          let const.qtg = 8*const.qtg
        end
      end
      let const.qtries = const.qtries + 1
      if const.qtries >= 10
        if const.qdone = 0
          let const.qbad = const.qbad + 1
          let const.qdone = 1
        end
      end
      destroy all
    end
    if const.qk < 10
      if const.qf[const.qi] > 0
        let const.qtg = 1.05/const.qf[const.qi]
        if const.qf[const.qi + 1] > const.qf[const.qi]
          let const.qtg = const.qtg*const.qf[const.qi + 1]/const.qf[const.qi]
        end
      end
    end
    let const.qk = const.qk - 1
  end
  let const.qband = const.qband + 1
end
* band 7 at Vctrl = Vdd, the VCO's maximum, for the divider's budget (printed as fvdd_mhz); same rules, 6 runs at most
alter vc dc = $&const.qvs
let const.qtg = 0.9/const.qf[87]
let const.qvc = -1
let const.qtries = 0
while const.qtries < 6
  let const.qtstop = 11*const.qtg
  let const.qtmax = const.qtg/50
  tran $&const.qtmax $&const.qtstop 0 $&const.qtmax
  let ta = -1
  let tb = -1
  meas tran ta when v(out)=$&const.qvth rise=3
  meas tran tb when v(out)=$&const.qvth rise=9
  let const.qtries = const.qtries + 1
  if tb > 0
    let tper = (tb - ta)/6
    if tper < 0.7*const.qtg
      let const.qtg = tper
    else
      let const.qvc = 1e-6/tper
      let const.qtries = 6
    end
  else
    let const.qtg = 2*const.qtg
  end
  destroy all
end
* the band that the logic picks for 800 MHz: the one whose frequency at the preset tap 0.55 Vdd
* (grid point 5) is nearest 800 MHz; its lock point is where its curve crosses 800 MHz (linear
* between the grid points, the crossing nearest 0.55 Vdd), qslot the grid step that holds it
if const.qbad = 0
  let const.qk = 1e12
  let const.qband = 0
  while const.qband < 8
    if abs(const.qf[11*const.qband + 5] - 800e6) < const.qk
      let const.qk = abs(const.qf[11*const.qband + 5] - 800e6)
      let const.qpick = const.qband
    end
    let const.qband = const.qband + 1
  end
  let const.qk = 1e9
  let const.qi = 0
  while const.qi < 10
    let const.qtries = 11*const.qpick + const.qi
    if const.qf[const.qtries] <= 800e6
      if const.qf[const.qtries + 1] > 800e6
        let const.qx = 0.3 + 0.05*(const.qi + (800e6 - const.qf[const.qtries])/(const.qf[const.qtries + 1] - const.qf[const.qtries]))
        if abs(const.qx - 0.55) < const.qk
          let const.qk = abs(const.qx - 0.55)
          let const.qlock = const.qx
          let const.qslot = const.qi
          let const.qklock = (const.qf[const.qtries + 1] - const.qf[const.qtries])/(0.05*const.qvs)
        end
      end
    end
    let const.qi = const.qi + 1
  end
end
* supply pushing: the picked band at the lock point's Vctrl (in volts, held) with Vdd 0.05 V above
* and below, the band bits and the threshold at that Vdd; the grid points' rules, 10 runs at most
if const.qlock > 0
  let const.qbit2 = floor(const.qpick/4)
  let const.qbit1 = floor(const.qpick/2) - 2*const.qbit2
  let const.qbit0 = const.qpick - 2*floor(const.qpick/2)
  let const.qx = const.qlock*const.qvs
  alter vc dc = $&const.qx
  let const.qs = 0
  while const.qs < 2
    let const.qvp = const.qvs + 0.05 - 0.1*const.qs
    let const.qvth = const.qvp/2
    alter vdd dc = $&const.qvp
    let const.qlevel = const.qbit0*const.qvp
    alter vb0 dc = $&const.qlevel
    let const.qlevel = const.qbit1*const.qvp
    alter vb1 dc = $&const.qlevel
    let const.qlevel = const.qbit2*const.qvp
    alter vb2 dc = $&const.qlevel
    let const.qtg = 1.1/800e6
    let const.qtries = 0
    let const.qdone = 0
    while const.qdone = 0
      let const.qtstop = 11*const.qtg
      let const.qtmax = const.qtg/50
      tran $&const.qtmax $&const.qtstop 0 $&const.qtmax
      let ta = -1
      let tb = -1
      let t2 = -1
      let t3 = -1
      meas tran ta when v(out)=$&const.qvth rise=3
      meas tran tb when v(out)=$&const.qvth rise=9
      if tb > 0
        let tper = (tb - ta)/6
        if tper < 0.7*const.qtg
          let const.qtg = tper
        else
          let const.qfp[const.qs] = 1/tper
          let const.qdone = 1
        end
      else
        meas tran t2 when v(out)=$&const.qvth rise=1
        meas tran t3 when v(out)=$&const.qvth rise=2
        if t3 > 0
          let const.qtg = 1.05*(t3 - t2)
        else
          let const.qtg = 8*const.qtg
        end
      end
      let const.qtries = const.qtries + 1
      if const.qtries >= 10
        let const.qdone = 1
      end
      destroy all
    end
    let const.qs = const.qs + 1
  end
end
setplot const
if qvc > 0
  echo "fvdd_mhz = $&qvc"
else
  echo "vco: band 7 at Vctrl = Vdd gave no 6 whole periods"
end
if qbad > 0
  echo "vco: $&qbad points never gave 6 whole periods; the figures are void"
  echo "fmin_mhz = failed"
  echo "fmax_mhz = failed"
  echo "overlap_min_pct = failed"
  echo "band_pick = failed"
  echo "lock_vdd = failed"
  echo "kvco_lock_mhz_per_v = failed"
  echo "band_ratio_lock = failed"
  echo "push_mhz_per_v = failed"
else
  let fm = qf/1e6
  let fmin = fm[0]
  let fmax = fm[87]
  echo "fmin_mhz = $&fmin"
  echo "fmax_mhz = $&fmax"
  * least overlap of the seven pairs: (f_high(i) - f_low(i+1)) over the mean of the two band
  * centres, a centre being (f_low + f_high)/2
  let ovmin = 1e9
  let j = 0
  while j < 7
    let clo = (fm[11*j] + fm[11*j + 10])/2
    let chi = (fm[11*j + 11] + fm[11*j + 21])/2
    let ov = 100*(fm[11*j + 10] - fm[11*j + 11])/((clo + chi)/2)
    if ov < ovmin
      let ovmin = ov
    end
    let j = j + 1
  end
  echo "overlap_min_pct = $&ovmin"
  let j = 0
  while j < 8
    let cv = fm[11*j, 11*j + 10]
    echo "vco curve of band $&j in MHz at Vctrl 0.30 to 0.80 Vdd: $&cv"
    let j = j + 1
  end
  let j = 0
  while j < 8
    let flo = fm[11*j]
    let fhi = fm[11*j + 10]
    * slope from 0.50 to 0.60 Vdd
    let kv = (fm[11*j + 6] - fm[11*j + 4])/(0.1*qvs)
    echo "band{$&j}_flo_mhz = $&flo"
    echo "band{$&j}_fhi_mhz = $&fhi"
    echo "band{$&j}_kvco_mhz_per_v = $&kv"
    let j = j + 1
  end
  * the logic's band for 800 MHz and its lock point (found above): the slope of the grid step that
  * holds the lock point, band 7 over band 0 there (each on its own curve, linear between the grid
  * points), the duty at the grid point nearest it, and the pushing runs' (f+ - f-)/0.1 V
  echo "band_pick = $&qpick"
  if qlock > 0
    let kl = qklock/1e6
    let pos = (qlock - 0.3)/0.05 - qslot
    let r0 = fm[qslot] + pos*(fm[qslot + 1] - fm[qslot])
    let r7 = fm[77 + qslot] + pos*(fm[78 + qslot] - fm[77 + qslot])
    let rl = r7/r0
    echo "lock_vdd = $&qlock"
    echo "kvco_lock_mhz_per_v = $&kl"
    echo "band_ratio_lock = $&rl"
    let dsel = qdy[11*qpick + floor((qlock - 0.3)/0.05 + 0.5)]
    echo "duty800_pct = $&dsel"
    let fpu = qfp[0]/1e6
    let fpd = qfp[1]/1e6
    echo "vco: band $&qpick at Vctrl $&qlock of Vdd, Vdd + 0.05 V: $&fpu MHz, Vdd - 0.05 V: $&fpd MHz"
    let push = -1e12
    if qfp[0] > 0
      if qfp[1] > 0
        let push = (fpu - fpd)/0.1
      end
    end
    if push > -1e12
      echo "push_mhz_per_v = $&push"
    else
      echo "vco: a pushing run never gave 6 whole periods"
      echo "push_mhz_per_v = failed"
    end
  else
    echo "vco: band $&qpick, the logic's band for 800 MHz, does not cross 800 MHz between 0.3 and 0.8 Vdd"
    echo "lock_vdd = failed"
    echo "kvco_lock_mhz_per_v = failed"
    echo "band_ratio_lock = failed"
    echo "push_mhz_per_v = failed"
  end
  * band 7 at 800 MHz, linear between the two points that bracket it
  let psel = -1
  let k = 0
  while k < 10
    let fa = fm[77 + k]
    let fb = fm[78 + k]
    if fa <= 800
      if fb > 800
        let psel = 1e3*(qpw[77 + k] + (qpw[78 + k] - qpw[77 + k])*(800 - fa)/(fb - fa))
      end
    end
    let k = k + 1
  end
  if psel > 0
    echo "ring_power_mw = $&psel"
  else
    echo "vco: band 7 does not cross 800 MHz between 0.3 and 0.8 Vdd, so ring_power_mw is not printed"
  end
  let dmin = vecmin(qdy)
  let dmax = vecmax(qdy)
  echo "duty_min_pct = $&dmin"
  echo "duty_max_pct = $&dmax"
end
.endc
.end
