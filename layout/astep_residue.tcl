# ----------------------------------------------------------------------
# astep_residue.tcl  residue stage: array, unit row and core joined
# ----------------------------------------------------------------------
# Run by Magic from the project's root after the core is built:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/astep_residue.tcl
# The core sits above the array. Nets that it shares with the unit row rise
# on metal 3 beside the row and array, cross to the core on metal 2 tracks
# in the channel between them, and climb to the core's bottom-edge pins on
# metal 3. TOPP and TOPN run straight up on metal 4, because the array's top
# pins are set under the core's.

set here   [file dirname [file normalize [info script]]]
set output [file join [file dirname $here] build layout]
source [file join $here draw.tcl]
source [file join $here astep_dac_unit.tcl]
source [file join $here astep_capacitor_array.tcl]
source [file join $here astep_residue_dac.tcl]

namespace eval astep_residue {
    variable core astep_residue_core

    # risers, nearest the row first
    variable left  {FORCE P2 P2B CALS INN INP GATEINN GATEINP SAMPLEB OUTP VDD VSS}
    variable right {OUTN P1CAL HALF P1CALB HALFB}

    # nets that are ports of the residue stage
    variable edge_left  {VREFP VREFN INP INN P2 P2B CALS VDD VSS OUTP}
    variable edge_right {OUTN}
    variable edge_core  {VCM CMREF P1 P1B P1A CAL NB PB}

    variable width [dict create VDD 2.0 VSS 2.0]
    variable thin  0.3
    variable space 0.7     ;# between risers and between tracks
    variable margin 2.0    ;# from the array to the first riser or track
    variable wires {}
}

# ---- pins of a saved cell ------------------------------------------------

# Port labels of a .mag file: net -> {layer x1 y1 x2 y2} in um. A net with
# several pins keeps all of them, in order.
proc astep_residue::ports {file} {
    set channel [open $file]
    set scale 0.01
    set found [dict create]
    set last ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^[fr]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} \
                       $line -> layer x1 y1 x2 y2 name]} {
            set last [list $name [list [layer $layer] \
                [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]]
        } elseif {[string match "port *" $line] && $last ne ""} {
            dict lappend found {*}$last
            set last ""
        } else {
            set last ""
        }
    }
    close $channel
    return $found
}

proc astep_residue::layer {name} {
    return [dict get {metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 m5} $name]
}

# First pin of a net, or an error naming the cell.
proc astep_residue::pin {ports net cell} {
    if {![dict exists $ports $net]} {
        error "$cell has no pin $net"
    }
    return [lindex [dict get $ports $net] 0]
}

proc astep_residue::net_width {net} {
    variable width
    variable thin
    return [expr {[dict exists $width $net] ? [dict get $width $net] : $thin}]
}

# Bounding box of a cell in memory, in um.
proc astep_residue::bbox {cell} {
    load $cell
    select top cell
    set box {}
    foreach value [box values] {
        lappend box [expr {$value * 0.005}]
    }
    return $box
}

# A via stack between any two metals, either order.
proc astep_residue::join {x y a b {dir y}} {
    set levels {m1 m2 m3 m4 m5}
    set i [lsearch $levels $a]
    set j [lsearch $levels $b]
    if {$i < $j} {
        draw::via $x $y $a $b $dir
    } elseif {$i > $j} {
        draw::via $x $y $b $a $dir
    }
}

# ---- wires that know their net -------------------------------------------
# Every wire of the top cell is kept with its net, and check_wires refuses
# two nets on one metal closer than its spacing rule, since a short is no
# DRC error.

proc astep_residue::hwire {net layer y x1 x2 width} {
    variable wires
    set half [expr {$width / 2.0}]
    lappend wires [list $net $layer [expr {min($x1, $x2)}] [expr {$y - $half}] \
                       [expr {max($x1, $x2)}] [expr {$y + $half}]]
    draw::hwire $layer $y $x1 $x2 $width
}

proc astep_residue::vwire {net layer x y1 y2 width} {
    variable wires
    set half [expr {$width / 2.0}]
    lappend wires [list $net $layer [expr {$x - $half}] [expr {min($y1, $y2)}] \
                       [expr {$x + $half}] [expr {max($y1, $y2)}]]
    draw::vwire $layer $x $y1 $y2 $width
}

