# ----------------------------------------------------------------------
# measure.tcl  waveform measurements for the command benches
# ----------------------------------------------------------------------

namespace eval measure {}

# ----------------------------------------------------------------------
# Table from ngspice wrdata (wr_singlescale, wr_vecnames)
# ----------------------------------------------------------------------

proc measure::read_table {path} {
    if {![file exists $path]} { error "measure: no file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} { error "measure: $path holds fewer than two rows" }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set count [llength $names]
    if {$count < 2} { error "measure: $path has no header of names" }
    foreach name $names {
        if {[string is double -strict $name]} { error "measure: $path has no header of names" }
    }
    set columns [lrepeat $count {}]

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "measure: $path row $row has [llength $fields] fields, not $count"
        }
        for {set i 0} {$i < $count} {incr i} {
            set value [lindex $fields $i]
            if {![string is double -strict $value]} {
                error "measure: $path row $row field [expr {$i + 1}] is not a number: $value"
            }
            lset columns $i [concat [lindex $columns $i] [list $value]]
        }
    }

    set table [dict create]
    foreach name $names column $columns { dict set table [string tolower $name] $column }
    set time [lindex $columns 0]
    set last -Inf
    foreach t $time {
        if {$t < $last} { error "measure: $path time runs backwards at $t" }
        set last $t
    }
    dict set table _time $time
    return $table
}

proc measure::column {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} { error "measure: no column $name" }
    return [dict get $table $key]
}

# ----------------------------------------------------------------------
# Edges with hysteresis, interpolated at the mid level
# ----------------------------------------------------------------------

proc measure::edges {times values low high direction} {
    if {$direction ni {rise fall}} { error "measure: direction must be rise or fall" }
    if {$low >= $high} { error "measure: low level must lie below high level" }
    set middle [expr {($low + $high) / 2.0}]
    set result {}
    set state unknown
    set previous_time {}
    set previous_value {}
    set armed {}
    foreach t $times v $values {
        if {$previous_value ne {}} {
            if {($previous_value - $middle) * ($v - $middle) <= 0 && $previous_value != $v} {
                set armed [expr {$previous_time + ($middle - $previous_value) * ($t - $previous_time) / ($v - $previous_value)}]
            }
        }
        if {$v >= $high && $state ne "high"} {
            if {$state eq "low" && $direction eq "rise"} { lappend result $armed }
            set state high
        } elseif {$v <= $low && $state ne "low"} {
            if {$state eq "high" && $direction eq "fall"} { lappend result $armed }
            set state low
        }
        set previous_time $t
        set previous_value $v
    }
    return $result
}

proc measure::value_at {times values t} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t < $first || $t > $last} { error "measure: time $t lies outside $first to $last" }
    set index [lsearch -bisect -real $times $t]
    if {$index < 0} { set index 0 }
    if {$index >= [llength $times] - 1} { return [lindex $values end] }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# ----------------------------------------------------------------------
# Digital words and counts
# ----------------------------------------------------------------------

# Bits are listed LSB first. A bit between 30 % and 70 % of the swing is
# undecided and fails the read rather than rounding.
proc measure::word_at {table bits t swing} {
    set times [dict get $table _time]
    set word 0
    set weight 1
    foreach bit $bits {
        set v [value_at $times [column $table $bit] $t]
        if {$v >= 0.7 * $swing} {
            incr word $weight
        } elseif {$v > 0.3 * $swing} {
            error "measure: $bit is undecided ($v V) at $t s"
        }
        set weight [expr {$weight * 2}]
    }
    return $word
}

proc measure::count_between {edges start stop} {
    set count 0
    foreach e $edges {
        if {$e > $start && $e <= $stop} { incr count }
    }
    return $count
}

proc measure::first_after {edges start} {
    foreach e $edges {
        if {$e > $start} { return $e }
    }
    error "measure: no edge after $start s"
}

# ----------------------------------------------------------------------
# Averages and worst cases
# ----------------------------------------------------------------------

proc measure::mean {times values start stop} {
    if {$stop <= $start} { error "measure: empty window $start to $stop" }
    set sum 0.0
    set previous_time $start
    set previous_value [value_at $times $values $start]
    foreach t $times v $values {
        if {$t <= $start} { continue }
        if {$t >= $stop} { break }
        set sum [expr {$sum + 0.5 * ($v + $previous_value) * ($t - $previous_time)}]
        set previous_time $t
        set previous_value $v
    }
    set v [value_at $times $values $stop]
    set sum [expr {$sum + 0.5 * ($v + $previous_value) * ($stop - $previous_time)}]
    return [expr {$sum / ($stop - $start)}]
}

