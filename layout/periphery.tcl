# periphery.tcl: ring_bias, the bias tile at the left end of the ring's row of stage tiles (Magic batch script).
#   cd /work/main && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/periphery.tcl
# Holds, from cells/vco_ring.spice, the 1:1 mirror (MN1A..MN1H in series, the diode MP1) and the band-bit
# inverters XB0..XB2. Writes build/layout/ring_bias.mag and .gds; the DRC count, the extracted netlist and
# the LVS reference go to build/layout_bias/. All dimensions in um.
# Its right edge abuts the first vco_stage tile: the same height, rails and metal3 bus lines.

# ---- abutment to the first vco_stage tile on the right edge (x = W) ----
# metal3 bus centre lines: those of the stage tile (0.4 wide, at least 0.7 apart: m3 gap 0.3)
set bus(b2)    1.495
set bus(b0)    3.200
set bus(b1)    3.900
set bus(vctrl) 6.075
set bus(vp)    15.530
set bus(b2n)   20.920
set bus(b0n)   24.420
set bus(b1n)   25.120
set H    26.75                 ;# the stage tile's height; its rails: vss m1 from y 0, vdd m1 up to H
# The stage's n-well covers x >= W from y 8.77 up: ours stops 1.27 short of x = W (nwell spacing), and
# every diffusion keeps 0.445 from x = W, so its implant (0.125 out) stays 0.32 inside the tile.
set wsp  1.27
set dm   0.445

set bw   0.40                  ;# metal3 bus width, as the stage's
set rw   0.60                  ;# metal1 supply rail width
set nstk 2                     ;# mirror stacks: 8*nstk rows of 160/nstk fingers (4 would need H 31.04, over the stage's)
if {$nstk ni {2 4}} {error "nstk must be 2 or 4 (an even count of stacks puts vp at both ends)"}

# ---- floorplan ----
# x: p-tap column | mirror block (m2 ties over its ends) | p-tap column
# y: vss rail, vctrl gate strap, mirror rows (vp, vm1..vm7, vss buses between them), a free band the vp li
#    plate crosses, then the inverters (left) and MP1 (centre) under the n-well, vdd rail
set pn   0.435                 ;# mirror finger pitch: L 0.155 + 2 x 0.055 gate to contact + contact 0.17
set rp   0.84                  ;# row pitch: diff 0.42 + a 0.42 gap holding a 0.17 li bus 0.17 clear of the strips
set nf   [expr {160 / $nstk}]
set R    [expr {8 * $nstk}]
set yb   1.50                  ;# bottom of the lowest row
set yT   [expr {$yb + 0.42 + ($R - 1) * $rp}]
if {$yT + 3.08 > $H} {error "mirror too tall for H"}   ;# MP1's band: 0.8 of vp bus, 1.41 of diff, 0.87 of n-tap and rail
set pinv 1.0                   ;# inverter pitch
set xt0  0.32                  ;# left p-tap column
set xb0  [expr {$xt0 + 0.68}]
set xi0  [expr {$xb0 + 4.8}]   ;# first inverter's gate centre: its stubs 0.2 right of the vp stub's
set xb1  [expr {$xb0 + 0.725 + ($nf - 1) * $pn}]
set xt1  [expr {$xb1 + 0.27}]
set W    [expr {$xt1 + 0.41 + $dm}]

# ---- drawing helpers ----
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc plabel {net layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $net c $layer
    port make [expr {[lsearch {vctrl vp b0 b1 b2 b0n b1n b2n vdd vss} $net] + 1}]
}
proc v1 {x y} {rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}
proc v2 {x y} {rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]}

# A net's metal1 pad at (x, ypin) to its metal3 bus: via1, a metal2 stub, via2; the bus runs from x0 to W.
# Hazard: stubs own their x over the whole height; no other metal2 may sit at that x.
proc stub {net x ypin x0} {
    global bus bw W
    set y $bus($net)
    v1 $x $ypin
    rect m2 [expr {$x - 0.14}] [expr {min($y, $ypin) - 0.2}] [expr {$x + 0.14}] [expr {max($y, $ypin) + 0.2}]
    v2 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 $x0 [expr {$y - $bw / 2}] $W [expr {$y + $bw / 2}]
    plabel $net m3 [expr {$W - 0.3}] [expr {$y - $bw / 2}] $W [expr {$y + $bw / 2}]
}

# A metal2 tie joining the buses of one mirror node at x; li-only buses get an mcon and a metal1 pad.
proc tie {x ys pad} {
    foreach y $ys {
        if {$pad} {
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
        }
        v1 $x $y
    }
    rect m2 [expr {$x - 0.14}] [expr {[tcl::mathfunc::min {*}$ys] - 0.18}] \
        [expr {$x + 0.14}] [expr {[tcl::mathfunc::max {*}$ys] + 0.18}]
}

