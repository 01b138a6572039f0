# ----------------------------------------------------------------------
# model_die.tcl  parameters of one die and what they call for
# ----------------------------------------------------------------------

namespace eval model_die {
    # Comparator decision noise, mV rms at a comparator's input: the
    # architecture's budget of 0.1 mV at the converter input, 0.8 mV at a
    # fine comparator. It is the budget, not simulated: .noise gives the
    # input quad's noise density but not the window over which the latch
    # integrates it, nor the latch's own noise as it regenerates.
    variable comparator_noise_mv 0.8
}

# Noise parameters of the model, V rms: kT/C and the OTA noise of both
# phases, input-referred, from the noise circuit of the die's session.
proc model_die::noise {results} {
    variable comparator_noise_mv
    set figures [dict get $results noise]
    set ktc [lindex [dict get $figures noise_ktc_mv] 0]
    set ota [expr {hypot([lindex [dict get $figures noise_sample_mv] 0], [lindex [dict get $figures noise_amplify_mv] 0])}]
    return [dict create noise_ktc [expr {$ktc * 1e-3}] \
                        noise_ota [expr {$ota * 1e-3}] \
                        noise_comparator [expr {$comparator_noise_mv * 1e-3}]]
}

# ----------------------------------------------------------------------
# Characterise one die and write its parameter file
# ----------------------------------------------------------------------

proc model_die::characterise {s} {
    lassign [characterise::run $s] log count conversions
    set results [characterise::results $log $count]
    set readings {}
    for {set n 0} {$n < $count} {incr n} { lappend readings [dict get $results residue $n] }
    set residue [characterise::residue_fit $conversions $readings]
    set parameters [file join [dict get $s folder] astep_model.par]
    characterise::write_parameters $parameters $s $results $residue [noise $results]
    return [dict create parameters $parameters residue $residue results $results]
}

# ----------------------------------------------------------------------
# Thresholds as the model takes them
# ----------------------------------------------------------------------

proc model_die::common_mode {residue r} {
    lassign [dict get $residue cm_fit] c0 c1 c2
    return [expr {$c0 + $c1 * $r + $c2 * $r * $r}]
}

proc model_die::fine_offsets {results} {
    set result [dict create]
    for {set i 1} {$i <= 31} {incr i} {
        lassign [dict get $results fine $i] rest trip shifted
        dict set result $i offset [expr {$trip - $rest}]
        dict set result $i shift [expr {($shifted - $trip) / ($characterise::shift_mv * 1e-3)}]
    }
    return $result
}

proc model_die::tap {results code m} {
    if {$m == 0} { return 0.0 }
    return [lindex [dict get $results tap [list $code $m]] 0]
}

# Threshold of fine comparator i at a trim code and common mode; offsets
# from fine_offsets.
proc model_die::threshold {results offsets i code cm} {
    set m [expr {abs($i - 16)}]
    set sign [expr {$i > 16 ? 1 : ($i < 16 ? -1 : 0)}]
    return [expr {$sign * [tap $results $code $m] + [dict get $offsets $i offset] + [dict get $offsets $i shift] * $cm}]
}

# The search keeps a bit when the calibration residue lies above the
# threshold, so it ends on the largest code whose threshold lies below.
proc model_die::trim_expected {residue results} {
    set expected 0
    set cm [dict get $residue cm_cal]
    set offsets [fine_offsets $results]
    for {set code 1} {$code < 32} {incr code} {
        if {[threshold $results $offsets 24 $code $cm] < [dict get $residue cal_residue]} { set expected $code }
    }
    return $expected
}

# ----------------------------------------------------------------------
# Code width at the coarse boundaries, without noise
# ----------------------------------------------------------------------
# Where coarse comparator k + 1 trips, the residue at count k has passed
# f fine thresholds. The code there runs from threshold f at count k to
# threshold f - 15 at count k + 1, across the step b of DAC unit k + 1.
# In units of the mean fine step l its DNL is
#   (b_mean - 16 l)/l + (b - b_mean)/l + (15 l - taps)/l + (o(f-15) - o(f))/l
# the span, unit, ladder and offset terms, each offset taken with its
# common-mode shift at its own residue.
proc model_die::residue_at {residue v k} {
    set charge 0.0
    set j 1
    foreach q [dict get $residue units] {
        set charge [expr {$charge + ($j <= $k ? $q : -$q)}]
        incr j
    }
    return [expr {[dict get $residue gain] * (8.0 * $v - $charge) + [dict get $residue offset]}]
}

