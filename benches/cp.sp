cp bench: pump current, flatness, UP/DN match, leakage, power, switched charge of equal pulses
* Static states: a transient each over a vctrl staircase held by Vvc, 0.30 to 0.80 Vdd in
* 0.01 Vdd steps, level k reached 20 ns after (k - 0.5) us and read at k us
Vvc vcs 0 pwl(0 {0.30*vdd} 500n {0.30*vdd} 520n {0.31*vdd} 1500n {0.31*vdd} 1520n {0.32*vdd} 2500n {0.32*vdd}
+ 2520n {0.33*vdd} 3500n {0.33*vdd} 3520n {0.34*vdd} 4500n {0.34*vdd} 4520n {0.35*vdd} 5500n {0.35*vdd}
+ 5520n {0.36*vdd} 6500n {0.36*vdd} 6520n {0.37*vdd} 7500n {0.37*vdd} 7520n {0.38*vdd} 8500n {0.38*vdd}
+ 8520n {0.39*vdd} 9500n {0.39*vdd} 9520n {0.40*vdd} 10500n {0.40*vdd} 10520n {0.41*vdd} 11500n {0.41*vdd}
+ 11520n {0.42*vdd} 12500n {0.42*vdd} 12520n {0.43*vdd} 13500n {0.43*vdd} 13520n {0.44*vdd} 14500n {0.44*vdd}
+ 14520n {0.45*vdd} 15500n {0.45*vdd} 15520n {0.46*vdd} 16500n {0.46*vdd} 16520n {0.47*vdd} 17500n {0.47*vdd}
+ 17520n {0.48*vdd} 18500n {0.48*vdd} 18520n {0.49*vdd} 19500n {0.49*vdd} 19520n {0.50*vdd} 20500n {0.50*vdd}
+ 20520n {0.51*vdd} 21500n {0.51*vdd} 21520n {0.52*vdd} 22500n {0.52*vdd} 22520n {0.53*vdd} 23500n {0.53*vdd}
+ 23520n {0.54*vdd} 24500n {0.54*vdd} 24520n {0.55*vdd} 25500n {0.55*vdd} 25520n {0.56*vdd} 26500n {0.56*vdd}
+ 26520n {0.57*vdd} 27500n {0.57*vdd} 27520n {0.58*vdd} 28500n {0.58*vdd} 28520n {0.59*vdd} 29500n {0.59*vdd}
+ 29520n {0.60*vdd} 30500n {0.60*vdd} 30520n {0.61*vdd} 31500n {0.61*vdd} 31520n {0.62*vdd} 32500n {0.62*vdd}
+ 32520n {0.63*vdd} 33500n {0.63*vdd} 33520n {0.64*vdd} 34500n {0.64*vdd} 34520n {0.65*vdd} 35500n {0.65*vdd}
+ 35520n {0.66*vdd} 36500n {0.66*vdd} 36520n {0.67*vdd} 37500n {0.67*vdd} 37520n {0.68*vdd} 38500n {0.68*vdd}
+ 38520n {0.69*vdd} 39500n {0.69*vdd} 39520n {0.70*vdd} 40500n {0.70*vdd} 40520n {0.71*vdd} 41500n {0.71*vdd}
+ 41520n {0.72*vdd} 42500n {0.72*vdd} 42520n {0.73*vdd} 43500n {0.73*vdd} 43520n {0.74*vdd} 44500n {0.74*vdd}
+ 44520n {0.75*vdd} 45500n {0.75*vdd} 45520n {0.76*vdd} 46500n {0.76*vdd} 46520n {0.77*vdd} 47500n {0.77*vdd}
+ 47520n {0.78*vdd} 48500n {0.78*vdd} 48520n {0.79*vdd} 49500n {0.79*vdd} 49520n {0.80*vdd})
Vdd vdd 0 {vdd}

* ---- drivers, on a supply of their own ----
* up, upn, dn, dnn through inv_2, the PFD's output cells, so each source carries the complement;
* en, the code and bias_en through buf_4, the logic's port buffer
Vdr vdr 0 {vdd}
Vbe bens 0 {vdd}
Ven ens 0 {vdd}
Vup  upb  0 pulse(0 0 1 50p 50p 300p 40n)
Vupn upnb 0 pulse(0 0 1 50p 50p 300p 40n)
Vdn  dnb  0 pulse(0 0 1 50p 50p 300p 40n)
Vdnn dnnb 0 pulse(0 0 1 50p 50p 300p 40n)
Vc0 c0s 0 0
Vc1 c1s 0 0
Vc2 c2s 0 0
Vc3 c3s 0 0
Vc4 c4s 0 0
Vc5 c5s 0 0
Xbe bens 0 0 vdr vdr ben sky130_fd_sc_hd__buf_4
Xen ens 0 0 vdr vdr en sky130_fd_sc_hd__buf_4
Xc0 c0s 0 0 vdr vdr c0 sky130_fd_sc_hd__buf_4
Xc1 c1s 0 0 vdr vdr c1 sky130_fd_sc_hd__buf_4
Xc2 c2s 0 0 vdr vdr c2 sky130_fd_sc_hd__buf_4
Xc3 c3s 0 0 vdr vdr c3 sky130_fd_sc_hd__buf_4
Xc4 c4s 0 0 vdr vdr c4 sky130_fd_sc_hd__buf_4
Xc5 c5s 0 0 vdr vdr c5 sky130_fd_sc_hd__buf_4
Xup  upb  0 0 vdr vdr up  sky130_fd_sc_hd__inv_2
Xupn upnb 0 0 vdr vdr upn sky130_fd_sc_hd__inv_2
Xdn  dnb  0 0 vdr vdr dn  sky130_fd_sc_hd__inv_2
Xdnn dnnb 0 0 vdr vdr dnn sky130_fd_sc_hd__inv_2

