# ----------------------------------------------------------------------
# astep_residue_core.tcl  active core of the residue stage
# ----------------------------------------------------------------------
#
# Floorplan, the array and the DAC row to the right:
#
#   +------------------+--+------------------------------+
#   | replica          |  |                              |
#   | BCM (mirrored)   |  |          astep_ota           |
#   |   gap  BAZ       |V |                              |
#   | BINP (mirrored)  |  +------------------------------+
#   |   BINN           |  |      astep_residue_cmfb      |
#   +------------------+--+------------------------------+
#   | phase logic | bus band to the DAC row              |
#   +-------------+--------------------------------------+
#
# V is a column of metal 3 verticals with the VSS and VDD straps; the VDD
# strap parts the clocked nets from the replica's. Channels H0, H1 and H2
# of metal 2 tracks sit under each pair of bootstraps and under the
# replica; in H2 a VSS track parts NB from the boost plates of pair 2.
# Metal 2 runs horizontal, metal 3 vertical.
#
# Pins, each labelled on its edge, x and y in um from the lower left corner
# (the VSS rail's centre is at y 0.38). The cell is 156.68 um wide and
# 150.94 um high. Nets on both side edges are one port. The right-edge pins
# from FORCE to SAMPLEB keep the DAC row's order of buses from the bottom.
#
#   | pin     | side   | position | layer |
#   |---------|--------|----------|-------|
#   | CAL     | left   | y 8.20   | m2    |
#   | P1B     | left   | y 8.80   | m2    |
#   | P2      | left   | y 10.60  | m2    |
#   | CALS    | left   | y 11.20  | m2    |
#   | INP     | left   | y 20.00  | m2    |
#   | INN     | left   | y 20.70  | m2    |
#   | P2C     | left   | y 59.60  | m2    |
#   | P1A     | left   | y 60.30  | m2    |
#   | VCM     | left   | y 62.05  | m2    |
#   | NB      | left   | y 96.70  | m2    |
#   | CMREF   | left   | y 97.40  | m2    |
#   | VSS     | bottom | x 45.60  | m3    |
#   | VDD     | bottom | x 50.50  | m3    |
#   | P1CAL   | right  | y 1.18   | m2    |
#   | HALF    | right  | y 1.78   | m2    |
#   | P1CALB  | right  | y 2.38   | m2    |
#   | HALFB   | right  | y 2.98   | m2    |
#   | FORCE   | right  | y 3.58   | m2    |
#   | P2      | right  | y 10.60  | m2    |
#   | CALS    | right  | y 11.20  | m2    |
#   | GATEINN | right  | y 12.00  | m2    |
#   | GATEINP | right  | y 12.70  | m2    |
#   | INN     | right  | y 13.40  | m2    |
#   | INP     | right  | y 14.10  | m2    |
#   | SAMPLEB | right  | y 18.06  | m2    |
#   | P1AB    | right  | y 23.38  | m2    |
#   | OUTP    | right  | y 51.53  | m2    |
#   | OUTN    | right  | y 52.93  | m2    |
#   | TOPP    | right  | y 54.33  | m2    |
#   | TOPN    | right  | y 55.73  | m2    |
#   | PB      | right  | y 59.93  | m2    |
#
# VSS tracks (m2) between OUTP, OUTN, TOPP and TOPN and on either side of
# them also reach the right edge, so the summing nodes and outputs leave
# for the array shielded from each other. VSS and VDD straps (m3, 0.8 wide) run the full height. The VSS rail (m1,
# y 0.13 to 0.63) and the VDD rail (m1, y 18.56 to 19.06) also reach both
# side edges.

source [file join [file dirname [info script]] draw_mos.tcl]

drc off
snap internal
load astep_residue_core

# ---- floorplan, um -----------------------------------------------------------
set xPair   1.5                             ;# bootstrap pairs
set yPair1  23.0
set yPair2  61.0
set gap1    1.0                             ;# capacitor plates 1.2 um apart
set gap2    2.6                             ;# between BCM and BAZ
set yRep    98.2
set xS      56.8                            ;# switch cell under the OTA
set yS      19.5
set xOta    [expr {$xS + 8.7}]              ;# as astep_residue_cmfb expects

# V, west to east: pair 1's nets (VCM above them), the VSS strap, the
# clocked nets, the VDD strap, the replica's nets. Clocked nets enter the
# switch cell low and the replica's nets high, so none of their stubs
# crosses the other group, and the VDD strap runs between the groups.
# Nets in one slot do not overlap.
set xVSS    45.6
set xVDD    50.5
set slot    [dict create INP 41.5 VCM 41.5 INN 42.4 GATEINP 43.3 GATEINN 44.2 \
                         P2C 46.7 P1A 47.6 GATECM 48.5 GATEAZ 49.4 \
                         REP 51.6 CMREF 52.5 NB 53.4 SENSE 54.3]

