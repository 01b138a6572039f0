* ----------------------------------------------------------------------
* astep_dac_unit.spice  one DAC unit: input gates, DAC switches, drivers
* ----------------------------------------------------------------------
* The unit's two MIM cells a side sit in the common-centroid array of the
* residue stage, so only their bottom plates PLATEP and PLATEN are ports.

.subckt astep_dac_unit VDD VSS INP INN GATEINP GATEINN SAMPLEB VREFP VREFN
+ P2 P2B FORCE CALS C PLATEP PLATEN

* ---- UPB = !(P2 C + FORCE) ---------------------------------------------
XMAA     AOI      P2       VDD      VDD      sky130_fd_pr__pfet_01v8 W=1.68  L=0.15  ad=0.4872  as=0.4872  pd=3.94    ps=3.94  $ two in series, twice the inverter
XMAB     AOI      C        VDD      VDD      sky130_fd_pr__pfet_01v8 W=1.68  L=0.15  ad=0.4872  as=0.4872  pd=3.94    ps=3.94
XMAC     UPB      FORCE    AOI      VDD      sky130_fd_pr__pfet_01v8 W=1.68  L=0.15  ad=0.4872  as=0.4872  pd=3.94    ps=3.94
XMAD     UPB      P2       AND      VSS      sky130_fd_pr__nfet_01v8 W=0.84  L=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMAE     AND      C        VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.84  L=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMAF     UPB      FORCE    VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMPU     UP       UPB      VDD      VDD      sky130_fd_pr__pfet_01v8 W=0.84  L=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMNU     UP       UPB      VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* ---- DOWN = P2 !C !CALS -------------------------------------------------
XMDA     NORA     P2B      VDD      VDD      sky130_fd_pr__pfet_01v8 W=2.52  L=0.15  ad=0.7308  as=0.7308  pd=5.62    ps=5.62  $ three in series
XMDB     NORB     C        NORA     VDD      sky130_fd_pr__pfet_01v8 W=2.52  L=0.15  ad=0.7308  as=0.7308  pd=5.62    ps=5.62
XMDC     DOWN     CALS     NORB     VDD      sky130_fd_pr__pfet_01v8 W=2.52  L=0.15  ad=0.7308  as=0.7308  pd=5.62    ps=5.62
XMDD     DOWN     P2B      VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMDE     DOWN     C        VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMDF     DOWN     CALS     VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMPW     DOWNB    DOWN     VDD      VDD      sky130_fd_pr__pfet_01v8 W=0.84  L=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMNW     DOWNB    DOWN     VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* ---- input transmission gates --------------------------------------------
* The NMOS gate is bootstrapped; the PMOS side adds conductance toward
* 1.3 V, where the NMOS loses drive to body effect.
XMIP     INP      GATEINP  PLATEP   VSS      sky130_fd_pr__nfet_01v8 W=2     L=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58  $ input gate, 0.4 k at ss_cold
XMIPP    INP      SAMPLEB  PLATEP   VDD      sky130_fd_pr__pfet_01v8 W=2     L=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58  $ PMOS side of the gate
XMIN     INN      GATEINN  PLATEN   VSS      sky130_fd_pr__nfet_01v8 W=2     L=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
XMINP    INN      SAMPLEB  PLATEN   VDD      sky130_fd_pr__pfet_01v8 W=2     L=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58

* ---- DAC switches --------------------------------------------------------
XMRP     PLATEP   UPB      VREFP    VDD      sky130_fd_pr__pfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58  $ passes 1.3 V
XMRN     PLATEP   DOWN     VREFN    VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58  $ passes 0.5 V
XMSN     PLATEN   UP       VREFN    VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58
XMSP     PLATEN   DOWNB    VREFP    VDD      sky130_fd_pr__pfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58

.ends astep_dac_unit
