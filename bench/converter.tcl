# ----------------------------------------------------------------------
# converter.tcl  whole converter on transistors, logic in Icarus
# ----------------------------------------------------------------------

set root [pwd]
source [file join $root bench measure.tcl]
source [file join $root bench characterise.tcl]
source [file join $root bench model_run.tcl]
source [file join $root bench model_die.tcl]

proc setting {name {default {}}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    if {$default eq {}} { error "converter: $name is not set" }
    return $default
}

set header  [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]
set folder  [setting SIGNOFF_DIR]
set corner  [setting SIGNOFF_CORNER]
set vdd     [setting SIGNOFF_VDD]
set vrefp   [setting SIGNOFF_VREFP]
set vrefn   [setting SIGNOFF_VREFN]
set vcm     [setting SIGNOFF_VCM]
set fclk    [setting SIGNOFF_FCLK]
file mkdir $folder

# ----------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------

set period      [expr {1.0 / $fclk}]
set lsb         [expr {($vrefp - $vrefn) * 2.0 / 256}]
set supply_step 10e-9
set edge        200e-12

# RST_N stays low for exactly the datasheet's minimum after the supply
# step. It must rise while CLK is high, so F1 is the next fall.
set reset_low     2.0e-6
set reset_release [expr {$supply_step + $reset_low}]
set release_cycle [expr {int(floor($reset_release / $period))}]
set phase [expr {$reset_release / $period - $release_cycle}]
if {$phase < 0.02 || $phase > 0.45} { error "converter: RST_N must rise while CLK is high" }

# Code centres across full scale, ordered so that the coarse count k
# changes at every conversion.
set codes       {3 128 127 252 129 60 200 100}
set overrange   [list [expr {-($vrefp - $vrefn) - 0.05}] [expr {($vrefp - $vrefn) + 0.05}]]

set levels {}
foreach code $codes { lappend levels [expr {-($vrefp - $vrefn) + ($code + 0.5) * $lsb}] }
set levels [concat $levels $overrange]

# CLK falls at (n + 0.5) period and rises at whole periods.
proc clock_fall {n} { expr {($n + 0.5) * $::period} }
set conversion0   [expr {$release_cycle + 5}]
set stop          [expr {[clock_fall [expr {$conversion0 + [llength $levels]}]] + 0.5 * $period + 5e-9}]

set pwl_p "0 0 $supply_step $vcm"
set pwl_n "0 0 $supply_step $vcm"
set index 0
foreach level $levels {
    set start [expr {[clock_fall [expr {$conversion0 + $index - 1}]] + 10e-9}]
    set p [expr {$vcm + $level / 2.0}]
    set n [expr {$vcm - $level / 2.0}]
    append pwl_p " $start [lindex [split $pwl_p] end] [expr {$start + 2e-9}] $p"
    append pwl_n " $start [lindex [split $pwl_n] end] [expr {$start + 2e-9}] $n"
    incr index
}

# ----------------------------------------------------------------------
# Logic for d_cosim, built from source in the run folder
# ----------------------------------------------------------------------

set vvp [file join $folder astep_logic_cosim.vvp]
if {[catch {exec iverilog -g2012 -o $vvp \
        [file join $root rtl astep_logic.sv] \
        [file join $root bench astep_logic_cosim.sv] 2>@1} message]} {
    error "converter: iverilog failed: $message"
}

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

set probes {clk rst_n cal_done valid d0 d1 d2 d3 d4 d5 d6 d7
            xdut.t0 xdut.t1 xdut.t2 xdut.t3 xdut.t4
            xdut.xcore.tl0 xdut.xcore.tl1 xdut.xcore.tl2 xdut.xcore.tl3 xdut.xcore.tl4
            xdut.xcore.resp xdut.xcore.resn xdut.xcore.fp8 xdut.xcore.fn8 xdut.xcore.f0
            xdut.xcore.p1 xdut.xcore.p2 xdut.xcore.xfflash.xf24.op xdut.xcore.xfflash.xf24.on
            vrefp vrefn i(vsupply) i(vsrcp) i(vsrcn) i(vsrcm) vdd_pin}
