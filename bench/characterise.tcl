# ----------------------------------------------------------------------
# characterise.tcl  block figures of one die for the real-number model
# ----------------------------------------------------------------------

namespace eval characterise {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Residue targets of the coarse sweep, one a coarse count, spread so
    # that the common mode is read over the residue range.
    variable targets {-0.4 0.4 0 -0.2 0.2 -0.4 0.4 0 -0.3 0.3 -0.1 0.1 -0.4 0.4 0 0.2}

    # Second reading at one count, for the gain.
    variable repeats {{8 0.4}}

    # Common mode is fitted from this conversion on; the CMFB starts from
    # an estimate of its charge and removes 60 % of the error a clock.
    variable settled 6

    # Clock periods before the first conversion. The clock's timers start
    # from its operating point with their slow ramps charged, so its first
    # cycle is not a proper one: P2 ends about 17 ns after CLK falls. The
    # common mode then needs two more: 66 mV off at the first conversion
    # took 127 mV off the residue of k = 0 on one die at ss_cold.
    variable lead 3

    # Bisection windows and steps, V at the comparator input. The fine
    # window holds trip points up to 46 mV from their taps, so that a
    # ladder far off shows in the DNL rather than stopping the bench.
    variable fine_window   0.048
    variable coarse_window 0.04
    variable steps         7
    variable shift_mv      10
    variable shift_window  0.03
    variable shift_steps   6

    # Comparators a circuit. The kit's per-instance models make the set-up
    # of one circuit grow with the square of its devices.
    variable group_size 8

    # Comparator clock of the bisection, s, and its high time. The first
    # decision after the operating point is not the periodic one (up to
    # 15 mV off), so one decision is thrown away.
    variable period 16e-9
    variable high   6e-9

    # Decisions a trial, the last one read. Two in place of one moved
    # single trip points by up to 6 mV, within the scatter that the
    # decision before leaves (note 'Comparator offsets of the model
    # uncertain by a few mV'), at twice the time.
    variable decisions 1

    # Noise bench, run as one more circuit of the session.
    variable noise_deck bench/noise.sp
    variable noise_records {noise_ktc_mv noise_sample_mv noise_amplify_mv}
}

# ----------------------------------------------------------------------
# Settings from the environment
# ----------------------------------------------------------------------

proc characterise::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "characterise: $name is not set"
    }
    return $::env($name)
}

proc characterise::settings {} {
    set result [dict create]
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST folder SIGNOFF_DIR
                        corner SIGNOFF_CORNER vdd SIGNOFF_VDD temp SIGNOFF_TEMP
                        vrefp SIGNOFF_VREFP vrefn SIGNOFF_VREFN vcm SIGNOFF_VCM fclk SIGNOFF_FCLK} {
        dict set result $key [setting $name]
    }
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        dict set result seed $::env(SIGNOFF_SEED)
    } else {
        dict set result seed 0
    }
    return $result
}

# ----------------------------------------------------------------------
# Fine flash wiring
# ----------------------------------------------------------------------

# Comparator i compares the residue with REFP - REFN; the sign of the
# tap difference FPm - FNm it uses, and m.
proc characterise::fine_taps {i} {
    set m [expr {abs($i - 16)}]
    if {$i > 16} { return [list fp$m fn$m 1 $m] }
    if {$i < 16} { return [list fn$m fp$m -1 $m] }
    return [list f0 f0 0 0]
}

proc characterise::fine_ladder {trim} {
    set bits {}
    for {set b 0} {$b < 5} {incr b} { lappend bits t$b }
    set taps {}
    for {set m 1} {$m <= 15} {incr m} { lappend taps fp$m }
    for {set m 1} {$m <= 15} {incr m} { lappend taps fn$m }
    return "xfine vdd 0 vrefp vrefn vcm [join $bits] f0\n+ [join [lrange $taps 0 14]]\n+ [join [lrange $taps 15 end]] astep_ladder_fine"
}

proc characterise::trim_sources {trim vdd} {
    set text ""
    for {set b 0} {$b < 5} {incr b} {
        append text "vt$b t$b 0 [expr {(($trim >> $b) & 1) ? $vdd : 0}]\n"
    }
    return $text
}

