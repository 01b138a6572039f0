# ----------------------------------------------------------------------
# astep_capacitor_array.tcl  common-centroid MIM array of the residue stage
# ----------------------------------------------------------------------

namespace eval astep_capacitor_array {

    # ---- placement ---------------------------------------------------
    # Top row first, left column first. Pj and Nj are the two cells of DAC
    # unit j on the P and N side, PA PB NA NB the single cells of unit 16's
    # halves, FP and FN the feedback cells. Every cell has its partner at the
    # point mirror through the centre: same-side units, P16A with N16A,
    # P16B with N16B and each FP with an FN. The outer four columns hold one
    # side each. The P half cells cannot sit mirrored to each other, so their
    # sum is off centre by 8 rows over 32 cells, and the FP cells sit with the
    # same offset: 1 row over 4 cells.
    variable table {
        {P1  N1  P13 N15 N12 P12}
        {P2  N2  N13 PB  N11 P11}
        {P3  N3  PA  P15 N10 P10}
        {P4  N4  P14 FP  N9  P9 }
        {P5  N5  FN  N14 N8  P8 }
        {P6  N6  FP  FN  N7  P7 }
        {P7  N7  FP  FN  N6  P6 }
        {P8  N8  N14 FP  N5  P5 }
        {P9  N9  FN  P14 N4  P4 }
        {P10 N10 P15 NA  N3  P3 }
        {P11 N11 NB  N13 N2  P2 }
        {P12 N12 N15 P13 N1  P1 }
    }

    # ---- rules and pitches, um ---------------------------------------
    variable keepout    1.34   ;# metal 3 to a foreign MIM (capm.11 in Magic)
    variable track      0.32   ;# bottom-plate track, one via 3 wide
    variable pitch      0.64
    variable row_pitch  3.6    ;# 1.2 between bottom plates (capm.2b)
    variable line       0.4    ;# top-plate line
    variable pair_gap   1.1    ;# between the TOPP and TOPN lines of a column
    variable collectors 4.0    ;# between the TOPP and TOPN collectors
    variable level      0.34   ;# fan-out wire in metal 4
    variable separation 1.0    ;# least from bottom-plate tracks to the next top lines
}

# Net of a table entry.
proc astep_capacitor_array::net {entry} {
    switch -regexp -matchvar match -- $entry {
        {^P(\d+)$} {return PLATEP[lindex $match 1]}
        {^N(\d+)$} {return PLATEN[lindex $match 1]}
        {^PA$}     {return PLATEP16A}
        {^PB$}     {return PLATEP16B}
        {^NA$}     {return PLATEN16A}
        {^NB$}     {return PLATEN16B}
        {^FP$}     {return OUTP}
        {^FN$}     {return OUTN}
    }
    error "unknown array entry $entry"
}

proc astep_capacitor_array::side {entry} {
    return [expr {[string index $entry 0] eq "N" || $entry eq "FN" ? "TOPN" : "TOPP"}]
}

# ---- centroids ---------------------------------------------------------

