* ----------------------------------------------------------------------
* astep_bootstrap.spice  NMOS gate held at VDD above its source
* ----------------------------------------------------------------------

.subckt astep_bootstrap VDD VSS IN PHASE GATE

* ---- phase inverter ----------------------------------------------------
XMIP     OFF      PHASE    VDD      VDD      sky130_fd_pr__pfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58  $ drives two gates
XMIN     OFF      PHASE    VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58

* ---- boost capacitor ---------------------------------------------------
XCB      TOP      BOTTOM   sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF, about six times the largest gate load
XMCB     BOTTOM   OFF      VSS      VSS      sky130_fd_pr__nfet_01v8 W=2     L=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58  $ bottom to VSS while off
XMCT     TOP      GATE     VDD      TOP      sky130_fd_pr__pfet_01v8 W=2     L=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58  $ top to VDD while off, well on TOP
XMIN2    BOTTOM   GATE     IN       VSS      sky130_fd_pr__nfet_01v8 W=2     L=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58  $ bottom follows IN while on

* ---- gate drive -------------------------------------------------------
* XMPASS sees VDD from TOP to HOLD once BOTTOM follows IN, so no oxide sees
* more than VDD in steady state. XMHS starts the chain before GATE rises.
XMPASS   GATE     HOLD     TOP      TOP      sky130_fd_pr__pfet_01v8 W=4     L=0.15  ad=1.16    as=1.16    pd=8.58    ps=8.58  $ charges the switch gates
XMHU     HOLD     PHASE    VDD      VDD      sky130_fd_pr__pfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58  $ keeps XMPASS off while off
XMHS     HOLD     PHASE    BOTTOM   VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58  $ turn-on start
XMHG     HOLD     GATE     BOTTOM   VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58  $ holds HOLD at IN while on
XMOFF1   GATE     VDD      DISCHARGE VSS      sky130_fd_pr__nfet_01v8 W=2     L=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58  $ limits VDS of XMOFF2
XMOFF2   DISCHARGE OFF      VSS      VSS      sky130_fd_pr__nfet_01v8 W=2     L=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58  $ gate to VSS while off

.ends astep_bootstrap
