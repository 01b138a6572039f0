* ----------------------------------------------------------------------
* astep_cm_replica.spice  second-stage replica that sets the CMFB level
* ----------------------------------------------------------------------

.subckt astep_cm_replica VDD VSS SENSE CMREF NB REP

* ---- replica of one output branch, half size --------------------------
* XM5R sees the gate and source-drain voltage of XM5A, and the amplifier
* below holds DRAIN at CMREF, so REP is the gate level that XM6A needs
* with its output at CMREF. XM5R and XM6R are the unit devices of the
* second stage, which repeats each of them twice a side.
XM5R     DRAIN    SENSE    VDD      VDD      sky130_fd_pr__pfet_01v8 W=25    L=0.3   ad=7.25    as=7.25    pd=50.58   ps=50.58  $ one unit of XM5A
XM6R     DRAIN    REP      VSS      VSS      sky130_fd_pr__nfet_01v8 W=50    L=0.5   ad=14.5    as=14.5    pd=100.58  ps=100.58  $ one unit of XM6A, 25 um2 for matching

* ---- amplifier: REP rises while DRAIN sits above CMREF ------------------
* Only REP reaches the output, so an offset at DRAIN counts divided by the
* gain of the second stage, about 50. At ss_cold the PMOS diode sits 0.2 V
* below REP and DRAIN 1.6 mV above CMREF, less than 0.05 mV at the output.
XMTR     TAILR    NB       VSS      VSS      sky130_fd_pr__nfet_01v8 W=2     L=0.5   ad=0.58    as=0.58    pd=4.58    ps=4.58  $ a quarter of the NB diode, 4 uA
XMAR     MIRROR   DRAIN    TAILR    VSS      sky130_fd_pr__nfet_01v8 W=20    L=2     ad=5.8     as=5.8     pd=40.58   ps=40.58  $ weak inversion, 40 um2 for matching
XMBR     REP      CMREF    TAILR    VSS      sky130_fd_pr__nfet_01v8 W=20    L=2     ad=5.8     as=5.8     pd=40.58   ps=40.58  $ pair with XMAR
XMCR     MIRROR   MIRROR   VDD      VDD      sky130_fd_pr__pfet_01v8 W=10    L=2     ad=2.9     as=2.9     pd=20.58   ps=20.58  $ mirror diode
XMDR     REP      MIRROR   VDD      VDD      sky130_fd_pr__pfet_01v8 W=10    L=2     ad=2.9     as=2.9     pd=20.58   ps=20.58  $ pair with XMCR

* ---- compensation ------------------------------------------------------
* Miller capacitor across XM6R; the REP capacitor takes the charge of the
* two CMFB capacitors Cr when they return to REP in the amplify phase.
XCCR     DRAIN    REP      sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF, crossover near 20 MHz
XCDR     REP      VSS      sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF

.ends astep_cm_replica
