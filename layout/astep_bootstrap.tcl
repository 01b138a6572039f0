# ----------------------------------------------------------------------
# astep_bootstrap.tcl  bootstrapped switch gate driver layout
# ----------------------------------------------------------------------
#
# Rows from the bottom: VSS tap, source/drain tracks, NMOS row, gate
# tracks, PMOS row (VDD well left, TOP well right), drain tracks, VDD
# rail, boost capacitor. Metal 1 runs vertical, metal 2 horizontal, metal
# 3 vertical between the track bands.

source [file join [file dirname [info script]] draw_mos.tcl]

drc off
snap internal
load astep_bootstrap

set W 18.4                                  ;# cell width
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

proc nmos {inst w x y} {
    return [mos::place $::nfet $inst $x $y [list w $w l 0.15 nf 1 guard 0 topc 1 botc 0]]
}
proc pmos {inst w x y} {
    return [mos::place $::pfet $inst $x $y [list w $w l 0.15 nf 1 guard 0 topc 0 botc 1]]
}

# ---- tracks, y in um ----------------------------------------------------
set yVSS   0.38                             ;# rail centre, implant inside the cell
set yIN    1.18
set yBOT   1.78
set yLOC   2.38                             ;# DISCHARGE, HOLD
set yN     2.78                             ;# NMOS bbox bottom

# ---- NMOS row -----------------------------------------------------------
set x 1.2
foreach {inst w} {XMIN 0.5 XMOFF2 2 XMOFF1 2 XMCB 2 XMIN2 2 XMHS 0.5 XMHG 0.5} {
    set d($inst) [nmos $inst $w $x $yN]
    set x [expr {[lindex [dict get $d($inst) bbox] 2] + 1.85}]
}
set nTop 0
foreach i [array names d] {set nTop [expr {max($nTop, [lindex [dict get $d($i) bbox] 3])}]}

# gate tracks
set yPH  [expr {$nTop + 0.45}]
set yOFF [expr {$yPH + 0.6}]
set yGA  [expr {$yOFF + 0.6}]
set yHO  [expr {$yGA + 0.6}]
set yVG  [expr {$yHO + 0.6}]                ;# VDD for XMOFF1's gate
set yP   [expr {$yVG + 0.45}]               ;# PMOS bbox bottom

# ---- PMOS row -----------------------------------------------------------
# x clears the NMOS gate risers that pass the gate tracks.
foreach {inst w x} {XMIP 1 1.0 XMHU 0.5 3.1 XMCT 2 7.6 XMPASS 4 9.7} {
    set d($inst) [pmos $inst $w $x $yP]
}
set xWellA [lindex [dict get $d(XMHU) bbox] 2]
set xWellB [lindex [dict get $d(XMCT) bbox] 0]
set pTop 0
foreach i {XMIP XMHU XMCT XMPASS} {set pTop [expr {max($pTop, [lindex [dict get $d($i) bbox] 3])}]}

# drain tracks above the PMOS row
set yPOFF [expr {$pTop + 0.4}]
set yPHO  [expr {$yPOFF + 0.6}]
set yPGA  [expr {$yPHO + 0.6}]
set yPTOP [expr {$yPGA + 0.6}]
set yVDD  [expr {$yPTOP + 0.75}]            ;# rail centre
set yCap  [expr {$yVDD + 1.8}]

# ---- wells and taps -----------------------------------------------------
mos::tap p 0.13 [expr {$yVSS - 0.25}] [expr {$W - 0.13}] [expr {$yVSS + 0.25}]
mos::rect m1 0 [expr {$yVSS - 0.25}] $W [expr {$yVSS + 0.25}]
mos::rect nwell 0 [expr {$yP}] $xWellA [expr {$yVDD + 0.5}]
mos::tap n 0.3 [expr {$yVDD - 0.25}] [expr {$xWellA - 0.3}] [expr {$yVDD + 0.25}]
mos::rect m1 0 [expr {$yVDD - 0.25}] $W [expr {$yVDD + 0.25}]
# TOP well, tapped on its right edge
set xTapT [expr {$W - 0.9}]
mos::rect nwell [expr {$xWellB - 0.4}] $yP $W [expr {$yPTOP + 0.5}]
mos::tap n $xTapT [expr {$yP + 0.4}] [expr {$xTapT + 0.5}] [expr {$yPTOP + 0.25}]

# ---- NMOS sources and drains ---------------------------------------------
foreach i {XMIN XMOFF2 XMCB} {mos::sd $d($i) 0 $yVSS m1}
set xOFF [mos::sd $d(XMIN) 1 $yLOC m3]
set xa   [mos::sd $d(XMOFF2) 1 $yLOC]
set xb   [mos::sd $d(XMOFF1) 0 $yLOC]
mos::wire m2 0.3 $xa $yLOC $xb $yLOC                  ;# DISCHARGE
set xGATE [mos::sd $d(XMOFF1) 1 $yIN m3]
set xIN  [mos::sd $d(XMIN2) 0 $yIN]
mos::rect m2 [expr {$xIN - 0.15}] [expr {$yIN - 0.15}] $W [expr {$yIN + 0.15}]   ;# IN, to the right edge
set xB [list [mos::sd $d(XMCB) 1 $yBOT] [mos::sd $d(XMIN2) 1 $yBOT] \
             [mos::sd $d(XMHS) 0 $yBOT] [mos::sd $d(XMHG) 1 $yBOT]]