# west-side risers of the mirrored bootstraps
set xWest1  0.5
set xWest2  1.4

# H0 under pair 1, H1 under pair 2, H2 under the replica
set yH [dict create INP 20.0 INN 20.7 GATEINP 21.4 SAMPLE 22.1 \
                    VCM 58.2 GATECM 58.9 P2C 59.6 P1A 60.3 \
                    NB 96.7 CMREF 97.4]
set yShH2 96.0                              ;# VSS under NB, over pair 2's boost plates

# bus band to the DAC row, beside the logic's own outputs
set yBus [dict create GATEINN 12.0 GATEINP 12.7 INN 13.4 INP 14.1]

# ---- cells -------------------------------------------------------------------------
set logic [mos::place_cell astep_residue_logic XLOGIC 0 0.13]
set boot  astep_bootstrap.mag
set bw    18.4
set pl(BINP) [mos::place_cell astep_bootstrap XBINP $xPair $yPair1 1]
set pl(BINN) [mos::place_cell astep_bootstrap XBINN [expr {$xPair + $bw + $gap1}] $yPair1]
set pl(BCM)  [mos::place_cell astep_bootstrap XBCM  $xPair $yPair2 1]
set pl(BAZ)  [mos::place_cell astep_bootstrap XBAZ  [expr {$xPair + $bw + $gap2}] $yPair2]
set rep   [mos::place_cell astep_cm_replica XREPL 0 $yRep]
set sw    [mos::place_cell astep_residue_cmfb XSW $xS $yS]
set xS    [lindex [mos::at $sw 0 0] 0]      ;# its own origin, where its west tracks start
set yOta  [lindex [dict get $sw bbox] 3]
set xOta  [lindex [mos::at $sw 8.7 0] 0]     ;# the switch cell's own x 8.7
set ota   [mos::place_cell astep_ota XOTA $xOta $yOta]

proc pin_of {placed file name} {return [mos::port_at $placed $file $name]}
proc ypin {placed file name} {return [lindex [pin_of $placed $file $name] 1]}
set W [lindex [dict get $sw bbox] 2]
set H [lindex [dict get $rep bbox] 3]

# ---- supply straps -------------------------------------------------------------------
foreach x [list $xVSS $xVDD] {mos::rect m3 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] $H}
set yLVSS [ypin $logic astep_residue_logic.mag VSS]
set yLVDD [ypin $logic astep_residue_logic.mag VDD]
# logic rails to both edges, for the DAC row
foreach y [list $yLVSS $yLVDD] {
    mos::rect m1 [lindex [dict get $logic bbox] 2] [expr {$y - 0.25}] $W [expr {$y + 0.25}]
}
mos::via $xVSS $yLVSS m1 m3 0.5 0.4
mos::via $xVDD $yLVDD m1 m3 0.5 0.4
# block rails to the straps
foreach {placed file xEnd} [list $pl(BINN) $boot [expr {$xPair + 2 * $bw + $gap1}] \
                                 $pl(BAZ) $boot [expr {$xPair + 2 * $bw + $gap2}] \
                                 $rep astep_cm_replica.mag [lindex [dict get $rep bbox] 2]] {
    foreach net {VSS VDD} x [list $xVSS $xVDD] {
        set y [ypin $placed $file $net]
        mos::rect m1 $xEnd [expr {$y - 0.25}] [expr {$x + 0.4}] [expr {$y + 0.25}]
        mos::via $x $y m1 m3 0.5 0.4
    }
}
# rails, tap and VDD well across the gaps of the pairs
set wells {}
foreach r [dict get [lindex [mos::mag_rects $boot] 0] nwell] {
    if {[lindex $r 0] == 0} {lappend wells $r}
}
foreach b {BINN BAZ} g [list $gap1 $gap2] {
    set x0 [expr {[lindex [dict get $pl($b) bbox] 0] - $g}]
    set x1 [lindex [dict get $pl($b) bbox] 0]
    foreach net {VSS VDD} {
        set y [ypin $pl($b) $boot $net]
        mos::rect m1 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    }
    set y [ypin $pl($b) $boot VSS]
    mos::rect psubdiff [expr {$x0 - 0.13}] [expr {$y - 0.25}] [expr {$x1 + 0.13}] [expr {$y + 0.25}]
    foreach r $wells {
        lassign [mos::at $pl($b) 0 [lindex $r 1]] - ya
        lassign [mos::at $pl($b) 0 [lindex $r 3]] - yb
        mos::rect nwell $x0 $ya $x1 $yb
    }
}
# switch cell's supply tracks
foreach net {VSS VDD} x [list $xVSS $xVDD] {
    set y [ypin $sw astep_residue_cmfb.mag $net]
    mos::rect m2 [expr {$x - 0.4}] [expr {$y - 0.25}] $xS [expr {$y + 0.25}]
    mos::via $x $y m2 m3 0.5 0.4
}

