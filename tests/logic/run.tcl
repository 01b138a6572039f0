# ----------------------------------------------------------------------
# run.tcl  the logic's own benches in Icarus
# ----------------------------------------------------------------------
# 1. tb_astep_logic: reset test and the search against a stand-in, over
#    release phases, gains and coarse errors.
# 2. tb_logic_model: astep_logic inside the real-number model, on dies
#    written here, noiseless.
# Prints reset_unknown, standin_failures and failures. Exits non-zero
# when a bench does not run to its end or a figure is missing; with
# --strict (the project's tests) also when any failure is counted.

set root  [file normalize [file join [file dirname [info script]] .. ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set build $env(SIGNOFF_DIR)
} else {
    set build [file join $root build tests logic]
}
file mkdir $build
set strict [expr {"--strict" in $argv}]

# Run a vvp image; returns the figures it printed as a dict.
proc run_image {image args} {
    set status [catch {exec vvp -n $image {*}$args 2>@1} output]
    puts $output
    if {$status} { error "logic: $image stopped: [lindex [split $output \n] end]" }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (-?\d+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

proc figure {figures name image} {
    if {![dict exists $figures $name]} { error "logic: $image printed no '$name'" }
    return [dict get $figures $name]
}

# ----------------------------------------------------------------------
# Dies for the model
# ----------------------------------------------------------------------
# Span of the fine ladder at each TRIM code with ideal switches: fixed
# 7E/2 and segments 4E, 2E, E, E/2, E/4 at each end, E = 0.236 R_f
# (astep_ladder_fine).
proc span {code} {
    expr {32.0 / (30.0 + 2.0 * 0.236 * (3.5 + 7.75 - 0.25 * $code))}
}

proc write_die {path gain coarse_error} {
    set f [open $path w]
    puts $f "# die for tb_logic_model, written by tests/logic/run.tcl"
    foreach {name value} [list gain $gain offset 0.0 cal_residue [expr {0.4 * $gain}] cm_cal 0.0 \
                              noise_ktc 0.0 noise_ota 0.0 noise_comparator 0.0] {
        puts $f "$name $value"
    }
    for {set j 1} {$j <= 15} {incr j} {
        puts $f "unit $j 0.4"
        puts $f "coarse $j [expr {0.1 * ($j - 8) + $coarse_error}]"
    }
    for {set i 1} {$i <= 31} {incr i} {
        puts $f "fine_offset $i 0.0"
        puts $f "fine_shift $i 0.0"
    }
    foreach n {0 1 2} { puts $f "cm_fit $n 0.0" }
    for {set code 0} {$code <= 31} {incr code} {
        for {set m 1} {$m <= 15} {incr m} {
            puts $f "tap $code $m [expr {0.05 * $m * [span $code]}]"
        }
    }
    close $f
}

# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------

set standin [file join $build tb_astep_logic.vvp]
exec iverilog -g2012 -Wall -I [file join $root tests logic] -o $standin \
    [file join $root rtl astep_logic.sv] \
    [file join $root tests logic tb_astep_logic.sv] >@ stdout 2>@ stderr
set figures [run_image $standin]
set reset_unknown [figure $figures reset_unknown $standin]
set standin_failures [figure $figures standin_failures $standin]

set model [file join $build tb_logic_model.vvp]
exec iverilog -g2012 -Wall -I [file join $root tests logic] -o $model \
    [file join $root rtl astep_logic.sv] \
    [file join $root model astep_frontend.sv] \
    [file join $root model astep_model.sv] \
    [file join $root tests logic tb_logic_model.sv] >@ stdout 2>@ stderr

# gains across the trim range, and coarse errors inside the redundancy
set failures 0
foreach {name gain coarse_error} {low 0.93 0.0 typical 0.955 0.0 high 0.99 0.0
                                  coarse_high 0.955 0.04 coarse_low 0.955 -0.04} {
    set die [file join $build die_$name.params]
    write_die $die $gain $coarse_error
    puts "== die $name: gain $gain, coarse error $coarse_error V"
    set figures [run_image $model +astep_params=$die +astep_noiseless]
    incr failures [figure $figures die_failures $model]
}

puts "reset_unknown = $reset_unknown"
puts "standin_failures = $standin_failures"
puts "failures = $failures"
if {$strict && ($reset_unknown || $standin_failures || $failures)} { exit 1 }
