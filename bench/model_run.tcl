# ----------------------------------------------------------------------
# model_run.tcl  real-number model in Icarus: build, inputs, codes
# ----------------------------------------------------------------------

namespace eval model_run {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {rtl/astep_logic.sv model/astep_frontend.sv model/astep_model.sv bench/astep_model_run.sv}
    variable seconds 0.0
}

proc model_run::build {folder} {
    variable root
    variable sources
    file mkdir $folder
    set image [file join $folder astep_model.vvp]
    set paths {}
    foreach source $sources { lappend paths [file join $root $source] }
    if {[catch {exec iverilog -g2012 -o $image {*}$paths 2>@1} message]} {
        error "model_run: iverilog failed: $message"
    }
    return $image
}

# ----------------------------------------------------------------------
# Input lists: the input at each sampling instant and 0.5 ns later
# ----------------------------------------------------------------------

proc model_run::write_inputs {path pairs} {
    set channel [open $path w]
    foreach pair $pairs { puts $channel [format "%.9e %.9e" {*}$pair] }
    close $channel
}

# Slow ramp over full scale and two LSB beyond, per code samples a code.
proc model_run::ramp {full_scale per_code} {
    set lsb [expr {2.0 * $full_scale / 256}]
    set count [expr {260 * $per_code}]
    set start [expr {-$full_scale - 2.0 * $lsb}]
    set step [expr {$lsb / $per_code}]
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set v [expr {$start + ($n + 0.5) * $step}]
        lappend result [list $v $v]
    }
    return $result
}

# Coherent sine of count samples in bin, amplitude in V.
proc model_run::sine {amplitude bin count period} {
    set pi [expr {acos(-1.0)}]
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {2.0 * $pi * $bin * $n / $count + 0.1}]
        set rate [expr {2.0 * $pi * $bin / ($count * $period)}]
        lappend result [list [expr {$amplitude * sin($phase)}] [expr {$amplitude * sin($phase + $rate * 0.5e-9)}]]
    }
    return $result
}

proc model_run::levels {values} {
    set result {}
    foreach v $values { lappend result [list $v $v] }
    return $result
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

# Returns a dict: codes, trim and the five search steps, each
# {step trial residue delta threshold decision}.
proc model_run::run {image folder name parameters pairs seed noiseless period} {
    set inputs [file join $folder $name.inputs]
    set codes_path [file join $folder $name.codes]
    write_inputs $inputs $pairs
    file delete $codes_path
    set arguments [list +astep_params=$parameters +astep_inputs=$inputs +astep_codes=$codes_path \
                       +astep_seed=$seed +astep_period_ns=[expr {$period * 1e9}]]
    if {$noiseless} { lappend arguments +astep_noiseless }
    set log [file join $folder $name.log]
    set usage [file join $folder $name.cpu]
    if {[catch {exec /usr/bin/time -f "%U %S" -o $usage vvp -n $image {*}$arguments > $log 2>@1} message]} {
        error "model_run: vvp failed for $name, see $log: $message"
    }
    variable seconds
    set channel [open $usage]
    set line [lindex [split [string trim [read $channel]] \n] end]
    close $channel
    if {![regexp {^([0-9.]+) ([0-9.]+)$} $line -> user system]} { error "model_run: unparsed CPU time '$line'" }
    set seconds [expr {$seconds + $user + $system}]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^trim (\d+)$} $text -> trim]} { error "model_run: no trim in $log" }
    set steps {}
    foreach {line step trial residue delta threshold decision} \
            [regexp -all -inline -line {^search (\d) (\d+) (\S+) (\S+) (\S+) (\d)$} $text] {
        lappend steps [list $step $trial $residue $delta $threshold $decision]
    }
    if {[llength $steps] != 5} { error "model_run: [llength $steps] search steps in $log, not 5" }

    set channel [open $codes_path]
    set codes [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $codes] != [llength $pairs]} {
        error "model_run: [llength $codes] codes for [llength $pairs] inputs in $codes_path"
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 255} {
            error "model_run: '$code' in $codes_path is not a code"
        }
    }
    return [dict create codes $codes trim $trim steps $steps]
}

proc model_run::cpu_minutes {} {
    variable seconds
    return [expr {$seconds / 60.0}]
}
