# ----------------------------------------------------------------------
# astep_ota.tcl  two-stage Miller OTA layout
# ----------------------------------------------------------------------
#
# A side (INP, FIRSTN, OUTP) on the left, B side mirrored on the right.
# Columns: A capacitors, A risers, transistor rows under the sense
# resistors, B risers, B capacitors. Rows from the bottom: output NMOS,
# VSS rail, tail and bleeds, NB, VSS rail, input pair, gate tracks, PMOS
# loads and second stage, VDD rail. Metal 1 runs vertical, metal 2
# horizontal, metal 3 vertical; metal 4 reaches the top plates.
#
# COMP swings 2.6 V once a cycle and CMFB is the floating CMFB gate, so
# COMP runs on metal 1 under a metal 2 VSS band along the bottom edge, with
# a metal 1 VSS line between it and the CMFB gates; every drop crosses it
# over the band. COMP leaves through the bottom edge on metal 1 at XMXA's
# gate and goes on under the switch cell's top VSS track.

source [file join [file dirname [info script]] draw_mos.tcl]

drc off
snap internal
load astep_ota

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set mim  sky130_fd_pr__cap_mim_m3_1

# ---- columns, x in um ----------------------------------------------------
set xCapA  0.0                              ;# A capacitors
set xRes   19.0                             ;# XRZA, XRXA
set xO     21.3                             ;# OUTP riser
set xE     22.3                             ;# EXTRAA riser
set xF     23.3                             ;# FIRSTN riser
set xT0    24.8                             ;# transistor block
set wT     31.0
set xC     [expr {$xT0 + $wT / 2.0}]        ;# axis of symmetry
proc mx {x} {return [expr {2.0 * $::xC - $x}]}

# ---- rows ------------------------------------------------------------------

# Place units left to right, centred on the axis, bottoms at y.
proc row {units y gap} {
    global xC
    set w 0.0
    # first pass at a far place for widths
    foreach u $units {
        lassign $u inst gen p
        set d [mos::place $gen $inst 0 -200 $p]
        lassign [dict get $d bbox] a - c
        set w [expr {$w + $c - $a}]
        delete_inst $inst
    }
    set w [expr {$w + $gap * ([llength $units] - 1)}]
    set x [expr {$xC - $w / 2.0}]
    set out [dict create]
    foreach u $units {
        lassign $u inst gen p
        set d [mos::place $gen $inst $x $y $p]
        dict set out $inst $d
        set x [expr {[lindex [dict get $d bbox] 2] + $gap}]
    }
    return $out
}

proc delete_inst {inst} {
    select cell $inst
    delete
    select clear
}

proc top_of {devs} {
    set t -1e9
    dict for {k d} $devs {set t [expr {max($t, [lindex [dict get $d bbox] 3])}]}
    return $t
}

# strips of one MOS, split by parity: even are sources
proc strips {dev parity} {
    set n [llength [dict get [mos::mos_pins $dev] sd]]
    set out {}
    for {set j $parity} {$j < $n} {incr j 2} {lappend out $j}
    return $out
}

set nU6  [list $nfet {w 6.25 l 0.5 nf 8 guard 0 topc 0 botc 1}]
set nUX  [list $nfet {w 4 l 0.15 nf 1 guard 0 topc 0 botc 1}]
set nUB  [list $nfet {w 1.6 l 0.5 nf 1 guard 0 topc 1 botc 0}]
set nUT  [list $nfet {w 8 l 0.5 nf 8 guard 0 topc 1 botc 0}]    ;# fingers of the NB diode
set nU1  [list $nfet {w 5 l 0.3 nf 4 guard 0 topc 1 botc 0}]
set nUD  [list $nfet {w 5 l 0.3 nf 2 guard 0 topc 1 botc 0}]
set pU5  [list $pfet {w 6.25 l 0.3 nf 4 guard 0 topc 0 botc 1}]
set pU3  [list $pfet {w 4 l 0.3 nf 2 guard 0 topc 0 botc 1}]
proc u {inst unit} {return [list $inst {*}$unit]}

# ---- tracks below row 1 -----------------------------------------------------
set yCOMP 0.3                               ;# metal 1, under the band
set yGuard 0.85                             ;# metal 1 VSS line
set yBand 0.55                              ;# VSS band, 1 um of metal 2
set yCMFB 1.55

