# ----------------------------------------------------------------------
# draw_mos.tcl  Magic procedures for kit devices, wires and vias
# ----------------------------------------------------------------------
#
# Coordinates are in um. Magic's sky130A grid is 0.005 um (magscale 1 2),
# so every coordinate is rounded to that grid before painting.

namespace eval mos {
    variable grid 200
    # Magic layer names
    variable layer
    array set layer {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4}
    # via between a layer and the one above: Magic type, square tile
    variable via
    array set via {li {mcon 0.17} m1 {via1 0.26} m2 {via2 0.28} m3 {via3 0.32}}
    variable above
    array set above {li m1 m1 m2 m2 m3 m3 m4}
    # landing pad on each layer, meets enclosure and minimum area
    variable pad
    array set pad {li 0.33 m1 0.32 m2 0.37 m3 0.55 m4 0.55}
}

# ---- grid and paint ---------------------------------------------------

proc mos::i {um} {
    variable grid
    return [expr {int(round($um * $grid))}]
}

proc mos::area {x1 y1 x2 y2} {
    ::magic::box values [i [expr {min($x1,$x2)}]] [i [expr {min($y1,$y2)}]] \
                 [i [expr {max($x1,$x2)}]] [i [expr {max($y1,$y2)}]]
}

proc mos::rect {lay x1 y1 x2 y2} {
    variable layer
    if {[info exists layer($lay)]} {set lay $layer($lay)}
    area $x1 $y1 $x2 $y2
    paint $lay
}

# Straight wire between two points on one axis, square ends.
proc mos::wire {lay w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        rect $lay [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] \
                  [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } elseif {$x1 == $x2} {
        rect $lay [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] \
                  [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    } else {
        error "mos::wire: $x1 $y1 to $x2 $y2 is not straight"
    }
}

# Wire along a list of points x1 y1 x2 y2 ...
proc mos::path {lay w pts} {
    foreach {x1 y1} [lrange $pts 0 end-2] {x2 y2} [lrange $pts 2 end] {
        if {$x2 eq ""} break
        wire $lay $w $x1 $y1 $x2 $y2
    }
}

# Via stack centred on x y from layer lo up to layer hi. A tile larger
# than one cut (dx, dy) gets an array of cuts from Magic.
proc mos::via {x y lo hi {dx 0} {dy 0}} {
    variable via
    variable above
    variable pad
    set l $lo
    while {$l ne $hi} {
        lassign $via($l) type size
        set u $above($l)
        set tx [expr {max($size, $dx) / 2.0}]
        set ty [expr {max($size, $dy) / 2.0}]
        foreach m [list $l $u] {
            set px [expr {max($pad($m) / 2.0, $tx + ($pad($m) - $size) / 2.0)}]
            set py [expr {max($pad($m) / 2.0, $ty + ($pad($m) - $size) / 2.0)}]
            rect $m [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
        }
        rect $type [expr {$x - $tx}] [expr {$y - $ty}] [expr {$x + $tx}] [expr {$y + $ty}]
        set l $u
    }
}

# Size of the selection's bounding box, "W x H" in um.
proc mos::size {} {
    variable grid
    lassign [::magic::box values] a b c d
    return [format "%.2f x %.2f" [expr {($c - $a) / double($grid)}] [expr {($d - $b) / double($grid)}]]
}

# Port label on metal at x y, on a square of that metal.
proc mos::pin {name lay x y} {
    variable layer
    rect $lay [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    area $x $y $x $y
    label $name c $layer($lay)
    port make
}

# ---- generated devices -------------------------------------------------

# Rectangles of every layer of a written .mag, in the cell's own um.
proc mos::mag_rects {file} {
    set f [open $file]
    set unit 0.01
    set layers [dict create]
    set cur ""
    while {[gets $f line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set unit [expr {0.01 * $a / $b}]}
        if {[regexp {^<< (\S+) >>} $line -> cur]} continue
        if {$cur in {checkpaint labels properties end}} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend layers $cur [list [expr {$a * $unit}] [expr {$b * $unit}] \
                                           [expr {$c * $unit}] [expr {$d * $unit}]]
        }
    }
    close $f
    return [list $layers]
}

# Place a kit generator's device with its bounding box's lower left at
# x y, mirrored left to right if flip. Returns a dict: cell, bbox, and
# rects by layer in this cell's um.
proc mos::place {gen inst x y params {flip 0}} {
    variable grid
    area $x $y $x $y
    magic::gencell sky130::$gen $inst {*}[dict merge [sky130::${gen}_defaults] $params]
    set def [instance list celldef $inst]
    writeall force $def
    lassign [mag_rects $def.mag] layers
    set bx 1e9
    set by 1e9
    dict for {l rs} $layers {
        foreach r $rs {
            set bx [expr {min($bx, [lindex $r 0])}]
            set by [expr {min($by, [lindex $r 1])}]
        }
    }
    select cell $inst
    if {$flip} {sideways}
    move to [i $x] [i $y]
    lassign [::magic::box values] ix1 iy1 ix2 iy2
    set ix1 [expr {$ix1 / double($grid)}]
    set iy1 [expr {$iy1 / double($grid)}]
    set ix2 [expr {$ix2 / double($grid)}]
    set iy2 [expr {$iy2 / double($grid)}]
    set ox [expr {$ix1 - $bx}]
    set oy [expr {$iy1 - $by}]
    set moved [dict create]
    dict for {l rs} $layers {
        foreach r $rs {
            lassign $r a b c d
            set a [expr {$a + $ox}]
            set c [expr {$c + $ox}]
            if {$flip} {
                lassign [list [expr {$ix1 + $ix2 - $c}] [expr {$ix1 + $ix2 - $a}]] a c
            }
            dict lappend moved $l [list $a [expr {$b + $oy}] $c [expr {$d + $oy}]]
        }
    }
    select clear
    return [dict create cell $def bbox [list $ix1 $iy1 $ix2 $iy2] rects $moved]
}

# Rects of one layer, sorted by x then y.
proc mos::layer_rects {dev lay} {
    if {![dict exists $dev rects $lay]} {return {}}
    return [lsort -real -index 0 [lsort -real -index 1 [dict get $dev rects $lay]]]
}

# MOS pins: sd is a list of {x y1 y2} for each diffusion strip left to
# right, gate a list of {x1 y1 x2 y2} poly contacts left to right.
proc mos::mos_pins {dev} {
    set sd {}
    foreach t {ndiffc pdiffc} {
        foreach r [layer_rects $dev $t] {
            lassign $r a b c d
            lappend sd [list [expr {($a + $c) / 2.0}] $b $d]
        }
    }
    return [dict create sd [lsort -real -index 0 $sd] gate [layer_rects $dev polycont]]
}

# m1 strip j of a MOS: x and its y span.
proc mos::strip {dev j} {
    lassign [lindex [dict get [mos_pins $dev] sd] $j] x y1 y2
    return [list $x [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]]
}

# Extend diffusion strip j to y, with a via up to layer to there.
proc mos::sd {dev j y {to m2}} {
    lassign [strip $dev $j] x y1 y2
    rect m1 [expr {$x - 0.115}] [expr {min($y, $y1)}] [expr {$x + 0.115}] [expr {max($y, $y2)}]
    if {$to ne "m1"} {via $x $y m1 $to}
    return $x
}

# Join the gate contacts with a metal 1 strap and run one stub to y at
# the middle contact, or at x if given, with a via up to layer to.
proc mos::gate {dev y {to m2} {x ""}} {
    set g [dict get [mos_pins $dev] gate]
    lassign [lindex $g 0] a b
    lassign [lindex $g end] - - c d
    set ym [expr {($b + $d) / 2.0}]
    rect m1 [expr {$a - 0.03}] [expr {$b - 0.03}] [expr {$c + 0.03}] [expr {$d + 0.03}]
    if {$x eq ""} {
        lassign [lindex $g [expr {[llength $g] / 2}]] a - c
        set x [expr {($a + $c) / 2.0}]
    }
    rect m1 [expr {$x - 0.115}] [expr {min($y, $ym)}] [expr {$x + 0.115}] [expr {max($y, $ym)}]
    if {$to ne "m1"} {via $x $y m1 $to}
    return $x
}

# ---- taps --------------------------------------------------------------

# Substrate (p) or well (n) tap over the box, with metal 1 over all of
# it. The caller draws the well.
proc mos::tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diff psubdiff
        set cont psubdiffcont
    } else {
        set diff nsubdiff
        set cont nsubdiffcont
    }
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 >= $y2 - $y1} {
        set c [list [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]]
    } else {
        set c [list [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]]
    }
    lassign $c a b e f
    rect $diff $x1 $y1 $x2 $y2
    rect $cont $a $b $e $f
    rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$e + 0.085}] [expr {$f + 0.085}]
    rect mcon $a $b $e $f
    rect m1 $x1 $y1 $x2 $y2
}