proc characterise::references {s} {
    set vdd [dict get $s vdd]
    return "vdd vdd 0 $vdd
vsrcp refp_s 0 [dict get $s vrefp]
rrefp refp_s vrefp 10
crefp vrefp 0 100p
vsrcn refn_s 0 [dict get $s vrefn]
rrefn refn_s vrefn 10
crefn vrefn 0 100p
vsrcm cm_s 0 [dict get $s vcm]
rcm cm_s vcm 10
ccm vcm 0 100p
xbias vdd 0 nb pb astep_bias
"
}

# ----------------------------------------------------------------------
# Residue stage: coarse sweep, gain and calibration conversions
# ----------------------------------------------------------------------

# Each conversion is {cal k vin}. The sweep and repeats come first, so the
# calibration conversions see a settled common-mode loop.
proc characterise::conversions {} {
    variable targets
    variable repeats
    set result {}
    for {set k 0} {$k < 16} {incr k} {
        lappend result [list 0 $k [expr {0.1 * ($k - 7.5) + [lindex $targets $k] / 8.0}]]
    }
    foreach repeat $repeats {
        lassign $repeat k target
        lappend result [list 0 $k [expr {0.1 * ($k - 7.5) + $target / 8.0}]]
    }
    lappend result {1 15 0.0} {1 15 0.0}
    return $result
}

proc characterise::residue_circuit {s conversions} {
    variable lead
    set vdd [dict get $s vdd]
    set vcm [dict get $s vcm]
    set period [expr {1.0 / [dict get $s fclk]}]
    set edge 200e-12

    # CLK rises at whole periods; conversion i is sampled at the fall of
    # period lead + i and decided at the next rise.
    set pwl_p "0 $vcm"
    set pwl_n "0 $vcm"
    set pwl_cal "0 0"
    for {set j 1} {$j <= 15} {incr j} { set pwl_c($j) "0 0" }
    set cal_before 0
    set index 0
    foreach conversion $conversions {
        lassign $conversion cal k vin
        set fall [expr {($lead + $index + 0.5) * $period}]

        # input steps 10 ns after the previous sample
        set t [expr {max(1e-9, $fall - $period + 10e-9)}]
        append pwl_p " $t [lindex $pwl_p end] [expr {$t + 2e-9}] [expr {$vcm + $vin / 2.0}]"
        append pwl_n " $t [lindex $pwl_n end] [expr {$t + 2e-9}] [expr {$vcm - $vin / 2.0}]"

        # CAL as the logic moves it, 1 ns after the rise before the sample
        if {$cal != $cal_before} {
            set t [expr {($lead + $index) * $period + 1e-9}]
            append pwl_cal " $t [expr {$cal_before * $vdd}] [expr {$t + $edge}] [expr {$cal * $vdd}]"
            set cal_before $cal
        }

        # coarse bits as the flash sets them, 1.5 ns after the sample
        set t [expr {$fall + 1.5e-9}]
        for {set j 1} {$j <= 15} {incr j} {
            set level [expr {$j <= $k ? $vdd : 0}]
            append pwl_c($j) " $t [lindex $pwl_c($j) end] [expr {$t + $edge}] $level"
        }
        incr index
    }

    set text "* residue stage
[references $s]vclk clk_s 0 pulse(0 $vdd 0 $edge $edge [expr {0.5 * $period - $edge}] $period)
rclk clk_s clk 50
vcal cal_s 0 pwl($pwl_cal)
rcal cal_s cal 200
vinp inp_s 0 pwl($pwl_p)
rinp inp_s vinp 200
vinn inn_s 0 pwl($pwl_n)
rinn inn_s vinn 200
"
    for {set j 1} {$j <= 15} {incr j} {
        append text "vc$j c${j}_s 0 pwl($pwl_c($j))\nrc$j c${j}_s c$j 200\n"
    }
    append text "[trim_sources 16 $vdd][fine_ladder 16]
xclock vdd 0 clk cal p1 p1b p1a p1ab p2 p2b p2c ckc ckf cals astep_clock
xres vdd 0 vinp vinn vrefp vrefn vcm f0 p1 p1b p1a p1ab p2 p2b p2c cal cals
+ c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 nb pb resp resn astep_residue

* fine flash load: 31 comparator inputs a side and wire
vflash flash 0 0.5
xloadp flash resp flash 0 sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=31
xloadn flash resn flash 0 sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=31
cwresp resp 0 100f
cwresn resn 0 100f

* Relative tolerance 2e-3 moves the residue by 0.1 mV to 0.3 mV against
* 1e-4 and halves the run time. KLU cuts it by 40 % more at ff_cold and
* moves the residue by under 30 uV.
.options reltol=2e-3 klu

* CMX and the CMFB capacitors have no DC path; they start near their
* steady charge and settle over the first conversions.
.ic v(resp)=$vcm v(resn)=$vcm v(xres.topp)=$vcm v(xres.topn)=$vcm v(xres.rtopp)=$vcm v(xres.rtopn)=$vcm
+ v(xres.cmx)=0.69 v(xres.rbotp)=0.69 v(xres.rbotn)=0.69
"
    set stop [expr {($lead + [llength $conversions]) * $period + 2e-9}]
    set control "save resp resn f0
tran 0.2n $stop 0 4n
rusage time
let residue = v(resp) - v(resn)
let delta = (v(resp) + v(resn)) / 2 - v(f0)
"
    for {set index 0} {$index < [llength $conversions]} {incr index} {
        set decide [expr {($lead + $index + 1) * $period - 0.5e-9}]
        append control "meas tran r$index find residue at=$decide
meas tran d$index find delta at=$decide
echo \"astep residue $index \$&r$index \$&d$index\"
"
    }
    append control "destroy all\n"
    return [list $text $control]
}

