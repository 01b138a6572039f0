# ----------------------------------------------------------------------
# astep_residue_cmfb.tcl  CMFB and auto-zero switches under the OTA
# ----------------------------------------------------------------------
#
# The cell sits under astep_ota, whose ports drop to its bottom edge in
# metal 3; the same drops continue here from the top edge to a channel of
# metal 2 tracks. Under the channel: the CMFB capacitors, P side left and
# N side mirrored right, and the switch row between them.
#
# Rows from the bottom: substrate tap, the clocked band (GATEAZ, GATECM,
# P2C, P1A, P1AB), a VSS shield, capacitors and switch row, the channel. The
# switches take their gates from below and their sources and drains from
# above, so no clocked wire enters the channel; CMX, REP and SENSE never
# cross or run beside one. Cr floats from the end of P2C to P1A and its
# plates jump when P2C ends, so VSS on metal 3 stands between CMX and RBOT,
# beside the risers and between the bottom plates. In the channel each
# summing node and output has VSS on both sides, and every track that an
# output or summing node crosses spans both members of the pair.
#
# COMP runs on metal 1 under the top VSS track from the left edge to the
# OTA's XMXA gate. Clocked nets, COMP and the rest leave on the left edge,
# the amplifier's inputs and outputs and PB on the right edge.

source [file join [file dirname [info script]] draw_mos.tcl]

drc off
snap internal
load astep_residue_cmfb

set nfet sky130_fd_pr__nfet_01v8
set mim  sky130_fd_pr__cap_mim_m3_1

set xMid  49.0                              ;# switch row axis, under the OTA's axis
set xOta  [expr {$xMid - 40.3}]             ;# OTA origin in this cell
set ota   [mos::ports astep_ota.mag]
proc ota_x {name} {return [expr {$::xOta + [lindex [dict get $::ota $name] 0]}]}
proc mx {x} {return [expr {2.0 * $::xMid - $x}]}

# ---- clocked band ----------------------------------------------------------
set yTap  0.5
set yB    [dict create GATEAZ 1.3 GATECM 2.0 P2C 2.7 P1A 3.4 P1AB 4.1]
set yShB  5.4                               ;# VSS shield, 1.3 wide
set yCap  5.45                              ;# plates' lower edges over the shield

# ---- switch row --------------------------------------------------------------
# Strips left to right, gate net, width. Adjacent strips on one net share
# a metal 1 jumper over the row.
set ySw [expr {$yCap + 0.3}]
set row {
    XMDCP {CMX CMX}      P1AB   0.5 -10.3
    XMRCP {CMX RBOTP}    P1A    1  -8.5
    XMRNP {RBOTP REP}    P2C    1  -6.7
    XMRVP {CMREF RTOPP}  GATECM 1  -4.9
    XMROP {RTOPP OUTP}   GATEAZ 1  -3.1
    XMAZP {OUTP TOPP}    GATEAZ 4  -1.3
    XMAZN {TOPN OUTN}    GATEAZ 4   1.3
    XMRON {OUTN RTOPN}   GATEAZ 1   3.1
    XMRVN {RTOPN CMREF}  GATECM 1   4.9
    XMRNN {REP RBOTN}    P2C    1   6.7
    XMRCN {RBOTN CMX}    P1A    1   8.5
    XMDCN {CMX CMX}      P1AB   0.5  10.3
}
set swTop 0
foreach {inst nets g w dx} $row {
    set d($inst) [mos::place $nfet $inst [expr {$xMid + $dx - 0.365}] $ySw \
                      [list w $w l 0.15 nf 1 guard 0 topc 0 botc 1]]
    set swTop [expr {max($swTop, [lindex [dict get $d($inst) bbox] 3])}]
}

# ---- substrate tap and jumpers over the row ------------------------------------
set yJump [expr {$swTop + 0.45}]
set xT0 [expr {$xMid - 9.3}]
set xT1 [mx $xT0]
mos::tap p $xT0 [expr {$yTap - 0.25}] $xT1 [expr {$yTap + 0.25}]