# ---- row 1: output NMOS, ABBA, switches at the ends ----------------------------
set r1 [row [list [u XMXA $nUX] [u XM6A_1 $nU6] [u XM6B_1 $nU6] [u XM6B_2 $nU6] \
                  [u XM6A_2 $nU6] [u XMXB $nUX]] 1.9 0.6]
lassign [mos::strip [dict get $r1 XM6A_1] 0] - yd1 yu1
set yOUTP1  [expr {$yd1 + 1.2}]
set yOUTN1  [expr {$yd1 + 2.4}]
set yEXTRA  [expr {$yd1 + 3.6}]
set yR12    [expr {[top_of $r1] + 0.5}]

# ---- row 2: bleeds and tail -------------------------------------------------
set r2 [row [list [u XMBA $nUB] [u XMT $nUT] [u XMBB $nUB]] [expr {$yR12 + 0.5}] 1.0]
lassign [mos::strip [dict get $r2 XMT] 0] - yd2 yu2
set yFN2   [expr {$yd2 + 0.8}]
set yTAIL2 [expr {$yd2 + 2.2}]
set yNB    [expr {[top_of $r2] + 0.45}]
set yR3    [expr {$yNB + 0.75}]

# ---- row 3: input pair, ABBAABBA between dummies --------------------------------
set units [list [u XDL $nUD]]
foreach s {A B B A A B B A} n {1 1 2 2 3 3 4 4} {lappend units [u XM1${s}_$n $nU1]}
lappend units [u XDR $nUD]
set r3 [row $units [expr {$yR3 + 0.5}] 0.6]
lassign [mos::strip [dict get $r3 XM1A_1] 0] - yd3 yu3
set yTAIL3 [expr {$yd3 + 1.0}]
set yFN3   [expr {$yd3 + 2.3}]
set yFP3   [expr {$yd3 + 3.6}]

# ---- gate tracks between the pair and the loads ----------------------------------
set yINP  [expr {[top_of $r3] + 0.45}]
set yINN  [expr {$yINP + 0.6}]
set ySEN  [expr {$yINN + 0.6}]
set yGFN  [expr {$ySEN + 0.6}]
set yGFP  [expr {$yGFN + 0.6}]

# ---- row 4: PMOS, second stage outside, loads inside ----------------------------
set r4 [row [list [u XM5B_1 $pU5] [u XM5A_1 $pU5] [u XM3A_1 $pU3] [u XM3B_1 $pU3] \
                  [u XM3B_2 $pU3] [u XM3A_2 $pU3] [u XM5A_2 $pU5] [u XM5B_2 $pU5]] \
            [expr {$yGFP + 0.45}] 0.3]
lassign [mos::strip [dict get $r4 XM3A_1] 0] - yd4 yu4
lassign [mos::strip [dict get $r4 XM5A_1] 0] - - yu5
set yFN4   [expr {$yd4 + 0.8}]
set yFP4   [expr {$yd4 + 1.7}]
set yOUTP4 [expr {$yd4 + 2.6}]
set yOUTN4 [expr {$yd4 + 3.5}]
set yVDD   [expr {$yu5 + 0.7}]

# ---- rails and wells ------------------------------------------------------
set xL [expr {$xT0 - 0.6}]                  ;# VSS ties at the block's sides
set xR [mx $xL]
mos::tap p $xT0 [expr {$yR12 - 0.25}] [mx $xT0] [expr {$yR12 + 0.25}]
mos::tap p $xT0 [expr {$yR3 - 0.25}] [mx $xT0] [expr {$yR3 + 0.25}]
foreach x [list $xL $xR] {mos::wire m1 0.5 $x $yR12 $x $yR3}
mos::wire m1 0.5 $xL $yR12 $xR $yR12
mos::wire m1 0.5 $xL $yR3 $xR $yR3
set xP0 [expr {[lindex [dict get $r4 XM5B_1 bbox] 0] - 0.3}]
mos::rect nwell $xP0 [lindex [dict get $r4 XM5B_1 bbox] 1] [mx $xP0] [expr {$yVDD + 0.55}]
mos::tap n [expr {$xP0 + 0.3}] [expr {$yVDD - 0.25}] [mx [expr {$xP0 + 0.3}]] [expr {$yVDD + 0.25}]