# ----------------------------------------------------------------------
# Ladders: taps at every trim code
# ----------------------------------------------------------------------

proc characterise::ladder_circuit {s} {
    set vdd [dict get $s vdd]
    set coarse {}
    for {set j 1} {$j <= 15} {incr j} { lappend coarse k$j }
    set text "* fine ladder at each trim code, coarse ladder
[references $s][trim_sources 16 $vdd][fine_ladder 16]
xcoarse vrefp vrefn 0 [join $coarse] astep_ladder_coarse
"
    set control ""
    for {set code 0} {$code < 32} {incr code} {
        for {set b 0} {$b < 5} {incr b} {
            append control "alter vt$b dc = [expr {(($code >> $b) & 1) ? $vdd : 0}]\n"
        }
        append control "op\n"
        for {set m 1} {$m <= 15} {incr m} {
            append control "let tap = v(fp$m) - v(fn$m)\necho \"astep tap $code $m \$&tap\"\n"
        }
        if {$code == 0} {
            for {set j 1} {$j <= 15} {incr j} {
                append control "let tap = v(k$j) - v(k[expr {16 - $j}])\necho \"astep coarse_tap $j \$&tap\"\n"
            }
        }
        append control "destroy all\n"
    }
    return [list $text $control]
}

# ----------------------------------------------------------------------
# Comparators: trip points by bisection, many at once
# ----------------------------------------------------------------------

