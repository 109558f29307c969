# Magic on the flow's GDS (flow/run.py sets GDS and OUT): the kit's full DRC deck over the whole
# block, then extraction for LVS (devices and connectivity, no parasitics).
gds readonly true
gds read $env(GDS)
load pll_ctrl
select top cell
expand

drc euclidean on
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
puts "DRC errors $count"
if {$count > 0} {
  set fh [open $env(OUT)/drc.rpt w]
  foreach {why boxes} [drc listall why] {
    puts $fh "[llength $boxes] $why"
  }
  close $fh
}

extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o $env(OUT)/pll_ctrl_extracted.spice
quit -noprompt
