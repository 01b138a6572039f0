* ----------------------------------------------------------------------
* astep_ota.spice  two-stage Miller OTA with CMFB input
* ----------------------------------------------------------------------

.subckt astep_ota VDD VSS INP INN OUTP OUTN CMFB NB PB COMP SENSE

* ---- first stage: 160 uA tail --------------------------------------------
XMT      TAIL     NB       VSS      VSS      sky130_fd_pr__nfet_01v8 W=64    L=0.5   ad=18.56   as=18.56   pd=128.58  ps=128.58  $ eight times the NB diode, VDS near 0.15 V
XM1A     FIRSTN   INP      TAIL     VSS      sky130_fd_pr__nfet_01v8 W=80    L=0.3   ad=23.2    as=23.2    pd=160.58  ps=160.58  $ weak inversion, low VGS at 0.9 V
XM1B     FIRSTP   INN      TAIL     VSS      sky130_fd_pr__nfet_01v8 W=80    L=0.3   ad=23.2    as=23.2    pd=160.58  ps=160.58  $ pair with XM1A
XM3A     FIRSTN   SENSE    VDD      VDD      sky130_fd_pr__pfet_01v8 W=16    L=0.3   ad=4.64    as=4.64    pd=32.58   ps=32.58  $ 80 uA, mirrored by XM5A
XM3B     FIRSTP   SENSE    VDD      VDD      sky130_fd_pr__pfet_01v8 W=16    L=0.3   ad=4.64    as=4.64    pd=32.58   ps=32.58  $ pair with XM3A

* The bleeds keep the loads and XM5 conducting when the pair is cut off,
* so outputs that start near VSS pull the inputs back up in unity gain.
XMBA     FIRSTN   NB       VSS      VSS      sky130_fd_pr__nfet_01v8 W=1.6   L=0.5   ad=0.464   as=0.464   pd=3.78    ps=3.78  $ 4 uA bleed
XMBB     FIRSTP   NB       VSS      VSS      sky130_fd_pr__nfet_01v8 W=1.6   L=0.5   ad=0.464   as=0.464   pd=3.78    ps=3.78  $ pair with XMBA

* The loads take their gate from the midpoint of the first-stage outputs, so
* the first stage has a defined common mode and XM5 copies its current.
XRSA     FIRSTN   SENSE    VSS      sky130_fd_pr__res_high_po w=0.35 l=200  $ 200 k, above ro of the first stage
XRSB     FIRSTP   SENSE    VSS      sky130_fd_pr__res_high_po w=0.35 l=200  $ pair with XRSA

* ---- second stage: 210 uA a side ------------------------------------
* Each side is two units identical to XM5R and XM6R of the CMFB replica.
* One device of twice the width needs a gate 0.7 mV lower for the same
* current, which moved the output common mode by as much.
XM5A1    OUTP     FIRSTN   VDD      VDD      sky130_fd_pr__pfet_01v8 W=25    L=0.3   ad=7.25    as=7.25    pd=50.58   ps=50.58  $ unit of XM5R, 3.1 times XM3A in all
XM5A2    OUTP     FIRSTN   VDD      VDD      sky130_fd_pr__pfet_01v8 W=25    L=0.3   ad=7.25    as=7.25    pd=50.58   ps=50.58
XM5B1    OUTN     FIRSTP   VDD      VDD      sky130_fd_pr__pfet_01v8 W=25    L=0.3   ad=7.25    as=7.25    pd=50.58   ps=50.58  $ pair with XM5A
XM5B2    OUTN     FIRSTP   VDD      VDD      sky130_fd_pr__pfet_01v8 W=25    L=0.3   ad=7.25    as=7.25    pd=50.58   ps=50.58
XM6A1    OUTP     CMFB     VSS      VSS      sky130_fd_pr__nfet_01v8 W=50    L=0.5   ad=14.5    as=14.5    pd=100.58  ps=100.58  $ unit of XM6R, NB density
XM6A2    OUTP     CMFB     VSS      VSS      sky130_fd_pr__nfet_01v8 W=50    L=0.5   ad=14.5    as=14.5    pd=100.58  ps=100.58
XM6B1    OUTN     CMFB     VSS      VSS      sky130_fd_pr__nfet_01v8 W=50    L=0.5   ad=14.5    as=14.5    pd=100.58  ps=100.58  $ pair with XM6A
XM6B2    OUTN     CMFB     VSS      VSS      sky130_fd_pr__nfet_01v8 W=50    L=0.5   ad=14.5    as=14.5    pd=100.58  ps=100.58

* ---- Miller compensation ---------------------------------------------
XRZA     FIRSTN   ZEROA    VSS      sky130_fd_pr__res_high_po w=1.41 l=3.5  $ about 1 k, zero past the second pole
XCCA     ZEROA    OUTP     sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7  $ 0.5 pF, amplify-phase crossover
XRZB     FIRSTP   ZEROB    VSS      sky130_fd_pr__res_high_po w=1.41 l=3.5  $ pair with XRZA
XCCB     ZEROB    OUTN     sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7  $ pair with XCCA

* ---- extra compensation in the sample phase ---------------------------
* COMP is bootstrapped from VCM, and the outputs sit near VCM in the sample
* phase, so the switches sit on the output side of the extra capacitors.
XRXA     FIRSTN   EXTRAZA  VSS      sky130_fd_pr__res_high_po w=1.41 l=5  $ about 1.4 k, LHP zero near the crossover
XCXA1    EXTRAZA  EXTRAA   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 2 pF in four cells of at most 30 um, unity-gain crossover down fivefold
XCXA2    EXTRAZA  EXTRAA   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCXA3    EXTRAZA  EXTRAA   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCXA4    EXTRAZA  EXTRAA   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XMXA     OUTP     COMP     EXTRAA   VSS      sky130_fd_pr__nfet_01v8 W=4     L=0.15  ad=1.16    as=1.16    pd=8.58    ps=8.58  $ about 150 ohm
XRXB     FIRSTP   EXTRAZB  VSS      sky130_fd_pr__res_high_po w=1.41 l=5  $ pair with XRXA
XCXB1    EXTRAZB  EXTRAB   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ pair with XCXA1 to XCXA4
XCXB2    EXTRAZB  EXTRAB   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCXB3    EXTRAZB  EXTRAB   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCXB4    EXTRAZB  EXTRAB   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XMXB     OUTN     COMP     EXTRAB   VSS      sky130_fd_pr__nfet_01v8 W=4     L=0.15  ad=1.16    as=1.16    pd=8.58    ps=8.58  $ pair with XMXA

* PB is unused inside the OTA. It stays on the port list so that every
* bias user has the same pins. SENSE is a port for the CMFB replica, which
* copies the second stage at the first stage's common mode.

.ends astep_ota