# Each comparator gets its own input pair, through the output impedance
# that feeds it in the core. One transient clocks them every period and
# stops after each decision; the bench moves every input to its next
# trial value and resumes, so no operating point is solved again. A
# decision is read on the latch nodes, OP above ON for an input above
# the threshold.
proc characterise::comparator_circuit {s members} {
    variable period
    variable high
    set vdd [dict get $s vdd]
    set vcm [dict get $s vcm]
    set coarse {}
    for {set j 1} {$j <= 15} {incr j} { lappend coarse k$j }
    set text "* comparators
[references $s][trim_sources 16 $vdd][fine_ladder 16]
xcoarse vrefp vrefn 0 [join $coarse] astep_ladder_coarse
vck ck_s 0 pulse(0 $vdd 0.5n 150p 150p $high $period)
rck ck_s ck 100
.options klu
"
    set saves f0
    foreach member $members {
        lassign [member_wiring $member] name refp refn source load width
        append text "vp$name p${name}_s 0 $vcm
vn$name n${name}_s 0 $vcm
rp$name p${name}_s inp$name $source
rn$name n${name}_s inn$name $source
cp$name inp$name 0 $load
cn$name inn$name 0 $load
x$name vdd 0 inp$name inn$name $refp $refn ck nb q$name qb$name astep_comparator wi=$width
xlp$name ql$name q$name vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln$name ql$name q$name 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
"
        lappend saves $refp $refn x$name.op x$name.on
    }

    # rest values of the references
    set control "save [lsort -unique $saves]\nop\n"
    foreach member $members {
        lassign [member_wiring $member] name refp refn
        append control "set refp$name = \"\$&v($refp)\"\nset refn$name = \"\$&v($refn)\"\n"
    }
    append control "set middle = \"\$&v(f0)\"\ndestroy all\n"

    # decisions: the first pass on every member, the shifted pass on the
    # fine ones
    variable steps
    variable shift_steps
    set fines {}
    foreach member $members {
        if {[lindex $member 0] eq "fine"} { lappend fines $member }
    }
    variable decisions
    set total [expr {1 + $decisions * ($steps + ([llength $fines] > 0 ? $shift_steps : 0))}]
    set next [string repeat "resume\n" $decisions]
    for {set n 0} {$n < $total} {incr n} {
        append control "stop when time = [expr {$n * $period + 0.5e-9 + 0.95 * $high}]\n"
    }
    foreach member $members {
        lassign [member_wiring $member] name
        append control "let rest$name = \$refp$name - \$refn$name\n"
    }
    append control [bisection_start $members rest 0 $vcm]
    append control "tran 0.1n [expr {$total * $period}] 0 0.25n\n$next"
    for {set n 0} {$n < $steps} {incr n} {
        append control [bisection_step $members]
        if {$n == $steps - 1} {
            foreach member $members {
                lassign [member_wiring $member] name
                append control "let trip$name = (lo$name + hi$name) / 2\n"
            }
            if {[llength $fines] == 0} { break }
            append control [bisection_start $fines trip 1 $vcm]
        } else {
            append control [bisection_trial $members 0 $vcm]
        }
        append control $next
    }
    for {set n 0} {$n < [llength $fines] ? $shift_steps : 0} {incr n} {
        append control [bisection_step $fines]
        if {$n < $shift_steps - 1} {
            append control [bisection_trial $fines 1 $vcm]
            append control $next
        }
    }
    foreach member $members {
        lassign [member_wiring $member] name
        lassign $member kind i
        if {$kind eq "fine"} {
            append control "let shifted$name = (lo$name + hi$name) / 2\n"
            append control "echo \"astep comparator $kind $i \$&rest$name \$&trip$name \$&shifted$name\"\n"
        } else {
            append control "echo \"astep comparator $kind $i \$&rest$name \$&trip$name\"\n"
        }
    }
    append control "destroy all\n"
    return [list $text $control]
}

# Name, references, source resistance and load, input width.
proc characterise::member_wiring {member} {
    lassign $member kind i
    if {$kind eq "fine"} {
        lassign [fine_taps $i] refp refn
        return [list f$i $refp $refn 300 2.6p 24]
    }
    set width [expr {($i <= 2 || $i >= 14) ? 24 : 12}]
    return [list c$i k$i k[expr {16 - $i}] 200 80f $width]
}

# Direction in which the trip point of fine comparator i moves when the
# residue common mode rises: down where RESP meets the higher reference,
# up where RESN does. Comparator 16 moves down too. The window of the
# shifted pass is centred on a shift of 1.2 mV a mV; bisected, the
# outer comparators move by up to 3.2 mV a mV at ff_cold, more than the
# 2 of a single pair, because each decision follows the one before
# within about 2 mV.
proc characterise::shift_sign {i} {
    return [expr {$i >= 16 ? 1.2 : -1.2}]
}

# Bisection window of each member. The first pass centres on the rest
# threshold; the shifted pass raises the residue common mode by shift_mv
# and centres on the shift given by shift_sign.
proc characterise::bisection_start {members centre shifted vcm} {
    variable fine_window
    variable coarse_window
    variable shift_mv
    variable shift_window
    set control ""
    foreach member $members {
        lassign $member kind i
        lassign [member_wiring $member] name
        if {$shifted} {
            set start "$centre$name - [expr {[shift_sign $i] * $shift_mv * 1e-3}]"
            set width $shift_window
        } else {
            set start "$centre$name"
            set width [expr {$kind eq "fine" ? $fine_window : $coarse_window}]
        }
        append control "let lo$name = $start - $width\nlet hi$name = $start + $width\n"
    }
    append control [bisection_trial $members $shifted $vcm]
    return $control
}