proc model_die::boundary {residue results trim} {
    set gain [dict get $residue gain]
    set offsets [fine_offsets $results]
    set steps {}
    foreach charge [dict get $residue units] { lappend steps [expr {2.0 * $gain * $charge}] }
    set mean 0.0
    foreach b $steps { set mean [expr {$mean + $b / 15.0}] }
    set step [expr {[tap $results $trim 15] / 15.0}]
    set span [expr {($mean - 16.0 * $step) / $step}]

    set worst [dict create dnl 0.0 span $span unit 0.0 ladder 0.0 offset 0.0 code 0]
    for {set k 0} {$k < 15} {incr k} {
        set switch [lindex [dict get $results coarse_tap [expr {$k + 1}]] 0]
        lassign [dict get $results coarse [expr {$k + 1}]] rest trip
        set switch [expr {$switch + $trip - $rest}]
        set r [residue_at $residue $switch $k]
        set f 0
        for {set i 1} {$i <= 31} {incr i} {
            if {[threshold $results $offsets $i $trim [common_mode $residue $r]] < $r} { set f $i }
        }
        if {$f < 16 || $f > 31} { continue }
        set low [threshold $results $offsets $f $trim [common_mode $residue [tap_residue $results $f $trim]]]
        set high [threshold $results $offsets [expr {$f - 15}] $trim [common_mode $residue [tap_residue $results [expr {$f - 15}] $trim]]]
        set taps [expr {[tap_residue $results $f $trim] - [tap_residue $results [expr {$f - 15}] $trim]}]
        set b [lindex $steps $k]
        set unit [expr {($b - $mean) / $step}]
        set ladder [expr {(15.0 * $step - $taps) / $step}]
        set offset [expr {(($high - [tap_residue $results [expr {$f - 15}] $trim]) - ($low - [tap_residue $results $f $trim])) / $step}]
        set dnl [expr {($high + $b - $low) / $step - 1.0}]
        if {abs($dnl) > abs([dict get $worst dnl])} {
            set worst [dict create dnl $dnl span $span unit $unit ladder $ladder offset $offset \
                           code [expr {16 * $k + $f - 8}]]
        }
    }
    set cal_error [expr {[threshold $results $offsets 24 $trim [dict get $residue cm_cal]] - [dict get $residue cal_residue]}]
    dict set worst cal_error $cal_error
    dict set worst worst [expr {abs([dict get $worst dnl])}]
    return $worst
}

# Tap part of the threshold of fine comparator i.
proc model_die::tap_residue {results i code} {
    set m [expr {abs($i - 16)}]
    set sign [expr {$i > 16 ? 1 : ($i < 16 ? -1 : 0)}]
    return [expr {$sign * [tap $results $code $m]}]
}

proc model_die::unit_error {residue} {
    set units [dict get $residue units]
    set mean 0.0
    foreach q $units { set mean [expr {$mean + $q / [llength $units]}] }
    set deviations {}
    foreach q $units { lappend deviations [expr {$q - $mean}] }
    return [measure::worst_abs $deviations]
}

proc model_die::worst_fine_offset {offsets} {
    set values {}
    dict for {i figures} $offsets { lappend values [dict get $figures offset] }
    return [measure::worst_abs $values]
}

proc model_die::worst_coarse_offset {results} {
    set values {}
    for {set j 1} {$j <= 15} {incr j} {
        lassign [dict get $results coarse $j] rest trip
        lappend values [expr {$trip - $rest}]
    }
    return [measure::worst_abs $values]
}

# ----------------------------------------------------------------------
# Entry point for the converter bench
# ----------------------------------------------------------------------
# Characterises the die at the corner in s, then runs the model without
# noise on the given DC levels (differential, V). Returns a dict with the
# code of each level, the model's TRIM and the parameter file.
proc model_die::agreement {s levels} {
    set die [characterise $s]
    set folder [dict get $s folder]
    set image [model_run::build $folder]
    set period [expr {1.0 / [dict get $s fclk]}]
    set run [model_run::run $image $folder levels [dict get $die parameters] [model_run::levels $levels] 1 1 $period]
    return [dict create codes [dict get $run codes] trim [dict get $run trim] \
                parameters [dict get $die parameters] steps [dict get $run steps] \
                trim_expected [trim_expected [dict get $die residue] [dict get $die results]]]
}

# ----------------------------------------------------------------------
# CPU time of this process, s
# ----------------------------------------------------------------------

proc model_die::own_seconds {} {
    set path /proc/[pid]/stat
    set channel [open $path]
    set stat [read $channel]
    close $channel
    return [characterise::stat_seconds $stat $path]
}