# Prints the centroid of every net, in um from the array centre, and the
# checks that a linear gradient leaves the gain, each DAC step and the
# calibration half cell unchanged. Fails where a check does not hold.
proc astep_capacitor_array::centroids {xs ys} {
    variable table
    set rows [llength $table]
    set xc [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    set yc [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
    set sums [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {[lindex $ys [expr {$rows - 1 - $r}]] - $yc}]
        foreach entry [lindex $table $r] x $xs {
            dict lappend sums [net $entry] [list [expr {$x - $xc}] $y]
        }
    }

    puts "Capacitor array: centroid of each net from the array centre (um)"
    puts [format "  %-10s %5s %9s %9s" net cells x y]
    set failed 0
    foreach net [lsort -dictionary [dict keys $sums]] {
        set points [dict get $sums $net]
        lassign [mean $points] x y
        dict set centre $net [list $x $y [llength $points]]
        puts [format "  %-10s %5d %9.3f %9.3f" $net [llength $points] $x $y]
    }

    set sampling_p {PLATEP16A PLATEP16B}
    set sampling_n {PLATEN16A PLATEN16B}
    for {set j 1} {$j <= 15} {incr j} {
        lappend sampling_p PLATEP$j
        lappend sampling_n PLATEN$j
    }
    set checks {}
    foreach {name nets reference} [list \
        "P sampling against OUTP" $sampling_p OUTP \
        "N sampling against OUTN" $sampling_n OUTN] {
        lassign [group $centre $nets] x y n
        lassign [dict get $centre $reference] rx ry
        lappend checks $name $n [clean [expr {$x - $rx}]] [clean [expr {$y - $ry}]]
    }
    for {set j 1} {$j <= 15} {incr j} {
        foreach side {P N} {
            lassign [dict get $centre PLATE$side$j] x y n
            lappend checks "unit $j $side step" $n $x $y
        }
    }
    foreach half {A B} {
        lassign [group $centre [list PLATEP16$half PLATEN16$half]] x y n
        lappend checks "unit 16 half $half, P and N" $n $x $y
    }

    puts "Capacitor array: offsets that a linear gradient would turn into error (um)"
    puts [format "  %-28s %5s %9s %9s" check cells dx dy]
    foreach {name n dx dy} $checks {
        set flag ""
        if {abs($dx) > 1e-6 || abs($dy) > 1e-6} {
            set flag "  NOT ZERO"
            incr failed
        }
        puts [format "  %-28s %5d %9.3f %9.3f%s" $name $n $dx $dy $flag]
    }
    if {$failed} {
        error "capacitor array: $failed centroid checks are not zero"
    }
}

# Centroid of a group of nets, weighted by their cell counts.
proc astep_capacitor_array::group {centre nets} {
    set sx 0.0; set sy 0.0; set n 0
    foreach net $nets {
        lassign [dict get $centre $net] x y count
        set sx [expr {$sx + $x * $count}]
        set sy [expr {$sy + $y * $count}]
        incr n $count
    }
    return [list [clean [expr {$sx / $n}]] [clean [expr {$sy / $n}]] $n]
}

proc astep_capacitor_array::mean {points} {
    set sx 0.0; set sy 0.0
    foreach p $points {
        set sx [expr {$sx + [lindex $p 0]}]
        set sy [expr {$sy + [lindex $p 1]}]
    }
    set n [llength $points]
    return [list [clean [expr {$sx / $n}]] [clean [expr {$sy / $n}]]]
}

# Rounds away the last bits of a sum, so that zero prints as zero.
proc astep_capacitor_array::clean {value} {
    return [expr {round($value * 1e6) / 1e6 + 0.0}]
}

# ---- drawing -----------------------------------------------------------

# Side of each column: TOPP, TOPN or mixed.
proc astep_capacitor_array::sides {} {
    variable table
    set sides {}
    for {set c 0} {$c < [llength [lindex $table 0]]} {incr c} {
        set found {}
        foreach entries $table {
            set found [lsort -unique [concat $found [side [lindex $entries $c]]]]
        }
        lappend sides [expr {[llength $found] == 1 ? $found : "mixed"}]
    }
    return $sides
}

# Vertical top-plate lines as {x net ...}, x from the first column. A mixed
# column has its near line on TOPP in even columns, on TOPN in odd ones.
proc astep_capacitor_array::top_lines {column_pitch} {
    set g [geometry]
    set near [dict get $g near]
    set far  [dict get $g far]
    set lines {}
    set c 0
    foreach side [sides] {
        set x [expr {$c * $column_pitch}]
        if {$side ne "mixed"} {
            lappend lines [expr {$x + $near}] $side
        } else {
            set near_net [expr {$c % 2 == 0 ? "TOPP" : "TOPN"}]
            set far_net  [expr {$near_net eq "TOPP" ? "TOPN" : "TOPP"}]
            lappend lines [expr {$x + $near}] $near_net [expr {$x + $far}] $far_net
        }
        incr c
    }
    return $lines
}


# Cell geometry measured on the generated MIM cell, and the offsets of a
# column's top lines (left) and bottom-plate tracks (right) from its centre.
proc astep_capacitor_array::geometry {} {
    variable measured
    if {[info exists measured]} {
        return $measured
    }
    variable table
    variable keepout
    variable track
    variable pitch
    variable line
    variable pair_gap
    variable separation
    set cap [draw::device sky130_fd_pr__cap_mim_m3_1 {w 4 l 2}]
    draw::place $cap probe 0 0
    set plate   [draw::bound [draw::find probe metal3]]
    set capm    [draw::bound [draw::find probe mimcap]]
    lassign [draw::bound [draw::find probe mimcapcontact]] x1 y1 x2 y2
    set top     [list [expr {$x1 - 0.005}] [expr {$y1 - 0.005}] [expr {$x2 + 0.005}] [expr {$y2 + 0.005}]]
    lassign [draw::bound [draw::find probe via3]] x1 y1 x2 y2
    set contact [list [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]]
    select cell probe
    delete

    # left zone: far and near top lines, bridge under the near one
    set bridge [expr {[lindex $capm 0] - $keepout - 0.25}]
    set near   [expr {$bridge - 0.25 - 0.3 - $line / 2}]
    set far    [expr {$near - $line - $pair_gap}]
    set zone   [expr {$far - $line / 2}]
    # bottom-plate tracks on the right, one slot a row
    set rows   [llength $table]
    set first  [expr {[lindex $plate 2] + 0.3 + $track / 2}]
    set last   [expr {$first + ($rows - 1) * $pitch}]
    set least  [expr {$last + $track / 2 + $separation - $zone}]
    set measured [dict create plate $plate capm $capm top $top contact $contact \
                      bridge $bridge near $near far $far zone $zone \
                      first $first last $last least $least]
    return $measured
}


# Draws the array into the edit cell with its lower-left active cell centred
# at the origin. 'pins' gives the x of each bottom-plate pin (PLATEPj,
# PLATENj, PLATEP16A ..., OUTP, OUTN) on the bottom edge. The column pitch
# may be set wider than the least that the tracks need, to suit the row
# below. Returns a dict of the pins drawn, net -> rectangle.
proc astep_capacitor_array::draw {pins {column_pitch 0}} {
    variable table
    variable keepout
    variable track
    variable pitch
    variable row_pitch
    variable line
    variable level
    variable collectors

    set cap [draw::device sky130_fd_pr__cap_mim_m3_1 {w 4 l 2}]
    set g [geometry]
    foreach name {plate capm top contact} {
        lassign [dict get $g $name] ${name}_x1 ${name}_y1 ${name}_x2 ${name}_y2
    }
    foreach name {bridge near far zone first last} {
        set $name [dict get $g $name]
    }
    set rows    [llength $table]
    set columns [llength [lindex $table 0]]
    set least   [dict get $g least]
    if {$column_pitch == 0} {
        set column_pitch $least
    } elseif {$column_pitch < $least} {
        error "capacitor array: column pitch $column_pitch is below $least"
    }

    set xs {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend xs [expr {$c * $column_pitch}]
    }
    set ys {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend ys [expr {$r * $row_pitch}]
    }
    centroids $xs $ys

    set y_bottom [expr {-$row_pitch}]
    set y_top    [expr {$rows * $row_pitch}]
    set x_left   [expr {[lindex $xs 0] + $zone - 2.0 - $plate_x2}]
    set x_right  [expr {[lindex $xs end] + $last + $track / 2 + $keepout - $capm_x1}]

    set sides [sides]

    # ---- active cells ----------------------------------------------------
    set tracks [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        set entries [lindex $table [expr {$rows - 1 - $r}]]
        set y [lindex $ys $r]
        for {set c 0} {$c < $columns} {incr c} {
            set entry [lindex $entries $c]
            set x [lindex $xs $c]
            set net [net $entry]
            draw::place $cap C_${c}_${r} $x $y

            # Bottom plate to its track. The top row takes the track nearest
            # its column, so the long tracks keep away from the next column's
            # top lines; the stub crosses the tracks of the rows above.
            set xt [expr {$x + $first + ($rows - 1 - $r) * $pitch}]
            draw::rect m4 [expr {$x + $contact_x1}] [expr {$y - 0.25}] \
                [expr {$xt + $track / 2 + 0.1}] [expr {$y + 0.25}]
            draw::rect via3 [expr {$xt - 0.16}] [expr {$y - 0.16}] \
                [expr {$xt + 0.16}] [expr {$y + 0.16}]
            dict lappend tracks $net [list $xt [expr {$y + 0.25}]]

            # Each top plate goes to the near line, or under it to the far
            # one; a one-sided column has only the near line. Every cell gets
            # the same stub across its bottom plate's edge, so the stubs add
            # the same to every unit.
            set near_net [lindex $sides $c]
            if {$near_net eq "mixed"} {
                set near_net [expr {$c % 2 == 0 ? "TOPP" : "TOPN"}]
            }
            if {[side $entry] eq $near_net} {
                draw::rect m4 [expr {$x + $near - $line / 2}] [expr {$y - 0.25}] \
                    [expr {$x + $top_x1 + 0.1}] [expr {$y + 0.25}]
            } else {
                draw::rect m4 [expr {$x + $bridge - 0.25}] [expr {$y - 0.25}] \
                    [expr {$x + $top_x1 + 0.1}] [expr {$y + 0.25}]
                draw::via [expr {$x + $bridge}] $y m3 m4
                draw::rect m3 [expr {$x + $far - 0.25}] [expr {$y - 0.25}] \
                    [expr {$x + $bridge + 0.25}] [expr {$y + 0.25}]
                draw::via [expr {$x + $far}] $y m3 m4
            }
        }
    }

    # ---- dummy ring, both plates on VSS ---------------------------------
    set ring_x [concat [list $x_left] $xs [list $x_right]]
    set ring {}
    foreach x $ring_x {
        lappend ring [list $x $y_bottom] [list $x $y_top]
    }
    foreach y $ys {
        lappend ring [list $x_left $y] [list $x_right $y]
    }
    set n 0
    foreach point $ring {
        lassign $point x y
        draw::place $cap D_[incr n] $x $y
        draw::rect m4 [expr {$x + $top_x2 - 0.1}] [expr {$y - 0.5}] \
            [expr {$x + $contact_x1 + 0.1}] [expr {$y + 0.5}]
    }
    foreach x [list $x_left $x_right] {
        draw::rect m4 [expr {$x + $top_x1}] [expr {$y_bottom + $top_y1}] \
            [expr {$x + $top_x2}] [expr {$y_top + $top_y2}]
    }
    # The top row links in metal 3, under the top lines; the bottom row in
    # metal 4, over the bottom-plate tracks.
    foreach a [lrange $ring_x 0 end-1] b [lrange $ring_x 1 end] {
        draw::rect m3 [expr {$a + $plate_x2 - 0.1}] [expr {$y_top - 0.25}] \
            [expr {$b + $plate_x1 + 0.1}] [expr {$y_top + 0.25}]
        draw::rect m4 [expr {$a + $contact_x2 - 0.1}] [expr {$y_bottom - 0.25}] \
            [expr {$b + $top_x1 + 0.1}] [expr {$y_bottom + 0.25}]
    }

    # ---- top lines and collectors ------------------------------------------
    # TOPN rises under the TOPP collector in metal 3, which keeps the keep-out
    # from the top dummy row.
    set y_under   [expr {$y_top + $capm_y2 + $keepout + 0.35}]
    set y_topp    [expr {$y_under + 0.25 + 0.3 + $line / 2}]
    set y_topn    [expr {$y_topp + $line + $collectors}]
    set y_low     [expr {[lindex $ys 0] - 0.25}]
    set lines [top_lines $column_pitch]
    set topp_x {}
    set topn_x {}
    foreach {xl net} $lines {
        if {$net eq "TOPP"} {
            draw::vwire m4 $xl $y_low [expr {$y_topp + $line / 2}] $line
            lappend topp_x $xl
        } else {
            draw::vwire m4 $xl $y_low [expr {$y_under + 0.25}] $line
            draw::via $xl $y_under m3 m4
            draw::vwire m3 $xl $y_under $y_topn 0.5
            draw::via $xl $y_topn m3 m4
            lappend topn_x $xl
        }
    }
    # Both collectors end in pins on the array's left edge, where the core
    # sits; the TOPN collector is the upper one.
    set x_vss [expr {min([tcl::mathfunc::min {*}[dict values $pins]], $x_left - 3.0) - 1.0}]
    set x_pin [expr {$x_vss - 0.25}]
    draw::hwire m4 $y_topp $x_pin [expr {[tcl::mathfunc::max {*}$topp_x] + 0.25}] $line
    draw::hwire m4 $y_topn $x_pin [expr {[tcl::mathfunc::max {*}$topn_x] + 0.25}] $line
    set drawn [dict create]
    foreach net {TOPP TOPN} y [list $y_topp $y_topn] {
        set rect [list $x_pin [expr {$y - $line / 2}] [expr {$x_pin + 0.5}] [expr {$y + $line / 2}]]
        draw::pin $net m4 {*}$rect
        dict set drawn $net $rect
    }

    # ---- fan-out to the bottom-edge pins -----------------------------------
    # Each net joins its tracks and its pin on one metal 4 level. A pin drop
    # must never run beside another net's track, so a net whose pin sits on
    # a foreign track takes a level below that net's.
    set nets [lsort -dictionary [dict keys $tracks]]
    foreach net $nets {
        if {![dict exists $pins $net]} {error "capacitor array: no pin for $net"}
    }
    set above [dict create]
    foreach a $nets {
        dict set above $a {}
    }
    foreach b $nets {
        set xp [dict get $pins $b]
        foreach a $nets {
            if {$a eq $b} continue
            foreach t [dict get $tracks $a] {
                if {abs([lindex $t 0] - $xp) < $pitch} {
                    dict lappend above $b $a
                    break
                }
            }
        }
    }
    set order [draw::order $nets $above "capacitor array: pins and tracks" $pins]

    set y_first [expr {$y_bottom + $capm_y1 - $keepout - 0.3}]
    set y_level $y_first
    foreach net $order {
        set xp [dict get $pins $net]
        set xl $xp
        set xh $xp
        foreach t [dict get $tracks $net] {
            lassign $t xt yt
            draw::vwire m3 $xt [expr {$y_level - 0.21}] $yt $track
            draw::rect via3 [expr {$xt - 0.16}] [expr {$y_level - 0.16}] \
                [expr {$xt + 0.16}] [expr {$y_level + 0.16}]
            set xl [expr {min($xl, $xt)}]
            set xh [expr {max($xh, $xt)}]
            if {abs($xt - $xp) < $pitch && abs($xt - $xp) > 1e-6} {
                draw::rect m3 [expr {min($xt, $xp) - 0.16}] [expr {$y_level - 0.21}] \
                    [expr {max($xt, $xp) + 0.16}] [expr {$y_level + 0.21}]
            }
        }
        draw::hwire m4 $y_level [expr {$xl - 0.17}] [expr {$xh + 0.17}] $level
        draw::rect via3 [expr {$xp - 0.16}] [expr {$y_level - 0.16}] \
            [expr {$xp + 0.16}] [expr {$y_level + 0.16}]
        dict set pin_level $net $y_level
        set y_level [expr {$y_level - $pitch}]
    }
    set y_pins [expr {$y_level - 0.2}]
    foreach net $order {
        set xp [dict get $pins $net]
        draw::vwire m3 $xp $y_pins [expr {[dict get $pin_level $net] + 0.21}] $track
        set rect [list [expr {$xp - $track / 2}] $y_pins [expr {$xp + $track / 2}] \
                      [expr {$y_pins + 0.5}]]
        draw::pin $net m3 {*}$rect
        dict set drawn $net $rect
    }

    # dummy ring to a VSS pin left of every other pin
    set y_vss [expr {$y_first + 1.0}]
    draw::rect m4 [expr {$x_left + $top_x1}] $y_vss [expr {$x_left + $top_x2}] \
        [expr {$y_bottom + $top_y1}]
    draw::hwire m4 $y_vss [expr {$x_vss - 0.25}] [expr {$x_left + $top_x2}] 0.5
    draw::via $x_vss $y_vss m3 m4
    draw::vwire m3 $x_vss $y_pins $y_vss 0.5
    set rect [list [expr {$x_vss - 0.25}] $y_pins [expr {$x_vss + 0.25}] [expr {$y_pins + 0.5}]]
    draw::pin VSS m3 {*}$rect
    dict set drawn VSS $rect

    puts [format "Capacitor array: %d cells, %d dummies, %d fan-out levels" \
              [expr {$rows * $columns}] [llength $ring] [llength $order]]
    puts [format "Capacitor array: cells from x %.2f to %.2f, y %.2f to %.2f um; pins at y %.2f" \
              [expr {$x_left + $plate_x1}] [expr {$x_right + $plate_x2}] \
              [expr {$y_bottom + $plate_y1}] [expr {$y_topn + $line / 2}] $y_pins]
    return $drawn
}

# Pins spread evenly under the array, for a build of the array alone.
proc astep_capacitor_array::even_pins {} {
    set nets {OUTP}
    for {set j 1} {$j <= 15} {incr j} {
        lappend nets PLATEP$j PLATEN$j
    }
    lappend nets PLATEP16A PLATEP16B PLATEN16A PLATEN16B OUTN
    set pins [dict create]
    set x -6.0
    foreach net $nets {
        dict set pins $net $x
        set x [expr {$x + 3.84}]
    }
    return $pins
}