proc measure::worst_abs {values} {
    if {[llength $values] == 0} { error "measure: no values to judge" }
    set worst [lindex $values 0]
    foreach v $values {
        if {abs($v) > abs($worst)} { set worst $v }
    }
    return $worst
}

# Signed worst of values less references over start to stop, the window's
# ends interpolated. References hold one value a time point, so a level
# that moves with the supply or the reference can be followed.
proc measure::worst_deviation {times values references start stop} {
    if {$stop <= $start} { error "measure: empty window $start to $stop" }
    if {[llength $values] != [llength $times] || [llength $references] != [llength $times]} {
        error "measure: deviation needs one value and one reference a time point"
    }
    set deviations [list [expr {[value_at $times $values $start] - [value_at $times $references $start]}]]
    foreach t $times v $values r $references {
        if {$t > $start && $t < $stop} { lappend deviations [expr {$v - $r}] }
    }
    lappend deviations [expr {[value_at $times $values $stop] - [value_at $times $references $stop]}]
    return [worst_abs $deviations]
}

# First time from start on at which a and b lie threshold or more apart,
# interpolated: a latch's decision.
proc measure::first_apart {times a b threshold start} {
    if {$threshold <= 0} { error "measure: threshold must be positive" }
    set previous_time $start
    set previous_gap [expr {abs([value_at $times $a $start] - [value_at $times $b $start])}]
    if {$previous_gap >= $threshold} { return $start }
    foreach t $times va $a vb $b {
        if {$t <= $start} { continue }
        set gap [expr {abs($va - $vb)}]
        if {$gap >= $threshold} {
            return [expr {$previous_time + ($threshold - $previous_gap) * ($t - $previous_time) / ($gap - $previous_gap)}]
        }
        set previous_time $t
        set previous_gap $gap
    }
    error "measure: never $threshold apart after $start s"
}

# ----------------------------------------------------------------------
# Trim code that a set of threshold readings calls for
# ----------------------------------------------------------------------

# The search keeps a bit when the residue lies above the threshold, so it
# ends on the largest code whose threshold lies below the residue, or 0.
# Thresholds between the codes read are interpolated, and extrapolated
# from the two nearest codes beyond them.
proc measure::trim_expected {codes thresholds residue {top 31}} {
    if {[llength $codes] < 2 || [llength $codes] != [llength $thresholds]} {
        error "measure: trim needs two or more codes, each with a threshold"
    }
    set pairs {}
    foreach code $codes threshold $thresholds {
        if {![string is integer -strict $code] || ![string is double -strict $threshold]} {
            error "measure: trim reading '$code $threshold' is not a code and a number"
        }
        lappend pairs [list $code $threshold]
    }
    set pairs [lsort -integer -index 0 $pairs]
    set previous {}
    foreach pair $pairs {
        if {$previous ne {} && [lindex $pair 0] == [lindex $previous 0]} {
            error "measure: trim code [lindex $pair 0] read twice"
        }
        if {$previous ne {} && [lindex $pair 1] <= [lindex $previous 1]} {
            error "measure: trim thresholds do not rise with the code"
        }
        set previous $pair
    }

    set last [expr {[llength $pairs] - 1}]
    set expected 0
    for {set code 1} {$code <= $top} {incr code} {
        set index 0
        while {$index < $last - 1 && $code > [lindex $pairs $index+1 0]} { incr index }
        lassign [lindex $pairs $index] c0 t0
        lassign [lindex $pairs $index+1] c1 t1
        set threshold [expr {$t0 + ($t1 - $t0) * double($code - $c0) / ($c1 - $c0)}]
        if {$threshold < $residue} { set expected $code }
    }
    return $expected
}

# ----------------------------------------------------------------------
# Code density and spectrum of a converter's output
# ----------------------------------------------------------------------