# CMX jumps just over its own devices, so that XMRC's RBOT strip rises
# alone to the common jumper level.
set yCmx 0
foreach {inst nets g w dx} $row {
    if {"CMX" in $nets} {set yCmx [expr {max($yCmx, [lindex [dict get $d($inst) bbox] 3] + 0.45)}]}
}
proc jump_y {net} {return [expr {$net eq "CMX" ? $::yCmx : $::yJump}]}

# Each net's metal 3 riser starts at its jumper level: at a lone strip, or
# midway along a jumper.
set riser [dict create]
set prev {}
foreach {inst nets g w dx} $row {
    # a CMX dummy joins its own strips and XMRC's CMX strip: one riser,
    # clear of RBOT's
    if {[lindex $nets 0] eq [lindex $nets 1]} {
        set net [lindex $nets 0]
        set yj [jump_y $net]
        set xd {}
        foreach j {0 1} {
            lassign [mos::strip $d($inst) $j] x - y2
            mos::rect m1 [expr {$x - 0.115}] $y2 [expr {$x + 0.115}] [expr {$yj + 0.115}]
            lappend xd $x
        }
        lassign $xd a x
        if {[lindex $prev 0] eq $net} {
            set p [lindex $prev 1]
            mos::rect m1 [expr {$p - 0.115}] [expr {$yj - 0.115}] [expr {$x + 0.115}] [expr {$yj + 0.115}]
            dict lappend riser $net [expr {($p + $a) / 2.0}]
            set prev {}
            continue
        }
        if {[llength $prev]} {dict lappend riser {*}$prev}
        mos::rect m1 [expr {$a - 0.115}] [expr {$yj - 0.115}] [expr {$x + 0.115}] [expr {$yj + 0.115}]
        set prev [list $net $x]
        continue
    }
    foreach j {0 1} net $nets {
        set yj [jump_y $net]
        lassign [mos::strip $d($inst) $j] x - y2
        mos::rect m1 [expr {$x - 0.115}] $y2 [expr {$x + 0.115}] [expr {$yj + 0.115}]
        if {$j == 0 && [lindex $prev 0] eq $net} {
            set a [lindex $prev 1]
            mos::rect m1 [expr {$a - 0.115}] [expr {$yj - 0.115}] [expr {$x + 0.115}] [expr {$yj + 0.115}]
            dict lappend riser $net [expr {($a + $x) / 2.0}]
            set prev {}
            continue
        }
        if {[llength $prev]} {dict lappend riser {*}$prev}
        set prev [list $net $x]
    }
}
if {[llength $prev]} {dict lappend riser {*}$prev}

# gates down to the band
set xg [dict create]
foreach {inst nets g w dx} $row {
    dict lappend xg $g [mos::gate $d($inst) [dict get $yB $g]]
}

# ---- capacitors: Cr outside, Ccm inside; N side mirrored ---------------------------
# Ccm's strip faces the switch row; capm keeps 1.34 um from every riser,
# and each bottom plate 1.2 um from the VSS strip between them.
set c(CCMP) [mos::place $mim XCCMP 0 -100 {w 12 l 12}]
set wC [expr {[lindex [dict get $c(CCMP) bbox] 2] - [lindex [dict get $c(CCMP) bbox] 0]}]
proc drop_inst {inst} {select cell $inst; delete; select clear}
drop_inst XCCMP
set xC1 [expr {$xMid - 10.32 - $wC}]
set c(CCMP) [mos::place $mim XCCMP $xC1 $yCap {w 12 l 12}]
set c(CCMN) [mos::place $mim XCCMN [mx [expr {$xC1 + $wC}]] $yCap {w 12 l 12} 1]
set c(CRP)  [mos::place $mim XCRP 0 -100 {w 21 l 21}]
set wR [expr {[lindex [dict get $c(CRP) bbox] 2] - [lindex [dict get $c(CRP) bbox] 0]}]
drop_inst XCRP
set xR1 [expr {$xC1 - 2.9 - $wR}]
set c(CRP)  [mos::place $mim XCRP $xR1 $yCap {w 21 l 21}]
set c(CRN)  [mos::place $mim XCRN [mx [expr {$xR1 + $wR}]] $yCap {w 21 l 21} 1]
set capTop [lindex [dict get $c(CRP) bbox] 3]
set W [mx $xR1]
# VSS on metal 3 between Cr's and Ccm's bottom plates, to the shield under
# them through a bare cut (a pad would come too near the plates)
foreach x [list [expr {$xC1 - 1.45}] [mx [expr {$xC1 - 1.45}]]] {
    mos::rect m3 [expr {$x - 0.21}] [expr {$yShB - 0.3}] [expr {$x + 0.21}] $capTop
    mos::rect via2 [expr {$x - 0.14}] [expr {$yShB - 0.14}] [expr {$x + 0.14}] [expr {$yShB + 0.14}]
}

