# ----------------------------------------------------------------------
# model.tcl  one die: block figures, then the real-number model
# ----------------------------------------------------------------------

set root [pwd]
source [file join $root bench measure.tcl]
source [file join $root bench characterise.tcl]
source [file join $root bench model_run.tcl]
source [file join $root bench model_die.tcl]

set cpu_start [model_die::own_seconds]

set s [characterise::settings]
set folder [dict get $s folder]
set die [model_die::characterise $s]
set parameters [dict get $die parameters]
set residue [dict get $die residue]
set results [dict get $die results]

# ----------------------------------------------------------------------
# Model runs: one calibration, then a ramp and a sine
# ----------------------------------------------------------------------

set full_scale [expr {[dict get $s vrefp] - [dict get $s vrefn]}]
set lsb [expr {2.0 * $full_scale / 256}]
set period [expr {1.0 / [dict get $s fclk]}]
set per_code 64
set points 4096
set bin 821

set ramp [model_run::ramp $full_scale $per_code]
set sine [model_run::sine [expr {$full_scale - 0.5 * $lsb}] $bin $points $period]
set image [model_run::build $folder]
set run [model_run::run $image $folder die $parameters [concat $ramp $sine] [dict get $s seed] 0 $period]
set codes [dict get $run codes]
set ramp_codes [lrange $codes 0 [expr {[llength $ramp] - 1}]]
set sine_codes [lrange $codes [llength $ramp] end]

set dnl [measure::dnl $ramp_codes 1 254]
set worst [measure::worst_abs $dnl]
set worst_code [expr {[lsearch -exact -real $dnl $worst] + 1}]
set sndr [measure::sndr $sine_codes $bin]

# The same die without noise: its calibration and static DNL.
set quiet [model_run::run $image $folder quiet $parameters $ramp 1 1 $period]
set dnl_static [measure::dnl [dict get $quiet codes] 1 254]
set worst_static [measure::worst_abs $dnl_static]

# ----------------------------------------------------------------------
# Breakdown from the die's own figures
# ----------------------------------------------------------------------

set trim [dict get $run trim]
set expected [model_die::trim_expected $residue $results]
set boundary [model_die::boundary $residue $results $trim]
set cm_plus [model_die::common_mode $residue 0.4]
set cm_zero [model_die::common_mode $residue 0.0]
set cm_minus [model_die::common_mode $residue -0.4]
set offsets [model_die::fine_offsets $results]

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

set summary [open [file join $folder summary.txt] w]
puts $summary "corner [dict get $s corner], seed [dict get $s seed]"
puts $summary [format "%-5s %-6s %-11s %-10s %-11s %-8s" step trial residue delta_mv threshold decision]
foreach step [dict get $run steps] {
    lassign $step n trial r delta threshold decision
    puts $summary [format "%-5d %-6d %-+11.6f %-+10.4f %-+11.6f %-8d" $n $trial $r [expr {$delta * 1e3}] $threshold $decision]
}
puts $summary "trim $trim, trim without noise [dict get $quiet trim], trim the figures call for $expected"
puts $summary [format "%-4s %-8s" code dnl_lsb]
set code 1
foreach value $dnl {
    if {abs($value) > 0.2} { puts $summary [format "%-4d %+.3f" $code $value] }
    incr code
}
close $summary

# Curves for the datasheet: codes about the middle, full scale 128 codes.
set channel [open [file join $folder dnl.dat] w]
puts $channel "code dnl_lsb"
set code 1
foreach value $dnl {
    puts $channel [format "%d %+.5f" $code $value]
    incr code
}
close $channel
set channel [open [file join $folder spectrum.dat] w]
puts $channel "bin dbfs"
set k 0
foreach value [measure::spectrum $sine_codes 127.5 128.0] {
    puts $channel [format "%d %.3f" $k $value]
    incr k
}
close $channel

set ngspice_minutes [characterise::cpu_minutes $folder]
set own_minutes [expr {([model_die::own_seconds] - $cpu_start) / 60.0}]
set model_minutes [model_run::cpu_minutes]