proc astep_residue::check_wires {} {
    variable wires
    set count [llength $wires]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $wires $i] net layer x1 y1 x2 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $wires $j] other layer2 u1 v1 u2 v2
            if {$net eq $other || $layer ne $layer2} continue
            set gap [dict get {m1 0.14 m2 0.14 m3 0.3 m4 0.3 m5 1.6} $layer]
            if {$u1 < $x2 + $gap && $x1 < $u2 + $gap && $v1 < $y2 + $gap && $y1 < $v2 + $gap} {
                error [format "%s and %s meet on %s near %.2f %.2f" $net $other $layer $x1 $y1]
            }
        }
    }
}

# ---- core placement ------------------------------------------------------
# The core's TOPP and TOPN pins fix where the array's top pins go. The core
# is centred over the unit row and then moved in 0.1 um steps until the
# TOPP pin clears the TOPN risers inside the array.

proc astep_residue::place_core {core_ports row_box risers} {
    variable core
    lassign [pin $core_ports TOPP $core] - xp1 - xp2 -
    lassign [pin $core_ports TOPN $core] - xn1 - xn2 -
    set xp [expr {($xp1 + $xp2) / 2}]
    set xn [expr {($xn1 + $xn2) / 2}]
    set centre [expr {([lindex $row_box 0] + [lindex $row_box 2]) / 2}]
    set x0 [expr {$centre - ($xp + $xn) / 2}]
    for {set step 0} {$step < 200} {incr step} {
        foreach sign {1 -1} {
            set x [expr {$x0 + $sign * $step * 0.1}]
            set clear 1
            foreach r $risers {
                if {abs($x + $xp - $r) < 1.5} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                return [list $x [expr {$x + $xp}] [expr {$x + $xn}]]
            }
        }
    }
    error "no place for the core over the array"
}

# ---- top cell ------------------------------------------------------------

