# ----------------------------------------------------------------------
# astep_residue_dac.tcl  DAC unit row under the capacitor array
# ----------------------------------------------------------------------
# Builds astep_dac_unit, astep_dac_half, astep_capacitor_array and the cell
# astep_residue_dac that joins them. Sourced by astep_residue.tcl.

namespace eval astep_residue_dac {}

# ---- floorplan -------------------------------------------------------
# Two units sit under each array column, so the column pitch is twice the
# unit width. The row is shifted so that every plate pin falls between two
# columns' bottom-plate tracks, where a pin drop crosses no track. Returns
# the x of unit 1, of the unit 16 cell, and the array's pins.

proc astep_residue_dac::floorplan {} {
    set unit  $astep_dac_unit::width
    set pitch [expr {2 * $unit}]
    set pin_p [dict get $astep_dac_unit::lane pin_p]
    set pin_n [dict get $astep_dac_unit::lane pin_n]
    set g     [astep_capacitor_array::geometry]
    set clear $astep_capacitor_array::pitch
    set low   [expr {[dict get $g last] + $clear - $pitch - $pin_p}]
    set high  [expr {[dict get $g first] - $clear - $unit - $pin_n}]
    if {$high < $low} {
        error "no room for the plate pins between the tracks"
    }
    set x_unit1 [expr {($low + $high) / 2 - $pitch}]
    set x_half  [expr {$x_unit1 + 15 * $unit}]

    set pins [dict create]
    for {set j 1} {$j <= 15} {incr j} {
        set x [expr {$x_unit1 + ($j - 1) * $unit}]
        dict set pins PLATEP$j [expr {$x + $pin_p}]
        dict set pins PLATEN$j [expr {$x + $pin_n}]
    }
    foreach net {PLATEP16A PLATEP16B PLATEN16A PLATEN16B} {
        dict set pins $net [expr {$x_half + [dict get $astep_dac_unit::half_pins $net]}]
    }
    dict set pins OUTP [expr {$x_unit1 - 1.0}]
    dict set pins OUTN [expr {$x_unit1 - 2.0}]
    return [list $x_unit1 $x_half $pins $pitch]
}

# ---- top cell --------------------------------------------------------
# Array coordinates are the top cell's in x; the array's pin row sits on the
# unit row's top edge.

proc astep_residue_dac::build {output} {
    draw::start astep_dac_unit $output
    astep_dac_unit::draw_unit
    draw::start astep_dac_half $output
    astep_dac_unit::draw_half

    lassign [floorplan] x_unit1 x_half pins pitch
    draw::start astep_capacitor_array $output
    set array_pins [astep_capacitor_array::draw $pins $pitch]

    draw::start astep_residue_dac $output
    set unit    $astep_dac_unit::width
    set y_array [expr {[astep_dac_unit::at top] - [lindex [dict get $array_pins PLATEP1] 1]}]
    draw::place astep_capacitor_array ARRAY 0 $y_array
    for {set j 1} {$j <= 15} {incr j} {
        draw::place astep_dac_unit XU$j [expr {$x_unit1 + ($j - 1) * $unit}] 0
    }
    draw::place astep_dac_half XU16 $x_half 0

    # buses at the row's left end
    set x_end [expr {$x_unit1 + 0.5}]
    foreach {name band width} {
        VDD     tap_low  0.48  VDD     tap_high 0.48  VSS   tap_mid 0.48
        FORCE   force    0.3   P2      p2       0.3   P2B   p2b     0.3
        CALS    cals     0.3   GATEINN gateinn  0.3   GATEINP gateinp 0.3
        VREFN   vrefn    0.3   INN     inn      0.3   INP   inp     0.3
        VREFP   vrefp    0.3   SAMPLEB sampleb  0.3
    } {
        set y [astep_dac_unit::at $band]
        draw::pin $name m2 $x_unit1 [expr {$y - $width / 2}] $x_end [expr {$y + $width / 2}]
    }

    # unit inputs on the bottom edge
    set xc [dict get $astep_dac_unit::lane c]
    for {set j 1} {$j <= 15} {incr j} {
        set x [expr {$x_unit1 + ($j - 1) * $unit + $xc}]
        draw::pin C$j m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
    }
    foreach name {HALFB P1CALB HALF P1CAL} {
        set x [expr {$x_half + [dict get $astep_dac_unit::half_pins $name]}]
        draw::pin $name m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
    }

    # array pins: top plates and feedback plates at the left, where the
    # core sits
    foreach name {TOPP TOPN OUTP OUTN} {
        lassign [dict get $array_pins $name] x1 y1 x2 y2
        draw::pin $name [expr {$name in {TOPP TOPN} ? "m4" : "m3"}] \
            $x1 [expr {$y1 + $y_array}] $x2 [expr {$y2 + $y_array}]
    }

    # dummy ring of the array to the row's VSS
    lassign [dict get $array_pins VSS] x1 y1 x2 y2
    set xv [expr {($x1 + $x2) / 2}]
    set yv [astep_dac_unit::at tap_mid]
    draw::vwire m3 $xv $yv [expr {$y2 + $y_array}] 0.5
    draw::via $xv $yv m2 m3 x
    draw::hwire m2 $yv $xv $x_end 0.48

    draw::finish astep_residue_dac
    puts [format "astep_residue_dac: unit row from x %.2f to %.2f, array placed at y %.2f" \
              $x_unit1 [expr {$x_half + $unit}] $y_array]
}