* ---- the pump for the static states: vctrl held, so its current is Vvc's ----
Xb ben nbias vdd 0 bias
Xdut up upn dn dnn en c0 c1 c2 c3 c4 c5 nbias vcs vdd 0 cp

.save v(vcs) i(vvc) i(vdd) v(up) v(dn)

.control
* the supply of this corner, from the source itself
let vdv = @vdd[dc]
set vdv = "$&vdv"
set flmax = 0
set mtmax = 0
set lkmax = 0
* Gear: trapezoidal rings for hundreds of pA on vctrl's capacitance after each step
option method=gear
* code 63 is the DAC's top (the trim's code at ss near the window's top); code 16 comes last,
* as the pulse run below keeps its state
foreach code 4 31 63 16
  if $code = 4
    alter vc0 dc = 0
    alter vc1 dc = 0
    alter vc2 dc = $vdv
    alter vc3 dc = 0
    alter vc4 dc = 0
    alter vc5 dc = 0
  end
  if $code = 31
    alter vc0 dc = $vdv
    alter vc1 dc = $vdv
    alter vc2 dc = $vdv
    alter vc3 dc = $vdv
    alter vc4 dc = $vdv
    alter vc5 dc = 0
  end
  if $code = 63
    alter vc0 dc = $vdv
    alter vc1 dc = $vdv
    alter vc2 dc = $vdv
    alter vc3 dc = $vdv
    alter vc4 dc = $vdv
    alter vc5 dc = $vdv
  end
  if $code = 16
    alter vc0 dc = 0
    alter vc1 dc = 0
    alter vc2 dc = 0
    alter vc3 dc = 0
    alter vc4 dc = $vdv
    alter vc5 dc = 0
  end
  * states: 1 up, 2 dn, 3 off, 4 idle
  foreach st 1 2 3 4
    if $st = 1
      alter ven dc = $vdv
      alter @vup[pulse] = [ 0 0 1 50p 50p 300p 40n ]
      alter @vupn[pulse] = [ $vdv $vdv 1 50p 50p 300p 40n ]
      alter @vdn[pulse] = [ $vdv $vdv 1 50p 50p 300p 40n ]
      alter @vdnn[pulse] = [ 0 0 1 50p 50p 300p 40n ]
    end
    if $st = 2
      alter ven dc = $vdv
      alter @vup[pulse] = [ $vdv $vdv 1 50p 50p 300p 40n ]
      alter @vupn[pulse] = [ 0 0 1 50p 50p 300p 40n ]
      alter @vdn[pulse] = [ 0 0 1 50p 50p 300p 40n ]
      alter @vdnn[pulse] = [ $vdv $vdv 1 50p 50p 300p 40n ]
    end
    if $st = 3
      alter ven dc = 0
      alter @vup[pulse] = [ 0 0 1 50p 50p 300p 40n ]
      alter @vupn[pulse] = [ $vdv $vdv 1 50p 50p 300p 40n ]
      alter @vdn[pulse] = [ 0 0 1 50p 50p 300p 40n ]
      alter @vdnn[pulse] = [ $vdv $vdv 1 50p 50p 300p 40n ]
    end
    if $st = 4
      alter ven dc = $vdv
      alter @vup[pulse] = [ $vdv $vdv 1 50p 50p 300p 40n ]
      alter @vupn[pulse] = [ 0 0 1 50p 50p 300p 40n ]
      alter @vdn[pulse] = [ $vdv $vdv 1 50p 50p 300p 40n ]
      alter @vdnn[pulse] = [ 0 0 1 50p 50p 300p 40n ]
    end
    * off and idle read pA: 20 ns steps at most, where 50 ns steps misread B's settling after
    * each level's step by up to 0.8 nA (ss); up and dn read uA and keep 50 ns
    if $st > 2
      tran 1u 50u 0 20n
    else
      tran 1u 50u 0 50n
    end
    * one sample a level, at the end of its hold (index 25 is 0.55 Vdd)
    linearize
    let iv = i(vvc)
    let pw = -i(vdd)*$vdv
    set p_$st = $curplot
  end
  * Iup and Idn from their own plots
  let iu = {$p_1}.iv
  let id = -{$p_2}.iv
  let fl = vecmax(abs(iu/iu[25] - 1))
  let fl2 = vecmax(abs(id/id[25] - 1))
  if fl2 > fl
    let fl = fl2
  end
  if fl > $flmax
    set flmax = "$&fl"
  end
  let lk = vecmax(abs({$p_3}.iv))
  let lk2 = vecmax(abs({$p_4}.iv))
  if lk2 > lk
    let lk = lk2
  end
  if lk > $lkmax
    set lkmax = "$&lk"
  end
  if $code > 4
    let mt = vecmax(abs(iu - id)/((iu + id)/2))
    if mt > $mtmax
      set mtmax = "$&mt"
    end
  end
  let iu_ua = iu[25]*1e6
  let id_ua = id[25]*1e6
  echo "cp_iup_ua_code$code = $&iu_ua"
  echo "cp_idn_ua_code$code = $&id_ua"
  if $code = 16
    set icp16 = "$&iu_ua"
    let pmax = {$p_1}.pw[25]
    let p2 = {$p_2}.pw[25]
    let p3 = {$p_4}.pw[25]
    if p2 > pmax
      let pmax = p2
    end
    if p3 > pmax
      let pmax = p3
    end
    set pmax = "$&pmax"
    let vmv = {$p_1}.v(vcs)[25]
    set vm = "$&vmv"
  end