# DNL of codes low to high from a uniform ramp: each code's count over
# the mean count of those codes, less one. A missing code gives -1.
proc measure::dnl {codes low high} {
    if {![string is integer -strict $low] || ![string is integer -strict $high] || $high <= $low} {
        error "measure: DNL needs a code range, not '$low $high'"
    }
    if {[llength $codes] == 0} { error "measure: no codes for the DNL" }
    for {set code $low} {$code <= $high} {incr code} { set count($code) 0 }
    set total 0
    foreach code $codes {
        if {![string is integer -strict $code]} { error "measure: code '$code' is not an integer" }
        if {$code >= $low && $code <= $high} {
            incr count($code)
            incr total
        }
    }
    if {$total == 0} { error "measure: no code falls within $low to $high" }
    set mean [expr {double($total) / ($high - $low + 1)}]
    set result {}
    for {set code $low} {$code <= $high} {incr code} {
        lappend result [expr {$count($code) / $mean - 1.0}]
    }
    return $result
}

# In-place radix-2 transform of real samples less offset; returns {re im}.
proc measure::fft {samples {offset 0.0}} {
    set size [llength $samples]
    if {$size < 2 || ($size & ($size - 1)) != 0} { error "measure: FFT length $size is not a power of 2" }
    set bits 0
    while {(1 << $bits) < $size} { incr bits }
    set re [lrepeat $size 0.0]
    set im [lrepeat $size 0.0]
    for {set n 0} {$n < $size} {incr n} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            if {$n & (1 << $b)} { set reversed [expr {$reversed | (1 << ($bits - 1 - $b))}] }
        }
        set value [lindex $samples $n]
        if {![string is double -strict $value]} { error "measure: sample '$value' is not a number" }
        lset re $reversed [expr {double($value) - $offset}]
    }
    set pi [expr {acos(-1.0)}]
    for {set span 2} {$span <= $size} {set span [expr {$span * 2}]} {
        set half [expr {$span / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set angle [expr {-2.0 * $pi * $k / $span}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set start $k} {$start < $size} {incr start $span} {
                set other [expr {$start + $half}]
                set ar [lindex $re $start]
                set ai [lindex $im $start]
                set br [lindex $re $other]
                set bi [lindex $im $other]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                lset re $start [expr {$ar + $tr}]
                lset im $start [expr {$ai + $ti}]
                lset re $other [expr {$ar - $tr}]
                lset im $other [expr {$ai - $ti}]
            }
        }
    }
    return [list $re $im]
}

# Power of each bin 0 to N/2, one-sided: a sine of amplitude A in a bin
# between gives A^2/2, a constant d gives d^2 in bin 0.
proc measure::powers {samples {offset 0.0}} {
    set size [llength $samples]
    lassign [fft $samples $offset] re im
    set half [expr {$size / 2}]
    set scale [expr {1.0 / (double($size) * $size)}]
    set result {}
    for {set k 0} {$k <= $half} {incr k} {
        set power [expr {$scale * ([lindex $re $k] ** 2 + [lindex $im $k] ** 2)}]
        if {$k > 0 && $k < $half} { set power [expr {2.0 * $power}] }
        lappend result $power
    }
    return $result
}

# Spectrum in dBFS of bins 0 to N/2 of codes about middle, against a
# full-scale sine of amplitude full. An empty bin reads -200 dBFS.
proc measure::spectrum {samples middle full} {
    if {![string is double -strict $middle] || ![string is double -strict $full] || $full <= 0} {
        error "measure: spectrum needs a middle code and a full-scale amplitude, not '$middle $full'"
    }
    set reference [expr {$full * $full / 2.0}]
    set result {}
    foreach power [powers $samples $middle] {
        lappend result [expr {$power > 0.0 ? 10.0 * log10($power / $reference) : -200.0}]
    }
    return $result
}

# SNDR in dB of a coherent sine in bin: its power over that of every
# other bin up to Nyquist, DC left out. The signal must be the largest
# bin, or the record is not the sine it claims to be.
proc measure::sndr {samples bin} {
    set powers [powers $samples]
    set half [expr {[llength $powers] - 1}]
    if {![string is integer -strict $bin] || $bin < 1 || $bin >= $half} {
        error "measure: signal bin '$bin' lies outside 1 to [expr {$half - 1}]"
    }
    set largest 1
    set signal 0.0
    set rest 0.0
    set top 0.0
    for {set k 1} {$k <= $half} {incr k} {
        set power [lindex $powers $k]
        if {$power > $top} {
            set top $power
            set largest $k
        }
        if {$k == $bin} {
            set signal $power
        } else {
            set rest [expr {$rest + $power}]
        }
    }
    if {$largest != $bin} { error "measure: the largest bin is $largest, not the signal bin $bin" }
    if {$rest <= 0.0} { error "measure: no noise or distortion power beside the signal" }
    return [expr {10.0 * log10($signal / $rest)}]
}