proc characterise::bisection_trial {members shifted vcm} {
    variable shift_mv
    set control ""
    foreach member $members {
        lassign $member kind
        lassign [member_wiring $member] name
        if {$kind eq "fine"} {
            set level "\$middle + [expr {$shifted ? $shift_mv * 1e-3 : 0}]"
        } else {
            set level $vcm
        }
        append control "let mid = (lo$name + hi$name) / 2
let vp = $level + mid / 2
let vn = $level - mid / 2
alter vp$name dc = \$&vp
alter vn$name dc = \$&vn
"
    }
    return $control
}

proc characterise::bisection_step {members} {
    set control ""
    foreach member $members {
        lassign [member_wiring $member] name
        append control "let latch = v(x$name.op) - v(x$name.on)
let above = latch\[length(latch) - 1\]
let mid = (lo$name + hi$name) / 2
if above > 0
  let hi$name = mid
else
  let lo$name = mid
end
"
    }
    return $control
}

# ----------------------------------------------------------------------
# Residue stage noise: the noise bench's own deck
# ----------------------------------------------------------------------

# The deck on the die's header and netlist, as signoff runs a deck: its
# title, a seed of its own, the includes, then its text less its include
# of the residue stage. Its .control section runs when the session
# sources it and echoes the figures. .noise needs the default sparse
# solver (KLU breaks it).
proc characterise::noise_circuit {s path seed} {
    variable root
    variable noise_deck
    set channel [open [file join $root $noise_deck]]
    set lines [split [read $channel] \n]
    close $channel
    set body {}
    set dropped 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+spice/} $line]} {
            incr dropped
            continue
        }
        lappend body $line
    }
    if {$dropped == 0} { error "characterise: $noise_deck has no include of the residue stage to drop" }
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    puts $channel ".option seed=$seed"
    puts $channel ".include [dict get $s header]"
    puts $channel ".include [dict get $s netlist]"
    puts $channel [join $body \n]
    close $channel
}

# rusage gives only wall time, so the shell copies ngspice's /proc stat
# before and after the noise circuit. ngspice takes $PPID for one of its
# own variables; ngspice is the parent of the shell, which is the parent
# of the first cut.
proc characterise::noise_control {} {
    set stat {cut -d" " -f4 /proc/self/stat | xargs -I P cut -d" " -f4 /proc/P/stat | xargs -I P cat /proc/P/stat}
    return "shell '$stat > noise_start.stat'
echo \"astep noise start\"
source noise.sp
echo \"astep noise end\"
destroy all
remcirc
shell '$stat > noise_end.stat'
"
}

# ----------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------

proc characterise::circuit_file {s path title seed text control} {
    set channel [open $path w]
    puts $channel $title
    if {$seed ne {}} { puts $channel ".option seed=$seed" }
    puts $channel ".include [dict get $s header]"
    puts $channel ".include [dict get $s netlist]"
    puts $channel $text
    if {$control ne {}} {
        puts $channel ".control\n$control.endc"
    }
    puts $channel ".end"
    close $channel
}

proc characterise::groups {} {
    variable group_size
    set members {}
    for {set i 1} {$i <= 31} {incr i} { lappend members [list fine $i] }
    for {set j 1} {$j <= 15} {incr j} { lappend members [list coarse $j] }
    set result {}
    for {set start 0} {$start < [llength $members]} {incr start $group_size} {
        lappend result [lrange $members $start [expr {$start + $group_size - 1}]]
    }
    return $result
}

