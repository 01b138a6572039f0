# ----------------------------------------------------------------------
# astep_dac_unit.tcl  DAC unit cell and unit 16's half switches
# ----------------------------------------------------------------------
# Both cells share one height and one set of horizontal buses, so a row of
# fifteen units and the unit 16 cell connect by abutment. Bands, bottom up:
# logic PMOS with its well tap, logic gates, logic NMOS, switch gates and
# the substrate tap, NMOS switches, input and reference buses, PMOS
# switches, their gates and the second well tap. Metal 1 runs vertically,
# metal 2 horizontally, metal 3 carries the few long verticals.

namespace eval astep_dac_unit {
    variable width 9.2

    # bus and track heights, um from the cell's bottom edge
    variable y [dict create \
        tap_low   0.45  aoi      1.3   stack    1.85  logic_p  2.3 \
        force     5.65  p2       6.15  p2b      6.65  cals     7.15 \
        c         7.65  gate_out 8.15  logic_n  9.55 \
        tap_mid   10.1  downb    10.7  upb      11.2  up       11.7 \
        down      12.2  gateinn  12.7  gateinp  13.2  switch_n 15.8 \
        vrefn     16.2  inn      16.7  inp      17.2  plate    17.75 \
        vrefp     18.3  switch_p 18.7  sampleb  21.6  gate_top 22.1 \
        tap_high  22.75 jog      23.4  top      23.8]

    # logic columns and switch columns, um from the cell's left edge
    variable column {0.65 1.75 2.85 3.95 5.05 6.15 7.25 8.35}
    variable switch {1.6 2.6 5.0 6.0}

    # metal 3 lanes that do not sit on a terminal, and the plate pins
    variable lane [dict create vdd 4.45 c 5.45 pin_p 3.34 pin_n 3.98]

    # pins of the unit 16 cell: plates on the top edge, gates on the bottom
    variable half_pins [dict create \
        PLATEP16A 1.25  PLATEP16B 3.25  PLATEN16A 5.25  PLATEN16B 7.25 \
        HALFB     0.25  P1CALB    4.25  HALF      5.25  P1CAL     7.25]
}

proc astep_dac_unit::at {name} {
    variable y
    return [dict get $y $name]
}

# Places an nf=1 transistor centred on x with the bottom or top edge of its
# diffusion at 'edge', gate contact on the side given. Returns the metal 1
# rectangles of its left and right terminals and its gate pad.
proc astep_dac_unit::mos {instance kind w x edge side gate} {
    set generator sky130_fd_pr__${kind}fet_01v8
    set top [expr {$gate eq "top"}]
    set cell [draw::device $generator [list w $w l 0.15 nf 1 guard 0 \
                                           topc $top botc [expr {!$top}]]]
    draw::place $cell probe 0 0
    set diffusion [draw::bound [draw::find probe ${kind}diff]]
    select cell probe
    delete
    set y0 [expr {$side eq "bottom" ? $edge - [lindex $diffusion 1] : $edge - [lindex $diffusion 3]}]
    draw::place $cell $instance $x $y0

    set contacts [draw::find $instance ${kind}diffc]
    lassign [lindex $contacts 0] x1 y1 x2 y2
    set left  [list [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]]
    lassign [lindex $contacts 1] x1 y1 x2 y2
    set right [list [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]]
    lassign [lindex [draw::find $instance polycont] 0] x1 y1 x2 y2
    set pad   [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]
    return [dict create L $left R $right G $pad]
}

# Metal 1 from a terminal to height y, with a via to metal 2 there.
proc astep_dac_unit::stub {terminal y {to m2}} {
    lassign $terminal x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    if {$y < $y1} {
        draw::rect m1 $x1 [expr {$y - 0.16}] $x2 $y2
    } else {
        draw::rect m1 $x1 $y1 $x2 [expr {$y + 0.16}]
    }
    if {$to ne "m1"} {
        draw::via $x $y m1 $to
    }
}

# Gate pad to height y in metal 1, with a via to metal 2 there.
proc astep_dac_unit::gate {pad y} {
    lassign $pad x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    draw::vwire m1 $x [expr {min($y, $y1)}] [expr {max($y, $y2)}] 0.26
    draw::via $x $y m1 m2
}

