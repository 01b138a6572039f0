# ----------------------------------------------------------------------
# astep_residue_logic.tcl  phase logic of the residue stage
# ----------------------------------------------------------------------
#
# Fourteen columns, each a PMOS over an NMOS on one gate net. Rows from
# the bottom: VSS rail, output tracks, NMOS tracks, NMOS row, gate
# tracks, PMOS row, PMOS tracks, SAMPLEB track, VDD rail. Each driven
# node has one metal 3 riser in its column. Inputs enter on the left,
# outputs leave on the right, SAMPLE leaves on the top edge.

source [file join [file dirname [info script]] draw_mos.tcl]

drc off
snap internal
load astep_residue_logic

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

set pitch 2.0
set x0    1.6                               ;# first column's axis
set W     [expr {$x0 + 13 * $pitch + 1.6}]

# ---- tracks, y in um ----------------------------------------------------
set yVSS   0.38
set yOut   [dict create P1CAL 1.18 HALF 1.78 P1CALB 2.38 HALFB 2.98 FORCE 3.58]
set yA     4.18                             ;# driven nodes, NMOS side
set yB     4.78                             ;# stacks, NMOS side
set yN     5.18
set yG     [dict create CAL 8.2 P1CAL 8.2 P1B 8.8 P2CALSB 8.8 HALFB 8.8 \
                        CALB 9.4 P1CALB 9.4 SAMPLE 10.0 P2 10.6 CALS 11.2]
set yP     11.65

# ---- columns: PMOS {drain source} left to right, NMOS likewise, widths --
# Strip order puts the shared node of each stack next to its partner.
set cols {
    {XMPCAL  0.84 {VDD CALB}       XMNCAL  0.42 {VSS CALB}       CAL}
    {XMPSAMA 1.68 {VDD STACKSAM}   XMNSAMA 0.42 {VSS SAMPLE}     P1B}
    {XMPSAMB 1.68 {STACKSAM SAMPLE} XMNSAMB 0.42 {VSS SAMPLE}    CAL}
    {XMPSAMC 4    {VDD SAMPLEB}    XMNSAMC 2    {VSS SAMPLEB}    SAMPLE}
    {XMPPCAA 1.68 {VDD STACKPCA}   XMNPCAA 0.42 {VSS P1CAL}      P1B}
    {XMPPCAB 1.68 {STACKPCA P1CAL} XMNPCAB 0.42 {VSS P1CAL}      CALB}
    {XMPPCB  0.84 {VDD P1CALB}     XMNPCB  0.42 {VSS P1CALB}     P1CAL}
    {XMPPCSA 0.84 {P2CALSB VDD}    XMNPCSA 0.84 {P2CALSB STACKPCS} P2}
    {XMPPCSB 0.84 {P2CALSB VDD}    XMNPCSB 0.84 {STACKPCS VSS}   CALS}
    {XMPFORA 0.84 {FORCE VDD}      XMNFORA 0.84 {FORCE STACKFOR} P2CALSB}
    {XMPFORB 0.84 {FORCE VDD}      XMNFORB 0.84 {STACKFOR VSS}   P1CALB}
    {XMPHALA 1.68 {VDD STACKHAL}   XMNHALA 0.42 {VSS HALFB}      P2}
    {XMPHALB 1.68 {STACKHAL HALFB} XMNHALB 0.42 {VSS HALFB}      P1CAL}
    {XMPHAB  0.84 {VDD HALF}       XMNHAB  0.42 {VSS HALF}       HALFB}
}
set stacks {STACKSAM STACKPCA STACKPCS STACKFOR STACKHAL}

