# ----------------------------------------------------------------------
# astep_residue.tcl  residue stage: core, array and unit row joined
# ----------------------------------------------------------------------
# Run by Magic from the project's root after the core is built:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/astep_residue.tcl
# The core sits left of the unit row, its bus band level with the row. Each
# net that the core shares with the row or array crosses the gap between
# them on metal 2, turns on its own metal 3 jog and goes on to the row on
# metal 2. Nets that end under the row or leave by the bottom edge run on
# metal 2 levels below it. TOPP and TOPN rise on metal 4 to the array's
# collectors.

set here   [file dirname [file normalize [info script]]]
set output [file join [file dirname $here] build layout]
source [file join $here draw.tcl]
source [file join $here astep_dac_unit.tcl]
source [file join $here astep_capacitor_array.tcl]
source [file join $here astep_residue_dac.tcl]

namespace eval astep_residue {
    variable core astep_residue_core

    # ports of the residue stage
    variable ports {VDD VSS INP INN VREFP VREFN VCM CMREF P1 P1B P1A P1AB P2 P2B P2C CAL CALS
                    C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 NB PB OUTP OUTN}

    # nets of the gap: to the row's left end, under the row to unit 16's
    # cell, to the array's feedback pins, and row ports out of the bottom
    variable buses   {VDD VSS FORCE P2 CALS GATEINN GATEINP INN INP SAMPLEB}
    variable under   {P1CAL HALF P1CALB HALFB}
    variable outputs {OUTP OUTN}
    variable drops   {P2B VREFN VREFP}
    variable pads    {P1}

    variable width [dict create VDD 0.5 VSS 0.5]
    variable thin  0.3
    variable pitch 0.8     ;# jogs and levels
    variable margin 2.0
    variable spread 8.0    ;# between the TOPP and TOPN risers
    variable wires {}
}

# ---- pins of a saved cell ------------------------------------------------

