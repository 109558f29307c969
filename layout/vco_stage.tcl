# vco_stage.tcl: one ring stage (cells/vco_cell.spice) with its two output inverters,
# drawn as a tile that abuts left to right. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_stage.tcl
# Writes build/layout/vco_stage.{mag,gds,spice}, the LVS reference vco_stage_ref.spice,
# and the abutment check cell vco_stage_x2.
#
# Floorplan, bottom to top: vss rail and p-tap; nMOS rows N1a N1b (switches, W 1.26)
# and N2d N2b N2c N2a (W 0.42); n-tap at the well edge; pMOS rows P2a P2c P2b P2d
# (W 1.41) and P1a P1b (switches, W 3.4); n-tap and vdd rail. Every row has its
# gates strapped above it and its S/D nets on m1 tracks; metal2 columns join the
# rows, metal3 buses carry the controls across the tile.

source [file join [file dirname [info script]] devices.tcl]
file mkdir build/layout
cd build/layout
drc off
file delete -force vco_stage.mag vco_stage_x2.mag   ;# load would reopen an old drawing
load vco_stage -quiet

set M 0.32           ;# diffusion to tile edge: implants (0.125 out) of abutted tiles 0.38 apart
set W [expr {[island_len 48 0.155] + 2*$M}]   ;# longest island + margins
set L2 0.155         ;# core, legs and inverters

# ---- rows: name type dir W L left-island levels ----
# N2c and P2b are drawn gates-down on the gate band of the row below (same gate net).
set rows {
    N1a n up 1.26 0.15  {{b2 48 vss ns3}}                     {ns3 0 vss 1}
    N1b n up 1.26 0.15  {{b0 12 vss ns1} {b1 24 vss ns2}}      {ns1 0 ns2 0 vss 1}
    N2d n up 0.42 0.155 {{vctrl 12 sn ns1} {vctrl 24 sn ns2}}  {ns1 0 ns2 0 sn 1}
    N2b n up 0.42 0.155 {{vctrl 48 sn ns3}}                    {ns3 0 sn 1}
    N2c n dn 0.42 0.155 {{vctrl 42 sn vss}}                    {vss 0 sn 1}
    N2a n up 0.42 0.155 {{in 42 sn out}}                       {out 0 sn 1}
    P2a p up 1.41 0.155 {{in 42 sp out}}                       {out 0 sp 1}
    P2c p up 1.41 0.155 {{vp 42 sp vdd}}                       {vdd 0 sp 1}
    P2b p dn 1.41 0.155 {{vp 48 sp ps3}}                       {ps3 0 sp 1}
    P2d p up 1.41 0.155 {{vp 12 sp ps1} {vp 24 sp ps2}}        {ps1 0 ps2 0 sp 1}
    P1a p up 3.4  0.15  {{b2n 48 vdd ps3}}                     {ps3 0 vdd 1}
    P1b p up 3.4  0.15  {{b0n 12 vdd ps1} {b1n 24 vdd ps2}}    {ps1 0 ps2 0 vdd 1}
}
# inverters A (4 units, input out, output d) and B (8 units, input d, output tap),
# right-aligned in the rows that meet their nets
set right {
    N2d {{d 8 vss tap}} {tap 0 vss 1}
    N2a {{out 4 vss d}} {d 0 vss 1}
    P2a {{out 4 vdd d}} {d 0 vdd 1}
    P2d {{d 8 vdd tap}} {tap 0 vdd 1}
}

# ---- vertical stacking ----
# Diffusion-to-diffusion gap between a lower and an upper row ({type dir W} each).
# A level-1 track hangs 0.655-W beyond a thin diffusion (its li 0.61-W).
proc hang {w {e 0.655}} { expr {max(0.0, $e - $w)} }
proc gap {lo up} {
    lassign $lo t dl wl
    lassign $up - du wu
    set go [expr {$t eq "n" ? 0.19 : 0.235}]
    if {$dl eq "up" && $du eq "up"} {
        # gate band (bar top at go+0.22), poly spacing 0.21, endcap 0.13; or m1/li
        # spacing to a track hanging below the upper row
        return [expr {max($go + 0.56, $go + 0.355 + [hang $wu], $go + 0.34 + [hang $wu 0.61])}]
    } elseif {$dl eq "up"} {
        return [expr {2*$go + 0.17}]                ;# shared gate band
    } else {
        # endcap to endcap, or hanging track to hanging track
        return [expr {max(0.47, [hang $wl] + 0.14 + [hang $wu], [hang $wl 0.61] + 0.17 + [hang $wu 0.61])}]
    }
}
set yd 0.73          ;# p-tap (top 0.455) + diffusion spacing 0.27
set prev {}
foreach {r t dir w l segs lev} $rows {
    if {$r eq "P2a"} {
        # n-tap strip between the halves: above N2a's poly contacts by 0.19,
        # 0.27 below P2a's diffusion; the well starts 0.18 under it
        set ntap1 [expr {$Y(N2a) + 0.42 + 0.19 + 0.17 + 0.19}]
        set yd [expr {$ntap1 + 0.41 + 0.27}]
    } elseif {$prev ne ""} {
        set yd [expr {$yd + [lindex $prev 2] + [gap $prev [list $t $dir $w]]}]
    }
    set Y($r) $yd
    mosrow $r $t $dir $M $yd $w $l $segs $lev
    set prev [list $t $dir $w]
    set top [expr {$yd + $w}]
}
foreach {r segs lev} $right {
    set n 0
    foreach s $segs { incr n [lindex $s 1] }
    if {[string index $r 0] eq "N"} { set t n; set w 0.42 } else { set t p; set w 1.41 }
    mosrow $r $t up [expr {$W - $M - [island_len $n $L2]}] $Y($r) $w $L2 $segs $lev
}

