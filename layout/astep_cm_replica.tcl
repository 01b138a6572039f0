# ----------------------------------------------------------------------
# astep_cm_replica.tcl  CMFB replica layout
# ----------------------------------------------------------------------
#
# Rows from the bottom: VSS rail, source/drain tracks, NMOS row (tail,
# pair as ABBA, XM6R), gate tracks, PMOS row (mirror as ABBA, XM5R),
# drain tracks, VDD rail, capacitors. XM5R and XM6R are one unit each of
# XM5A and XM6A in the OTA. Metal 1 runs vertical, metal 2 horizontal,
# metal 3 vertical; metal 4 reaches the plates. Signal ports sit on the
# right edge, rails reach both edges.

source [file join [file dirname [info script]] draw_mos.tcl]

drc off
snap internal
load astep_cm_replica

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set mim  sky130_fd_pr__cap_mim_m3_1

set W 43.8                                  ;# cell width
set xAx 14.3                                ;# axis of both ABBA groups

# strips of one MOS by parity: even are sources
proc strips {dev parity} {
    set n [llength [dict get [mos::mos_pins $dev] sd]]
    set out {}
    for {set j $parity} {$j < $n} {incr j 2} {lappend out $j}
    return $out
}
proc sdx {dev j} {return [lindex [mos::strip $dev $j] 0]}
proc top {dev} {return [lindex [dict get $dev bbox] 3]}

# ---- tracks under the NMOS row -------------------------------------------
set yVSS   0.38
set yTAIL  1.18
set yMIRN  1.78
set yREPN  2.38
set yDRN   2.98
set yN     3.38

# ---- NMOS row --------------------------------------------------------------
set nT  {w 2 l 0.5 nf 1 guard 0 topc 1 botc 0}
set nP  {w 5 l 2 nf 2 guard 0 topc 1 botc 0}  ;# pair unit, W = 10
set n6  {w 6.25 l 0.5 nf 8 guard 0 topc 1 botc 0}  ;# one XM6A unit
set d(XMTR) [mos::place $nfet XMTR 1.8 $yN $nT]
set x [expr {$xAx - 2 * 4.87 - 1.5 * 0.6}]
foreach u {XMAR_1 XMBR_1 XMBR_2 XMAR_2} {
    set d($u) [mos::place $nfet $u $x $yN $nP]
    set x [expr {[lindex [dict get $d($u) bbox] 2] + 0.6}]
}
set d(XM6R) [mos::place $nfet XM6R 26.4 $yN $n6]
set nTop [top $d(XM6R)]

# ---- gate tracks -------------------------------------------------------------
set yNB    [expr {$nTop + 0.45}]
set yCMREF [expr {$yNB + 0.6}]
set yDRG   [expr {$yCMREF + 0.6}]
set yREPG  [expr {$yDRG + 0.6}]
set yMIRG  [expr {$yREPG + 0.6}]
set ySENSE [expr {$yMIRG + 0.6}]
set yP     [expr {$ySENSE + 0.45}]

# ---- PMOS row ------------------------------------------------------------------
set pM  {w 5 l 2 nf 1 guard 0 topc 0 botc 1}  ;# mirror unit, W = 5
set p5  {w 6.25 l 0.3 nf 4 guard 0 topc 0 botc 1}  ;# one XM5A unit
set x [expr {$xAx - 2 * 2.94 - 1.5 * 0.6}]
foreach u {XMCR_1 XMDR_1 XMDR_2 XMCR_2} {
    set d($u) [mos::place $pfet $u $x $yP $pM]
    set x [expr {[lindex [dict get $d($u) bbox] 2] + 0.6}]
}
set x6 [lindex [dict get $d(XM6R) bbox] 0]
set d(XM5R) [mos::place $pfet XM5R [expr {$x6 + 1.8}] $yP $p5]
set pTop [top $d(XM5R)]

# ---- tracks above the PMOS row -----------------------------------------------
set yMIRP  [expr {$pTop + 0.4}]
set yREPP  [expr {$yMIRP + 0.6}]
set yDRP   [expr {$yREPP + 0.6}]
set yVDD   [expr {$yDRP + 0.75}]
set yCap   [expr {$yVDD + 3.0}]