# Joins two neighbouring terminals of one net beyond the diffusion edge.
proc astep_dac_unit::link {left right edge {reach 0.34}} {
    lassign $left  x1 y1
    lassign $right - - x2 y2
    if {$edge eq "below"} {
        draw::rect m1 $x1 [expr {$y1 - $reach}] $x2 [expr {$y1 + 0.05}]
    } else {
        draw::rect m1 $x1 [expr {$y2 - 0.05}] $x2 [expr {$y2 + $reach}]
    }
}

# A horizontal metal 2 wire. Buses that cross the whole cell are its ports.
proc astep_dac_unit::bus {name y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$x1 == 0 && $x2 == $astep_dac_unit::width} {
        draw::pin $name m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    } else {
        draw::hwire m2 $y $x1 $x2 $width
    }
}

# Wells and taps common to both cells.
proc astep_dac_unit::frame {} {
    variable width
    draw::rect nwell 0 [expr {[at tap_low] - 0.385}] $width [expr {[at logic_p] + 3.1}]
    draw::rect nwell 0 [expr {[at switch_p] - 1.6}] $width [expr {[at tap_high] + 0.385}]
    draw::tap ntap 0.2 [expr {$width - 0.2}] [at tap_low]
    draw::tap ntap 0.2 [expr {$width - 0.2}] [at tap_high]
    foreach name {tap_low tap_high} {
        bus VDD [at $name] 0 $width 0.48
        foreach x {0.5 4.6 8.7} {
            draw::via $x [at $name] m1 m2 x
        }
    }
}

# The substrate tap under the VSS bus, strapped in li, with contacts to
# metal 1 only where no vertical passes.
proc astep_dac_unit::substrate {openings} {
    variable width
    set y [at tap_mid]
    draw::rect psd 0.2 [expr {$y - 0.205}] [expr {$width - 0.2}] [expr {$y + 0.205}]
    draw::rect psc 0.32 [expr {$y - 0.085}] [expr {$width - 0.32}] [expr {$y + 0.085}]
    draw::rect li 0.2 [expr {$y - 0.085}] [expr {$width - 0.2}] [expr {$y + 0.085}]
    bus VSS $y 0 $width 0.48
    foreach x $openings {
        draw::via $x $y li m1 x
        draw::via $x $y m1 m2 x
    }
}

# ---- DAC unit ------------------------------------------------------------

