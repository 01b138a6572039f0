# ----------------------------------------------------------------------
# measure_test.tcl  known answers for the bench measurements
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench measure.tcl]
set cases [file join $root tests cases]

source [file join $root tests check.tcl]

# ----------------------------------------------------------------------
# Known waveform
# ----------------------------------------------------------------------

set table [measure::read_table [file join $cases wave_known.dat]]
set times [dict get $table _time]
set clock [measure::column $table clk]

set rises [measure::edges $times $clock 0.54 1.26 rise]
set falls [measure::edges $times $clock 0.54 1.26 fall]
check "two rising edges" {[llength $rises] == 2}
check "rise at 1.5 ns" {[near [lindex $rises 0] 1.5e-9 1e-15]}
check "rise at 5.5 ns" {[near [lindex $rises 1] 5.5e-9 1e-15]}
check "fall at 3.5 ns" {[near [lindex $falls 0] 3.5e-9 1e-15]}
check "fall at 7.5 ns" {[near [lindex $falls 1] 7.5e-9 1e-15]}

check "count of both falls" {[measure::count_between $falls 1.5e-9 7.6e-9] == 2}
check "count excludes the stop" {[measure::count_between $falls 3.4e-9 7.4e-9] == 1}
check "count excludes the start" {[measure::count_between $falls 3.6e-9 7.6e-9] == 1}
check "first fall after 4 ns" {[near [measure::first_after $falls 4e-9] 7.5e-9 1e-15]}
check_error "no edge after end" {measure::first_after $falls 8e-9} "*no edge after*"

check "word LSB first" {[measure::word_at $table {d0 d1 d2} 2.5e-9 1.8] == 5}
check "word MSB first" {[measure::word_at $table {d2 d1 d0} 2.5e-9 1.8] == 5}
check "word swapped bits" {[measure::word_at $table {d1 d0} 2.5e-9 1.8] == 2}
check_error "undecided bit" {measure::word_at $table {d0 d3} 2.5e-9 1.8} "*undecided*"

set ramp [measure::column $table ramp]
check "interpolated value" {[near [measure::value_at $times $ramp 2.25e-9] 2.25 1e-12]}
check "mean of whole ramp" {[near [measure::mean $times $ramp 0 10e-9] 5.0 1e-9]}
check "mean of part" {[near [measure::mean $times $ramp 2.5e-9 4.5e-9] 3.5 1e-9]}
check_error "value outside" {measure::value_at $times $ramp 11e-9} "*outside*"
check_error "empty window" {measure::mean $times $ramp 4e-9 4e-9} "*empty window*"

# ----------------------------------------------------------------------
# Worst case in both orders
# ----------------------------------------------------------------------

check "worst negative last" {[measure::worst_abs {0.5 -0.25 -2}] == -2}
check "worst negative first" {[measure::worst_abs {-2 -0.25 0.5}] == -2}
check "worst positive" {[measure::worst_abs {1 -0.5 3 2}] == 3}
check "worst positive reversed" {[measure::worst_abs {2 3 -0.5 1}] == 3}
check_error "worst of nothing" {measure::worst_abs {}} "*no values*"

# ----------------------------------------------------------------------
# Deviation from a reference and latch decisions
# ----------------------------------------------------------------------

set flat [lrepeat [llength $times] 4.0]
check "deviation below" {[near [measure::worst_deviation $times $ramp $flat 0 3e-9] -4.0 1e-12]}
check "deviation above" {[near [measure::worst_deviation $times $ramp $flat 2e-9 9e-9] 5.0 1e-12]}
check "deviation ends interpolated" {[near [measure::worst_deviation $times $ramp $flat 4.5e-9 6.5e-9] 2.5 1e-12]}
check "deviation swapped" {[near [measure::worst_deviation $times $flat $ramp 4.5e-9 6.5e-9] -2.5 1e-12]}
check "deviation from itself" {[measure::worst_deviation $times $ramp $ramp 1e-9 9e-9] == 0}
check_error "deviation empty window" {measure::worst_deviation $times $ramp $flat 3e-9 3e-9} "*empty window*"
check_error "deviation short reference" {measure::worst_deviation $times $ramp {1 2} 1e-9 3e-9} "*one reference*"

set down [lreverse $ramp]
check "apart above" {[near [measure::first_apart $times $ramp $flat 2.5 3e-9] 6.5e-9 1e-15]}
check "apart below" {[near [measure::first_apart $times $down $flat 2.5 5e-9] 8.5e-9 1e-15]}
check "apart swapped" {[near [measure::first_apart $times $flat $ramp 2.5 3e-9] 6.5e-9 1e-15]}
check "apart at start" {[near [measure::first_apart $times $ramp $flat 3.0 0.5e-9] 0.5e-9 1e-15]}
check_error "never apart" {measure::first_apart $times $ramp $flat 9 0} "*never*"
check_error "apart zero threshold" {measure::first_apart $times $ramp $flat 0 0} "*positive*"

# ----------------------------------------------------------------------
# Trim code from threshold readings
# ----------------------------------------------------------------------

# Thresholds of 0.390 V + 0.5 mV a code, read at the codes of a search.
set search {16 8 12 10 11}
set taps {}
foreach code $search { lappend taps [expr {0.390 + 0.5e-3 * $code}] }
check "trim between codes" {[measure::trim_expected $search $taps 0.39555] == 11}
check "trim just above a code" {[measure::trim_expected $search $taps 0.39501] == 10}
check "trim in sorted order" {[measure::trim_expected [lsort -integer $search] [lsort -real $taps] 0.39555] == 11}
check "trim extrapolated up" {[measure::trim_expected $search $taps 0.40555] == 31}
check "trim above the range" {[measure::trim_expected $search $taps 0.5] == 31}
check "trim below the range" {[measure::trim_expected $search $taps 0.38] == 0}
check "trim from two codes" {[measure::trim_expected {16 24} {0.398 0.402} 0.3991] == 18}
check "trim from two codes reversed" {[measure::trim_expected {24 16} {0.402 0.398} 0.3991] == 18}
check_error "trim falling thresholds" {measure::trim_expected {8 16} {0.40 0.39} 0.395} "*do not rise*"
check_error "trim one code" {measure::trim_expected {16} {0.39} 0.395} "*two or more*"
check_error "trim unequal lists" {measure::trim_expected {16 8} {0.39} 0.395} "*two or more*"
check_error "trim garbled reading" {measure::trim_expected {16 8} {0.39 x} 0.395} "*not a code*"
check_error "trim code read twice" {measure::trim_expected {16 16} {0.39 0.40} 0.395} "*read twice*"

# ----------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------

check_error "missing file" {measure::read_table [file join $cases no_such.dat]} "*no file*"
check_error "garbled number" {measure::read_table [file join $cases wave_garbled.dat]} "*not a number*"
check_error "ragged row" {measure::read_table [file join $cases wave_ragged.dat]} "*fields*"
check_error "no header" {measure::read_table [file join $cases wave_noheader.dat]} "*no header*"
check_error "time backwards" {measure::read_table [file join $cases wave_backwards.dat]} "*backwards*"
check_error "missing column" {measure::column $table vout} "*no column*"

finish measure