# ---- rails, taps and well ---------------------------------------------------------
mos::tap p 0.13 [expr {$yVSS - 0.25}] [expr {$W - 0.13}] [expr {$yVSS + 0.25}]
mos::rect m1 0 [expr {$yVSS - 0.25}] $W [expr {$yVSS + 0.25}]
set xW0 [expr {[lindex [dict get $d(XMCR_1) bbox] 0] - 0.4}]
set xW1 [expr {[lindex [dict get $d(XM5R) bbox] 2] + 0.4}]
mos::rect nwell $xW0 [expr {$yP - 0.2}] $xW1 [expr {$yVDD + 0.5}]
mos::tap n [expr {$xW0 + 0.3}] [expr {$yVDD - 0.25}] [expr {$xW1 - 0.3}] [expr {$yVDD + 0.25}]
mos::rect m1 0 [expr {$yVDD - 0.25}] $W [expr {$yVDD + 0.25}]

# ---- NMOS sources, drains and gates -----------------------------------------------
mos::sd $d(XMTR) 0 $yVSS m1
set xTL [list [mos::sd $d(XMTR) 1 $yTAIL]]
foreach u {XMAR_1 XMBR_1 XMBR_2 XMAR_2} {
    foreach j {0 2} {lappend xTL [mos::sd $d($u) $j $yTAIL]}
}
set xMIR [expr {[lindex [dict get $d(XMAR_1) bbox] 0] - 0.9}]   ;# MIRROR riser
set xREP $xAx                                                  ;# REP riser
set xDR  [expr {[lindex [dict get $d(XM6R) bbox] 2] + 1.2}]    ;# DRAIN riser
mos::wire m2 0.3 [lindex $xTL 0] $yTAIL [lindex $xTL end] $yTAIL
set a [mos::sd $d(XMAR_1) 1 $yMIRN]
mos::sd $d(XMAR_2) 1 $yMIRN
mos::wire m2 0.3 $xMIR $yMIRN [sdx $d(XMAR_2) 1] $yMIRN
mos::sd $d(XMBR_1) 1 $yREPN
mos::sd $d(XMBR_2) 1 $yREPN
mos::wire m2 0.3 [sdx $d(XMBR_1) 1] $yREPN [sdx $d(XMBR_2) 1] $yREPN
foreach j [strips $d(XM6R) 0] {mos::sd $d(XM6R) $j $yVSS m1}
foreach j [strips $d(XM6R) 1] {mos::sd $d(XM6R) $j $yDRN}
mos::wire m2 0.3 [sdx $d(XM6R) 1] $yDRN $xDR $yDRN

set gT [mos::gate $d(XMTR) $yNB]
mos::wire m2 0.3 $gT $yNB [expr {$W - 0.15}] $yNB
set gB [list [mos::gate $d(XMBR_1) $yCMREF] [mos::gate $d(XMBR_2) $yCMREF]]
mos::wire m2 0.3 [lindex $gB 0] $yCMREF [expr {$W - 0.15}] $yCMREF
set gA [list [mos::gate $d(XMAR_1) $yDRG] [mos::gate $d(XMAR_2) $yDRG]]
mos::wire m2 0.3 [lindex $gA 0] $yDRG $xDR $yDRG
set g6 [mos::gate $d(XM6R) $yREPG]
mos::wire m2 0.3 $xREP $yREPG [expr {$W - 0.15}] $yREPG

