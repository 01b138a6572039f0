# ----------------------------------------------------------------------
# model_test.tcl  known answers for DNL, SNDR, spectrum and the model's inputs
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench measure.tcl]
source [file join $root bench model_run.tcl]
source [file join $root bench characterise.tcl]
source [file join $root bench model_die.tcl]
set cases [file join $root tests cases]

source [file join $root tests check.tcl]

# Ideal 8-bit quantiser over +-0.8 V.
set lsb [expr {1.6 / 256}]
proc quantise {v} {
    set code [expr {int(floor($v / $::lsb)) + 128}]
    return [expr {$code < 0 ? 0 : ($code > 255 ? 255 : $code)}]
}

proc sine_codes {amplitude bin count} {
    set pi [expr {acos(-1.0)}]
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        lappend codes [quantise [expr {$amplitude * sin(2.0 * $pi * $bin * $n / $count + 0.1)}]]
    }
    return $codes
}

# ----------------------------------------------------------------------
# DNL by code density
# ----------------------------------------------------------------------

set ramp {}
foreach pair [model_run::ramp 0.8 16] { lappend ramp [quantise [lindex $pair 0]] }
set dnl [measure::dnl $ramp 1 254]
check "ideal ramp DNL is zero" {abs([measure::worst_abs $dnl]) < 1e-9}
check "DNL has one value a code" {[llength $dnl] == 254}

# Code 100 never appears: its samples go to 101.
set missing {}
foreach code $ramp { lappend missing [expr {$code == 100 ? 101 : $code}] }
set dnl [measure::dnl $missing 1 254]
check "missing code shows -1" {[near [lindex $dnl 99] -1.0 1e-9]}
check "its neighbour takes it" {[near [lindex $dnl 100] 1.0 1e-9]}
check "worst is the missing code" {[near [measure::worst_abs $dnl] -1.0 1e-9]}

# Code 50 twice as wide as the rest, in either position of the list.
set wide {}
foreach code $ramp { lappend wide [expr {$code == 51 ? 50 : $code}] }
set dnl [measure::dnl $wide 1 254]
check "wide code above" {[lindex $dnl 49] > 0.99}
check "wide code leaves 51 empty" {[near [lindex $dnl 50] -1.0 1e-9]}
check "DNL ignores the order of the codes" {[measure::dnl [lreverse $wide] 1 254] eq $dnl}

check_error "DNL of nothing" {measure::dnl {} 1 254} "*no codes*"
check_error "DNL garbled code" {measure::dnl {1 2 x 4} 1 254} "*not an integer*"
check_error "DNL reversed range" {measure::dnl $ramp 254 1} "*code range*"
check_error "DNL codes outside the range" {measure::dnl {0 255 0} 1 254} "*no code falls*"

# ----------------------------------------------------------------------
# SNDR of a coherent sine
# ----------------------------------------------------------------------

set full [expr {0.8 - 0.5 * $lsb}]
set sndr [measure::sndr [sine_codes $full 821 4096] 821]
check "ideal 8-bit SNDR near 49.9 dB" {[near $sndr 49.9 0.2]}

# Half the amplitude costs 6 dB, so a factor of 2 in power or amplitude shows.
set half [measure::sndr [sine_codes [expr {$full / 2}] 821 4096] 821]
check "half amplitude near 43.9 dB" {[near $half 43.9 0.4]}

# A pure tone of known amplitude and added tone of known power.
set tones {}
set pi [expr {acos(-1.0)}]
for {set n 0} {$n < 1024} {incr n} {
    lappend tones [expr {sin(2.0 * $pi * 101 * $n / 1024) + 0.01 * sin(2.0 * $pi * 303 * $n / 1024)}]
}
check "two tones give 40 dB" {[near [measure::sndr $tones 101] 40.0 1e-6]}