# ---- rails, taps, well ----
set H [grid [expr {$top + 0.235 + 0.17 + 0.19 + 0.41 + 0.18}]]  ;# P1b pc, n-tap, well edge
rect m1 0 0 $W 0.5                                        ;# vss rail
rect m1 0 [expr {$H-0.5}] $W $H                           ;# vdd rail
tapstrip psd psc $W 0.045 0.455
tapstrip nsd nsc $W [expr {$H-0.59}] [expr {$H-0.18}]
set ymid [tapstrip nsd nsc $W $ntap1 [expr {$ntap1+0.41}]]
rect m1 0 [expr {$ymid-0.13}] $W [expr {$ymid+0.13}]      ;# mid n-tap strap (vdd)
rect nwell 0 [expr {$ntap1-0.18}] $W $H
set yvss 0.25
set yvdd [expr {$H-0.25}]

# x positions below are for W = 21.82; `trk`/`gat` stop the script if a via misses its metal.

# ---- out: XMN/XMP drains meet inverter A's gate over the island gap ----
foreach r {N2a P2a} {
    lassign $TRK($r,out) yo lo hi
    lassign $GATE($r,out) yg glo ghi
    rect m1 $hi [expr {$yo-0.13}] 19.27 [expr {$yo+0.13}]       ;# drain track on
    rect m1 18.97 [expr {$yg-0.13}] 21.48 [expr {$yg+0.13}]     ;# gate strap widened
    rect m1 18.97 [expr {$yo-0.13}] 19.27 [expr {$yg+0.13}]     ;# jumper
    set GATE($r,out) [list $yg 18.97 21.48]
}

# ---- metal3 buses, each over the rows it drives (y) ----
proc gy {row net} { lindex $::GATE($row,$net) 0 }
proc mid {a b} { grid [expr {($a + $b)/2.0}] }
array set BUS [list \
    b2    [grid [expr {[gy N1a b2] - 0.77}]] \
    b0    [grid [expr {[gy N1b b0] - 1.075}]] \
    b1    [grid [expr {[gy N1b b1] - 0.375}]] \
    vctrl [mid [gy N2d vctrl] [gy N2b vctrl]] \
    vp    [mid [gy P2c vp] [gy P2d vp]] \
    b2n   [grid [expr {[gy P1a b2n] - 0.77}]] \
    b0n   [grid [expr {[gy P1b b0n] - 1.465}]] \
    b1n   [grid [expr {[gy P1b b1n] - 0.765}]]]
foreach {b y} [array get BUS] { bus $y $W }
set ytap [mid $BUS(b2n) $BUS(b0n)]                          ;# tap pad between them