mos::wire m2 0.3 [lindex $xB 0] $yBOT [lindex $xB end] $yBOT
set xa [mos::sd $d(XMHS) 1 $yLOC]
set xb [mos::sd $d(XMHG) 0 $yLOC]
mos::wire m2 0.3 $xa $yLOC $xb $yLOC                  ;# HOLD
set xHOLD [expr {($xa + $xb) / 2.0}]
mos::via $xHOLD $yLOC m2 m3

# ---- NMOS gates ----------------------------------------------------------
set gPH  [list [mos::gate $d(XMIN) $yPH] [mos::gate $d(XMHS) $yPH]]
set gOFF [list [mos::gate $d(XMOFF2) $yOFF] [mos::gate $d(XMCB) $yOFF]]
set gVG  [mos::gate $d(XMOFF1) $yVG]
set gGA  [list [mos::gate $d(XMIN2) $yGA] [mos::gate $d(XMHG) $yGA]]

# ---- PMOS ----------------------------------------------------------------
lappend gPH [mos::gate $d(XMIP) $yPH] [mos::gate $d(XMHU) $yPH]
lappend gGA [mos::gate $d(XMCT) $yGA]
set gHO [mos::gate $d(XMPASS) $yHO]
foreach i {XMIP XMHU XMCT} {mos::sd $d($i) 0 $yVDD m1}
set pOFF [mos::sd $d(XMIP) 1 $yPOFF]
set pHO  [mos::sd $d(XMHU) 1 $yPHO]
set pTOP [list [mos::sd $d(XMCT) 1 $yPTOP] [mos::sd $d(XMPASS) 0 $yPTOP]]
set pGA  [mos::sd $d(XMPASS) 1 $yPGA]
set xT [expr {$xTapT + 0.25}]
mos::via $xT $yPTOP m1 m2
lappend pTOP $xT

# ---- gate tracks -----------------------------------------------------------
proc span {xs} {return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]}
lassign [span [concat $gPH 0]] a b
mos::rect m2 $a [expr {$yPH - 0.15}] [expr {$b + 0.15}] [expr {$yPH + 0.15}]   ;# PHASE, from the left edge
lassign [span [concat $gOFF $xOFF]] a b
mos::wire m2 0.3 $a $yOFF $b $yOFF
set xVG [expr {$gVG - 1.0}]
mos::wire m2 0.3 $xVG $yVG $gVG $yVG
lassign [span [concat $gGA $xGATE $W]] a b
mos::rect m2 [expr {$a - 0.15}] [expr {$yGA - 0.15}] $b [expr {$yGA + 0.15}]   ;# GATE, to the right edge
mos::wire m2 0.3 $gHO $yHO $xHOLD $yHO

# ---- drain tracks above the PMOS row ---------------------------------------
mos::wire m2 0.3 $xOFF $yPOFF $pOFF $yPOFF
mos::wire m2 0.3 $pHO $yPHO $xHOLD $yPHO
mos::wire m2 0.3 $xGATE $yPGA $pGA $yPGA
lassign [span $pTOP] a b
mos::wire m2 0.3 $a $yPTOP $b $yPTOP

# ---- metal 3 risers ------------------------------------------------------
foreach y [list $yOFF $yPOFF] {mos::via $xOFF $y m2 m3}
mos::wire m3 0.3 $xOFF $yLOC $xOFF $yPOFF
foreach y [list $yGA $yPGA] {mos::via $xGATE $y m2 m3}
mos::wire m3 0.3 $xGATE $yIN $xGATE $yPGA
foreach y [list $yHO $yPHO] {mos::via $xHOLD $y m2 m3}
mos::wire m3 0.3 $xHOLD $yLOC $xHOLD $yPHO
mos::via $xVG $yVG m2 m3
mos::via $xVG $yVDD m1 m3
mos::wire m3 0.3 $xVG $yVG $xVG $yVDD
set xBOT [lindex $xB 1]
mos::via $xBOT $yBOT m2 m3
mos::wire m3 0.3 $xBOT $yBOT $xBOT [expr {$yCap + 1.0}]

# ---- boost capacitor: top plate TOP on metal 4, bottom BOTTOM on metal 3 --
set d(XCB) [mos::place sky130_fd_pr__cap_mim_m3_1 XCB 0.2 $yCap {w 16 l 16}]
set xTT [lindex $pTOP 0]
mos::via $xTT $yPTOP m2 m4
mos::wire m4 0.5 $xTT $yPTOP $xTT [expr {$yCap + 1.5}]

# ---- ports ---------------------------------------------------------------
mos::pin VSS m1 0.15 $yVSS
mos::pin VDD m1 0.15 $yVDD
mos::pin PHASE m2 0.2 $yPH
mos::pin GATE m2 [expr {$W - 0.2}] $yGA
mos::pin IN   m2 [expr {$W - 0.2}] $yIN

select top cell
puts "astep_bootstrap: [mos::size] um"
writeall force
gds write astep_bootstrap.gds
quit -noprompt