# ---- row 1 ---------------------------------------------------------------------
foreach u {XM6A_1 XM6B_1 XM6B_2 XM6A_2} {
    set d [dict get $r1 $u]
    foreach j [strips $d 0] {mos::sd $d $j $yR12 m1}
    set y [expr {[string match XM6A* $u] ? $yOUTP1 : $yOUTN1}]
    foreach j [strips $d 1] {mos::sd $d $j $y}
}
# CMFB: one metal 1 strap over the four gate rows; no metal 2 track that an
# output track could see
lassign [lindex [dict get [mos::mos_pins [dict get $r1 XM6A_1]] gate] 0] xs1 ys1 - ys2
lassign [lindex [dict get [mos::mos_pins [dict get $r1 XM6A_2]] gate] end] - - xs2
mos::rect m1 [expr {$xs1 - 0.03}] [expr {$ys1 - 0.03}] [expr {$xs2 + 0.03}] [expr {$ys2 + 0.03}]
mos::rect m1 [expr {[mx 31.6] - 0.115}] $yCMFB [expr {[mx 31.6] + 0.115}] $ys2
set gX [list [mos::gate [dict get $r1 XMXA] $yCOMP m1] [mos::gate [dict get $r1 XMXB] $yCOMP m1]]
set xXA [mos::sd [dict get $r1 XMXA] 0 $yEXTRA]
mos::sd [dict get $r1 XMXA] 1 $yOUTP1
mos::sd [dict get $r1 XMXB] 0 $yOUTN1
set xXB [mos::sd [dict get $r1 XMXB] 1 $yEXTRA]
mos::wire m2 0.4 $xO $yOUTP1 [lindex [mos::strip [dict get $r1 XM6A_2] 7] 0] $yOUTP1
# OUTN spans the mirror of OUTP's span, so both see the same CMFB gates
mos::wire m2 0.4 [mx [lindex [mos::strip [dict get $r1 XM6A_2] 7] 0]] $yOUTN1 [mx $xO] $yOUTN1
mos::wire m2 0.4 $xE $yEXTRA $xXA $yEXTRA
mos::wire m2 0.4 $xXB $yEXTRA [mx $xE] $yEXTRA
lassign $gX xga xgb
mos::rect m1 [expr {$xga - 0.15}] [expr {$yCOMP - 0.15}] [expr {$xgb + 0.15}] [expr {$yCOMP + 0.15}]
mos::rect m1 [expr {$xga - 0.15}] 0 [expr {$xga + 0.15}] $yCOMP
mos::rect m1 [expr {$xga + 0.45}] [expr {$yGuard - 0.15}] [expr {$xgb - 0.45}] [expr {$yGuard + 0.15}]
foreach x [list [expr {$xga + 1.0}] $xC [expr {$xgb - 1.0}]] {mos::via $x $yGuard m1 m2}
mos::rect m2 0 [expr {$yBand - 0.5}] [mx 0] [expr {$yBand + 0.5}]

# ---- row 2 ---------------------------------------------------------------------
set d [dict get $r2 XMT]
foreach j [strips $d 0] {mos::sd $d $j $yR12 m1}
foreach j [strips $d 1] {mos::sd $d $j $yTAIL2}
lassign [mos::strip $d 1] xt1
lassign [mos::strip $d end-1] xt2
mos::wire m2 0.4 $xt1 $yTAIL2 $xt2 $yTAIL2
mos::gate $d $yNB
mos::sd [dict get $r2 XMBA] 0 $yR12 m1
mos::sd [dict get $r2 XMBA] 1 $yFN2
mos::sd [dict get $r2 XMBB] 1 $yR12 m1
mos::sd [dict get $r2 XMBB] 0 $yFN2
mos::gate [dict get $r2 XMBA] $yNB
set gB [mos::gate [dict get $r2 XMBB] $yNB]
mos::wire m2 0.4 $xF $yFN2 [lindex [mos::strip [dict get $r2 XMBA] 1] 0] $yFN2
mos::wire m2 0.4 [lindex [mos::strip [dict get $r2 XMBB] 0] 0] $yFN2 [mx $xF] $yFN2
mos::wire m2 0.3 $xT0 $yNB $gB $yNB

