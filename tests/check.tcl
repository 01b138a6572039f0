# ----------------------------------------------------------------------
# check.tcl  pass and fail counting for the project's own tests
# ----------------------------------------------------------------------

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name"
    }
}

proc check_error {name script pattern} {
    global passed failed
    if {[catch {uplevel 1 $script} message]} {
        if {[string match $pattern $message]} {
            incr passed
            return
        }
        puts "FAIL $name: wrong error: $message"
    } else {
        puts "FAIL $name: no error"
    }
    incr failed
}

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# Totals, and a non-zero exit on any failure.
proc finish {suite} {
    global passed failed
    puts "$suite: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