# Runs the whole session in folder and returns the path of its log. The
# first circuit keeps the sample's own seed; every later one is seeded
# from it, so no two circuits draw the same mismatch.
proc characterise::run {s} {
    set folder [dict get $s folder]
    file mkdir $folder
    set seed [dict get $s seed]

    # The kit's ngspice settings: BSIM instance rules as its models expect.
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel

    set conversions [conversions]
    lassign [residue_circuit $s $conversions] text residue_control
    set control "set num_threads=1\n$residue_control"

    lassign [ladder_circuit $s] ladder_text ladder_control
    circuit_file $s [file join $folder ladder.sp] "fine and coarse ladders" \
        [expr {1000 * $seed + 1}] $ladder_text $ladder_control
    append control "source ladder.sp\nremcirc\n"

    set index 0
    foreach group [groups] {
        lassign [comparator_circuit $s $group] group_text group_control
        set name comparators$index.sp
        circuit_file $s [file join $folder $name] "comparators" \
            [expr {1000 * $seed + 10 + $index}] $group_text $group_control
        append control "source $name\nremcirc\n"
        incr index
    }

    noise_circuit $s [file join $folder noise.sp] [expr {1000 * $seed + 2}]
    append control [noise_control]

    append control "echo \"astep done\"\nquit 0\n"

    circuit_file $s [file join $folder characterise.sp] "astep die characterisation" {} $text $control

    set log [file join $folder characterise.log]
    set here [pwd]
    cd $folder
    # Warnings go to their own file: written unbuffered into the log they
    # can split a record.
    set status [catch {exec /usr/bin/time -f "%U %S" -o characterise.cpu ngspice -b characterise.sp > $log 2> characterise.err} message]
    cd $here
    if {$status} { error "characterise: ngspice failed, see $log and characterise.err: $message" }
    return [list $log [llength $conversions] $conversions]
}

# CPU minutes of the session, user and system.
proc characterise::cpu_minutes {folder} {
    set channel [open [file join $folder characterise.cpu]]
    set line [lindex [split [string trim [read $channel]] \n] end]
    close $channel
    if {![regexp {^([0-9.]+) ([0-9.]+)$} $line -> user system]} {
        error "characterise: unparsed CPU time '$line'"
    }
    return [expr {($user + $system) / 60.0}]
}

# User and system CPU seconds in the text of a /proc stat file.
proc characterise::stat_seconds {stat where} {
    if {![regexp {^\d+ \(.*\) } $stat]} { error "characterise: $where is not a /proc stat" }
    set fields [split [string trim [lindex [split $stat ")"] end]]]
    set user [lindex $fields 11]
    set system [lindex $fields 12]
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        error "characterise: unparsed CPU time in $where"
    }
    return [expr {($user + $system) / 100.0}]
}

# CPU minutes of the noise circuit within the session.
proc characterise::noise_cpu_minutes {folder} {
    set seconds {}
    foreach name {noise_start.stat noise_end.stat} {
        set path [file join $folder $name]
        if {![file exists $path]} { error "characterise: no $path, the noise circuit's CPU time is unknown" }
        set channel [open $path]
        set stat [read $channel]
        close $channel
        if {![string match "* (ngspice) *" $stat]} { error "characterise: $path is not ngspice's stat" }
        lappend seconds [stat_seconds $stat $path]
    }
    lassign $seconds start end
    return [expr {($end - $start) / 60.0}]
}

# ----------------------------------------------------------------------
# Results of the session
# ----------------------------------------------------------------------

# Every expected record must be present exactly once. ngspice prints its
# progress on the same stream, so a record may follow other text on its
# line.
proc characterise::results {log count} {
    variable noise_records
    if {![file exists $log]} { error "characterise: no log $log" }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp {astep done} $text]} { error "characterise: the session stopped early, see $log" }

    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set result [dict create]
    foreach {kind pattern fields} [list \
            residue    "astep residue (\\d+) ($number) ($number)"                       3 \
            tap        "astep tap (\\d+) (\\d+) ($number)"                              3 \
            coarse_tap "astep coarse_tap (\\d+) ($number)"                              2 \
            fine       "astep comparator fine (\\d+) ($number) ($number) ($number)"     4 \
            coarse     "astep comparator coarse (\\d+) ($number) ($number)"             3 \
            noise      "([join $noise_records |]) = ($number)"                        2] {
        set matches [regexp -all -inline $pattern $text]
        for {set n 0} {$n < [llength $matches]} {incr n [expr {$fields + 1}]} {
            set values [lrange $matches [expr {$n + 1}] [expr {$n + $fields}]]
            if {$kind eq "tap"} {
                set key [lrange $values 0 1]
                set values [lrange $values 2 end]
            } else {
                set key [lindex $values 0]
                set values [lrange $values 1 end]
            }
            if {[dict exists $result $kind $key]} { error "characterise: $kind $key read twice in $log" }
            dict set result $kind $key $values
        }
    }
    set expected [dict create residue $count tap [expr {32 * 15}] coarse_tap 15 fine 31 coarse 15 \
                      noise [llength $noise_records]]
    dict for {kind want} $expected {
        set got [expr {[dict exists $result $kind] ? [dict size [dict get $result $kind]] : 0}]
        if {$got != $want} { error "characterise: $got $kind records in $log, not $want" }
    }
    check_windows $result
    check_noise $result $text $log
    return $result
}