# ---- row 3 ---------------------------------------------------------------------
dict for {u d} $r3 {
    if {$u in {XDL XDR}} {
        # dummy: every terminal on VSS, gate strap joined to its outer strip
        foreach j [list 0 1 2] {mos::sd $d $j $yR3 m1}
        set j [expr {$u eq "XDL" ? 0 : 2}]
        lassign [mos::strip $d $j] x - ytop
        lassign [dict get [mos::mos_pins $d] gate] g0 g1
        set ya [expr {[lindex $g0 1] - 0.03}]
        set yb [expr {[lindex $g0 3] + 0.03}]
        mos::rect m1 [expr {min($x - 0.115, [lindex $g0 0])}] $ya [expr {max($x + 0.115, [lindex $g1 2])}] $yb
        mos::rect m1 [expr {$x - 0.115}] $ytop [expr {$x + 0.115}] $yb
        continue
    }
    set a [string match XM1A* $u]
    foreach j [strips $d 0] {mos::sd $d $j $yTAIL3}
    foreach j [strips $d 1] {mos::sd $d $j [expr {$a ? $yFN3 : $yFP3}]}
    mos::gate $d [expr {$a ? $yINP : $yINN}]
}
set x1 [lindex [mos::strip [dict get $r3 XM1A_1] 0] 0]
set x2 [lindex [mos::strip [dict get $r3 XM1A_4] 4] 0]
mos::wire m2 0.4 $x1 $yTAIL3 $x2 $yTAIL3
mos::wire m2 0.4 $xF $yFN3 [lindex [mos::strip [dict get $r3 XM1A_4] 3] 0] $yFN3
mos::wire m2 0.4 [lindex [mos::strip [dict get $r3 XM1B_1] 1] 0] $yFP3 [mx $xF] $yFP3
set gA [dict get [mos::mos_pins [dict get $r3 XM1A_4]] gate]
set gB [dict get [mos::mos_pins [dict get $r3 XM1B_1]] gate]
mos::wire m2 0.3 $xT0 $yINP [lindex $gA end 2] $yINP
mos::wire m2 0.3 [lindex $gB 0 0] $yINN [mx $xT0] $yINN

# ---- row 4 ---------------------------------------------------------------------
dict for {u d} $r4 {
    foreach j [strips $d 0] {mos::sd $d $j $yVDD m1}
    switch -glob $u {
        XM3A* {set yd $yFN4;   set yg $ySEN}
        XM3B* {set yd $yFP4;   set yg $ySEN}
        XM5A* {set yd $yOUTP4; set yg $yGFN}
        XM5B* {set yd $yOUTN4; set yg $yGFP}
    }
    foreach j [strips $d 1] {mos::sd $d $j $yd}
    mos::gate $d $yg
}
proc sdx {devs u j} {return [lindex [mos::strip [dict get $devs $u] $j] 0]}
mos::wire m2 0.4 $xF $yFN4 [sdx $r4 XM3A_2 1] $yFN4
mos::wire m2 0.4 [sdx $r4 XM3B_1 1] $yFP4 [mx $xF] $yFP4
mos::wire m2 0.4 $xO $yOUTP4 [sdx $r4 XM5A_2 3] $yOUTP4
mos::wire m2 0.4 [sdx $r4 XM5B_1 1] $yOUTN4 [mx $xO] $yOUTN4
set g3a [dict get [mos::mos_pins [dict get $r4 XM3A_1]] gate]
set g3b [dict get [mos::mos_pins [dict get $r4 XM3A_2]] gate]
mos::wire m2 0.3 [lindex $g3a 0 0] $ySEN [lindex $g3b end 2] $ySEN
set g5 [dict get [mos::mos_pins [dict get $r4 XM5A_2]] gate]
mos::wire m2 0.3 $xF $yGFN [lindex $g5 end 2] $yGFN
set g5 [dict get [mos::mos_pins [dict get $r4 XM5B_1]] gate]
mos::wire m2 0.3 [lindex $g5 0 0] $yGFP [mx $xF] $yGFP

# ---- tail and sense risers on the axis -------------------------------------------
mos::via $xC $yTAIL2 m2 m3
mos::via $xC $yTAIL3 m2 m3
mos::wire m3 0.4 $xC $yTAIL2 $xC $yTAIL3

