# devices.tcl: drawing procs for the hand-placed SKY130 cells (Magic, microns).
# Shapes are queued by layer and painted by `flush` in a fixed order, residues before
# contacts, so that no contact is ever painted over.

set ::ORDER {nwell ndiff pdiff psd nsd poly li ndc pdc psc nsc pc m1 mcon m2 via1 m3 via2}
array set ::Q {}

proc um {v} { format %.3fum $v }
proc grid {v} { expr {round($v/0.005)*0.005} }   ;# 5 nm manufacturing grid

proc rect {layer x1 y1 x2 y2} {
    lappend ::Q($layer) [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
                              [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}

proc flush {} {
    foreach l $::ORDER {
        if {![info exists ::Q($l)]} continue
        foreach r $::Q($l) {
            lassign $r x1 y1 x2 y2
            box values [um $x1] [um $y1] [um $x2] [um $y2]
            paint $l
        }
    }
    array unset ::Q
    array set ::Q {}
}

# vias as Magic draws them: the box is the metal enclosure around the cut
proc via1 {x y} { rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
proc via2 {x y} { rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] }

# Finger pitch: gate + licon-to-gate 0.055 + licon 0.17 + 0.055.
proc pitch {l} { expr {$l + 0.28} }
proc island_len {n l} { expr {0.30 + $n*[pitch $l]} }

# mosrow: one diffusion island of n fingers; dir up puts the poly bar above the
# diffusion, dn below it (a dn row stacked on an up row shares its gate band).
#   segs  {{gate nf netA netB} ...}  strips run netA netB netA ...; nf even, so a segment
#         ends on netA and the next segment shares that strip.
#   lev   {net level ...}  each S/D net gets an m1 track, level 0 next to the gate strap,
#         level 1 0.4 further; li strips run from the diffusion to their track.
# Records ::TRK(row,net) = {y xlo xhi} (m1 tracks) and ::GATE(row,net) = {y xlo xhi}
# (m1 gate straps) for the wiring.
proc mosrow {row type dir x0 yd w l segs lev} {
    set p [pitch $l]
    set strips [list [lindex $segs 0 2]]
    set gates {}
    foreach s $segs {
        lassign $s g nf a b
        for {set f 0} {$f < $nf} {incr f} {
            lappend gates $g
            lappend strips [expr {$f % 2 == 0 ? $b : $a}]
        }
    }
    set n [llength $gates]
    if {$type eq "n"} {
        set dl ndiff; set cl ndc; set go 0.19     ;# poly contact to diff 0.19
    } else {
        set dl pdiff; set cl pdc; set go 0.235    ;# poly contact to p+ diff 0.235
    }
    set yt [expr {$yd + $w}]
    if {$dir eq "up"} {
        set yg [expr {$yt + $go}]                       ;# poly contact bottom
        set ylo [expr {$yd - 0.13}]; set yhi [expr {$yg + 0.22}]
        set sg -1; set y0 [expr {$yt - 0.125}]           ;# track level 0 centre
    } else {
        set yg [expr {$yd - $go - 0.17}]
        set ylo [expr {$yg - 0.05}]; set yhi [expr {$yt + 0.13}]
        set sg 1; set y0 [expr {$yd + 0.125}]
    }
    rect $dl $x0 $yd [expr {$x0 + [island_len $n $l]}] $yt
    # fingers: 0.13 endcap on one side, into the poly bar on the other
    for {set k 0} {$k < $n} {incr k} {
        set px [expr {$x0 + 0.29 + $k*$p}]
        rect poly $px $ylo [expr {$px + $l}] $yhi
    }
    # source/drain strips
    foreach net [lsort -unique $strips] { set xs($net) {} }
    for {set i 0} {$i <= $n} {incr i} {
        set net [lindex $strips $i]
        set c [expr {$x0 + 0.15 + $i*$p}]
        set yc [expr {$y0 + $sg*0.4*[dict get $lev $net]}]
        rect $cl [expr {$c-0.085}] [expr {$yd+0.06}] [expr {$c+0.085}] [expr {$yt-0.06}]
        rect li  [expr {$c-0.085}] [expr {min($yd-0.02, $yc-0.085)}] \
                 [expr {$c+0.085}] [expr {max($yt+0.02, $yc+0.085)}]
        rect mcon [expr {$c-0.085}] [expr {$yc-0.085}] [expr {$c+0.085}] [expr {$yc+0.085}]
        lappend xs($net) $c
    }
    foreach net [array names xs] {
        set yc [expr {$y0 + $sg*0.4*[dict get $lev $net]}]
        set lo [expr {[tcl::mathfunc::min {*}$xs($net)] - 0.145}]
        set hi [expr {[tcl::mathfunc::max {*}$xs($net)] + 0.145}]
        rect m1 $lo [expr {$yc-0.13}] $hi [expr {$yc+0.13}]
        set ::TRK($row,$net) [list $yc $lo $hi]
    }
    # gate runs: consecutive fingers on one net share a poly bar, li bar and m1 strap.
    # Contacts skip the first and last finger of a run, which keeps bars of
    # neighbouring runs 0.28 apart.
    set k0 0
    for {set k 1} {$k <= $n} {incr k} {
        if {$k < $n && [lindex $gates $k] eq [lindex $gates $k0]} continue
        set k1 [expr {$k - 1}]
        set xa [expr {$x0 + 0.29 + $k0*$p}]
        set xb [expr {$x0 + 0.29 + $k1*$p + $l}]
        rect poly $xa [expr {$yg-0.05}] $xb [expr {$yg+0.22}]
        rect m1   $xa [expr {$yg-0.045}] $xb [expr {$yg+0.215}]
        for {set j [expr {$k0+1}]} {$j < $k1} {incr j} {
            set cx [grid [expr {$x0 + 0.29 + $j*$p + $l/2.0}]]  ;# on grid: L 0.155 centres fall off it
            rect pc   [expr {$cx-0.085}] $yg [expr {$cx+0.085}] [expr {$yg+0.17}]
            rect mcon [expr {$cx-0.085}] $yg [expr {$cx+0.085}] [expr {$yg+0.17}]
            if {$j == $k0+1} { set la [expr {$cx-0.165}] }
            set lb [expr {$cx+0.165}]
        }
        rect li $la $yg $lb [expr {$yg+0.17}]
        set ::GATE($row,[lindex $gates $k0]) [list [expr {$yg+0.085}] $xa $xb]
        set k0 $k
    }
}

# y of a track or gate strap where a via1 lands at x; stops on a via off its metal
proc at {arr row net x} {
    upvar #0 $arr A
    lassign $A($row,$net) y lo hi
    if {$x - 0.16 < $lo - 1e-6 || $x + 0.16 > $hi + 1e-6} {
        error "via at x=$x misses $arr $row $net ($lo..$hi)"
    }
    return $y
}
proc trk {row net x} { at ::TRK $row $net $x }
proc gat {row net x} { at ::GATE $row $net $x }

# column: a vertical metal2 wire at x with via1 down at ys1 and via2 up at ys2
proc column {x ys1 {ys2 {}}} {
    set ys [concat $ys1 $ys2]
    rect m2 [expr {$x-0.15}] [expr {[tcl::mathfunc::min {*}$ys]-0.19}] \
            [expr {$x+0.15}] [expr {[tcl::mathfunc::max {*}$ys]+0.19}]
    foreach y $ys1 { via1 $x $y }
    foreach y $ys2 { via2 $x $y }
}

# horizontal full-width metal3 bus, 0.4 wide
proc bus {y W} { rect m3 0 [expr {$y-0.2}] $W [expr {$y+0.2}] }

# tap strip under a rail: diffusion, contact, li, mcon (contact areas become cut arrays)
proc tapstrip {dl cl W y1 y2} {
    set yc [expr {($y1+$y2)/2.0}]
    rect $dl 0.32 $y1 [expr {$W-0.32}] $y2
    rect li  0.36 [expr {$yc-0.085}] [expr {$W-0.36}] [expr {$yc+0.085}]
    rect $cl 0.44 [expr {$yc-0.085}] [expr {$W-0.44}] [expr {$yc+0.085}]
    rect mcon 0.44 [expr {$yc-0.085}] [expr {$W-0.44}] [expr {$yc+0.085}]
    return $yc
}

# port label on a metal shape
proc pin {name layer x1 y1 x2 y2 idx} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $idx
}