proc astep_residue::build {output} {
    variable core
    variable left
    variable right
    variable thin
    variable space
    variable margin
    variable edge_left
    variable edge_right
    variable edge_core

    addpath $output
    set core_file [file join $output $core.mag]
    if {![file exists $core_file]} {
        error "no $core_file: build the core first"
    }
    set core_ports [ports $core_file]
    set core_box   [bbox $core]

    # array's top pins under the core's
    draw::start astep_residue $output
    lassign [astep_residue_dac::floorplan] x_unit1 x_half
    set row_box [list $x_unit1 0 [expr {$x_half + $astep_dac_unit::width}] 0]
    set risers {}
    foreach {x net} [astep_capacitor_array::top_lines [expr {2 * $astep_dac_unit::width}]] {
        if {$net eq "TOPN"} {lappend risers $x}
    }
    lassign [place_core $core_ports $row_box $risers] x_core xp xn
    astep_residue_dac::build $output [dict create TOPP $xp TOPN $xn]
    set row_ports [ports [file join $output astep_residue_dac.mag]]
    lassign [bbox astep_residue_dac] ax1 ay1 ax2 ay2

    draw::start astep_residue $output
    draw::place astep_residue_dac DAC 0 0

    # ---- risers beside the row and array -------------------------------
    set x [expr {$ax1 - $margin}]
    set riser [dict create]
    foreach net $left {
        set w [net_width $net]
        dict set riser $net [expr {$x - $w / 2}]
        set x [expr {$x - $w - $space}]
    }
    set x_left [expr {$x - $margin}]
    set x [expr {$ax2 + $margin}]
    foreach net $right {
        set w [net_width $net]
        dict set riser $net [expr {$x + $w / 2}]
        set x [expr {$x + $w + $space}]
    }
    set x_right [expr {$x + $margin}]

    # ---- channel tracks, the outermost riser's lowest ---------------------
    set y [expr {$ay2 + $margin}]
    set track [dict create]
    foreach net [concat [lreverse $left] [lreverse $right]] {
        set w [net_width $net]
        dict set track $net [expr {$y + $w / 2}]
        set y [expr {$y + $w + $space}]
    }
    set y_core [expr {$y + $margin - [lindex $core_box 1]}]
    draw::place $core CORE $x_core $y_core

    # ---- row and array pins out to the risers ---------------------------
    set y_low -1.0
    foreach net [concat $left $right] {
        set w  [net_width $net]
        set xr [dict get $riser $net]
        set ys {}
        foreach p [dict get $row_ports $net] {
            lassign $p layer x1 y1 x2 y2
            set xc [expr {($x1 + $x2) / 2}]
            set yc [expr {($y1 + $y2) / 2}]
            if {$y1 == 0 && $layer eq "m3"} {
                # bottom-edge pin: down below the row, then across
                set yc $y_low
                set y_low [expr {$y_low - $thin - $space}]
                vwire $net m3 $xc $yc $y2 $thin
                draw::via $xc $yc m2 m3 x
            } elseif {$layer ne "m2"} {
                draw::via $xc $yc m2 $layer
            }
            set wm [expr {min($w, $y2 - $y1)}]
            if {$layer ne "m2" || $y1 == 0} {set wm $thin}
            hwire $net m2 $yc $xc $xr $wm
            draw::via $xr $yc m2 m3 x
            lappend ys $yc
        }
        set yt [dict get $track $net]
        vwire $net m3 $xr [tcl::mathfunc::min {*}$ys] $yt $w
    }
    set y_bottom [expr {$y_low - $margin}]

    # ---- channel to the core ----------------------------------------------
    foreach net [concat $left $right] {
        set w  [net_width $net]
        set xr [dict get $riser $net]
        set yt [dict get $track $net]
        lassign [pin $core_ports $net $core] layer x1 y1 x2 y2
        set xp [expr {$x_core + ($x1 + $x2) / 2}]
        set yp [expr {$y_core + ($y1 + $y2) / 2}]
        # a pin drawn as a point takes the net's width
        set wp [expr {$x2 > $x1 ? max($thin, min($w, $x2 - $x1)) : $w}]
        draw::via $xr $yt m2 m3 x
        hwire $net m2 $yt [expr {min($xr, $xp) - $w / 2}] [expr {max($xr, $xp) + $w / 2}] $w
        draw::via $xp $yt m2 m3 x
        vwire $net m3 $xp $yt $yp $wp
        join $xp $yp m3 $layer
    }

    # ---- top plates straight up -----------------------------------------
    foreach net {TOPP TOPN} {
        lassign [pin $row_ports $net astep_residue_dac] - x1 - x2 y2
        lassign [pin $core_ports $net $core] layer - y1 - y3
        set xc [expr {($x1 + $x2) / 2}]
        set yp [expr {$y_core + ($y1 + $y3) / 2}]
        vwire $net m4 $xc [expr {$y2 - 0.5}] $yp 0.5
        join $xc $yp m4 $layer
    }

    # ---- ports ------------------------------------------------------------
    foreach net $edge_left {
        lassign [pin $row_ports $net astep_residue_dac] layer x1 y1 x2 y2
        set w  [expr {min([net_width $net], $y2 - $y1)}]
        set yc [expr {($y1 + $y2) / 2}]
        hwire $net m2 $yc $x_left $x1 $w
        if {$layer ne "m2"} {draw::via [expr {($x1 + $x2) / 2}] $yc m2 $layer}
        draw::pin $net m2 $x_left [expr {$yc - $w / 2}] [expr {$x_left + 0.5}] [expr {$yc + $w / 2}]
    }
    foreach net $edge_right {
        lassign [pin $row_ports $net astep_residue_dac] layer x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2}]
        hwire $net m2 $yc $x2 $x_right $thin
        draw::pin $net m2 [expr {$x_right - 0.5}] [expr {$yc - $thin / 2}] $x_right [expr {$yc + $thin / 2}]
    }
    for {set j 1} {$j <= 15} {incr j} {
        lassign [pin $row_ports C$j astep_residue_dac] layer x1 y1 x2 y2
        vwire C$j m3 [expr {($x1 + $x2) / 2}] $y_bottom $y2 [expr {$x2 - $x1}]
        draw::pin C$j m3 $x1 $y_bottom $x2 [expr {$y_bottom + 0.5}]
    }
    # P1AB reaches no device, so it is a lone pad below the row
    draw::pin P1AB m3 $x_left $y_bottom [expr {$x_left + 0.5}] [expr {$y_bottom + 0.5}]
    foreach net $edge_core {
        lassign [pin $core_ports $net $core] layer x1 y1 x2 y2
        draw::pin $net $layer [expr {$x_core + $x1}] [expr {$y_core + $y1}] \
            [expr {$x_core + $x2}] [expr {$y_core + $y2}]
    }

    check_wires
    draw::finish astep_residue
    foreach cell {astep_residue astep_residue_dac astep_dac_unit astep_dac_half astep_capacitor_array} {
        load $cell
        select top cell
        gds write [file join $output $cell.gds]
    }
    lassign [bbox astep_residue] x1 y1 x2 y2
    puts [format "astep_residue: %.1f x %.1f um, core at %.2f %.2f" \
              [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x_core $y_core]
}

# Magic goes on after an error in a script, so a failed build must exit.
if {[catch {astep_residue::build $output} message]} {
    puts stderr "astep_residue: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
