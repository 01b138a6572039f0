# ----------------------------------------------------------------------
# flow.tcl  astep_logic through OpenROAD, routing and slack figures
# ----------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench flow_report.tcl]

if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
    puts stderr "flow: FLOW_HOME is not set"
    exit 1
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build flow]
}
set work [file join [file normalize $folder] orfs]
file delete -force $work
file mkdir $work

set corners {slow fast}
set cores   2

# ----------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------

# Yosys's abc hangs under a long TMPDIR.
set env(TMPDIR) /tmp
set log [file join $work flow.log]
set start [clock milliseconds]
set failed [catch {
    exec make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=$cores > $log 2>@1
} message]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
if {$failed} {
    puts stderr "flow: make failed after [format %.0f $seconds] s: $message"
    set channel [open $log r]
    set lines [split [read $channel] "\n"]
    close $channel
    puts stderr [join [lrange $lines end-30 end] "\n"]
    exit 1
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

set reports [file join $work reports sky130hd astep_logic base]
set logs    [file join $work logs sky130hd astep_logic base]
set results [file join $work results sky130hd astep_logic base]

if {[catch {
    set violations [flow_report::route_violations \
        [flow_report::read_file [file join $reports 5_route_drc.rpt]] \
        [flow_report::read_file [file join $logs 5_2_route.log]]]

    set slacks [flow_report::corner_slacks \
        [flow_report::read_file [file join $reports 6_corner_slack.rpt]]]
    lassign [flow_report::worst $slacks $corners max] setup setup_corner
    lassign [flow_report::worst $slacks $corners min] hold hold_corner

    # Slack without the derate would pass for slack with it.
    set derates [flow_report::derates [flow_report::read_file [file join $results 6_final.sdc]]]
    if {[dict get $derates early] != 0.95 || [dict get $derates late] != 1.05} {
        error "flow_report: final SDC derates are $derates, not 0.95 and 1.05"
    }

    set final [flow_report::read_file [file join $logs 6_report.log]]
    lassign [flow_report::design_area $final] area utilization
    set types [flow_report::cell_types $final]
} message]} {
    puts stderr "flow: $message"
    exit 1
}

set cells 0
dict for {name entry} $types {
    if {$name ni {Total {Fill cell}}} { incr cells [lindex $entry 0] }
}

puts "flow run [format %.0f $seconds] s on $cores cores, folder $work"
puts "cells $cells (taps and port buffers included, fill excluded), area [format %.0f $area] um2 at $utilization %"
foreach corner $corners {
    lassign [flow_report::worst $slacks $corner max] corner_setup
    lassign [flow_report::worst $slacks $corner min] corner_hold
    puts "corner $corner: setup slack $corner_setup ns, hold slack $corner_hold ns"
}
puts "worst setup at $setup_corner, worst hold at $hold_corner"
puts "route_violations = $violations"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