foreach n [array names bus] {
    foreach m [array names bus] {
        if {$n ne $m && abs($bus($n) - $bus($m)) < 0.7 - 1e-6} {error "buses $n and $m closer than 0.7 um"}
    }
    if {$bus($n) < 0.4 || $bus($n) > $H - 0.4} {error "bus $n outside the tile"}
}

file mkdir build/layout build/layout_bias
drc off
snap internal
load ring_bias -silent

# ---- rails, substrate and well taps ----
rect m1 0 0 $W $rw
rect psd 0.2 0.13 [expr {$W - $dm}] 0.54
rect li 0.24 0.25 [expr {$W - $dm - 0.04}] 0.42
rect psc 0.32 0.25 [expr {$W - $dm - 0.12}] 0.42
rect mcon 0.32 0.25 [expr {$W - $dm - 0.12}] 0.42
rect m1 0 [expr {$H - $rw}] $W $H
set xw [expr {$W - $wsp}]              ;# right end of the n-well
rect nwell 0 [expr {$H - 2.48}] $xw $H
rect nsd 0.2 [expr {$H - 0.6}] [expr {$xw - 0.18}] [expr {$H - 0.19}]
rect li 0.24 [expr {$H - 0.48}] [expr {$xw - 0.22}] [expr {$H - 0.31}]
rect nsc 0.32 [expr {$H - 0.48}] [expr {$xw - 0.3}] [expr {$H - 0.31}]
rect mcon 0.32 [expr {$H - 0.48}] [expr {$xw - 0.3}] [expr {$H - 0.31}]
set ytap [expr {$H - 2.61}]            ;# p-tap columns stop 0.13 short of the n-well
foreach xt [list $xt0 $xt1] {
    rect psd $xt 0.13 [expr {$xt + 0.41}] $ytap
    rect li [expr {$xt + 0.12}] 0.17 [expr {$xt + 0.29}] [expr {$ytap - 0.04}]
    rect psc [expr {$xt + 0.12}] 0.25 [expr {$xt + 0.29}] [expr {$ytap - 0.12}]
    rect mcon [expr {$xt + 0.12}] 0.25 [expr {$xt + 0.29}] [expr {$ytap - 0.12}]
    rect m1 [expr {$xt + 0.09}] 0 [expr {$xt + 0.32}] [expr {$ytap - 0.06}]
}