# Noise figures are positive, and the noise circuit ran on the sparse
# solver.
proc characterise::check_noise {result text log} {
    dict for {name values} [dict get $result noise] {
        if {[lindex $values 0] <= 0} { error "characterise: $name is [lindex $values 0] in $log" }
    }
    if {![regexp {astep noise start(.*)astep noise end} $text -> noise]} {
        error "characterise: no noise circuit in $log"
    }
    if {[regexp {Using KLU} $noise] || ![regexp {Using SPARSE} $noise]} {
        error "characterise: the noise circuit did not run on the sparse solver, see $log"
    }
}

# A trip point at the edge of its window lies beyond it, and the bench
# stops rather than take the edge.
proc characterise::check_windows {result} {
    variable fine_window
    variable coarse_window
    variable steps
    variable shift_mv
    variable shift_window
    variable shift_steps
    foreach kind {fine coarse} window [list $fine_window $coarse_window] {
        set limit [expr {$window * (1.0 - 2.0 / (1 << $steps))}]
        dict for {i values} [dict get $result $kind] {
            lassign $values rest trip shifted
            if {abs($trip - $rest) > $limit} {
                error "characterise: $kind comparator $i trips [format %.1f [expr {($trip - $rest) * 1e3}]] mV from its taps, at the edge of the window"
            }
            if {$kind eq "fine"} {
                set centre [expr {$trip - [shift_sign $i] * $shift_mv * 1e-3}]
                if {abs($shifted - $centre) > $shift_window * (1.0 - 2.0 / (1 << $shift_steps))} {
                    error "characterise: fine comparator $i moves beyond its window with the common mode"
                }
            }
        }
    }
}

# ----------------------------------------------------------------------
# Residue stage figures
# ----------------------------------------------------------------------

# r = a vin + o' - sum of b_j over the units on VREFP, from the sweep and
# the repeat at the same count: a = 8 g, b_j = 2 g q_j and
# offset = o' - g sum q_j.
proc characterise::residue_fit {conversions readings} {
    variable settled
    set by_count [dict create]
    set repeat {}
    set index 0
    foreach conversion $conversions reading $readings {
        lassign $conversion cal k vin
        lassign $reading residue delta
        if {!$cal} {
            if {[dict exists $by_count $k]} {
                set repeat [list $k $vin $residue]
            } else {
                dict set by_count $k [list $vin $residue]
            }
        }
        incr index
    }
    if {[dict size $by_count] != 16 || $repeat eq {}} { error "characterise: the sweep misses a coarse count or the repeat" }

    lassign $repeat k vin_repeat residue_repeat
    lassign [dict get $by_count $k] vin_first residue_first
    set a [expr {($residue_repeat - $residue_first) / ($vin_repeat - $vin_first)}]
    set gain [expr {$a / 8.0}]

    lassign [dict get $by_count 0] vin0 residue0
    set base [expr {$residue0 - $a * $vin0}]
    set units {}
    set total 0.0
    for {set j 1} {$j <= 15} {incr j} {
        lassign [dict get $by_count [expr {$j - 1}]] vin_before residue_before
        lassign [dict get $by_count $j] vin_after residue_after
        set step [expr {$a * ($vin_after - $vin_before) - ($residue_after - $residue_before)}]
        set charge [expr {$step / (2.0 * $gain)}]
        lappend units $charge
        set total [expr {$total + $charge}]
    }
    set offset [expr {$base - $gain * $total}]

    # common mode against the residue, settled conversions in normal mode
    set points {}
    set index 0
    foreach conversion $conversions reading $readings {
        lassign $conversion cal
        if {!$cal && $index >= $settled} { lappend points $reading }
        incr index
    }
    set fit [polyfit $points 2]

    set calibration {}
    foreach conversion $conversions reading $readings {
        if {[lindex $conversion 0]} { lappend calibration $reading }
    }
    if {[llength $calibration] < 2} { error "characterise: fewer than two calibration conversions" }
    lassign [lindex $calibration end] cal_residue cm_cal
    lassign [lindex $calibration end-1] cal_before cm_before

    return [dict create gain $gain offset $offset units $units cm_fit $fit \
                cal_residue $cal_residue cm_cal $cm_cal \
                cal_drift [expr {$cal_residue - $cal_before}] cm_cal_drift [expr {$cm_cal - $cm_before}]]
}