# H2's VSS shield: the boost plates of pair 2 (BOTTOM swings by VCM at each
# phase edge) would otherwise couple into NB
mos::rect m2 0 [expr {$yShH2 - 0.15}] [expr {$xVSS + 0.4}] [expr {$yShH2 + 0.15}]
mos::via $xVSS $yShH2 m2 m3

# ---- slot verticals ----------------------------------------------------------------------
# Each net's vertical runs between the lowest and highest of its stops;
# a stop is a metal 2 end at that y, reached from x.
proc slot_net {net stops} {
    set x [dict get $::slot $net]
    set ys {}
    foreach s $stops {
        lassign $s xe y
        if {$xe ne ""} {
            mos::rect m2 [expr {min($xe, $x)}] [expr {$y - 0.15}] [expr {max($xe, $x)}] [expr {$y + 0.15}]
        }
        mos::via $x $y m2 m3
        lappend ys $y
    }
    mos::wire m3 0.4 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
}
proc sw_pin {net} {return [pin_of $::sw astep_residue_cmfb.mag $net]}
proc rep_pin {net} {return [pin_of $::rep astep_cm_replica.mag $net]}
proc boot_pin {b net} {return [pin_of $::pl($b) $::boot $net]}
proc pair_end {b} {return [lindex [dict get $::pl($b) bbox] 2]}

# replica, switch cell, H2
foreach net {NB CMREF SENSE REP} {
    lassign [sw_pin $net] - ys
    lassign [rep_pin $net] xr yr
    set stops [list [list $::xS $ys] [list $xr $yr]]
    if {[dict exists $yH $net]} {lappend stops [list 0 [dict get $yH $net]]}
    slot_net $net $stops
}
# BAZ, H1; COMP leaves GATEAZ on metal 1 for the OTA under a VSS strip
# that joins the switch cell's top VSS track
lassign [sw_pin GATEAZ] - ys
lassign [sw_pin COMP] - yc
slot_net GATEAZ [list [list $xS $ys] [list [pair_end BAZ] [lindex [boot_pin BAZ GATE] 1]] [list "" $yc]]
set x [dict get $slot GATEAZ]
mos::via $x $yc m1 m2
mos::rect m1 $x [expr {$yc - 0.15}] $xS [expr {$yc + 0.15}]
mos::rect m2 [expr {$x + 0.5}] [expr {$yc - 0.4}] $xS [expr {$yc + 0.4}]
slot_net VCM [list [list $xWest2 [dict get $yH VCM]] [list [pair_end BAZ] [lindex [boot_pin BAZ IN] 1]]]
foreach net {GATECM P1A} {
    lassign [sw_pin $net] - ys
    set x0 [expr {$net eq "P1A" ? 0 : $xWest1}]
    slot_net $net [list [list $xS $ys] [list $x0 [dict get $yH $net]]]
}
# P2C: switch cell, H1 from the left edge past the gap of pair 2; the
# logic's P2 stays on its own track
set xP2C [expr {$xPair + $bw + 0.7}]            ;# in the gap of pair 2
set xP1A [expr {$xPair + $bw + $gap2 - 0.7}]
lassign [sw_pin P2C] - ys
slot_net P2C [list [list $xS $ys] [list 0 [dict get $yH P2C]]]
# pair 1 and H0 down to the bus band
slot_net GATEINN [list [list [pair_end BINN] [lindex [boot_pin BINN GATE] 1]] [list $W [dict get $yBus GATEINN]]]
slot_net INN [list [list 0 [dict get $yH INN]] [list [pair_end BINN] [lindex [boot_pin BINN IN] 1]] \
                   [list $W [dict get $yBus INN]]]
slot_net INP [list [list 0 [dict get $yH INP]] [list $W [dict get $yBus INP]]]
slot_net GATEINP [list [list $xWest1 [dict get $yH GATEINP]] [list $W [dict get $yBus GATEINP]]]