# ---- mirror MN1: rows of nf fingers W 0.42 L 0.155 under continuous vertical gates (all vctrl) ----
# Row r lies between buses r and r+1. Stacks alternate direction (vp..vss down, vss..vp up) and share end buses.
# Strip j goes up to bus r when j and r have the same parity, else down to bus r+1.
proc node {r} {
    set q [expr {($r / 8) % 2 ? 8 - $r % 8 : $r % 8}]
    return [expr {$q == 0 ? "vp" : ($q == 8 ? "vss" : "vm$q")}]
}
proc ybus {r} {global yT rp; return [expr {$yT - $r * $rp + 0.21}]}
for {set r 0} {$r < $R} {incr r} {
    set yt [expr {$yT - $r * $rp}]
    set ym [expr {$yt - 0.21}]
    rect ndiff $xb0 [expr {$yt - 0.42}] $xb1 $yt
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$xb0 + 0.06 + $j * $pn}]
        rect ndc $x [expr {$ym - 0.085}] [expr {$x + 0.17}] [expr {$ym + 0.085}]
        if {$j % 2 == $r % 2} {
            rect li $x [expr {$ym - 0.165}] [expr {$x + 0.17}] [expr {[ybus $r] + 0.085}]
        } else {
            rect li $x [expr {[ybus [expr {$r + 1}]] - 0.085}] [expr {$x + 0.17}] [expr {$ym + 0.165}]
        }
    }
}
for {set i 0} {$i < $nf} {incr i} {
    set x [expr {$xb0 + 0.285 + $i * $pn}]
    rect poly $x [expr {$yb - 0.75}] [expr {$x + 0.155}] [expr {$yT + 0.13}]
}
# gate strap along the bottom: poly bar, contacts, li and metal1 (vctrl)
rect poly [expr {$xb0 + 0.285}] [expr {$yb - 0.75}] [expr {$xb1 - 0.285}] [expr {$yb - 0.48}]
rect li [expr {$xb0 + 0.285}] [expr {$yb - 0.70}] [expr {$xb1 - 0.285}] [expr {$yb - 0.53}]
rect pc [expr {$xb0 + 0.365}] [expr {$yb - 0.70}] [expr {$xb1 - 0.365}] [expr {$yb - 0.53}]
rect mcon [expr {$xb0 + 0.365}] [expr {$yb - 0.70}] [expr {$xb1 - 0.365}] [expr {$yb - 0.53}]
rect m1 [expr {$xb0 + 0.305}] [expr {$yb - 0.745}] [expr {$xb1 - 0.305}] [expr {$yb - 0.485}]
# buses: li along the block; vp and vss carry the current sideways, so they get metal1 too
set ties {}
for {set r 0} {$r <= $R} {incr r} {
    set y [ybus $r]
    set n [node $r]
    rect li [expr {$xb0 + 0.06}] [expr {$y - 0.085}] [expr {$xb1 - 0.06}] [expr {$y + 0.085}]
    if {$n eq "vp" || $n eq "vss"} {
        rect mcon [expr {$xb0 + 0.06}] [expr {$y - 0.085}] [expr {$xb1 - 0.06}] [expr {$y + 0.085}]
        if {$r == 0} {
            rect m1 $xb0 [expr {$y - 0.115}] $xb1 [expr {$y + 0.295}]
            set y [expr {$y + 0.09}]
        } elseif {$r == $R} {
            rect m1 $xb0 [expr {$y - 0.13}] $xb1 [expr {$y + 0.13}]
        } elseif {$n eq "vss"} {
            rect li [expr {$xt0 + 0.12}] [expr {$y - 0.085}] [expr {$xt1 + 0.29}] [expr {$y + 0.085}]
            rect m1 [expr {$xt0 + 0.09}] [expr {$y - 0.2}] [expr {$xt1 + 0.32}] [expr {$y + 0.2}]
        } else {
            rect m1 $xb0 [expr {$y - 0.2}] $xb1 [expr {$y + 0.2}]
        }
    }
    dict lappend ties $n $y
}
# metal2 ties: vm1, vm3, vm5, vm7 and vp over the left end, vm2, vm4, vm6 and vp over the right end
foreach n {vm1 vm3 vm5 vm7 vp} i {0 1 2 3 4} {
    tie [expr {$xb0 + 0.4 + 0.6 * $i}] [dict get $ties $n] [expr {$n ne "vp"}]
}
foreach n {vm2 vm4 vm6 vp} i {0 1 2 3} {
    tie [expr {$xb1 - 0.4 - 0.6 * $i}] [dict get $ties $n] [expr {$n ne "vp"}]
}

# ---- MP1: 26 fingers W 1.41 L 0.18 in the n-well; sources up to the n-tap, drains and gates down to vp ----
set pp  0.46
set xp0 [expr {$xb0 + round((($xb1 - $xb0) - (0.75 + 25 * $pp)) / 0.01) * 0.005}]
set yp  [expr {$H - 2.28}]             ;# bottom of MP1's diff
rect pdiff $xp0 $yp [expr {$xp0 + 0.75 + 25 * $pp}] [expr {$yp + 1.41}]
for {set j 0} {$j <= 26} {incr j} {
    set x [expr {$xp0 + 0.06 + $j * $pp}]
    rect pdc $x [expr {$yp + 0.06}] [expr {$x + 0.17}] [expr {$yp + 1.35}]
    if {$j % 2 == 0} {
        rect li $x [expr {$yp - 0.02}] [expr {$x + 0.17}] [expr {$H - 0.31}]
    } else {
        rect li $x [expr {$yp - 0.32}] [expr {$x + 0.17}] [expr {$yp + 1.43}]
    }
}
for {set i 0} {$i < 26} {incr i} {
    set x [expr {$xp0 + 0.285 + $i * $pp}]
    rect poly $x [expr {$yp - 0.455}] [expr {$x + 0.18}] [expr {$yp + 1.54}]
}
set xg1 [expr {$xp0 + 0.285 + 25 * $pp + 0.18}]
rect poly [expr {$xp0 + 0.285}] [expr {$yp - 0.455}] $xg1 [expr {$yp - 0.185}]
rect pc [expr {$xp0 + 0.365}] [expr {$yp - 0.405}] [expr {$xg1 - 0.08}] [expr {$yp - 0.235}]
rect li [expr {$xp0 + 0.06}] [expr {$yT + 0.125}] [expr {$xp0 + 0.69 + 25 * $pp}] [expr {$yp - 0.235}]

