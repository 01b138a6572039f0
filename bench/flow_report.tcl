# ----------------------------------------------------------------------
# flow_report.tcl  figures from the OpenROAD flow's reports
# ----------------------------------------------------------------------

namespace eval flow_report {}

proc flow_report::read_file {path} {
    if {![file isfile $path]} { error "flow_report: no file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------

# The router's marker report holds three lines a violation and is empty
# when there are none, so the count is also taken from the route log,
# and the two must agree.
proc flow_report::drc_markers {text} {
    set markers 0
    set sources 0
    set boxes   0
    set row 0
    foreach line [split $text "\n"] {
        incr row
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^violation type:\s*\S} $line]} {
            incr markers
        } elseif {[regexp {^srcs:} $line]} {
            incr sources
        } elseif {[regexp {^bbox = \(.*\) - \(.*\) on Layer \S+} $line]} {
            incr boxes
        } elseif {[regexp {^congestion information:} $line]} {
        } else {
            error "flow_report: DRC report line $row not understood: $line"
        }
    }
    if {$sources != $markers || $boxes != $markers} {
        error "flow_report: DRC report has $markers violations, $sources sources and $boxes boxes"
    }
    return $markers
}

proc flow_report::last_count {text pattern what} {
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] == 0} { error "flow_report: route log has no $what" }
    return [lindex $matches end]
}

proc flow_report::route_violations {drc_text log_text} {
    set markers [drc_markers $drc_text]
    set logged [last_count $log_text {Number of violations = ([0-9]+)\.} "violation count"]
    if {$logged != $markers} {
        error "flow_report: route log counts $logged violations, DRC report $markers"
    }
    set antenna [last_count $log_text {Found ([0-9]+) net violations\.} "antenna check"]
    return [expr {$markers + $antenna}]
}

# ----------------------------------------------------------------------
# Slack of each corner
# ----------------------------------------------------------------------

# Sections open with "corner NAME max|min" and hold report_checks paths
# of that corner, one a path group. Every path must name the section's
# corner, and MET or VIOLATED must agree with the sign.
proc flow_report::corner_slacks {text} {
    set slacks [dict create]
    set section {}
    set row 0
    foreach line [split $text "\n"] {
        incr row
        if {[regexp {^corner (\S+) (max|min)\s*$} $line -> corner delay]} {
            if {[dict exists $slacks $corner $delay]} {
                error "flow_report: corner $corner $delay appears twice"
            }
            set section [list $corner $delay]
            dict set slacks $corner $delay {}
            continue
        }
        if {[string trim $line] eq ""} continue
        if {$section eq {}} { error "flow_report: slack report line $row lies outside a corner" }
        lassign $section corner delay

        if {[regexp {^Corner:\s*(\S*)} $line -> named] && $named ne $corner} {
            error "flow_report: path of corner '$named' under corner $corner"
        }
        if {[string match "*slack (*" $line]} {
            if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value state]
                || ![string is double -strict $value]} {
                error "flow_report: slack line $row not understood: [string trim $line]"
            }
            if {($state eq "MET") != ($value >= 0)} {
                error "flow_report: slack $value marked $state on line $row"
            }
            dict set slacks $corner $delay [linsert [dict get $slacks $corner $delay] end $value]
        }
    }
    dict for {corner delays} $slacks {
        dict for {delay values} $delays {
            if {[llength $values] == 0} { error "flow_report: corner $corner $delay has no path" }
        }
    }
    return $slacks
}

# Worst slack of one delay type over the corners; returns value and corner.
proc flow_report::worst {slacks corners delay} {
    if {[llength $corners] == 0} { error "flow_report: no corners asked for" }
    set worst {}
    set where {}
    foreach corner $corners {
        if {![dict exists $slacks $corner $delay]} {
            error "flow_report: corner $corner has no $delay paths"
        }
        foreach value [dict get $slacks $corner $delay] {
            if {$worst eq {} || $value < $worst} {
                set worst $value
                set where $corner
            }
        }
    }
    return [list $worst $where]
}

# ----------------------------------------------------------------------
# Constraints as the flow wrote them
# ----------------------------------------------------------------------

proc flow_report::derates {sdc_text} {
    set found [dict create]
    foreach line [split $sdc_text "\n"] {
        if {[regexp {^\s*set_timing_derate\s+-(early|late)\s+(\S+)\s*$} $line -> side value]} {
            dict set found $side $value
        }
    }
    foreach side {early late} {
        if {![dict exists $found $side]} { error "flow_report: final SDC has no $side derate" }
    }
    return $found
}

# ----------------------------------------------------------------------
# Area and cells
# ----------------------------------------------------------------------

proc flow_report::design_area {log_text} {
    if {![regexp -line {^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization\.} $log_text -> area utilization]} {
        error "flow_report: final log has no design area"
    }
    return [list $area $utilization]
}

# Cell type report of the final log: count and area by class.
proc flow_report::cell_types {log_text} {
    set start [string first "Cell type report:" $log_text]
    if {$start < 0} { error "flow_report: final log has no cell type report" }
    set types [dict create]
    foreach line [lrange [split [string range $log_text $start end] "\n"] 1 end] {
        if {![regexp {^\s+(\S.*\S)\s+([0-9]+)\s+([0-9.]+)\s*$} $line -> name count area]} break
        dict set types $name [list $count $area]
    }
    if {![dict exists $types Total]} { error "flow_report: cell type report has no total" }
    return $types
}