# ---- metal2 columns: net x {rows (track) or row.g (gate strap) or y} {via2 y} ----
proc wire {net x items {v2 {}}} {
    set ys {}
    foreach it $items {
        if {[string is double -strict $it]} { lappend ys $it
        } elseif {[string match *.g $it]} { lappend ys [gat [string range $it 0 end-2] $net $x]
        } else { lappend ys [trk $it $net $x] }
    }
    column $x $ys $v2
}
# supplies: rails, mid n-tap, and every row holding the net
foreach x {1.47 7.62 11.82} {
    wire vss $x [list $yvss N1a N1b N2c]
    wire vdd $x [list $ymid P2c P1a P1b $yvdd]
}
wire vss 19.67 [list $yvss N1a N2d N2a]
wire vdd 19.67 [list $ymid P2a P2d P1a $yvdd]
# common source nodes and leg nodes
foreach x {3.27 8.22 13.62}       { wire sn  $x {N2d N2b N2c N2a}; wire sp  $x {P2a P2c P2b P2d} }
foreach x {2.07 4.47}             { wire ns1 $x {N1b N2d};         wire ps1 $x {P2d P1b} }
foreach x {6.42 10.02 13.02}      { wire ns2 $x {N1b N2d};         wire ps2 $x {P2d P1b} }
foreach x {3.87 8.82 12.42 16.62} { wire ns3 $x {N1a N2b};         wire ps3 $x {P2b P1a} }
# gates to their buses
wire b2    9.42 {N1a.g}       $BUS(b2)
wire b0    2.67 {N1b.g}       $BUS(b0)
wire b1    7.02 {N1b.g}       $BUS(b1)
wire vctrl 5.07 {N2d.g N2b.g} $BUS(vctrl)     ;# N2c shares N2b's strap
wire vp    5.07 {P2c.g P2d.g} $BUS(vp)        ;# P2b shares P2c's strap
wire b2n   9.42 {P1a.g}       $BUS(b2n)
wire b0n   2.67 {P1b.g}       $BUS(b0n)
wire b1n   7.02 {P1b.g}       $BUS(b1n)
# signal path: in (left edge) to both core gates; out to the right edge; d; tap
set yio [mid [gy N2a in] [gy P2a in]]
wire in  0.82 {N2a.g P2a.g}
rect m2 0 [expr {$yio-0.15}] 0.97 [expr {$yio+0.15}]
foreach x {5.67 10.62 15.12} { wire out $x {N2a P2a} }
wire out 21.32 {N2a.g P2a.g}
rect m2 21.17 [expr {$yio-0.15}] $W [expr {$yio+0.15}]
wire d   20.48 {N2d.g N2a P2a P2d.g}
wire tap 18.52 {N2d P2d} $ytap
rect m3 18.22 [expr {$ytap-0.3}] 18.82 [expr {$ytap+0.3}]

flush

# ---- ports, in the order of the reference subcircuit ----
set i 1
pin in  m2 0 [expr {$yio-0.15}] 0.3 [expr {$yio+0.15}] $i; incr i
pin out m2 [expr {$W-0.3}] [expr {$yio-0.15}] $W [expr {$yio+0.15}] $i; incr i
pin tap m3 18.22 [expr {$ytap-0.3}] 18.82 [expr {$ytap+0.3}] $i; incr i
foreach b {vctrl vp b0 b1 b2 b0n b1n b2n} {
    pin $b m3 0 [expr {$BUS($b)-0.2}] 0.4 [expr {$BUS($b)+0.2}] $i; incr i
}
pin vdd m1 0 [expr {$H-0.5}] 0.5 $H $i; incr i
pin vss m1 0 0 0.5 0.5 $i; incr i

save vco_stage
gds write vco_stage.gds
puts [format "vco_stage: W = %.3f um, H = %.3f um" $W $H]
puts -nonewline "bus y (um):"
foreach {b y} [lsort -stride 2 -index 1 -real [array get BUS]] { puts -nonewline [format " %s %.3f" $b $y] }
puts [format "\nin/out y %.3f, tap pad y %.3f" $yio $ytap]

# ---- extraction for LVS ----
extract all
ext2spice lvs
ext2spice -o vco_stage.spice

# ---- LVS reference: vco_cell and the two inverters ----
set f [open vco_stage_ref.spice w]
puts $f "* vco_stage reference: vco_cell plus inverters A (4 units) and B (8 units)
.include ../../cells/vco_cell.spice
.subckt vco_stage in out tap vctrl vp b0 b1 b2 b0n b1n b2n vdd vss
xcell in out vctrl vp b0 b1 b2 b0n b1n b2n vdd vss vco_cell
xna d out vss vss sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 m=4
xpa d out vdd vdd sky130_fd_pr__pfet_01v8 L=0.155 W=1.41 m=4
xnb tap d vss vss sky130_fd_pr__nfet_01v8 L=0.155 W=0.42 m=8
xpb tap d vdd vdd sky130_fd_pr__pfet_01v8 L=0.155 W=1.41 m=8
.ends"
close $f

# ---- DRC of the tile, then of two abutted tiles ----
drc style drc(full)
drc on
select top cell
drc check
drc catchup
puts "DRC vco_stage: [drc list count total]"

load vco_stage_x2 -quiet
box values 0 0 0 0
getcell vco_stage
box values [um $W] 0 [um $W] 0
getcell vco_stage
select top cell
drc check
drc catchup
puts "DRC vco_stage_x2: [drc list count total]"
save vco_stage_x2
quit -noprompt