end

* Iup at 0.55 Vdd, code 16
let cp_icp16_ua = $icp16
* largest |I(v)/I(0.55 Vdd) - 1| of Iup and Idn over the window, codes 4, 16, 31, 63
let cp_flat_pct = $flmax * 100
* largest |Iup - Idn| over their mean over the window, codes 16, 31 and 63
let cp_match_pct = $mtmax * 100
* largest |current into vctrl| off (en = 0) and idle (up = dn = 0), codes 4, 16, 31, 63
let cp_leak_na = $lkmax * 1e9
* bias and pump at code 16, 0.55 Vdd: the largest of the up, dn and idle states
let cp_power_mw = $pmax * 1e3
echo "cp_icp16_ua = $&cp_icp16_ua"
echo "cp_flat_pct = $&cp_flat_pct"
echo "cp_match_pct = $&cp_match_pct"
echo "cp_leak_na = $&cp_leak_na"
echo "cp_power_mw = $&cp_power_mw"

* ---- switched charge: equal up and dn pulses, as in lock, vctrl held at each end of the window ----
* up and dn together for 400 ps at the pump's pins (the PFD's reset pulse), every 40 ns, four times
* from the idle state; codes 16 and 63 at 0.30 and 0.80 Vdd. Each case's current into Vvc and its
* pins go to cp_charge_<code>_<end>.txt; benches/cp_charge.py reads the net charge of the last
* whole cycle (the one before shows it is steady) and prints it as |Q| / Icp, Icp being Iup at
* 0.55 Vdd of the same code above. The net is about 1% of each pulse's charge: trapezoidal steps
* of 50 ps at most with trtol = 1 and reltol = 1e-4 read within 0.35 ps of 2 ps steps at code 16
* (tt), at a sixth of the time of 5 ps steps.
option method=trap
option trtol=1 reltol=1e-4
set wr_singlescale
set wr_vecnames
alter ven dc = $vdv
foreach code 16 63
  if $code = 16
    alter vc0 dc = 0
    alter vc1 dc = 0
    alter vc2 dc = 0
    alter vc3 dc = 0
    alter vc4 dc = $vdv
    alter vc5 dc = 0
  end
  if $code = 63
    alter vc0 dc = $vdv
    alter vc1 dc = $vdv
    alter vc2 dc = $vdv
    alter vc3 dc = $vdv
    alter vc4 dc = $vdv
    alter vc5 dc = $vdv
  end
  foreach end 30 80
    let vend = $vdv * $end / 100
    set vend = "$&vend"
    alter @vvc[pwl] = [ 0 $vend 1 $vend ]
    alter @vup[pulse] = [ $vdv 0 2n 50p 50p 370p 40n ]
    alter @vupn[pulse] = [ 0 $vdv 2n 50p 50p 370p 40n ]
    alter @vdn[pulse] = [ $vdv 0 2n 50p 50p 370p 40n ]
    alter @vdnn[pulse] = [ 0 $vdv 2n 50p 50p 370p 40n ]
    tran 5p 123n 0 50p
    wrdata cp_charge_{$code}_{$end}.txt i(vvc) v(up) v(dn)
  end
end
.endc
.end