# ---- sense resistors: ten 40 um segments, A left, B right, SENSE between -----------
set yRS [expr {$yVDD + 1.5}]
set rs [mos::place sky130_fd_pr__res_high_po_0p35 XRS [expr {$xC - 3.91}] $yRS {l 40 nx 10 guard 0}]
set cts [mos::layer_rects $rs xpolycontact]
set segs {}
foreach {a b} $cts {
    # bottom and top contact of one segment, centre x and y
    lappend segs [list [expr {([lindex $a 0] + [lindex $a 2]) / 2.0}] \
                       [expr {([lindex $a 1] + [lindex $a 3]) / 2.0}] \
                       [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
}
proc jumper {s1 s2 end} {
    lassign $s1 x1 yb yt
    lassign $s2 x2
    set y [expr {$end eq "top" ? $yt : $yb}]
    mos::rect m1 [expr {$x1 - 0.125}] [expr {$y - 0.2}] [expr {$x2 + 0.125}] [expr {$y + 0.2}]
}
foreach {i k end} {0 1 bot 1 2 top 2 3 bot 3 4 top 4 5 bot 5 6 top 6 7 bot 7 8 top 8 9 bot} {
    jumper [lindex $segs $i] [lindex $segs $k] $end
}
set ySENr [lindex $segs 4 1]
mos::via $xC $ySENr m1 m3
mos::via $xC $ySEN m2 m3
mos::wire m3 0.4 $xC $ySEN $xC $ySENr
lassign [lindex $segs 0] xs0 - yst
mos::via $xs0 $yst m1 m2
mos::wire m2 0.4 $xF $yst $xs0 $yst
lassign [lindex $segs 9] xs9
mos::via $xs9 $yst m1 m2
mos::wire m2 0.4 $xs9 $yst [mx $xF] $yst

# ---- capacitors: Miller at the bottom, extra above ---------------------------------
# Each capacitor brings its bottom plate up to metal 4 on one side; that
# side faces the risers, so B is mirrored. Top plates are reached from
# above and below on metal 4; no metal 3 comes near a plate.
set yCX 17.7
set c(CCA) [mos::place $mim XCCA $xCapA 0 {w 15.7 l 15.7}]
set c(CXA) [mos::place $mim XCXA [expr {$xCapA + 0.04}] $yCX \
                {w 15.66 l 15.66 nx 1 ny 4 tconnect 1 bconnect 1}]
set xCapB [mx [expr {$xCapA + 17.56}]]
set c(CCB) [mos::place $mim XCCB $xCapB 0 {w 15.7 l 15.7} 1]
set c(CXB) [mos::place $mim XCXB $xCapB $yCX {w 15.66 l 15.66 nx 1 ny 4 tconnect 1 bconnect 1} 1]
set yCXtop [lindex [dict get $c(CXA) bbox] 3]
proc strip_x {cap} {
    lassign [lindex [mos::layer_rects $cap via3] 0] a - c
    return [expr {($a + $c) / 2.0}]
}
set xBotC [strip_x $c(CCA)]                 ;# bottom plate strips
set xBotX [strip_x $c(CXA)]
set xTopC [expr {[lindex [dict get $c(CCA) bbox] 0] + 8.05}]
set xTopX [expr {[lindex [dict get $c(CXA) bbox] 0] + 8.03}]
set yZ    [expr {$yCX - 0.8}]               ;# ZEROA, between the capacitors
set yXZ   [expr {$yCXtop + 0.6}]            ;# EXTRAZA, above the extra ones

# ---- compensation resistors and the A-side risers; B mirrors ---------------------
proc ends {res} {
    lassign [mos::layer_rects $res xpolycontact] a b
    return [list [expr {([lindex $a 0] + [lindex $a 2]) / 2.0}] \
                 [expr {([lindex $a 1] + [lindex $a 3]) / 2.0}] \
                 [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
}
set yXA [expr {$yCX + 1.5}]                 ;# EXTRAA reaches the bottom plates
foreach side {A B} {
    if {$side eq "A"} {
        proc sx {x} {return $x}
        lassign [list $yOUTP1 $yOUTP4 $yFN3 $yGFN $yFN4] yO1 yO4 yF3 yGF yF4
    } else {
        proc sx {x} {return [mx $x]}
        lassign [list $yOUTN1 $yOUTN4 $yFP3 $yGFP $yFP4] yO1 yO4 yF3 yGF yF4
    }
    # XRZ with ZEROA on top, XRX with EXTRAZA on top
    set rz [mos::place sky130_fd_pr__res_high_po_1p41 XRZ$side [sx $xRes] 0 {l 3.5 guard 0}]
    lassign [ends $rz] - yb yt
    delete_inst XRZ$side
    set y0 [expr {$yZ - ($yt - $yb) - 1.08}]
    set rz [mos::place sky130_fd_pr__res_high_po_1p41 XRZ$side \
                [expr {$side eq "A" ? $xRes : [mx [expr {$xRes + 1.41}]]}] $y0 {l 3.5 guard 0}]
    set rx [mos::place sky130_fd_pr__res_high_po_1p41 XRX$side \
                [expr {$side eq "A" ? $xRes : [mx [expr {$xRes + 1.41}]]}] 0 {l 5 guard 0}]
    lassign [ends $rx] - yb yt
    delete_inst XRX$side
    set y0 [expr {$yXZ - ($yt - $yb) - 1.08}]
    set rx [mos::place sky130_fd_pr__res_high_po_1p41 XRX$side \
                [expr {$side eq "A" ? $xRes : [mx [expr {$xRes + 1.41}]]}] $y0 {l 5 guard 0}]
    # OUTP riser, bottom plate of the Miller capacitor
    mos::via [sx $xO] $yO1 m2 m4
    mos::via [sx $xO] $yO4 m2 m3
    mos::wire m3 0.4 [sx $xO] $yO1 [sx $xO] $yO4
    mos::wire m4 0.5 [sx $xBotC] $yO1 [sx $xO] $yO1
    # EXTRAA riser, bottom plates of the extra capacitors
    mos::via [sx $xE] $yEXTRA m2 m3
    mos::via [sx $xE] $yXA m3 m4
    mos::wire m3 0.4 [sx $xE] $yEXTRA [sx $xE] $yXA
    mos::wire m4 0.5 [sx $xBotX] $yXA [sx $xE] $yXA
    # ZEROA: top plate of the Miller capacitor, from above
    lassign [ends $rz] x yb yt
    mos::via $x $yt m1 m4
    mos::wire m4 0.4 [sx $xTopC] $yZ $x $yZ
    mos::wire m4 0.4 [sx $xTopC] $yZ [sx $xTopC] [expr {$yZ - 1.5}]
    mos::via $x $yb m1 m2
    mos::wire m2 0.4 $x $yb [sx $xF] $yb
    mos::via [sx $xF] $yb m2 m3
    set yFlo [expr {min($yb, $yFN2)}]
    # EXTRAZA: top plates of the extra capacitors, from above
    lassign [ends $rx] x yb yt
    mos::via $x $yt m1 m4
    mos::wire m4 0.4 [sx $xTopX] $yXZ $x $yXZ
    mos::wire m4 0.4 [sx $xTopX] $yXZ [sx $xTopX] [expr {$yXZ - 1.0}]
    mos::via $x $yb m1 m2
    mos::wire m2 0.4 $x $yb [sx $xF] $yb
    mos::via [sx $xF] $yb m2 m3
    # FIRSTN riser
    foreach y [list $yFN2 $yF3 $yGF $yF4 $yst] {mos::via [sx $xF] $y m2 m3}
    mos::wire m3 0.55 [sx $xF] $yFlo [sx $xF] $yb         ;# as wide as its via pads
}

# ---- ports: metal 3 drops to the bottom edge -------------------------------------
# The core wires every port under the cell, so each net but COMP drops to
# y = 0 in metal 3, clear of the capacitor columns.
set yPB [expr {$yNB - 0.6}]                 ;# PB is unused inside
mos::wire m2 0.3 $xT0 $yPB 29.2 $yPB
proc drop {name x y {from m2} {label 1}} {
    mos::via $x $y $from m3
    mos::rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $y
    if {$label} {mos::pin $name m3 $x 0.2}
}
mos::rect m3 [expr {$xO - 0.2}] 0 [expr {$xO + 0.2}] $yOUTP1
mos::rect m3 [expr {[mx $xO] - 0.2}] 0 [expr {[mx $xO] + 0.2}] $yOUTN1
mos::pin OUTP m3 $xO 0.2
mos::pin OUTN m3 [mx $xO] 0.2
drop VSS   $xL $yR12 m1
drop VSS   $xR $yR12 m1 0
foreach x [list $xL $xR] {mos::via $x $yBand m2 m3}
drop INP   26.0 $yINP
drop INN   [mx 26.0] $yINN
drop NB    27.4 $yNB
drop PB    28.8 $yPB
drop VDD   30.2 $yVDD m1
drop VDD   [mx 30.2] $yVDD m1 0
mos::pin COMP m1 $xga 0.1
drop CMFB  [mx 31.6] $yCMFB m1
drop SENSE [expr {$xC + 2.3}] $ySEN

select top cell
puts "astep_ota: [mos::size] um"
writeall force
gds write astep_ota.gds
quit -noprompt