proc astep_dac_unit::draw_unit {} {
    variable width
    variable column
    variable switch
    variable lane
    frame

    # ---- logic PMOS, gates up ------------------------------------------
    # column: gate, width, left and right nets
    set pmos {
        MAC FORCE 1.68 UPB  AOI
        MAA P2    1.68 AOI  VDD
        MAB C     1.68 VDD  AOI
        MPU UPB   0.84 UP   VDD
        MDA P2B   2.52 VDD  NORA
        MDB C     2.52 NORA NORB
        MDC CALS  2.52 NORB DOWN
        MPW DOWN  0.84 VDD  DOWNB
    }
    set k 0
    foreach {name g w left right} $pmos {
        set t [mos X$name p $w [lindex $column $k] [at logic_p] bottom top]
        dict set P $k $t
        incr k
    }
    # VDD to the tap strap, AOI on its track, outputs up to metal 3
    stub [dict get $P 1 R] [at tap_low] m1
    stub [dict get $P 2 L] [at tap_low] m1
    link [dict get $P 1 R] [dict get $P 2 L] below
    stub [dict get $P 3 R] [at tap_low] m1
    stub [dict get $P 4 L] [at tap_low] m1
    link [dict get $P 3 R] [dict get $P 4 L] below
    stub [dict get $P 7 L] [at tap_low] m1
    link [dict get $P 0 R] [dict get $P 1 L] below
    stub [dict get $P 0 R] [at aoi]
    stub [dict get $P 2 R] [at aoi]
    bus AOI [at aoi] [lindex [draw::centre [dict get $P 0 R]] 0] \
        [lindex [draw::centre [dict get $P 2 R]] 0]
    link [dict get $P 4 R] [dict get $P 5 L] below
    link [dict get $P 5 R] [dict get $P 6 L] below
    stub [dict get $P 0 L] [at stack] m3
    stub [dict get $P 3 L] [at stack] m3
    stub [dict get $P 6 R] [at stack] m3
    stub [dict get $P 7 R] [at stack] m3

    # ---- logic NMOS, gates down ----------------------------------------
    set nmos {
        MAF FORCE 0.42 VSS  UPB
        MAD P2    0.84 UPB  AND
        MAE C     0.84 AND  VSS
        MNU UPB   0.42 VSS  UP
        MDD P2B   0.42 VSS  DOWN
        MDE C     0.42 DOWN VSS
        MDF CALS  0.42 VSS  DOWN
        MNW DOWN  0.42 DOWNB VSS
    }
    set k 0
    foreach {name g w left right} $nmos {
        set t [mos X$name n $w [lindex $column $k] [at logic_n] top bottom]
        dict set N $k $t
        incr k
    }
    link [dict get $N 0 R] [dict get $N 1 L] above
    link [dict get $N 1 R] [dict get $N 2 L] above
    link [dict get $N 2 R] [dict get $N 3 L] above 0.6
    link [dict get $N 4 R] [dict get $N 5 L] above
    link [dict get $N 5 R] [dict get $N 6 L] above 0.6
    set openings {}
    foreach {k side} {0 L 2 R 4 L 5 R 7 R} {
        stub [dict get $N $k $side] [at tap_mid] m1
        lappend openings [lindex [draw::centre [dict get $N $k $side]] 0]
    }
    stub [dict get $N 0 R] [at upb]
    stub [dict get $N 3 R] [at up]
    stub [dict get $N 5 L] [at down]
    stub [dict get $N 6 R] [at down]
    stub [dict get $N 7 L] [at downb]

    # outputs leave on metal 3 from the PMOS terminals
    set xu [lindex [draw::centre [dict get $P 0 L]] 0]
    set xw [lindex [draw::centre [dict get $P 3 L]] 0]
    set xd [lindex [draw::centre [dict get $P 6 R]] 0]
    set xb [lindex [draw::centre [dict get $P 7 R]] 0]

    # ---- logic gates ---------------------------------------------------
    set tracks {force p2 c upb p2b c cals down}
    for {set k 0} {$k < 8} {incr k} {
        set track [lindex $tracks $k]
        set ty [at [expr {$track in {upb down} ? "gate_out" : $track}]]
        lassign [dict get $P $k G] - - - ptop
        lassign [dict get $N $k G] - nbottom
        draw::vwire m1 [lindex $column $k] $ptop $nbottom 0.26
        draw::via [lindex $column $k] $ty m1 m2
    }
    bus FORCE [at force] 0 $width
    bus P2    [at p2]    0 $width
    bus P2B   [at p2b]   0 $width
    bus CALS  [at cals]  0 $width
    bus C     [at c] [lindex $column 2] [lindex $column 5]
    bus UPB   [at gate_out] $xu [lindex $column 3]
    bus DOWN  [at gate_out] $xd [lindex $column 7]

    # ---- switches ------------------------------------------------------
    lassign $switch x1 x2 x3 x4
    set sn1 [mos XMIP  n 2   $x1 [at switch_n] top bottom]
    set sn2 [mos XMRN  n 0.5 $x2 [at switch_n] top bottom]
    set sn3 [mos XMSN  n 0.5 $x3 [at switch_n] top bottom]
    set sn4 [mos XMIN  n 2   $x4 [at switch_n] top bottom]
    set sp1 [mos XMIPP p 2   $x1 [at switch_p] bottom top]
    set sp2 [mos XMRP  p 1   $x2 [at switch_p] bottom top]
    set sp3 [mos XMSP  p 1   $x3 [at switch_p] bottom top]
    set sp4 [mos XMINP p 2   $x4 [at switch_p] bottom top]

    # shared columns between the rows: INP, PLATEP, PLATEN, INN
    set low  [lindex [dict get $sn1 L] 3]
    set high [lindex [dict get $sp1 L] 1]
    foreach {a b} [list [dict get $sn1 L] [dict get $sp1 L] [dict get $sn4 R] [dict get $sp4 R]] {
        draw::rect m1 [lindex $a 0] $low [lindex $a 2] $high
    }
    set plate_p [list [lindex [dict get $sn1 R] 0] $low [lindex [dict get $sn2 L] 2] $high]
    set plate_n [list [lindex [dict get $sn3 R] 0] $low [lindex [dict get $sn4 L] 2] $high]
    draw::rect m1 {*}$plate_p
    draw::rect m1 {*}$plate_n
    stub [dict get $sn1 L] [at inp]
    stub [dict get $sn4 R] [at inn]
    stub [dict get $sn2 R] [at vrefn]
    stub [dict get $sn3 L] [at vrefn]
    stub [dict get $sp2 R] [at vrefp]
    stub [dict get $sp3 L] [at vrefp]
    bus INP   [at inp]   0 $width
    bus INN   [at inn]   0 $width
    bus VREFN [at vrefn] 0 $width
    bus VREFP [at vrefp] 0 $width

    # plates up to the pins on the top edge
    set xp [lindex [draw::centre $plate_p] 0]
    set xn [lindex [draw::centre $plate_n] 0]
    draw::via $xp [at plate] m1 m3
    draw::via $xn [at plate] m1 m3
    set pin_p [dict get $lane pin_p]
    set pin_n [dict get $lane pin_n]
    draw::path m3 0.32 [list $xp [at plate] $xp [at jog] $pin_p [at jog] $pin_p [at top]]
    draw::path m3 0.32 [list $xn [at plate] $xn [at jog] $pin_n [at jog] $pin_n [at top]]
    draw::pin PLATEP m3 [expr {$pin_p - 0.16}] [expr {[at top] - 0.3}] [expr {$pin_p + 0.16}] [at top]
    draw::pin PLATEN m3 [expr {$pin_n - 0.16}] [expr {[at top] - 0.3}] [expr {$pin_n + 0.16}] [at top]

    # switch gates
    gate [dict get $sn1 G] [at gateinp]
    gate [dict get $sn4 G] [at gateinn]
    gate [dict get $sn2 G] [at down]
    gate [dict get $sn3 G] [at up]
    gate [dict get $sp1 G] [at sampleb]
    gate [dict get $sp4 G] [at sampleb]
    gate [dict get $sp2 G] [at gate_top]
    gate [dict get $sp3 G] [at gate_top]
    bus GATEINP [at gateinp] 0 $width
    bus GATEINN [at gateinn] 0 $width
    bus SAMPLEB [at sampleb] 0 $width
    bus UPB   [at gate_top] $xu $x2
    bus DOWNB [at gate_top] $x3 $xb

    # ---- outputs and the control input on metal 3 -----------------------
    bus UPB   [at upb]   $xu [lindex [draw::centre [dict get $N 0 R]] 0]
    bus DOWN  [at down]  $x2 $xd
    bus UP    [at up]    $xw $x3
    bus DOWNB [at downb] [lindex [draw::centre [dict get $N 7 L]] 0] $xb
    foreach {x from to} [list $xu stack gate_top $xb stack gate_top \
                             $xw stack up $xd stack down] {
        draw::vwire m3 $x [at $from] [at $to] 0.3
    }
    foreach {x name} [list $xu upb $xu gate_out $xu gate_top \
                          $xb downb $xb gate_top $xw up $xd down $xd gate_out] {
        draw::via $x [at $name] m2 m3
    }
    set xv [dict get $lane vdd]
    draw::vwire m3 $xv [at tap_low] [at tap_high] 0.3
    draw::via $xv [at tap_low] m2 m3
    draw::via $xv [at tap_high] m2 m3
    set xc [dict get $lane c]
    draw::vwire m3 $xc 0 [at c] 0.3
    draw::via $xc [at c] m2 m3
    draw::pin C m3 [expr {$xc - 0.15}] 0 [expr {$xc + 0.15}] 0.3

    substrate $openings
}