set data [file join $folder converter.dat]

set deck [open [file join $folder converter.sp] w]
puts $deck "astep converter at $corner"
puts $deck ".include $header"
puts $deck ".include $netlist"
foreach level {astep_flash_coarse astep_flash_fine astep_logic_cosim astep_core astep} {
    puts $deck ".include [file join $root spice $level.spice]"
}
puts $deck "
* supply and bench reference, stepped together
vsupply  vdd_src 0 pwl(0 0 $supply_step $vdd)
rsupply  vdd_src vdd_pin 0.5
cdecap   vdd_pin 0 1n
vsrcp    refp_src 0 pwl(0 0 $supply_step $vrefp)
rrefp    refp_src vrefp 10
crefp    vrefp 0 100p
vsrcn    refn_src 0 pwl(0 0 $supply_step $vrefn)
rrefn    refn_src vrefn 10
crefn    vrefn 0 100p
vsrcm    cm_src 0 pwl(0 0 $supply_step $vcm)
rcm      cm_src vcm 10
ccm      vcm 0 100p

* clock, reset and input through their source impedance
vclk     clk_src 0 pulse(0 $vdd 0 $edge $edge [expr {0.5 * $period - $edge}] $period)
rclk     clk_src clk 50
vrst     rst_src 0 pwl(0 0 $reset_release 0 [expr {$reset_release + $edge}] $vdd)
rrst     rst_src rst_n 50
vinp     inp_src 0 pwl($pwl_p)
rinp     inp_src vinp 200
vinn     inn_src 0 pwl($pwl_n)
rinn     inn_src vinn 200

xdut vdd_pin 0 vinp vinn vrefp vrefn vcm clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 valid cal_done astep

* Device bypass stays off. With it the residue of identical calibration
* conversions scattered by up to 5 mV and its common mode by 1 mV.
.options method=trap xtrtol=7 klu bypass=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save [join $probes { }]
tran 0.2n $stop 0 4n
wrdata $data [join $probes { }]
quit 0
.endc
.end"
close $deck

# ----------------------------------------------------------------------
# Fine ladder with the flash idle
# ----------------------------------------------------------------------
# The comparators' gates draw no current, so the idle taps are the
# string's own division at each code, taken as shares of VREFP - VREFN.

set idle_taps {f0 fp8 fn8}
set ladder [open [file join $folder ladder_idle.sp] w]
puts $ladder "astep fine ladder idle at $corner
.include $header
.include $netlist
vdd vdd 0 $vdd
vrefp vrefp 0 $vrefp
vrefn vrefn 0 $vrefn
vcm vcm 0 $vcm
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
xfine vdd 0 vrefp vrefn vcm t0 t1 t2 t3 t4 f0
+ fp1 fp2 fp3 fp4 fp5 fp6 fp7 fp8 fp9 fp10 fp11 fp12 fp13 fp14 fp15
+ fn1 fn2 fn3 fn4 fn5 fn6 fn7 fn8 fn9 fn10 fn11 fn12 fn13 fn14 fn15 astep_ladder_fine
.control
set num_threads=1"
for {set code 0} {$code < 32} {incr code} {
    for {set b 0} {$b < 5} {incr b} {
        puts $ladder "alter vt$b dc = [expr {(($code >> $b) & 1) ? $vdd : 0}]"
    }
    puts $ladder "op"
    foreach tap $idle_taps {
        puts $ladder "let share = (v($tap) - v(vrefn)) / (v(vrefp) - v(vrefn))"
        puts $ladder "echo \"astep idle $code $tap \$&share\""
    }
    puts $ladder "destroy all"
}
puts $ladder "quit 0\n.endc\n.end"
close $ladder

