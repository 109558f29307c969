# Timing of the routed pll_ctrl at one corner (flow/run.py sets CORNER, LIB, RESULTS, SDC, OUT):
# the kit's Liberty of that corner alone, the flow's final database and extracted parasitics,
# the project's SDC with its 5% derate, clocks propagated through the built tree.
read_db $env(RESULTS)/6_final.odb
read_liberty $env(LIB)
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
read_spef $env(RESULTS)/6_final.spef

set corner $env(CORNER)
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 \
  > $env(OUT)/timing_${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 \
  > $env(OUT)/timing_${corner}_hold.rpt
# design-rule limits at this corner (the Liberty's slew and capacitance, the SDC's transition and
# fanout): the violators listed, then counted, one line a limit (the counts after the listing: a
# fanout count taken first crashes the timer)
report_check_types -max_slew -max_capacitance -max_fanout -violators > $env(OUT)/timing_${corner}_drv.rpt
set fh [open $env(OUT)/timing_${corner}_drv.rpt a]
puts $fh "max slew violators [sta::max_slew_violation_count]"
puts $fh "max capacitance violators [sta::max_capacitance_violation_count]"
puts $fh "max fanout violators [sta::max_fanout_violation_count]"
close $fh

# the figures flow/run.py reads (the timer's own unit is the second)
puts "setup slack [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold slack [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# endpoints with no constraint (check_setup's list, counted)
check_setup -verbose -unconstrained_endpoints > $env(OUT)/timing_${corner}_unconstrained.rpt
set lines 0
set fh [open $env(OUT)/timing_${corner}_unconstrained.rpt]
while {[gets $fh line] >= 0} {
  if {[regexp {^\s+\S} $line]} { incr lines }
}
close $fh
puts "unconstrained endpoints $lines"

set block [ord::get_db_block]
set logic 0
foreach inst [$block getInsts] {
  if {![regexp {__(fill|tapvpwrvgnd|decap)_} [[$inst getMaster] getName]]} { incr logic }
}
puts "cells [llength [$block getInsts]]"
puts "logic cells $logic"
set core [$block getCoreArea]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
puts "core area um2 [format %.1f [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]"