# Least-squares polynomial of the given order through {x y} points.
proc characterise::polyfit {points order} {
    set size [expr {$order + 1}]
    if {[llength $points] < $size} { error "characterise: [llength $points] points for a fit of order $order" }
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column <= $size} {incr column} { set m($row,$column) 0.0 }
    }
    foreach point $points {
        lassign $point x y
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                set m($row,$column) [expr {$m($row,$column) + pow($x, $row + $column)}]
            }
            set m($row,$size) [expr {$m($row,$size) + $y * pow($x, $row)}]
        }
    }
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs($m($row,$pivot)) > abs($m($best,$pivot))} { set best $row }
        }
        if {abs($m($best,$pivot)) < 1e-30} { error "characterise: the fit is singular" }
        for {set column 0} {$column <= $size} {incr column} {
            set hold $m($pivot,$column)
            set m($pivot,$column) $m($best,$column)
            set m($best,$column) $hold
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} { continue }
            set factor [expr {$m($row,$pivot) / $m($pivot,$pivot)}]
            for {set column $pivot} {$column <= $size} {incr column} {
                set m($row,$column) [expr {$m($row,$column) - $factor * $m($pivot,$column)}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} { lappend result [expr {$m($row,$size) / $m($row,$row)}] }
    return $result
}

# ----------------------------------------------------------------------
# Parameter file of the model
# ----------------------------------------------------------------------

proc characterise::write_parameters {path s results residue noise} {
    variable shift_mv
    set channel [open $path w]
    puts $channel "# astep model parameters, corner [dict get $s corner], seed [dict get $s seed]"
    puts $channel "# residue stage (extracted)"
    foreach name {gain offset cal_residue cm_cal} {
        puts $channel [format "%-16s %.9e" $name [dict get $residue $name]]
    }
    set j 1
    foreach charge [dict get $residue units] {
        puts $channel [format "unit %-11d %.9e" $j $charge]
        incr j
    }
    set n 0
    foreach coefficient [dict get $residue cm_fit] {
        puts $channel [format "cm_fit %-9d %.9e" $n $coefficient]
        incr n
    }

    puts $channel "# comparators (schematic, mismatch of this sample)"
    for {set j 1} {$j <= 15} {incr j} {
        lassign [dict get $results coarse $j] rest trip
        set tap [lindex [dict get $results coarse_tap $j] 0]
        puts $channel [format "coarse %-9d %.9e" $j [expr {$tap + $trip - $rest}]]
    }
    for {set i 1} {$i <= 31} {incr i} {
        lassign [dict get $results fine $i] rest trip shifted
        puts $channel [format "fine_offset %-4d %.9e" $i [expr {$trip - $rest}]]
        puts $channel [format "fine_shift %-5d %.9e" $i [expr {($shifted - $trip) / ($shift_mv * 1e-3)}]]
    }

    puts $channel "# fine ladder, FPm - FNm at each trim code"
    for {set code 0} {$code < 32} {incr code} {
        for {set m 1} {$m <= 15} {incr m} {
            puts $channel [format "tap %-2d %-8d %.9e" $code $m [lindex [dict get $results tap [list $code $m]] 0]]
        }
    }

    puts $channel "# noise, V rms"
    dict for {name value} $noise { puts $channel [format "%-16s %.9e" $name $value] }
    close $channel
}