# ---- west side of the mirrored bootstraps ---------------------------------------------------
proc west_riser {x b net yTo} {
    lassign [boot_pin $b $net] xb yb
    mos::rect m2 [expr {$x - 0.15}] [expr {$yb - 0.15}] $xb [expr {$yb + 0.15}]
    mos::via $x $yb m2 m3
    mos::via $x $yTo m2 m3
    mos::wire m3 0.4 $x $yb $x $yTo
}
west_riser $xWest1 BINP GATE [dict get $yH GATEINP]
west_riser $xWest2 BINP IN   [dict get $yH INP]
west_riser $xWest1 BCM  GATE [dict get $yH GATECM]
west_riser $xWest2 BCM  IN   [dict get $yH VCM]
lassign [boot_pin BCM IN] xb yb
mos::rect m2 0 [expr {$yb - 0.15}] $xb [expr {$yb + 0.15}]     ;# VCM pin

# ---- phases of the pairs ------------------------------------------------------------------
# pair 1: SAMPLE rises in the gap to both PHASE stubs
lassign [boot_pin BINP PHASE] xa yj
lassign [boot_pin BINN PHASE] xb
set xj [expr {$xPair + $bw + $gap1 / 2.0}]
mos::rect m2 $xa [expr {$yj - 0.15}] $xb [expr {$yj + 0.15}]
lassign [pin_of $logic astep_residue_logic.mag SAMPLE] xl yl
set ys [dict get $yH SAMPLE]
mos::rect m3 [expr {$xl - 0.2}] $yl [expr {$xl + 0.2}] $ys
mos::via $xl $ys m2 m3
mos::wire m2 0.3 $xl $ys $xj $ys
mos::via $xj $ys m2 m3
mos::via $xj $yj m2 m3
mos::wire m3 0.4 $xj $ys $xj $yj
# pair 2: P2C and P1A drop in the gap to H1
lassign [boot_pin BCM PHASE] xa ya
lassign [boot_pin BAZ PHASE] xb yb
mos::rect m2 $xa [expr {$ya - 0.15}] [expr {$xP2C + 0.15}] [expr {$ya + 0.15}]
mos::rect m2 [expr {$xP1A - 0.15}] [expr {$yb - 0.15}] $xb [expr {$yb + 0.15}]
foreach x [list $xP2C $xP1A] net {P2C P1A} {
    mos::via $x $ya m2 m3
    mos::via $x [dict get $yH $net] m2 m3
    mos::wire m3 0.4 $x [dict get $yH $net] $x $ya
}

# ---- logic's outputs across the bus band -------------------------------------------------------
set xLe [lindex [dict get $logic bbox] 2]
foreach net {P1CAL HALF P1CALB HALFB FORCE SAMPLEB} {
    set y [ypin $logic astep_residue_logic.mag $net]
    mos::rect m2 $xLe [expr {$y - 0.15}] $W [expr {$y + 0.15}]
}
foreach y {10.6 11.2} {mos::rect m2 $xLe [expr {$y - 0.15}] $W [expr {$y + 0.15}]}

# ---- switch cell's right edge: the array's nets ---------------------------------------------
# already on the edge: OUTP OUTN TOPP TOPN PB

# ---- ports ------------------------------------------------------------------------------------
foreach {net y} {CAL 8.2 P1B 8.8 P2 10.6 CALS 11.2} {mos::pin $net m2 0.1 $y}
foreach net {INP INN P2C P1A NB CMREF} {mos::pin $net m2 0.1 [dict get $yH $net]}
lassign [sw_pin P1AB] - ys
mos::pin P1AB m2 [expr {$W - 0.1}] $ys
mos::pin VCM m2 0.1 [lindex [boot_pin BCM IN] 1]
mos::pin VSS m3 $xVSS 0.1
mos::pin VDD m3 $xVDD 0.1
foreach net {P1CAL HALF P1CALB HALFB FORCE SAMPLEB} {
    mos::pin $net m2 [expr {$W - 0.1}] [ypin $logic astep_residue_logic.mag $net]
}
dict for {net y} $yBus {mos::pin $net m2 [expr {$W - 0.1}] $y}
foreach {net y} {P2 10.6 CALS 11.2} {mos::pin $net m2 [expr {$W - 0.1}] $y}
foreach net {OUTP OUTN TOPP TOPN PB} {
    lassign [sw_pin $net] x y
    mos::pin $net m2 [expr {$W - 0.1}] $y
}

select top cell
puts "astep_residue_core: [mos::size] um"
puts "astep_residue_core: OTA at $xOta $yOta, right edge $W, top $H"
writeall force astep_residue_core
gds write astep_residue_core.gds
quit -noprompt
