# ----------------------------------------------------------------------
# flow_report_test.tcl  known answers for the flow report figures
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench flow_report.tcl]
set cases [file join $root tests cases]

source [file join $root tests check.tcl]

proc case {name} { flow_report::read_file [file join $::cases $name] }
proc slacks {name} { flow_report::corner_slacks [case $name] }

# ----------------------------------------------------------------------
# Slack of each corner
# ----------------------------------------------------------------------

set known [slacks flow_slack_known.rpt]
check "slow setup paths" {[dict get $known slow max] eq {10.5955 47.5243}}
check "fast hold paths" {[dict get $known fast min] eq {0.0848 0.1985}}
check "setup known" {[flow_report::worst $known {slow fast} max] eq {10.0823 fast}}
check "hold known" {[flow_report::worst $known {slow fast} min] eq {0.0848 fast}}
check "setup slow alone" {[flow_report::worst $known slow max] eq {10.5955 slow}}
check "hold slow alone" {[flow_report::worst $known slow min] eq {0.1896 slow}}

# Worse corner first in the file, then worse corner named slow.
set swapped [slacks flow_slack_swapped.rpt]
check "setup worse first" {[flow_report::worst $swapped {slow fast} max] eq {10.0823 fast}}
check "hold worse first" {[flow_report::worst $swapped {slow fast} min] eq {0.0848 fast}}
check "corners asked reversed" {[flow_report::worst $known {fast slow} min] eq {0.0848 fast}}
set relabelled [slacks flow_slack_relabelled.rpt]
check "setup worse at slow" {[flow_report::worst $relabelled {slow fast} max] eq {10.0823 slow}}
check "hold worse at slow" {[flow_report::worst $relabelled {slow fast} min] eq {0.0848 slow}}

set violated [slacks flow_slack_violated.rpt]
check "violated hold is negative" {[flow_report::worst $violated {slow fast} min] eq {-0.0312 fast}}
check "violated leaves setup" {[flow_report::worst $violated {slow fast} max] eq {10.0823 fast}}

check_error "missing report" {slacks flow_slack_absent.rpt} "*no file*"
check_error "garbled slack" {slacks flow_slack_garbled.rpt} "*not understood*"
check_error "sign against state" {slacks flow_slack_sign.rpt} "*marked MET*"
check_error "path of other corner" {slacks flow_slack_wrong_corner.rpt} "*under corner fast*"
check_error "no paths" {slacks flow_slack_no_paths.rpt} "*has no path*"
check_error "fast corner missing" {flow_report::worst [slacks flow_slack_no_fast.rpt] {slow fast} max} "*fast has no max*"
check_error "empty report" {flow_report::worst [flow_report::corner_slacks ""] {slow fast} min} "*slow has no min*"
check_error "text before a corner" {flow_report::corner_slacks "worst slack max 1.0\n"} "*outside a corner*"

# ----------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------

check "clean route" {[flow_report::route_violations [case flow_drc_clean.rpt] [case flow_route_clean.log]] == 0}
check "two markers and one antenna" {[flow_report::route_violations [case flow_drc_two.rpt] [case flow_route_two.log]] == 3}
check "markers counted" {[flow_report::drc_markers [case flow_drc_two.rpt]] == 2}
check_error "report and log disagree" {flow_report::route_violations [case flow_drc_two.rpt] [case flow_route_clean.log]} "*counts 0 violations, DRC report 2*"
check_error "empty report, log of two" {flow_report::route_violations [case flow_drc_clean.rpt] [case flow_route_two.log]} "*counts 2 violations*"
check_error "log without count" {flow_report::route_violations [case flow_drc_clean.rpt] [case flow_route_no_count.log]} "*no violation count*"
check_error "garbled markers" {flow_report::drc_markers [case flow_drc_garbled.rpt]} "*2 violations, 2 sources and 1 boxes*"
check_error "foreign line" {flow_report::drc_markers "violation type: Short\nTotal 3\n"} "*not understood*"
check_error "missing DRC report" {case flow_drc_absent.rpt} "*no file*"

# ----------------------------------------------------------------------
# Derates, area and cells
# ----------------------------------------------------------------------

check "derates read" {[flow_report::derates [case flow_final_known.sdc]] eq {early 0.9500 late 1.0500}}
check_error "no derate" {flow_report::derates [case flow_final_no_derate.sdc]} "*no early derate*"

set final [case flow_final_known.log]
check "design area" {[flow_report::design_area $final] eq {3017 42}}
set types [flow_report::cell_types $final]
check "total cells" {[dict get $types Total] eq {1072 7136.84}}
check "sequential cells" {[lindex [dict get $types {Sequential cell}] 0] == 24}
check_error "no cell report" {flow_report::cell_types "Design area 3017 um^2 42% utilization."} "*no cell type report*"
check_error "no area" {flow_report::design_area "Cell type report:"} "*no design area*"

finish flow_report