# ---- unit 16: two half cells a side --------------------------------------

proc astep_dac_unit::draw_half {} {
    variable width
    variable half_pins
    frame

    # slot: PMOS and NMOS device, gate, width, left and right nets ("-" empty)
    set slots {
        XMIPP16A SAMPLEB 1 INP        XMIP16A GATEINP 1   INP
        XMHPA    HALFB   1 PLATEP16A  -       -       -   -
        XMHPB    P1CALB  1 VREFP      XMHNB   P2      0.5 VREFN
        XMIPP16B SAMPLEB 1 PLATEP16B  XMIP16B GATEINP 1   PLATEP16B
        XMINP16A SAMPLEB 1 INN        XMIN16A GATEINN 1   INN
        -        -       - -          XMHNA   HALF    0.5 PLATEN16A
        XMINP16B SAMPLEB 1 INN        XMIN16B GATEINN 1   INN
        XMHPC    P2B     1 PLATEN16B  XMHNC   P1CAL   0.5 PLATEN16B
    }
    set k 0
    foreach {pname pgate pw pleft nname ngate nw nleft} $slots {
        set x [expr {0.75 + $k}]
        if {$pname ne "-"} {
            dict set P $k [mos $pname p $pw $x [at switch_p] bottom top]
        }
        if {$nname ne "-"} {
            dict set N $k [mos $nname n $nw $x [at switch_n] top bottom]
        }
        incr k
    }
    set low  [at switch_n]
    set high [at switch_p]

    # inputs in both rows, plate nodes between neighbouring slots
    foreach {k side bus} {0 L inp 3 R inp 4 L inn 6 L inn} {
        set t [dict get $N $k $side]
        draw::rect m1 [lindex $t 0] $low [lindex $t 2] $high
        stub $t [at $bus]
    }
    set plates {}
    foreach {a b net} {0 1 PLATEP16A 2 3 PLATEP16B 4 5 PLATEN16A 6 7 PLATEN16B} {
        set left  [expr {[dict exists $N $a] ? [dict get $N $a R] : [dict get $P $a R]}]
        set right [expr {[dict exists $N $b] ? [dict get $N $b L] : [dict get $P $b L]}]
        set node [list [lindex $left 0] $low [lindex $right 2] $high]
        draw::rect m1 {*}$node
        set x [lindex [draw::centre $node] 0]
        if {abs($x - [dict get $half_pins $net]) > 1e-6} {
            error "unit 16 cell: $net node at $x, pin expected at [dict get $half_pins $net]"
        }
        draw::via $x [at plate] m1 m3
        draw::vwire m3 $x [at plate] [at top] 0.32
        draw::pin $net m3 [expr {$x - 0.16}] [expr {[at top] - 0.3}] [expr {$x + 0.16}] [at top]
    }
    foreach {k side} {1 R 2 L 7 R} {
        stub [dict get $P $k $side] [at vrefp]
    }
    foreach {k side} {2 L 5 R 7 R} {
        stub [dict get $N $k $side] [at vrefn]
    }
    bus INP   [at inp]   0 $width
    bus INN   [at inn]   0 $width
    bus VREFN [at vrefn] 0 $width
    bus VREFP [at vrefp] 0 $width

    # gates: through buses, or a segment to a metal 3 lane
    foreach k {0 3 4 6} {
        gate [dict get $P $k G] [at sampleb]
    }
    foreach k {0 3} {
        gate [dict get $N $k G] [at gateinp]
    }
    foreach k {4 6} {
        gate [dict get $N $k G] [at gateinn]
    }
    # signal, device, track, lane x, lane start
    set lanes [list \
        HALFB  P1 gate_top [dict get $half_pins HALFB]  bottom \
        P1CALB P2 gate_top [dict get $half_pins P1CALB] bottom \
        P2B    P7 gate_top 8.6                          p2b \
        P2     N2 down     2.25                         p2 \
        HALF   N5 up       [dict get $half_pins HALF]   bottom \
        P1CAL  N7 upb      [dict get $half_pins P1CAL]  bottom]
    foreach {signal device track x start} $lanes {
        set k [string index $device 1]
        set pad [dict get [expr {[string index $device 0] eq "P" ? $P : $N}] $k G]
        set xg [lindex [draw::centre $pad] 0]
        gate $pad [at $track]
        bus $signal [at $track] [expr {min($x, $xg)}] [expr {max($x, $xg)}]
        draw::via $x [at $track] m2 m3
        if {$start eq "bottom"} {
            draw::vwire m3 $x 0 [at $track] 0.3
            draw::pin $signal m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
        } else {
            draw::vwire m3 $x [at $start] [at $track] 0.3
            draw::via $x [at $start] m2 m3
        }
    }
    bus GATEINP [at gateinp] 0 $width
    bus GATEINN [at gateinn] 0 $width
    bus SAMPLEB [at sampleb] 0 $width
    foreach name {force p2 p2b cals} {
        bus [string toupper $name] [at $name] 0 $width
    }

    set xv 6.25
    draw::vwire m3 $xv [at tap_low] [at tap_high] 0.3
    draw::via $xv [at tap_low] m2 m3
    draw::via $xv [at tap_high] m2 m3
    substrate {0.75 3.75 6.75 8.45}
}