# Notes go to their own file: written unbuffered into the log they can
# split a record.
set ladder_log [file join $folder ladder_idle.log]
cd $folder
set status [catch {exec ngspice -b ladder_idle.sp > $ladder_log 2> ladder_idle.err} message]
cd $root
if {$status} { error "converter: ngspice failed on the idle ladder, see $ladder_log and ladder_idle.err: $message" }
set handle [open $ladder_log]
set text [read $handle]
close $handle
set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
set idle_share [dict create]
foreach {- code tap share} [regexp -all -inline "astep idle (\\d+) (\\w+) ($number)" $text] {
    if {[dict exists $idle_share $code,$tap]} { error "converter: idle tap $tap at code $code read twice" }
    dict set idle_share $code,$tap $share
}
for {set code 0} {$code < 32} {incr code} {
    foreach tap $idle_taps {
        if {![dict exists $idle_share $code,$tap]} { error "converter: no idle tap $tap at code $code in $ladder_log" }
    }
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

set log [file join $folder converter.log]
set usage [file join $folder cpu.txt]
file delete $usage
cd $folder
set run [open [list | /usr/bin/time -f "%U %S" -o cpu.txt ngspice -b converter.sp > $log 2>@1] w]
cd $root

# The model of this corner is characterised while the transient runs, in
# a second ngspice process. The block figures are simulated again there,
# and the model calibrates and converts without noise, like the transient.
set model_settings [characterise::settings]
dict set model_settings folder [file join $folder model]
set model_levels [lrange $levels 0 [expr {[llength $codes] - 1}]]
set model [model_die::agreement $model_settings $model_levels]

set status [catch {close $run} message]
if {$status} { error "converter: ngspice failed, see $log: $message" }

# ngspice user plus system time, for the run-time budget
set handle [open $usage]
set seconds [lindex [split [string trim [read $handle]] \n] end]
close $handle
if {![regexp {^([0-9.]+) ([0-9.]+)$} $seconds -> user system]} {
    error "converter: unparsed CPU time '$seconds' in $usage"
}
set cpu_minutes [expr {($user + $system) / 60.0}]

# ----------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------

set table  [measure::read_table $data]
set times  [dict get $table _time]
set low    [expr {0.3 * $vdd}]
set high   [expr {0.7 * $vdd}]
set falls  [measure::edges $times [measure::column $table clk] $low $high fall]
set release [lindex [measure::edges $times [measure::column $table rst_n] $low $high rise] 0]
set done   [measure::edges $times [measure::column $table cal_done] $low $high rise]
if {$release eq {}} { error "converter: RST_N never rose" }
if {[llength $done] == 0} { error "converter: CAL_DONE never rose" }
set done [lindex $done 0]
set cal_conversions [measure::count_between $falls $release $done]

set after_release {}
foreach f $falls { if {$f > $release} { lappend after_release $f } }
set bits {d0 d1 d2 d3 d4 d5 d6 d7}
set trim_bits {xdut.t0 xdut.t1 xdut.t2 xdut.t3 xdut.t4}

# Common mode of the residue less the fine ladder's middle tap, just
# before a fine decision.
set residue_p [measure::column $table xdut.xcore.resp]
set residue_n [measure::column $table xdut.xcore.resn]
set tap_p [measure::column $table xdut.xcore.fp8]
set tap_n [measure::column $table xdut.xcore.fn8]
set middle [measure::column $table xdut.xcore.f0]
proc residue_at {t} {
    global times residue_p residue_n
    expr {[measure::value_at $times $residue_p $t] - [measure::value_at $times $residue_n $t]}
}
proc delta_at {t} {
    global times residue_p residue_n middle
    expr {([measure::value_at $times $residue_p $t] + [measure::value_at $times $residue_n $t]) / 2.0
          - [measure::value_at $times $middle $t]}
}

# Level i is sampled at F(6 + i) and decided at the next CLK rise; its code
# is formed at F(7 + i) and read half a period later.
set errors {}
set results {}
set index 0
foreach level $levels {
    set decide [expr {[lindex $after_release [expr {5 + $index}]] + 0.5 * $period - 0.5e-9}]
    set read [expr {[lindex $after_release [expr {6 + $index}]] + 0.5 * $period}]
    set code [measure::word_at $table $bits $read $vdd]
    set valid [measure::word_at $table valid $read $vdd]
    set ideal [expr {$level / $lsb + 128 - 0.5}]
    lappend results [list $level $ideal $code $valid [residue_at $decide] [delta_at $decide]]
    if {$index < [llength $codes]} {
        if {!$valid} { error "converter: VALID low at level $index" }
        lappend errors [expr {$code - [lindex $codes $index]}]
    }
    incr index
}
set worst [expr {abs([measure::worst_abs $errors])}]

# The common mode in conversion at the residues nearest +0.4 V and 0.
set plus {}
set zero {}
foreach result [lrange $results 0 [expr {[llength $codes] - 1}]] {
    lassign $result level ideal code valid residue delta
    if {$plus eq {} || abs($residue - 0.4) < abs([lindex $plus 0] - 0.4)} { set plus [list $residue $delta] }
    if {$zero eq {} || abs($residue) < abs([lindex $zero 0])} { set zero [list $residue $delta] }
}

# Search steps against the analog comparison made in the same run: the
# residue and the threshold-24 taps just before each fine decision, and
# the trial bit as the logic kept it after the decision.
# At threshold 24 the low-side pair of the comparator is cut off, so it
# compares RESP with FP8 alone (architecture review, FC1 and FC7): its
# threshold in residue terms is the residue less 2 (RESP - FP8), which
# holds the residue-to-tap common-mode difference twice. Each decision is
# judged on that. The expected TRIM puts the ladder's differential
# threshold at the residue plus twice that difference, each taken as its
# mean over the search: the difference scatters from step to step, so
# the per-step thresholds need not rise with the code. The differential
# readings are printed beside them.
set wrong 0
set wrong_differential 0
set steps {}
set tried {}
set thresholds_differential {}
set residues_seen {}
set residues {}
set offsets {}
for {set step 1} {$step <= 5} {incr step} {
    set decide [expr {[lindex $after_release [expr {$step - 1}]] + 0.5 * $period - 0.5e-9}]
    set residue [residue_at $decide]
    set differential [expr {[measure::value_at $times $tap_p $decide] - [measure::value_at $times $tap_n $decide]}]
    set high_side [expr {[measure::value_at $times $residue_p $decide] - [measure::value_at $times $tap_p $decide]}]
    set low_side [expr {[measure::value_at $times $residue_n $decide] - [measure::value_at $times $tap_n $decide]}]
    set threshold [expr {$residue - 2.0 * $high_side}]
    set delta [delta_at $decide]
    set trial [measure::word_at $table $trim_bits $decide $vdd]
    set after [expr {[lindex $after_release $step] + 0.5 * $period}]
    set trim [measure::word_at $table $trim_bits $after $vdd]
    set kept [expr {($trim >> (5 - $step)) & 1}]
    set margin [expr {$residue - $threshold}]
    if {abs($margin) > 3e-3 && $kept != ($margin > 0)} { incr wrong }
    set margin [expr {$residue - $differential}]
    if {abs($margin) > 3e-3 && $kept != ($margin > 0)} { incr wrong_differential }
    lappend steps [list $step $trial $residue $threshold $delta $kept $trim]
    lappend tried $trial
    lappend thresholds_differential $differential
    lappend residues $residue
    lappend residues_seen [expr {$residue + $high_side + $low_side}]
    lappend offsets [expr {$delta - [lindex $plus 1]}]
}
set trim_final [measure::word_at $table $trim_bits [lindex $times end] $vdd]
set residue_cal 0.0
set residue_seen 0.0
foreach residue $residues seen $residues_seen {
    set residue_cal [expr {$residue_cal + $residue / [llength $residues]}]
    set residue_seen [expr {$residue_seen + $seen / [llength $residues]}]
}
set trim_expected [measure::trim_expected $tried $thresholds_differential $residue_seen]
set trim_expected_differential [measure::trim_expected $tried $thresholds_differential $residue_cal]
set delta_cal_error [measure::worst_abs $offsets]

# ----------------------------------------------------------------------
# Residue, references and taps around each fine decision
# ----------------------------------------------------------------------
# Decisions are the five search steps and the eight levels. The residue
# is held from CLK rising to comparator 24's decision, read on its latch
# nodes; VREFP - VREFN at the sampling instant (P1 falling) against the
# decision of that step; F0, FP8 and FN8 over the 10 ns before CLK rises against
# their idle division at the code latched for the decision.

set rises [measure::edges $times [measure::column $table clk] $low $high rise]
set p1_falls [measure::edges $times [measure::column $table xdut.xcore.p1] $low $high fall]
set p2_falls [measure::edges $times [measure::column $table xdut.xcore.p2] $low $high fall]
set latch_p [measure::column $table xdut.xcore.xfflash.xf24.op]
set latch_n [measure::column $table xdut.xcore.xfflash.xf24.on]
set reference_p [measure::column $table vrefp]
set reference_n [measure::column $table vrefn]
set latched_bits {xdut.xcore.tl0 xdut.xcore.tl1 xdut.xcore.tl2 xdut.xcore.tl3 xdut.xcore.tl4}
set tap_columns [dict create f0 $middle fp8 $tap_p fn8 $tap_n]

# Indices of the time points from just before start to just after stop.
proc span {start stop} {
    global times
    set first [expr {max(0, [lsearch -bisect -real $times $start])}]
    set last [expr {min([llength $times] - 1, [lsearch -bisect -real $times $stop] + 1)}]
    return [list $first $last]
}

proc coarse_count {level} {
    global vrefp vrefn
    set count 0
    for {set j 1} {$j <= 15} {incr j} {
        if {$level > ($j - 8) * ($vrefp - $vrefn) / 8.0} { incr count }
    }
    return $count
}

set decisions {}
for {set step 1} {$step <= 5} {incr step} {
    lappend decisions [list step$step [lindex $after_release [expr {$step - 1}]] 1]
}
set index 0
foreach level [lrange $levels 0 [expr {[llength $codes] - 1}]] {
    set count [coarse_count $level]
    lappend decisions [list k$count [lindex $after_release [expr {5 + $index}]] [expr {$count in {0 8 15}}]]
    incr index
}

set moments {}
set holds {}
set holds_all {}
set decision_times {}
set reference_holds {}
set reference_holds_p2 {}
set excursions [dict create f0 {} fp8 {} fn8 {}]
foreach decision $decisions {
    lassign $decision name sample judged
    set rise [measure::first_after $rises $sample]

    lassign [span $rise [expr {$rise + 40e-9}]] first last
    set window_times [lrange $times $first $last]
    set window_residue [lmap a [lrange $residue_p $first $last] b [lrange $residue_n $first $last] {expr {$a - $b}}]
    set decided [measure::first_apart $window_times [lrange $latch_p $first $last] [lrange $latch_n $first $last] \
                     [expr {0.5 * $vdd}] $rise]
    set start_residue [measure::value_at $window_times $window_residue $rise]
    set hold [measure::worst_deviation $window_times $window_residue \
                  [lrepeat [llength $window_times] $start_residue] $rise $decided]
    lappend holds_all $hold
    if {$judged} { lappend holds $hold }
    lappend decision_times [expr {$decided - $rise}]

    set code [measure::word_at $table $latched_bits [expr {$rise - 1e-9}] $vdd]
    lassign [span [expr {$rise - 10e-9}] $rise] first last
    set window_times [lrange $times $first $last]
    set window_p [lrange $reference_p $first $last]
    set window_n [lrange $reference_n $first $last]
    set row [list $name $code [expr {$start_residue}] [expr {$hold * 1e3}] [expr {($decided - $rise) * 1e9}]]
    foreach tap {f0 fp8 fn8} {
        set share [dict get $idle_share $code,$tap]
        set idle [lmap p $window_p n $window_n {expr {$n + $share * ($p - $n)}}]
        set excursion [measure::worst_deviation $window_times [lrange [dict get $tap_columns $tap] $first $last] \
                           $idle [expr {$rise - 10e-9}] $rise]
        dict lappend excursions $tap $excursion
        lappend row [expr {$excursion * 1e3}]
    }

    # The residue is used at the decision, so that is where the amplify
    # phase ends for the references. P2 now falls 20 ns later, after the
    # fine flash has kicked the ladder and while its own switches open;
    # that reading is printed beside it.
    if {[string match step* $name]} {
        set sampled [measure::first_after $p1_falls $sample]
        set ended [measure::first_after $p2_falls $rise]
        set at_sample [expr {[measure::value_at $times $reference_p $sampled] - [measure::value_at $times $reference_n $sampled]}]
        set at_decision [expr {[measure::value_at $times $reference_p [expr {$rise - 0.5e-9}]] - [measure::value_at $times $reference_n [expr {$rise - 0.5e-9}]]}]
        set at_end [expr {[measure::value_at $times $reference_p $ended] - [measure::value_at $times $reference_n $ended]}]
        lappend reference_holds [expr {$at_decision - $at_sample}]
        lappend reference_holds_p2 [expr {$at_end - $at_sample}]
        lappend row [expr {($at_decision - $at_sample) * 1e6}] [expr {($at_end - $at_sample) * 1e6}]
    }
    lappend moments $row
}
set residue_hold [expr {abs([measure::worst_abs $holds])}]
set residue_hold_all [expr {abs([measure::worst_abs $holds_all])}]
set decision_slowest [lindex [lsort -real $decision_times] end]
set reference_hold [expr {abs([measure::worst_abs $reference_holds])}]
set reference_hold_p2 [expr {abs([measure::worst_abs $reference_holds_p2])}]
set tap_worst {}
foreach tap {f0 fp8 fn8} {
    dict set tap_worst $tap [expr {abs([measure::worst_abs [dict get $excursions $tap]])}]
}
set tap_excursion [lindex [lsort -real [dict values $tap_worst]] end]

# Power over the eight levels, whole periods after calibration.
set start [lindex $after_release 6]
set finish [lindex $after_release 14]
set supply [measure::column $table i(vsupply)]
set pin [measure::column $table vdd_pin]
set power 0.0
set current [measure::mean $times $supply $start $finish]
set power [expr {$power - $current * $vdd}]
foreach {name volts} [list i(vsrcp) $vrefp i(vsrcn) $vrefn i(vsrcm) $vcm] {
    set power [expr {$power - [measure::mean $times [measure::column $table $name] $start $finish] * $volts}]
}

# ----------------------------------------------------------------------
# Model of this corner on the same levels
# ----------------------------------------------------------------------

set model_errors {}
foreach model_code [dict get $model codes] result [lrange $results 0 [expr {[llength $codes] - 1}]] {
    lappend model_errors [expr {$model_code - [lindex $result 2]}]
}
set model_error [expr {abs([measure::worst_abs $model_errors])}]
set model_minutes [expr {[characterise::cpu_minutes [dict get $model_settings folder]] + [model_run::cpu_minutes]}]

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

set summary [open [file join $folder summary.txt] w]
puts $summary "corner $corner, RST_N low [format %.2f [expr {$reset_low * 1e6}]] us after a 10 ns supply step"
puts $summary [format "%-10s %-9s %-6s %-5s %-10s %-9s" level_v ideal code valid residue delta_mv]
foreach result $results {
    lassign $result level ideal code valid residue delta
    puts $summary [format "%-+10.5f %-9.2f %-6d %-5d %-+10.5f %-+9.3f" $level $ideal $code $valid $residue [expr {$delta * 1e3}]]
}
puts $summary [format "%-5s %-6s %-10s %-10s %-12s %-9s %-5s %-5s" step trial residue threshold differential delta_mv kept trim]
foreach s $steps differential $thresholds_differential {
    lassign $s step trial residue threshold delta kept trim
    puts $summary [format "%-5d %-6d %-+10.5f %-+10.5f %-+12.5f %-+9.3f %-5d %-5d" $step $trial $residue $threshold $differential [expr {$delta * 1e3}] $kept $trim]
}
puts $summary [format "%-6s %-5s %-10s %-8s %-8s %-8s %-8s %-8s %-8s %-8s" decision trim residue hold_mv dec24_ns f0_mv fp8_mv fn8_mv ref_uv ref_p2_uv]
foreach row $moments {
    lassign $row name code residue hold decided f0 fp8 fn8 reference reference_p2
    foreach name_ref {reference reference_p2} {
        if {[set $name_ref] eq {}} { set $name_ref - } else { set $name_ref [format %+.2f [set $name_ref]] }
    }
    puts $summary [format "%-6s %-5d %-+10.5f %-+8.4f %-8.3f %-+8.4f %-+8.4f %-+8.4f %-8s %-8s" $name $code $residue $hold $decided $f0 $fp8 $fn8 $reference $reference_p2]
}
puts $summary "model codes [dict get $model codes]  model trim [dict get $model trim]  model trim_expected [dict get $model trim_expected]"
puts $summary "trim $trim_final  trim_expected $trim_expected  trim_expected_differential $trim_expected_differential  cal_conversions $cal_conversions  power_mw [format %.3f [expr {$power * 1e3}]]  cpu_minutes [format %.2f $cpu_minutes]"
close $summary

puts "dc_error_lsb = $worst"
puts "cal_conversions = $cal_conversions"
puts "power_mw = [format %.4f [expr {$power * 1e3}]]"
puts "cal_wrong_steps = $wrong"
puts "trim_code = $trim_final"
puts "trim_expected = $trim_expected"
puts "cal_wrong_steps_differential = $wrong_differential"
puts "trim_expected_differential = $trim_expected_differential"
puts "reset_us = [format %.3f [expr {$reset_low * 1e6}]]"
foreach s $steps {
    lassign $s step trial residue threshold delta
    puts "delta_step${step}_mv = [format %.4f [expr {$delta * 1e3}]]"
}
puts "delta_plus_mv = [format %.4f [expr {[lindex $plus 1] * 1e3}]]"
puts "delta_zero_mv = [format %.4f [expr {[lindex $zero 1] * 1e3}]]"
puts "delta_cal_error_mv = [format %.4f [expr {$delta_cal_error * 1e3}]]"
puts "residue_plus_v = [format %.5f [lindex $plus 0]]"
puts "residue_cal_v = [format %.5f $residue_cal]"
puts "residue_seen_v = [format %.5f $residue_seen]"
puts "code_below_fs = [lindex $results end-1 2]"
puts "code_above_fs = [lindex $results end 2]"
puts "residue_hold_mv = [format %.4f [expr {$residue_hold * 1e3}]]"
puts "residue_hold_all_mv = [format %.4f [expr {$residue_hold_all * 1e3}]]"
puts "decision24_ns = [format %.3f [expr {$decision_slowest * 1e9}]]"
puts "reference_hold_uv = [format %.3f [expr {$reference_hold * 1e6}]]"
puts "reference_hold_p2_uv = [format %.3f [expr {$reference_hold_p2 * 1e6}]]"
foreach tap {f0 fp8 fn8} {
    puts "${tap}_excursion_mv = [format %.4f [expr {[dict get $tap_worst $tap] * 1e3}]]"
}
puts "tap_excursion_mv = [format %.4f [expr {$tap_excursion * 1e3}]]"
puts "cpu_minutes = [format %.2f $cpu_minutes]"
puts "model_error_lsb = $model_error"
puts "model_trim_code = [dict get $model trim]"
puts "trim_difference = [expr {abs([dict get $model trim] - $trim_final)}]"
puts "model_trim_expected = [dict get $model trim_expected]"
puts "model_cpu_minutes = [format %.2f $model_minutes]"
