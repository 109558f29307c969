# flow: the timer crashed counting fanout violators

**Symptom.** flow/timing.tcl, with `sta::max_fanout_violation_count` called before any fanout
report in the session, ended with signal 11 in sta::CheckFanouts::check; the bench stopped with
"openroad exited -11" at the slow corner.

**Cause.** The order of the calls (OpenROAD 26Q2): after `report_check_types -max_fanout` in the
same session the count runs, as it does in the stock flow's metrics, which report the violators
before counting them.

**Fix.** flow/timing.tcl writes report_check_types' violators first, then appends the three
counts (slew, capacitance, fanout) to the same report; both corners then ran whole.