# ---- PMOS sources, drains and gates ---------------------------------------------------
foreach u {XMCR_1 XMDR_1 XMDR_2 XMCR_2} {mos::sd $d($u) 0 $yVDD m1}
foreach j [strips $d(XM5R) 0] {mos::sd $d(XM5R) $j $yVDD m1}
mos::sd $d(XMCR_1) 1 $yMIRP
mos::sd $d(XMCR_2) 1 $yMIRP
mos::wire m2 0.3 $xMIR $yMIRP [sdx $d(XMCR_2) 1] $yMIRP
mos::sd $d(XMDR_1) 1 $yREPP
mos::sd $d(XMDR_2) 1 $yREPP
mos::wire m2 0.3 [sdx $d(XMDR_1) 1] $yREPP [sdx $d(XMDR_2) 1] $yREPP
foreach j [strips $d(XM5R) 1] {mos::sd $d(XM5R) $j $yDRP}
mos::wire m2 0.3 [sdx $d(XM5R) 1] $yDRP $xDR $yDRP
set gM {}
foreach u {XMCR_1 XMDR_1 XMDR_2 XMCR_2} {lappend gM [mos::gate $d($u) $yMIRG]}
mos::wire m2 0.3 $xMIR $yMIRG [lindex $gM end] $yMIRG
set g5 [mos::gate $d(XM5R) $ySENSE]
mos::wire m2 0.3 $g5 $ySENSE [expr {$W - 0.15}] $ySENSE

# ---- risers -------------------------------------------------------------------------
foreach y [list $yMIRN $yMIRG $yMIRP] {mos::via $xMIR $y m2 m3}
mos::wire m3 0.4 $xMIR $yMIRN $xMIR $yMIRP
set yRtop [expr {$yCap - 1.6}]              ;# metal 3 stops short of the plates
foreach y [list $yREPN $yREPG $yREPP] {mos::via $xREP $y m2 m3}
mos::wire m3 0.4 $xREP $yREPN $xREP $yRtop
mos::via $xREP $yRtop m3 m4
foreach y [list $yDRN $yDRG $yDRP] {mos::via $xDR $y m2 m3}
mos::wire m3 0.4 $xDR $yDRN $xDR $yRtop
mos::via $xDR $yRtop m3 m4
set xVS 0.5                                 ;# VSS to the REP capacitor
mos::via $xVS $yVSS m1 m3
mos::wire m3 0.4 $xVS $yVSS $xVS $yRtop
mos::via $xVS $yRtop m3 m4

# ---- capacitors: REP to VSS on the left, Miller on the right, both with
# the bottom-plate strip on their left ----------------------------------------------
set c(CDR) [mos::place $mim XCDR 0.0 $yCap {w 22 l 22} 1]
set c(CCR) [mos::place $mim XCCR [expr {$W - 17.86}] $yCap {w 16 l 16} 1]
proc strip_x {cap} {
    lassign [lindex [mos::layer_rects $cap via3] 0] a - c
    return [expr {($a + $c) / 2.0}]
}
proc mid_x {cap} {
    lassign [dict get $cap bbox] a - c
    return [expr {($a + $c) / 2.0}]
}
set yPlate [expr {$yCap + 1.5}]             ;# metal 4 into each plate
# VSS: bottom plate of XCDR
mos::wire m4 0.6 $xVS $yRtop [strip_x $c(CDR)] $yRtop
mos::wire m4 0.5 [strip_x $c(CDR)] $yRtop [strip_x $c(CDR)] $yPlate
# REP: top plate of XCDR, bottom plate of XCCR
set xa [expr {[mid_x $c(CDR)] + 0.3}]
mos::wire m4 0.6 $xa $yRtop [strip_x $c(CCR)] $yRtop
mos::wire m4 0.5 $xa $yRtop $xa $yPlate
mos::wire m4 0.5 [strip_x $c(CCR)] $yRtop [strip_x $c(CCR)] $yPlate
# DRAIN: top plate of XCCR
mos::wire m4 0.6 $xDR $yRtop [mid_x $c(CCR)] $yRtop
mos::wire m4 0.5 [mid_x $c(CCR)] $yRtop [mid_x $c(CCR)] $yPlate

# ---- ports ---------------------------------------------------------------------------
mos::pin VSS   m1 0.15 $yVSS
mos::pin VDD   m1 0.15 $yVDD
mos::pin NB     m2 [expr {$W - 0.2}] $yNB
mos::pin CMREF  m2 [expr {$W - 0.2}] $yCMREF
mos::pin REP    m2 [expr {$W - 0.2}] $yREPG
mos::pin SENSE  m2 [expr {$W - 0.2}] $ySENSE

select top cell
puts "astep_cm_replica: [mos::size] um"
writeall force
gds write astep_cm_replica.gds
quit -noprompt