# ---- subcells --------------------------------------------------------------

# Port labels of a written .mag: dict name -> {x y layer}, in the cell's um.
# A name labelled twice keeps its first label.
proc mos::ports {file} {
    set f [open $file]
    set unit 0.01
    set out [dict create]
    while {[gets $f line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set unit [expr {0.01 * $a / $b}]}
        if {[regexp {^[rf]label (\S+) (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (?:.* )?(\S+)$} $line -> lay a b c d name]} {
            if {![dict exists $out $name]} {
                dict set out $name [list [expr {($a + $c) / 2.0 * $unit}] [expr {($b + $d) / 2.0 * $unit}] $lay]
            }
        }
    }
    close $f
    return $out
}

# Place an instance of a written cell with its bounding box's lower left
# at x y, mirrored left to right if flip. Returns a dict: bbox, and the
# cell's own bbox and flip, for mos::at.
proc mos::place_cell {cell inst x y {flip 0}} {
    variable grid
    getcell $cell child 0 0 parent 0 0
    identify $inst
    select cell $inst
    lassign [::magic::box values] a b c d
    set own [list [expr {$a / double($grid)}] [expr {$b / double($grid)}] \
                  [expr {$c / double($grid)}] [expr {$d / double($grid)}]]
    if {$flip} {sideways}
    move to [i $x] [i $y]
    lassign [::magic::box values] a b c d
    select clear
    set bbox [list [expr {$a / double($grid)}] [expr {$b / double($grid)}] \
                   [expr {$c / double($grid)}] [expr {$d / double($grid)}]]
    return [dict create bbox $bbox own $own flip $flip]
}

# A point x y of a placed cell's own coordinates, in the parent's.
proc mos::at {placed x y} {
    lassign [dict get $placed bbox] bx by
    lassign [dict get $placed own] ox oy ox2
    if {[dict get $placed flip]} {
        return [list [expr {$bx + $ox2 - $x}] [expr {$by + $y - $oy}]]
    }
    return [list [expr {$bx + $x - $ox}] [expr {$by + $y - $oy}]]
}

# A port of a placed cell, from its .mag: x y in the parent's coordinates.
proc mos::port_at {placed file name} {
    lassign [dict get [ports $file] $name] x y
    return [at $placed $x $y]
}
