# vco_ring.tcl: the ring as drawn. ring_bias at the left, five vco_stage tiles abutted to its right;
# the loop closed on metal4 from stage 5's out back over the tiles to stage 1's in; written flat,
# with the ring's own port labels only. Run from the project root after layout/periphery.tcl and
# layout/vco_stage.tcl (`make layout` runs all three):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_ring.tcl
# Writes build/layout/vco_ring.mag and build/layout/vco_ring.gds.

source [file join [file dirname [info script]] devices.tcl]
cd build/layout
drc off
file delete -force vco_ring_tiles.mag vco_ring.mag

# internal units a um
box values 0 0 1um 1um
set per_um [lindex [box values] 2]

proc size_um {cell} {
    load $cell -quiet
    select top cell
    lassign [box values] x1 y1 x2 y2
    list [expr {($x2 - $x1) / double($::per_um)}] [expr {($y2 - $y1) / double($::per_um)}]
}
lassign [size_um ring_bias] Wb Hb
lassign [size_um vco_stage] Ws Hs
if {abs($Hb - $Hs) > 0.001} {error "ring_bias is [format %.3f $Hb] um tall, vco_stage [format %.3f $Hs]: the rails would not meet"}

# ---- tiles ----
load vco_ring_tiles -quiet
box values 0 0 0 0
getcell ring_bias
for {set k 0} {$k < 5} {incr k} {
    set x($k) [expr {$Wb + $k * $Ws}]
    box values [um $x($k)] 0 [um $x($k)] 0
    getcell vco_stage
}

# ---- loop closure: stage 5's out up to metal4, back over the tiles, down to stage 1's in ----
# The stage's in and out pins are metal2 at y 9.87 to 10.17, in from x 0 to 0.97 and out from
# W - 0.65 to W of the tile; no metal3 of the tile lies within 2 um of that height.
set yl 10.02
set xo [expr {$x(4) + $Ws - 0.37}]
set xi [expr {$x(0) + 0.50}]
proc square {layer xc yc half} {
    box values [um [expr {$xc - $half}]] [um [expr {$yc - $half}]] [um [expr {$xc + $half}]] [um [expr {$yc + $half}]]
    paint $layer
}
foreach xv [list $xo $xi] {
    # a metal3 pad of the minimum area around the stacked vias
    square m3 $xv $yl 0.25
    square via2 $xv $yl 0.14
    square via3 $xv $yl 0.165
    square m4 $xv $yl 0.25
}
box values [um $xi] [um [expr {$yl - 0.2}]] [um $xo] [um [expr {$yl + 0.2}]]
paint m4
save vco_ring_tiles

# ---- flat, with the ring's ports ----
flatten -nolabels vco_ring
load vco_ring -quiet
set ports {vctrl b0 b1 b2 out vdd vss}
proc port_at {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}
# the inputs on ring_bias's metal3 buses at the left edge (the stage tile's bus lines), the
# supplies on its rails
foreach {net y} {vctrl 6.075 b0 3.200 b1 3.900 b2 1.495} {
    port_at $net m3 0 [expr {$y - 0.1}] 0.2 [expr {$y + 0.1}]
}
port_at vss m1 0 0 0.2 0.3
port_at vdd m1 0 [expr {$Hs - 0.3}] 0.2 $Hs
# the output on stage 5's tap pad
port_at out m3 [expr {$x(4) + 18.37}] 22.52 [expr {$x(4) + 18.67}] 22.82
# the stage nodes n1..n5 and vp by name (not ports), for probes and .ic in the benches
for {set k 0} {$k < 5} {incr k} {
    box values [um [expr {$x($k) + $Ws - 0.3}]] [um [expr {$yl - 0.1}]] [um [expr {$x($k) + $Ws - 0.1}]] [um [expr {$yl + 0.1}]]
    label n[expr {$k + 1}] c m2
}
box values [um [expr {$x(0) + 0.1}]] [um 15.43] [um [expr {$x(0) + 0.3}]] [um 15.63]
label vp c m3

select top cell
drc style drc(full)
drc check
drc catchup
puts "DRC vco_ring: [drc list count total]"
puts [format "vco_ring: %.3f x %.3f um" [expr {$Wb + 5 * $Ws}] $Hs]
save vco_ring
gds write vco_ring.gds

# ---- the extracted netlist the benches simulate: wiring and coupling capacitance, and the
# fingers of each device merged into one instance with m (a netlist of single fingers runs
# about ten times slower in ngspice) ----
extract all
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice subcircuit top on
ext2spice -o vco_ring_extracted.spice
quit -noprompt