puts "dnl_lsb = [format %.4f [expr {abs($worst)}]]"
puts "dnl_code = $worst_code"
puts "sndr_db = [format %.3f $sndr]"
puts "dnl_static_lsb = [format %.4f [expr {abs($worst_static)}]]"
puts "dnl_static_code = [expr {[lsearch -exact -real $dnl_static $worst_static] + 1}]"
puts "trim_code = $trim"
puts "trim_margin = [expr {min($trim, 31 - $trim)}]"
puts "trim_noiseless = [dict get $quiet trim]"
puts "trim_expected = $expected"
puts "gain = [format %.6f [dict get $residue gain]]"
puts "gain_error_pct = [format %.3f [expr {([dict get $residue gain] - 1.0) * 100}]]"
puts "residue_offset_mv = [format %.4f [expr {[dict get $residue offset] * 1e3}]]"
puts "cal_residue_v = [format %.6f [dict get $residue cal_residue]]"
puts "cal_drift_mv = [format %.4f [expr {[dict get $residue cal_drift] * 1e3}]]"
puts "unit_error_mv = [format %.4f [expr {[model_die::unit_error $residue] * 1e3}]]"
puts "cm_cal_mv = [format %.4f [expr {[dict get $residue cm_cal] * 1e3}]]"
puts "cm_plus_mv = [format %.4f [expr {$cm_plus * 1e3}]]"
puts "cm_zero_mv = [format %.4f [expr {$cm_zero * 1e3}]]"
puts "cm_minus_mv = [format %.4f [expr {$cm_minus * 1e3}]]"
puts "cm_cal_less_plus_mv = [format %.4f [expr {([dict get $residue cm_cal] - $cm_plus) * 1e3}]]"
puts "fine_offset_24_mv = [format %.3f [expr {[dict get $offsets 24 offset] * 1e3}]]"
puts "fine_offset_9_mv = [format %.3f [expr {[dict get $offsets 9 offset] * 1e3}]]"
puts "fine_offset_worst_mv = [format %.3f [expr {[model_die::worst_fine_offset $offsets] * 1e3}]]"
puts "fine_shift_24 = [format %.3f [dict get $offsets 24 shift]]"
puts "fine_shift_8 = [format %.3f [dict get $offsets 8 shift]]"
puts "coarse_offset_worst_mv = [format %.3f [expr {[model_die::worst_coarse_offset $results] * 1e3}]]"
puts "cal_error_mv = [format %.4f [expr {[dict get $boundary cal_error] * 1e3}]]"
puts "boundary_dnl_lsb = [format %.4f [dict get $boundary worst]]"
puts "boundary_code = [dict get $boundary code]"
puts "boundary_span_lsb = [format %.4f [dict get $boundary span]]"
puts "boundary_unit_lsb = [format %.4f [dict get $boundary unit]]"
puts "boundary_ladder_lsb = [format %.4f [dict get $boundary ladder]]"
puts "boundary_offset_lsb = [format %.4f [dict get $boundary offset]]"
set noise [model_die::noise $results]
puts "noise_ktc_mv = [format %.4f [expr {[dict get $noise noise_ktc] * 1e3}]]"
puts "noise_sample_mv = [format %.4f [lindex [dict get $results noise noise_sample_mv] 0]]"
puts "noise_amplify_mv = [format %.4f [lindex [dict get $results noise noise_amplify_mv] 0]]"
puts "noise_ota_mv = [format %.4f [expr {[dict get $noise noise_ota] * 1e3}]]"
puts "noise_comparator_mv = [format %.4f [expr {[dict get $noise noise_comparator] * 1e3}]]"
puts "noise_cpu_minutes = [format %.3f [characterise::noise_cpu_minutes $folder]]"
puts "ngspice_cpu_minutes = [format %.3f $ngspice_minutes]"
puts "cpu_minutes = [format %.3f [expr {$ngspice_minutes + $own_minutes + $model_minutes}]]"