check_error "sine in the wrong bin" {measure::sndr [sine_codes $full 820 4096] 821} "*largest bin*"
check_error "signal bin beyond Nyquist" {measure::sndr [sine_codes $full 821 4096] 2048} "*outside*"
check_error "FFT length not a power of 2" {measure::sndr [lrange [sine_codes $full 821 4096] 0 4094] 821} "*power of 2*"
check_error "garbled sample" {measure::sndr [lreplace [sine_codes $full 821 4096] 5 5 abc] 821} "*not a number*"

# ----------------------------------------------------------------------
# Spectrum in dBFS
# ----------------------------------------------------------------------

# Half scale in bin 101, 1 % of full scale in bin 303, 16 codes at
# Nyquist and 2 codes of offset, about the middle code 127.5.
set record {}
for {set n 0} {$n < 1024} {incr n} {
    lappend record [expr {129.5 + 64.0 * sin(2.0 * $pi * 101 * $n / 1024 + 0.3) \
                          + 1.28 * sin(2.0 * $pi * 303 * $n / 1024) + 16.0 * cos($pi * $n)}]
}
set spectrum [measure::spectrum $record 127.5 128.0]
check "spectrum has bins 0 to N/2" {[llength $spectrum] == 513}
check "half scale at -6.02 dBFS" {[near [lindex $spectrum 101] -6.0206 1e-4]}
check "1 % of full scale at -40 dBFS" {[near [lindex $spectrum 303] -40.0 1e-4]}
check "Nyquist bin not doubled" {[near [lindex $spectrum 512] -15.0515 1e-4]}
check "offset from the middle in bin 0" {[near [lindex $spectrum 0] -33.1133 1e-4]}
check "empty bin far down" {[lindex $spectrum 200] < -150}

check_error "spectrum of nothing" {measure::spectrum {} 127.5 128.0} "*power of 2*"
check_error "spectrum garbled sample" {measure::spectrum [lreplace $record 7 7 x] 127.5 128.0} "*not a number*"
check_error "spectrum garbled full scale" {measure::spectrum $record 127.5 abc} "*full-scale*"
check_error "spectrum zero full scale" {measure::spectrum $record 127.5 0} "*full-scale*"

# ----------------------------------------------------------------------
# Model with an ideal die, and its parameter file
# ----------------------------------------------------------------------

set folder [file join $root build tests model]
file mkdir $folder
set image [model_run::build $folder]
set codes {0 1 64 127 128 129 200 254 255}
set levels {}
foreach code $codes { lappend levels [expr {($code - 127.5) * $lsb}] }
set run [model_run::run $image $folder ideal [file join $cases model_ideal.par] \
             [model_run::levels $levels] 1 1 200e-9]
check "ideal die converts code centres" {[dict get $run codes] eq $codes}
check "ideal die trims to the span below its gain" {[dict get $run trim] == 15}
set decisions {}
foreach step [dict get $run steps] { lappend decisions [lindex $step end] }
check "ideal search keeps the bits of 15" {$decisions eq {0 1 1 1 1}}

check_error "garbled parameter file" {
    model_run::run $image $folder garbled [file join $cases model_garbled.par] [model_run::levels {0.0}] 1 1 200e-9
} "*vvp failed*"
check "garbled file named in the log" {[string match "*line 2 is not a parameter record*" [read [open [file join $folder garbled.log]]]]}
check_error "parameter file with records missing" {
    model_run::run $image $folder missing [file join $cases model_missing.par] [model_run::levels {0.0}] 1 1 200e-9
} "*vvp failed*"
check "missing record named in the log" {[string match "*'unit 1' appears 0 times*" [read [open [file join $folder missing.log]]]]}
check_error "no parameter file" {
    model_run::run $image $folder absent [file join $cases no_such.par] [model_run::levels {0.0}] 1 1 200e-9
} "*vvp failed*"

# ----------------------------------------------------------------------
# Noise records of the die's session
# ----------------------------------------------------------------------

