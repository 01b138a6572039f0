# ----------------------------------------------------------------------
# draw.tcl  wires, vias, labels and generated devices for Magic
# ----------------------------------------------------------------------
# Coordinates are in um. Rectangles are {x1 y1 x2 y2}.

namespace eval draw {
    variable output   ""
    variable made     [dict create]
    variable shapes
    array set shapes {}
    variable placed   [dict create]

    # metal stack and the contact between each level and the next
    variable levels   {li m1 m2 m3 m4 m5}
    variable cut      {mcon via1 via2 via3 via4}
    variable cutsize  {0.17 0.26 0.28 0.32 1.18}
    # enclosure of each cut by the metal below and above it: all round,
    # then along the wire
    variable below    {{0 0.06} {0 0.03} {0 0.045} {0 0.03} {0 0}}
    variable above    {{0.03 0.06} {0 0.03} {0.025 0.025} {0.005 0.005} {0.2 0.2}}
    variable minwidth [dict create li 0.17 m1 0.14 m2 0.14 m3 0.3 m4 0.3 m5 1.6]
}

proc draw::um {value} {
    return [format %.3fum $value]
}

# ---- cells -----------------------------------------------------------

# A cell saved by an earlier build would be read back and drawn over, so
# its file goes first.
proc draw::start {cell output} {
    set draw::output $output
    file mkdir $output
    file delete [file join $output $cell.mag]
    load $cell -force
    cellname filepath $cell $output
    box values 0 0 0 0
}

# Saves a cell and every cell below it.
proc draw::finish {cell} {
    set cells [list $cell]
    for {set i 0} {$i < [llength $cells]} {incr i} {
        foreach child [cellname list children [lindex $cells $i]] {
            if {[lsearch $cells $child] < 0} {lappend cells $child}
        }
    }
    foreach name $cells {
        if {[cellname list filepath $name] eq "default"} {
            cellname filepath $name $draw::output
        }
    }
    writeall force {*}$cells
}

# ---- paint -----------------------------------------------------------

proc draw::rect {layer x1 y1 x2 y2} {
    if {$x2 < $x1} {lassign [list $x2 $x1] x1 x2}
    if {$y2 < $y1} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc draw::hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc draw::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Manhattan path through points {x y x y ...}, ends extended by half a width.
proc draw::path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Contacts from level 'from' up to level 'to' centred on x y, with pads
# stretched along 'dir' (x or y) to meet the directional enclosures.
proc draw::via {x y from to {dir y}} {
    variable levels
    variable cut
    variable cutsize
    variable below
    variable above
    variable minwidth
    set low  [lsearch $levels $from]
    set high [lsearch $levels $to]
    if {$low < 0 || $high < 0 || $low >= $high} {
        error "draw::via: no stack from $from to $to"
    }
    for {set level $low} {$level < $high} {incr level} {
        set size [lindex $cutsize $level]
        foreach metal [list [lindex $levels $level] [lindex $levels $level+1]] \
                enclosure [list [lindex $below $level] [lindex $above $level]] {
            lassign $enclosure round along
            set across [expr {max($size + 2 * $round, [dict get $minwidth $metal])}]
            set length [expr {max($size + 2 * $along, [dict get $minwidth $metal])}]
            if {$dir eq "x"} {
                lassign [list $length $across] wx wy
            } else {
                lassign [list $across $length] wx wy
            }
            rect $metal [expr {$x - $wx / 2}] [expr {$y - $wy / 2}] \
                [expr {$x + $wx / 2}] [expr {$y + $wy / 2}]
        }
        rect [lindex $cut $level] [expr {$x - $size / 2}] [expr {$y - $size / 2}] \
            [expr {$x + $size / 2}] [expr {$y + $size / 2}]
    }
}

# A port label on metal, on the rectangle given.
proc draw::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# A plain label, for an inner net of a subcell.
proc draw::name {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.2um 0 0 0 c $layer
}

# ---- generated devices -----------------------------------------------

# Generates a kit device, once for each parameter set, saves it beside the
# layout and returns its cell name.
proc draw::device {generator parameters} {
    variable made
    set key [list $generator $parameters]
    if {[dict exists $made $key]} {
        return [dict get $made $key]
    }
    set defaults [sky130::${generator}_defaults]
    set cell [magic::gencell_makecell sky130::$generator \
                  {*}[dict merge $defaults $parameters]]
    cellname filepath $cell $draw::output
    writeall force $cell
    dict set made $key $cell
    read_shapes $cell [file join $draw::output $cell.mag]
    return $cell
}

# Reads the rectangles of a saved cell, layer by layer, in um.
proc draw::read_shapes {cell file} {
    variable shapes
    set channel [open $file]
    set layer ""
    set scale 0.005
    while {[gets $channel line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend shapes($cell,$layer) [list \
                [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $channel
}

# Places a cell with its origin at x y. Orientation 0 or h (mirrored in x).
proc draw::place {cell instance x y {orient 0}} {
    variable placed
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    identify $instance
    dict set placed $instance [list $cell $x $y $orient]
}

# Rectangles of one layer of a placed instance, in the parent's um.
proc draw::find {instance layer} {
    variable shapes
    variable placed
    lassign [dict get $placed $instance] cell x0 y0 orient
    set found {}
    if {![info exists shapes($cell,$layer)]} {
        return $found
    }
    foreach r $shapes($cell,$layer) {
        lassign $r x1 y1 x2 y2
        if {$orient eq "h"} {
            lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
        }
        lappend found [list [expr {$x0 + $x1}] [expr {$y0 + $y1}] \
                           [expr {$x0 + $x2}] [expr {$y0 + $y2}]]
    }
    return [lsort -real -index 0 $found]
}

# Bounding box of a list of rectangles.
proc draw::bound {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        set x1 [expr {min($x1, [lindex $r 0])}]
        set y1 [expr {min($y1, [lindex $r 1])}]
        set x2 [expr {max($x2, [lindex $r 2])}]
        set y2 [expr {max($y2, [lindex $r 3])}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc draw::centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# ---- taps ------------------------------------------------------------

# Items in an order where each follows all those its list in after names;
# of those free at once, the lowest rank goes first, else the first.
proc draw::order {items after what {rank {}}} {
    set order {}
    set left $items
    while {[llength $left]} {
        set ready {}
        foreach b $left {
            set free 1
            if {[dict exists $after $b]} {
                foreach a [dict get $after $b] {
                    if {[lsearch -exact $order $a] < 0} {set free 0; break}
                }
            }
            if {$free} {lappend ready $b}
        }
        if {![llength $ready]} {error "$what block each other: $left"}
        set b [lindex $ready 0]
        if {$rank ne {}} {
            foreach c $ready {
                if {[dict get $rank $c] < [dict get $rank $b]} {set b $c}
            }
        }
        lappend order $b
        set left [lsearch -all -inline -not -exact $left $b]
    }
    return $order
}

# A row of substrate (ptap) or well (ntap) contacts from x1 to x2 centred
# on y, strapped in li and metal 1.
proc draw::tap {kind x1 x2 y} {
    if {$kind eq "ptap"} {
        set diffusion psd
        set contact   psc
    } else {
        set diffusion nsd
        set contact   nsc
    }
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
}