# Port labels of a .mag file: net -> list of {layer x1 y1 x2 y2} in um.
proc astep_residue::read_ports {file} {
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

# The pin of a net on one side of a box (left, right, bottom, top, or any),
# moved by dx dy.
proc astep_residue::pin {pins net side box cell {dx 0} {dy 0}} {
    lassign $box bx1 by1 bx2 by2
    if {[dict exists $pins $net]} {
        foreach p [dict get $pins $net] {
            lassign $p layer x1 y1 x2 y2
            set on [dict create any 1 \
                left   [expr {$x1 < $bx1 + 0.5}] right [expr {$x2 > $bx2 - 0.5}] \
                bottom [expr {$y1 < $by1 + 0.5}] top   [expr {$y2 > $by2 - 0.5}]]
            if {[dict get $on $side]} {
                # a point label grows a stub out of the cell, where it can
                # touch nothing else of the cell
                if {$x1 == $x2 && $y1 == $y2} {
                    switch $side {
                        left   {set x1 [expr {$x1 - 0.5}]; set y1 [expr {$y1 - 0.15}]; set y2 [expr {$y2 + 0.15}]}
                        right  {set x2 [expr {$x2 + 0.5}]; set y1 [expr {$y1 - 0.15}]; set y2 [expr {$y2 + 0.15}]}
                        bottom {set y1 [expr {$y1 - 0.5}]; set x1 [expr {$x1 - 0.15}]; set x2 [expr {$x2 + 0.15}]}
                        top    {set y2 [expr {$y2 + 0.5}]; set x1 [expr {$x1 - 0.15}]; set x2 [expr {$x2 + 0.15}]}
                    }
                }
                return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                            [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
            }
        }
    }
    error "$cell has no pin $net on its $side edge"
}

proc astep_residue::has_pin {pins net side box} {
    return [expr {![catch {pin $pins $net $side $box cell}]}]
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
proc astep_residue::stack {x y a b {dir y}} {
    set levels {m1 m2 m3 m4 m5}
    set i [lsearch $levels $a]
    set j [lsearch $levels $b]
    if {$i < $j} {
        draw::via $x $y $a $b $dir
    } elseif {$i > $j} {
        draw::via $x $y $b $a $dir
    }
}

proc astep_residue::middle {rect} {
    lassign $rect - x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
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

# ---- order of the jogs -----------------------------------------------------
# A net's wire from the core runs at its core pin's height out to its jog,
# and its wire to the row runs from its jog on. Where one net's core height
# meets another's row height, the first net's jog must lie left of the
# second's. Returns the nets left to right.

proc astep_residue::jog_order {core_y row_y} {
    variable pitch
    set nets [dict keys $core_y]
    set after [dict create]
    foreach a $nets {
        dict set after $a {}
    }
    foreach a $nets {
        foreach b [dict keys $row_y] {
            if {$a eq $b} continue
            foreach y [dict get $row_y $b] {
                set reach [expr {([net_width $a] + [net_width $b]) / 2 + 0.45}]
                if {abs([dict get $core_y $a] - $y) < $reach} {
                    dict lappend after $b $a
                }
            }
        }
    }
    set all [concat $nets [lsearch -all -inline -not -regexp [dict keys $row_y] \
                               [format {^(%s)$} [join $nets |]]]]
    return [draw::order $all $after "the gap's wires"]
}

# ---- top cell ------------------------------------------------------------

proc astep_residue::build {output} {
    variable core
    variable ports
    variable buses
    variable under
    variable outputs
    variable drops
    variable pads
    variable thin
    variable pitch
    variable margin
    variable spread

    addpath $output
    set core_file [file join $output $core.mag]
    if {![file exists $core_file]} {
        error "no $core_file: build the core first"
    }
    set core_pins [read_ports $core_file]
    set core_box  [bbox $core]

    astep_residue_dac::build $output
    set row_file [file join $output astep_residue_dac.mag]
    set row_pins [read_ports $row_file]
    set row_box  [bbox astep_residue_dac]
    lassign $row_box ax1 ay1 ax2 ay2

    # ---- floorplan ---------------------------------------------------------
    # The jogs fill the gap from the array's left edge. The TOPP and TOPN
    # risers sit next to the core, above every jog, so that the top plates
    # leave the core's pins on metal 4 at once.
    set core_y [dict create]
    set row_y  [dict create]
    foreach net [concat $buses $under $outputs] {
        if {$net in {VDD VSS} && ![has_pin $core_pins $net right $core_box]} {
            dict set core_y $net "bottom"
        } else {
            dict set core_y $net [lindex [middle [pin $core_pins $net right $core_box $core]] 1]
        }
    }
    foreach net $buses {
        foreach p [dict get $row_pins $net] {
            dict lappend row_y $net [lindex [middle $p] 1]
        }
    }
    # The outer feedback pin is reached on a wire below the pins' row.
    set outer [lindex [lsort -real -index 1 [lmap net $outputs {
        list $net [lindex [lindex [dict get $row_pins $net] 0] 1]}]] 0 0]
    foreach net $outputs {
        set y1 [lindex [lindex [dict get $row_pins $net] 0] 2]
        dict set row_y $net [expr {$net eq $outer ? $y1 - 0.35 : $y1 + 0.25}]
    }
    foreach net $drops {
        dict set row_y $net [lindex [middle [pin $row_pins $net any $row_box astep_residue_dac]] 1]
    }
    set heights [dict create]
    dict for {net y} $core_y {
        dict set heights $net [expr {$y eq "bottom" ? -1e6 : $y}]
    }
    set order [jog_order $heights $row_y]

    set x [expr {$ax1 - $margin}]
    set jog [dict create]
    set before ""
    foreach net [lreverse $order] {
        if {$before ne ""} {
            set x [expr {$x - $pitch - ([net_width $before] + [net_width $net]) / 2 + $thin}]
        }
        dict set jog $net $x
        set before $net
    }
    set x_tp [expr {$x - $margin}]
    set x_tn [expr {$x_tp - $spread}]
    set x_core [expr {$x_tn - $margin - [lindex $core_box 2]}]
    set y_core 0.0
    set gap_edge [expr {$x_core + [lindex $core_box 2]}]

    # levels below the row and core, one a net
    set y_level [expr {min($ay1, $y_core + [lindex $core_box 1]) - $margin}]
    set level [dict create]
    foreach net [concat $under VDD VSS] {
        if {$net in $under || [dict get $core_y $net] eq "bottom"} {
            dict set level $net $y_level
            set y_level [expr {$y_level - $pitch - max(0, [net_width $net] - $thin)}]
        }
    }
    set y_bottom [expr {$y_level - $margin}]

    draw::start astep_residue $output
    draw::place astep_residue_dac DAC 0 0
    draw::place $core CORE $x_core $y_core

    # ---- gap -----------------------------------------------------------------
    foreach net [concat $buses $under $outputs] {
        set w  [net_width $net]
        set xj [dict get $jog $net]
        set ys {}

        # from the core: its right edge, or its bottom edge through a level
        if {[dict get $core_y $net] ne "bottom"} {
            set p [pin $core_pins $net right $core_box $core $x_core $y_core]
            lassign [middle $p] - yc
            set wc [expr {min($w, [lindex $p 4] - [lindex $p 2])}]
            hwire $net m2 $yc [lindex $p 1] $xj [expr {max($thin, $wc)}]
            stack [lindex [middle $p] 0] $yc m2 [lindex $p 0]
        } else {
            set p [pin $core_pins $net bottom $core_box $core $x_core $y_core]
            lassign [middle $p] xc
            set yc [dict get $level $net]
            vwire $net m3 $xc $yc [lindex $p 4] $w
            stack $xc [lindex [middle $p] 1] m3 [lindex $p 0]
            draw::via $xc $yc m2 m3 x
            hwire $net m2 $yc $xc $xj $w
        }
        draw::via $xj $yc m2 m3 x
        lappend ys $yc

        # on to the row
        if {$net in $buses} {
            foreach p [dict get $row_pins $net] {
                lassign $p layer x1 y1 x2 y2
                set yr [expr {($y1 + $y2) / 2}]
                hwire $net m2 $yr $xj $x2 [expr {min($w, $y2 - $y1)}]
                draw::via $xj $yr m2 m3 x
                lappend ys $yr
            }
        } elseif {$net in $outputs} {
            lassign [lindex [dict get $row_pins $net] 0] layer x1 y1 x2 y2
            set xr [expr {($x1 + $x2) / 2}]
            set yr [dict get $row_y $net]
            hwire $net m2 $yr $xj $xr $thin
            draw::via $xj $yr m2 m3 x
            draw::via $xr $yr m2 m3 x
            vwire $net m3 $xr $yr $y2 [expr {$x2 - $x1}]
            lappend ys $yr
        } else {
            lassign [pin $row_pins $net bottom $row_box astep_residue_dac] layer x1 y1 x2 y2
            set xr [expr {($x1 + $x2) / 2}]
            set yl [dict get $level $net]
            hwire $net m2 $yl $xj $xr $thin
            draw::via $xj $yl m2 m3 x
            draw::via $xr $yl m2 m3 x
            vwire $net m3 $xr $yl $y2 $thin
            lappend ys $yl
        }
        # as wide as the via pads, which sit close on some jogs
        vwire $net m3 $xj [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] [expr {max($w, 0.4)}]
    }

    # row ports out of the bottom edge
    foreach net $drops {
        set p [pin $row_pins $net any $row_box astep_residue_dac]
        lassign $p layer x1 y1 x2 y2
        set xj [dict get $jog $net]
        set yr [expr {($y1 + $y2) / 2}]
        hwire $net m2 $yr $xj $x2 [expr {$y2 - $y1}]
        draw::via $xj $yr m2 m3 x
        vwire $net m3 $xj $y_bottom $yr $thin
        draw::pin $net m3 [expr {$xj - $thin / 2}] $y_bottom [expr {$xj + $thin / 2}] \
            [expr {$y_bottom + 0.5}]
    }

    # ---- top plates ----------------------------------------------------------
    # TOPN's riser is the outer one and turns above the end of TOPP's.
    foreach net {TOPP TOPN} xr [list $x_tp $x_tn] {
        set p [pin $core_pins $net right $core_box $core $x_core $y_core]
        lassign [middle $p] - yc
        set q [pin $row_pins $net any $row_box astep_residue_dac]
        lassign [middle $q] xa ya
        hwire $net m2 $yc [lindex $p 1] $xr $thin
        stack [lindex [middle $p] 0] $yc m2 [lindex $p 0]
        draw::via $xr $yc m2 m4
        draw::rect m3 [expr {$xr - 0.25}] [expr {$yc - 0.25}] [expr {$xr + 0.25}] [expr {$yc + 0.25}]
        vwire $net m4 $xr [expr {$yc - 0.2}] [expr {$ya + 0.2}] 0.4
        hwire $net m4 $ya $xr $xa 0.4
    }

    # ---- ports -----------------------------------------------------------------
    set labelled $drops
    for {set j 1} {$j <= 15} {incr j} {
        lassign [pin $row_pins C$j bottom $row_box astep_residue_dac] layer x1 y1 x2 y2
        vwire C$j m3 [expr {($x1 + $x2) / 2}] $y_bottom $y2 [expr {$x2 - $x1}]
        draw::pin C$j m3 $x1 $y_bottom $x2 [expr {$y_bottom + 0.5}]
        lappend labelled C$j
    }
    foreach net {VDD VSS} {
        if {[dict get $core_y $net] eq "bottom"} {
            set p [pin $core_pins $net bottom $core_box $core $x_core $y_core]
            lassign [middle $p] xc
            set w [net_width $net]
            vwire $net m3 $xc $y_bottom [dict get $level $net] $w
            draw::pin $net m3 [expr {$xc - $w / 2}] $y_bottom [expr {$xc + $w / 2}] \
                [expr {$y_bottom + 0.5}]
            lappend labelled $net
        }
    }
    foreach net $outputs {
        set xj [dict get $jog $net]
        set y [dict get $core_y $net]
        draw::pin $net m3 [expr {$xj - $thin / 2}] [expr {$y - 0.5}] [expr {$xj + $thin / 2}] $y
        lappend labelled $net
    }
    set x [expr {$x_core + 1.0}]
    foreach net $pads {
        draw::pin $net m3 $x $y_bottom [expr {$x + 0.5}] [expr {$y_bottom + 0.5}]
        set x [expr {$x + 2.0}]
        lappend labelled $net
    }
    foreach net $ports {
        if {$net in $labelled} continue
        foreach side {left top right bottom} {
            if {[has_pin $core_pins $net $side $core_box]} {
                draw::pin $net {*}[pin $core_pins $net $side $core_box $core $x_core $y_core]
                lappend labelled $net
                break
            }
        }
        if {$net ni $labelled} {
            error "port $net has no pin"
        }
    }

    check_wires
    draw::finish astep_residue
    foreach cell {astep_residue astep_residue_dac astep_dac_unit astep_dac_half astep_capacitor_array} {
        load $cell
        select top cell
        gds write [file join $output $cell.gds]
    }
    lassign [bbox astep_residue] x1 y1 x2 y2
    puts [format "astep_residue: %.1f x %.1f um, core at %.2f %.2f, jogs %s" \
              [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x_core $y_core $order]
}

# Magic goes on after an error in a script, so a failed build must exit.
if {[catch {astep_residue::build $output} message]} {
    puts stderr "astep_residue: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