proc span_x {cap lay} {
    set rs [mos::layer_rects $cap $lay]
    set a 1e9
    set b -1e9
    foreach r $rs {
        set a [expr {min($a, [lindex $r 0])}]
        set b [expr {max($b, [lindex $r 2])}]
    }
    return [list $a $b]
}
proc top_y {cap lay} {
    set t -1e9
    foreach r [mos::layer_rects $cap $lay] {set t [expr {max($t, [lindex $r 3])}]}
    return $t
}
# plate entries: top plate at the middle of capm, bottom plate at the strip
set entry [dict create]
foreach {key top bottom} {CCMP OUTP CMX CCMN OUTN CMX CRP RTOPP RBOTP CRN RTOPN RBOTN} {
    lassign [span_x $c($key) mimcap] a b
    lassign [span_x $c($key) via3] s1 s2
    dict lappend entry $top    [list [expr {($a + $b) / 2.0}] [top_y $c($key) mimcap]]
    dict lappend entry $bottom [list [expr {($s1 + $s2) / 2.0}] [top_y $c($key) via3]]
}

# ---- band tracks and the shield over them ------------------------------------------
# P1AB, the dummies' gate, leaves on the right edge.
dict for {net xl} $xg {
    set y [dict get $yB $net]
    if {$net eq "P1AB"} {
        mos::rect m2 [expr {[tcl::mathfunc::min {*}$xl] - 0.15}] [expr {$y - 0.15}] $W [expr {$y + 0.15}]
        mos::pin $net m2 [expr {$W - 0.1}] $y
        continue
    }
    mos::rect m2 0 [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xl] + 0.15}] [expr {$y + 0.15}]
    mos::pin $net m2 0.1 $y
}
mos::rect m2 0 [expr {$yShB - 0.65}] $W [expr {$yShB + 0.65}]
mos::pin VSS m2 0.1 $yShB

# ---- channel: one metal 2 track a net, bottom up ---------------------------------
set order {
    {RTOPP RTOPN} {RBOTP RBOTN} SH1 CMX SH2 OUTP SH3 OUTN SH4 TOPP SH5 TOPN SH6
    REP CMREF NB SENSE PB VDD VSS
}
set shields {SH1 SH2 SH3 SH4 SH5 SH6}
set west {REP CMREF NB SENSE VDD VSS}
set east {OUTP OUTN TOPP TOPN PB}
set y [expr {max($capTop + 1.9, $yJump + 0.6)}]
set yT [dict create]
foreach group $order {
    foreach net $group {dict set yT $net $y}
    set y [expr {$y + ($group eq "VDD" ? 1.0 : $group eq "VSS" ? 1.1 : 0.7)}]
}
set H [expr {$y - 0.2}]

# drops from the OTA: its port names to this cell's nets
set drops [dict create]
foreach {port net} {OUTP OUTP VSS VSS INP TOPN NB NB PB PB VDD VDD
                    SENSE SENSE CMFB CMX INN TOPP OUTN OUTN} {
    dict lappend drops $net [ota_x $port]
}
# second VDD and VSS drops mirror the first
dict lappend drops VDD [mx [ota_x VDD]]
dict lappend drops VSS [mx [ota_x VSS]]