# A session log with every record once; noise is the noise circuit's part.
proc session_log {path noise} {
    set text ""
    for {set n 0} {$n < 3} {incr n} { append text "astep residue $n 0.1 0.0\n" }
    for {set code 0} {$code < 32} {incr code} {
        for {set m 1} {$m <= 15} {incr m} { append text "astep tap $code $m [expr {$m * 0.0125}]\n" }
    }
    for {set j 1} {$j <= 15} {incr j} { append text "astep coarse_tap $j [expr {($j - 8) * 0.1}]\n" }
    for {set i 1} {$i <= 31} {incr i} {
        append text "astep comparator fine $i 0.01 0.01 [expr {0.01 - [characterise::shift_sign $i] * 0.01}]\n"
    }
    for {set j 1} {$j <= 15} {incr j} { append text "astep comparator coarse $j 0.02 0.02\n" }
    append text "astep noise start\n$noise\nastep noise end\nastep done\n"
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set sparse "Using SPARSE 1.3 as Direct Linear Solver"
set figures "noise_mv = 0.466368\nnoise_amplify_mv = 0.089095\nnoise_sample_mv = 0.441688\nnoise_ktc_mv = 0.120304\nbeta_amplify = 0.0458882"
set log [file join $folder session.log]

set results [characterise::results [session_log $log "$sparse\n$figures"] 3]
set noise [model_die::noise $results]
check "kT/C noise read from the session" {[near [dict get $noise noise_ktc] 0.120304e-3 1e-12]}
check "OTA noise is both phases in quadrature" {[near [dict get $noise noise_ota] [expr {hypot(0.441688, 0.089095) * 1e-3}] 1e-12]}
check "comparator noise is the budget" {[near [dict get $noise noise_comparator] 0.8e-3 1e-12]}

# A record that follows progress text on its line still counts.
set results [characterise::results [session_log $log "$sparse\nReference value :  1.00000e+05$figures"] 3]
check "record after progress text" {[dict size [dict get $results noise]] == 3}

check_error "noise record missing" {
    characterise::results [session_log $log "$sparse\n[string map {"noise_ktc_mv = 0.120304" ""} $figures]"] 3
} "*2 noise records*"
check_error "noise record twice" {
    characterise::results [session_log $log "$sparse\n$figures\nnoise_ktc_mv = 0.120304"] 3
} "*noise_ktc_mv read twice*"
check_error "noise figure not a number" {
    characterise::results [session_log $log "$sparse\n[string map {"noise_ktc_mv = 0.120304" "noise_ktc_mv = nan"} $figures]"] 3
} "*2 noise records*"
check_error "noise figure zero" {
    characterise::results [session_log $log "$sparse\n[string map {"noise_ktc_mv = 0.120304" "noise_ktc_mv = 0"} $figures]"] 3
} "*noise_ktc_mv is 0*"
check_error "noise circuit on KLU" {
    characterise::results [session_log $log "Using KLU as Direct Linear Solver\n$figures"] 3
} "*sparse solver*"

# CPU time of the noise circuit from ngspice's /proc stat before and after.
set stat "1234 (ngspice) R 1 2 3 4 5 6 7 8 9 10"
foreach {name user system} {noise_start.stat 1000 20 noise_end.stat 3950 70} {
    set channel [open [file join $folder $name] w]
    puts $channel "$stat $user $system 0 0 20 0 1"
    close $channel
}
check "noise circuit CPU minutes" {[near [characterise::noise_cpu_minutes $folder] [expr {3000 / 100.0 / 60.0}] 1e-9]}
set channel [open [file join $folder noise_end.stat] w]
puts $channel "cpu  8338072 348391 126608 31511751 1868 0 29993 6102 0 0"
close $channel
check_error "stat of another process" {characterise::noise_cpu_minutes $folder} "*not ngspice's stat*"
file delete [file join $folder noise_end.stat]
check_error "noise circuit CPU unknown" {characterise::noise_cpu_minutes $folder} "*noise_end.stat*"

finish model