# ---- band-bit inverters XBk: b_k in, b_kn out; pfet W 1.00 in the n-well over nfet W 0.42, L 0.15 ----
set ypd [expr {$H - 1.87}]             ;# pfet diff bottom (top at H - 0.87, 0.27 under the n-tap)
set ynd [expr {$H - 3.29}]             ;# nfet diff bottom (top 0.39 under the n-well)
set ypin [expr {$H - 2.365}]           ;# in/out pads between the two
foreach k {0 1 2} {
    set c [expr {$xi0 + $k * $pinv}]
    rect pdiff [expr {$c - 0.36}] $ypd [expr {$c + 0.36}] [expr {$ypd + 1.0}]
    rect ndiff [expr {$c - 0.36}] $ynd [expr {$c + 0.36}] [expr {$ynd + 0.42}]
    foreach x [list [expr {$c - 0.3}] [expr {$c + 0.13}]] {
        rect pdc $x [expr {$ypd + 0.06}] [expr {$x + 0.17}] [expr {$ypd + 0.94}]
        rect ndc $x [expr {$ynd + 0.125}] [expr {$x + 0.17}] [expr {$ynd + 0.295}]
    }
    rect li [expr {$c - 0.3}] [expr {$ypd - 0.02}] [expr {$c - 0.13}] [expr {$H - 0.31}]
    rect li [expr {$c - 0.3}] [expr {$H - 3.65}] [expr {$c - 0.13}] [expr {$ynd + 0.375}]
    rect li [expr {$c + 0.13}] [expr {$ynd + 0.045}] [expr {$c + 0.3}] [expr {$ypd + 1.02}]
    rect poly [expr {$c - 0.075}] [expr {$ynd - 0.13}] [expr {$c + 0.075}] [expr {$ypd + 1.13}]
    rect poly [expr {$c - 0.38}] [expr {$ypin - 0.135}] [expr {$c + 0.075}] [expr {$ypin + 0.135}]
    rect li [expr {$c - 0.3}] [expr {$ypin - 0.165}] [expr {$c - 0.13}] [expr {$ypin + 0.165}]
    rect pc [expr {$c - 0.3}] [expr {$ypin - 0.085}] [expr {$c - 0.13}] [expr {$ypin + 0.085}]
    foreach x [list [expr {$c - 0.215}] [expr {$c + 0.215}]] {
        rect mcon [expr {$x - 0.085}] [expr {$ypin - 0.085}] [expr {$x + 0.085}] [expr {$ypin + 0.085}]
        rect m1 [expr {$x - 0.13}] [expr {$ypin - 0.235}] [expr {$x + 0.13}] [expr {$ypin + 0.235}]
    }
    stub b$k [expr {$c - 0.215}] $ypin 0
    stub b${k}n [expr {$c + 0.215}] $ypin [expr {$c + 0.015}]
}
rect li [expr {$xt0 + 0.12}] [expr {$H - 3.65}] [expr {$xi0 + 2 * $pinv - 0.13}] [expr {$H - 3.48}]   ;# nfet sources to the tap
if {$xi0 + 2 * $pinv + 0.6 > $xp0} {error "inverters run into MP1"}

# ---- vctrl and vp to their buses ----
stub vctrl [expr {$xb0 + 3.4}] [expr {$yb - 0.615}] 0
stub vp    [expr {$xb0 + 4.0}] [expr {[ybus 0] + 0.09}] [expr {$xb0 + 3.8}]

# ---- ports ----
plabel vdd m1 0 [expr {$H - $rw}] $W $H
plabel vss m1 0 0 $W $rw

# ---- DRC, outputs, extraction ----
select top cell
drc style drc(full)
drc check
drc catchup
set errs [drc listall why]
set nerr 0
foreach {why boxes} $errs {
    incr nerr [llength $boxes]
    puts "DRC: $why ([llength $boxes]): [lrange $boxes 0 3]"
}
puts [format "ring_bias: W %.3f um, H %.3f um, DRC errors %d" $W $H $nerr]
set fo [open build/layout_bias/drc.txt w]
puts $fo $nerr
close $fo

# Hazard: "save" with a path names the cell after the path; write from inside the folder.
cd build/layout
save ring_bias
gds write ring_bias
cd ../layout_bias
extract all
ext2spice lvs
ext2spice -o ring_bias.spice
cd ../..

# LVS reference: the same device lines, copied from the ring's netlist
set fi [open cells/vco_ring.spice]
set fo [open build/layout_bias/ring_bias_ref.spice w]
puts $fo "* ring_bias: LVS reference, the bias devices of cells/vco_ring.spice"
puts $fo ".subckt ring_bias vctrl vp b0 b1 b2 b0n b1n b2n vdd vss"
foreach line [split [read $fi] "\n"] {
    if {[regexp {^X(MN1[A-H]|MP1|B[0-2][NP]) } $line]} {puts $fo $line}
}
puts $fo ".ends ring_bias"
close $fi
close $fo
quit -noprompt