# riser of each driven node: column, strip, lowest and highest track
set risers [dict create \
    CALB    {0  1 A  A'}   SAMPLE  {2  1 A  top} SAMPLEB {3  1 A  O7} \
    P1CAL   {5  1 O  A'}   P1CALB  {6  1 O  A'}  P2CALSB {7  0 A  A'} \
    FORCE   {9  0 O  A'}   HALFB   {12 1 O  A'}  HALF    {13 1 O  A'}]

# ---- devices ---------------------------------------------------------------
set k 0
set pTop 0
set nTop 0
foreach c $cols {
    lassign $c pn pw pnets nn nw nnets g
    set xc [expr {$x0 + $k * $pitch}]
    set n [mos::place $nfet $nn [expr {$xc - 0.365}] $yN [list w $nw l 0.15 nf 1 guard 0 topc 1 botc 0]]
    set p [mos::place $pfet $pn [expr {$xc - 0.545}] $yP [list w $pw l 0.15 nf 1 guard 0 topc 0 botc 1]]
    set nTop [expr {max($nTop, [lindex [dict get $n bbox] 3])}]
    set pTop [expr {max($pTop, [lindex [dict get $p bbox] 3])}]
    dict set dev $k [list $n $nnets $p $pnets $g]
    incr k
}
if {$nTop + 0.45 > [dict get $yG CAL]} {error "gate tracks overlap the NMOS row"}
set yB2  [expr {$pTop + 0.4}]               ;# stacks, PMOS side
set yA2  [expr {$yB2 + 0.6}]                ;# driven nodes, PMOS side
set yO7  [expr {$yA2 + 0.6}]                ;# SAMPLEB out
set yVDD [expr {$yO7 + 0.75}]
set H    [expr {$yVDD + 0.5}]

# ---- rails, taps and well ---------------------------------------------------------
mos::tap p 0.13 [expr {$yVSS - 0.25}] [expr {$W - 0.13}] [expr {$yVSS + 0.25}]
mos::rect m1 0 [expr {$yVSS - 0.25}] $W [expr {$yVSS + 0.25}]
mos::rect nwell 0 [expr {$yP - 0.4}] $W $H
mos::tap n 0.3 [expr {$yVDD - 0.25}] [expr {$W - 0.3}] [expr {$yVDD + 0.25}]
mos::rect m1 0 [expr {$yVDD - 0.25}] $W [expr {$yVDD + 0.25}]

# ---- sources, drains and stacks ------------------------------------------------------
# Net spans per track, x lists by net
set spanA  [dict create]
set spanA2 [dict create]
set spanB  [dict create]
set spanB2 [dict create]
dict for {k c} $dev {
    lassign $c n nnets p pnets
    foreach j {0 1} net $nnets {
        if {$net eq "VSS"} {
            mos::sd $n $j $yVSS m1
        } elseif {$net in $stacks} {
            dict lappend spanB $net [mos::sd $n $j $yB]
        } else {
            dict lappend spanA $net [mos::sd $n $j $yA]
        }
    }
    foreach j {0 1} net $pnets {
        if {$net eq "VDD"} {
            mos::sd $p $j $yVDD m1
        } elseif {$net in $stacks} {
            dict lappend spanB2 $net [mos::sd $p $j $yB2]
        } else {
            dict lappend spanA2 $net [mos::sd $p $j $yA2]
        }
    }
}
foreach {spans y} [list $spanA $yA $spanA2 $yA2 $spanB $yB $spanB2 $yB2] {
    dict for {net xs} $spans {
        if {[llength $xs] > 1} {
            mos::wire m2 0.3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
        }
    }
}

# ---- gates: one stub from NMOS to PMOS contact in each column --------------------------
set gx [dict create]
dict for {k c} $dev {
    lassign $c n - p - g
    set gn [lindex [dict get [mos::mos_pins $n] gate] 0]
    set gp [lindex [dict get [mos::mos_pins $p] gate] 0]
    set x  [expr {([lindex $gn 0] + [lindex $gn 2]) / 2.0}]
    mos::rect m1 [expr {[lindex $gn 0] - 0.03}] [expr {[lindex $gn 1] - 0.03}] \
                 [expr {[lindex $gn 2] + 0.03}] [expr {[lindex $gn 3] + 0.03}]
    mos::rect m1 [expr {[lindex $gp 0] - 0.03}] [expr {[lindex $gp 1] - 0.03}] \
                 [expr {[lindex $gp 2] + 0.03}] [expr {[lindex $gp 3] + 0.03}]
    mos::rect m1 [expr {$x - 0.115}] [lindex $gn 1] [expr {$x + 0.115}] [lindex $gp 3]
    mos::via $x [dict get $yG $g] m1 m2
    dict lappend gx $g $x
}

# ---- risers ---------------------------------------------------------------------------
proc strip_x {k j} {
    lassign [dict get $::dev $k] n
    return [lindex [mos::strip $n $j] 0]
}
set yTrack [dict create A $yA A' $yA2 O7 $yO7 top $H]
dict for {net r} $risers {
    lassign $r k j lo hi
    set x [strip_x $k $j]
    if {[dict exists $yG $net]} {dict lappend gx $net $x}
    set ylo [expr {$lo eq "O" ? [dict get $yOut $net] : [dict get $yTrack $lo]}]
    set yhi [dict get $yTrack $hi]
    set stops [list $yA $yA2]
    if {$lo eq "O"} {lappend stops $ylo}
    if {$hi eq "O7"} {lappend stops $yO7}
    if {[dict exists $yG $net]} {lappend stops [dict get $yG $net]}
    foreach y $stops {mos::via $x $y m2 m3}
    if {$hi eq "top"} {
        mos::rect m3 [expr {$x - 0.275}] [expr {$ylo - 0.275}] [expr {$x + 0.275}] $yhi
    } else {
        mos::wire m3 0.55 $x $ylo $x $yhi
    }
    dict set rx $net $x
}

# ---- gate tracks ------------------------------------------------------------------------
foreach net {CAL P1B P2 CALS} {dict lappend gx $net 0.0}
foreach net {P2 CALS} {dict lappend gx $net $W}
dict for {net xs} $gx {
    set a [tcl::mathfunc::min {*}$xs]
    set b [tcl::mathfunc::max {*}$xs]
    set y [dict get $yG $net]
    mos::rect m2 [expr {$a == 0 ? 0 : $a - 0.15}] [expr {$y - 0.15}] \
                 [expr {$b == $W ? $W : $b + 0.15}] [expr {$y + 0.15}]
}

# ---- outputs to the right edge ----------------------------------------------------------
dict for {net y} $yOut {
    mos::rect m2 [expr {[dict get $rx $net] - 0.15}] [expr {$y - 0.15}] $W [expr {$y + 0.15}]
}
mos::rect m2 [expr {[dict get $rx SAMPLEB] - 0.15}] [expr {$yO7 - 0.15}] $W [expr {$yO7 + 0.15}]

# ---- ports --------------------------------------------------------------------------------
mos::pin VSS m1 0.15 $yVSS
mos::pin VDD m1 0.15 $yVDD
foreach net {CAL P1B P2 CALS} {mos::pin $net m2 0.1 [dict get $yG $net]}
dict for {net y} $yOut {mos::pin $net m2 [expr {$W - 0.1}] $y}
mos::pin SAMPLEB m2 [expr {$W - 0.1}] $yO7
mos::pin SAMPLE  m3 [dict get $rx SAMPLE] [expr {$H - 0.1}]

select top cell
puts "astep_residue_logic: [mos::size] um"
writeall force
gds write astep_residue_logic.gds
quit -noprompt