set xs [dict create]
dict for {net xl} $drops {
    set yt [dict get $yT $net]
    foreach x $xl {
        mos::via $x $yt m2 m3
        mos::rect m3 [expr {$x - 0.2}] $yt [expr {$x + 0.2}] $H
        dict lappend xs $net $x
    }
}
dict for {net xl} $riser {
    set yt [dict get $yT $net]
    foreach x $xl {
        mos::via $x [jump_y $net] m1 m3
        mos::via $x $yt m2 m3
        mos::wire m3 0.55 $x [jump_y $net] $x $yt
        dict lappend xs $net $x
    }
}
dict for {net es} $entry {
    set yt [dict get $yT $net]
    foreach e $es {
        lassign $e x y0
        mos::wire m4 0.6 $x [expr {$y0 - 1.0}] $x $yt
        mos::via $x $yt m2 m4
        dict lappend xs $net $x
    }
}

# VSS: riser on the axis from the tap, between the TOPP and TOPN risers, to
# the shield, every channel shield and the top track
set yV [dict get $yT VSS]
mos::via $xMid $yTap m1 m3
mos::wire m3 0.55 $xMid $yTap $xMid $yV
foreach net [concat $shields VSS] {mos::via $xMid [dict get $yT $net] m2 m3}
mos::via $xMid $yShB m2 m3

# CMX's drop from the OTA lands beside the N side's riser; metal 3 at the
# CMX track joins them
set yc [dict get $yT CMX]
set xo [ota_x CMFB]
foreach xr [dict get $riser CMX] {
    if {abs($xr - $xo) < 1.5} {
        mos::rect m3 [expr {min($xr, $xo) - 0.275}] [expr {$yc - 0.3}] [expr {max($xr, $xo) + 0.275}] [expr {$yc + 0.3}]
    }
}

# VSS risers between the CMX and RBOT risers, short of CMX's drop
foreach x [list [expr {$xMid - 8.5}] [expr {$xMid + 8.5}]] {
    mos::wire m3 0.3 $x $yShB $x [expr {[dict get $yT RBOTP] + 0.4}]
    mos::via $x $yShB m2 m3
}

# Spans. The pairs' drops from the OTA cross every track above them, so
# those tracks reach past the N side's drops; each pair starts where the
# outer of its drops does.
set xSym [expr {[ota_x OUTN] + 0.6}]
set xPair [expr {[ota_x OUTP] - 0.6}]
dict for {net xl} $xs {
    set y  [dict get $yT $net]
    set a  [expr {[tcl::mathfunc::min {*}$xl] - 0.15}]
    set b  [expr {[tcl::mathfunc::max {*}$xl] + 0.15}]
    if {$net in $west} {set a 0; set b [expr {max($b, $xSym)}]}
    if {$net in $east} {set a [expr {min($a, $xPair)}]; set b $W}
    set h [expr {$net eq "VDD" ? 0.25 : $net eq "VSS" ? 0.5 : 0.15}]
    mos::rect m2 $a [expr {$y - $h}] $b [expr {$y + $h}]
}
# SH1 covers CMX's span, the others every pair's span to the right edge
lassign [list [tcl::mathfunc::min {*}[dict get $xs CMX]] [tcl::mathfunc::max {*}[dict get $xs CMX]]] a b
set y [dict get $yT SH1]
mos::rect m2 [expr {$a - 1.0}] [expr {$y - 0.15}] [expr {$b + 1.0}] [expr {$y + 0.15}]
foreach net [lrange $shields 1 end] {
    set y [dict get $yT $net]
    mos::rect m2 [expr {$xPair - 0.5}] [expr {$y - 0.15}] $W [expr {$y + 0.15}]
}

# COMP under the top VSS track, up to the OTA's XMXA gate
set xComp [ota_x COMP]
mos::rect m1 0 [expr {$yV - 0.15}] [expr {$xComp + 0.15}] [expr {$yV + 0.15}]
mos::rect m1 [expr {$xComp - 0.15}] $yV [expr {$xComp + 0.15}] $H
mos::pin COMP m1 0.1 $yV

foreach net [lsearch -all -inline -not $west VSS] {mos::pin $net m2 0.1 [dict get $yT $net]}
foreach net $east {mos::pin $net m2 [expr {$W - 0.1}] [dict get $yT $net]}
mos::pin CMX m3 [ota_x CMFB] [expr {$H - 0.2}]

select top cell
puts "astep_residue_cmfb: [mos::size] um"
writeall force
gds write astep_residue_cmfb.gds
quit -noprompt
