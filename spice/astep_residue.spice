* ----------------------------------------------------------------------
* astep_residue.spice  gain-of-8 MDAC with auto-zeroed OTA and SC CMFB
* ----------------------------------------------------------------------

.subckt astep_residue VDD VSS INP INN VREFP VREFN VCM CMREF P1 P1B P1A P1AB P2 P2B P2C
+ CAL CALS C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 NB PB OUTP OUTN

* P1A drives its switches directly or through a bootstrap, P1AB only the
* CMFB dummies. P2C, the CMFB sample, ends before the fine decision, while
* P2 holds the DAC units through it.

* ---- amplifier ---------------------------------------------------------
* The P array feeds INN of the OTA, so OUTP follows VINP.
XOTA     VDD VSS TOPN TOPP OUTP OUTN CMX NB PB GATEAZ SENSE astep_ota

* ---- bootstraps --------------------------------------------------------
* In the sample phase every auto-zero and CMFB switch passes a level within
* the offset of VCM, so those share bootstraps referred to VCM.
XBINP    VDD VSS INP SAMPLE GATEINP astep_bootstrap
XBINN    VDD VSS INN SAMPLE GATEINN astep_bootstrap
XBAZ     VDD VSS VCM P1A GATEAZ astep_bootstrap
XBCM     VDD VSS VCM P2C GATECM astep_bootstrap

* ---- phase logic ------------------------------------------------------
* SAMPLE tracks the input unless CAL, P1CAL samples the references instead.
* SAMPLEB drives the PMOS sides of the input gates.
* FORCE holds every unit on its own reference: P1 with CAL, P2 with CALS.
XMPCAL   CALB     CAL      VDD      VDD      sky130_fd_pr__pfet_01v8 W=0.84  L=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMNCAL   CALB     CAL      VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMPSAMA  STACKSAM P1B      VDD      VDD      sky130_fd_pr__pfet_01v8 W=1.68  L=0.15  ad=0.4872  as=0.4872  pd=3.94    ps=3.94  $ input tracking phase
XMPSAMB  SAMPLE   CAL      STACKSAM VDD      sky130_fd_pr__pfet_01v8 W=1.68  L=0.15  ad=0.4872  as=0.4872  pd=3.94    ps=3.94
XMNSAMA  SAMPLE   P1B      VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMNSAMB  SAMPLE   CAL      VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMPSAMC  SAMPLEB  SAMPLE   VDD      VDD      sky130_fd_pr__pfet_01v8 W=4     L=0.15  ad=1.16    as=1.16    pd=8.58    ps=8.58  $ PMOS input gates, about 0.15 pF
XMNSAMC  SAMPLEB  SAMPLE   VSS      VSS      sky130_fd_pr__nfet_01v8 W=2     L=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
XMPPCAA  STACKPCA P1B      VDD      VDD      sky130_fd_pr__pfet_01v8 W=1.68  L=0.15  ad=0.4872  as=0.4872  pd=3.94    ps=3.94  $ reference sampling phase
XMPPCAB  P1CAL    CALB     STACKPCA VDD      sky130_fd_pr__pfet_01v8 W=1.68  L=0.15  ad=0.4872  as=0.4872  pd=3.94    ps=3.94
XMNPCAA  P1CAL    P1B      VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMNPCAB  P1CAL    CALB     VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMPPCB   P1CALB   P1CAL    VDD      VDD      sky130_fd_pr__pfet_01v8 W=0.84  L=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMNPCB   P1CALB   P1CAL    VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMPPCSA  P2CALSB  P2       VDD      VDD      sky130_fd_pr__pfet_01v8 W=0.84  L=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMPPCSB  P2CALSB  CALS     VDD      VDD      sky130_fd_pr__pfet_01v8 W=0.84  L=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMNPCSA  P2CALSB  P2       STACKPCS VSS      sky130_fd_pr__nfet_01v8 W=0.84  L=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMNPCSB  STACKPCS CALS     VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.84  L=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMPFORA  FORCE    P2CALSB  VDD      VDD      sky130_fd_pr__pfet_01v8 W=0.84  L=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMPFORB  FORCE    P1CALB   VDD      VDD      sky130_fd_pr__pfet_01v8 W=0.84  L=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMNFORA  FORCE    P2CALSB  STACKFOR VSS      sky130_fd_pr__nfet_01v8 W=0.84  L=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMNFORB  STACKFOR P1CALB   VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.84  L=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMPHALA  STACKHAL P2       VDD      VDD      sky130_fd_pr__pfet_01v8 W=1.68  L=0.15  ad=0.4872  as=0.4872  pd=3.94    ps=3.94  $ unit 16 half A
XMPHALB  HALFB    P1CAL    STACKHAL VDD      sky130_fd_pr__pfet_01v8 W=1.68  L=0.15  ad=0.4872  as=0.4872  pd=3.94    ps=3.94
XMNHALA  HALFB    P2       VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMNHALB  HALFB    P1CAL    VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMPHAB   HALF     HALFB    VDD      VDD      sky130_fd_pr__pfet_01v8 W=0.84  L=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMNHAB   HALF     HALFB    VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.42  L=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42

* ---- feedback capacitors and auto-zero ------------------------------
* Cf is four cells like the sampling halves, so the gain of 8 is a pure
* count of identical cells.
XCFP1    TOPP     OUTP     sky130_fd_pr__cap_mim_m3_1 w=4 l=2  $ Cf cell
XCFP2    TOPP     OUTP     sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCFP3    TOPP     OUTP     sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCFP4    TOPP     OUTP     sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XMAZP    OUTP     GATEAZ   TOPP     VSS      sky130_fd_pr__nfet_01v8 W=4     L=0.15  ad=1.16    as=1.16    pd=8.58    ps=8.58  $ auto-zero, about 150 ohm
XCFN1    TOPN     OUTN     sky130_fd_pr__cap_mim_m3_1 w=4 l=2  $ Cf cell
XCFN2    TOPN     OUTN     sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCFN3    TOPN     OUTN     sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCFN4    TOPN     OUTN     sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XMAZN    OUTN     GATEAZ   TOPN     VSS      sky130_fd_pr__nfet_01v8 W=4     L=0.15  ad=1.16    as=1.16    pd=8.58    ps=8.58  $ auto-zero, about 150 ohm

* ---- common-mode feedback ------------------------------------------
* CMREF is the middle tap of the fine ladder, the common mode that the
* fine comparators hold the residue against.
* Cr carries CMREF less REP to Ccm, and REP is the gate level that the
* second stage needs with its output at CMREF, so the output common mode
* lands on CMREF. Cr is three times Ccm, and with the gate load on CMX the
* loop removes 60 % of its error each clock, so it settles within the reset.
* CMX has no DC path. Its switches pass about REP, where a plain NMOS with
* its gate at VDD still conducts at ss_cold (kOhms against 1 pF).
XREPL    VDD VSS SENSE CMREF NB REP astep_cm_replica
XCCMP    OUTP     CMX      sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ Ccm 0.3 pF, half the gate load of CMX
XCRP     RTOPP    RBOTP    sky130_fd_pr__cap_mim_m3_1 w=21 l=21  $ Cr 0.9 pF, three times Ccm
XMROP    OUTP     GATEAZ   RTOPP    VSS      sky130_fd_pr__nfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMRCP    CMX      P1A      RBOTP    VSS      sky130_fd_pr__nfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMRVP    CMREF    GATECM   RTOPP    VSS      sky130_fd_pr__nfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMRNP    REP      P2C      RBOTP    VSS      sky130_fd_pr__nfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XCCMN    OUTN     CMX      sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCRN     RTOPN    RBOTN    sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XMRON    OUTN     GATEAZ   RTOPN    VSS      sky130_fd_pr__nfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMRCN    CMX      P1A      RBOTN    VSS      sky130_fd_pr__nfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMRVN    CMREF    GATECM   RTOPN    VSS      sky130_fd_pr__nfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMRNN    REP      P2C      RBOTN    VSS      sky130_fd_pr__nfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58

* Channel charge of XMRC and XMRN, left on the CMX side of Cr, raised the
* output common mode by 1.2 mV to 2.4 mV. Each dummy turns on as XMRC opens
* and takes it back. Both switches pass about REP with the same gate swing
* as the dummies, so half a switch nulls it within 0.2 mV at every corner.
XMDCP    CMX      P1AB     CMX      VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58  $ CMX dummy, half of XMRCP
XMDCN    CMX      P1AB     CMX      VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58  $ pair with XMDCP

* ---- unit 16: halves, one to each reference in the amplify phase ------
XCP16A   TOPP     PLATEP16A sky130_fd_pr__cap_mim_m3_1 w=4 l=2  $ one cell
XMIP16A  INP      GATEINP  PLATEP16A VSS      sky130_fd_pr__nfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58  $ half of a unit switch
XMIPP16A INP      SAMPLEB  PLATEP16A VDD      sky130_fd_pr__pfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58  $ PMOS side of the half gate
XCP16B   TOPP     PLATEP16B sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XMIP16B  INP      GATEINP  PLATEP16B VSS      sky130_fd_pr__nfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMIPP16B INP      SAMPLEB  PLATEP16B VDD      sky130_fd_pr__pfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XCN16A   TOPN     PLATEN16A sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XMIN16A  INN      GATEINN  PLATEN16A VSS      sky130_fd_pr__nfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMINP16A INN      SAMPLEB  PLATEN16A VDD      sky130_fd_pr__pfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XCN16B   TOPN     PLATEN16B sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XMIN16B  INN      GATEINN  PLATEN16B VSS      sky130_fd_pr__nfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMINP16B INN      SAMPLEB  PLATEN16B VDD      sky130_fd_pr__pfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMHPA    PLATEP16A HALFB    VREFP    VDD      sky130_fd_pr__pfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58  $ P half A to VREFP
XMHPB    PLATEP16B P1CALB   VREFP    VDD      sky130_fd_pr__pfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58  $ P half B: VREFP with CAL
XMHNB    PLATEP16B P2       VREFN    VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58  $ P half B: VREFN in P2
XMHNA    PLATEN16A HALF     VREFN    VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58  $ N half A to VREFN
XMHNC    PLATEN16B P1CAL    VREFN    VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58  $ N half B: VREFN with CAL
XMHPC    PLATEN16B P2B      VREFP    VDD      sky130_fd_pr__pfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58  $ N half B: VREFP in P2

* ---- units 1 to 15 ----------------------------------------------------
* Cu is two cells a side, wired here because the cells sit in the array.
XU1      VDD VSS INP INN GATEINP GATEINN SAMPLEB VREFP VREFN P2 P2B FORCE CALS C1 PLATEP1 PLATEN1 astep_dac_unit
XU2      VDD VSS INP INN GATEINP GATEINN SAMPLEB VREFP VREFN P2 P2B FORCE CALS C2 PLATEP2 PLATEN2 astep_dac_unit
XU3      VDD VSS INP INN GATEINP GATEINN SAMPLEB VREFP VREFN P2 P2B FORCE CALS C3 PLATEP3 PLATEN3 astep_dac_unit
XU4      VDD VSS INP INN GATEINP GATEINN SAMPLEB VREFP VREFN P2 P2B FORCE CALS C4 PLATEP4 PLATEN4 astep_dac_unit
XU5      VDD VSS INP INN GATEINP GATEINN SAMPLEB VREFP VREFN P2 P2B FORCE CALS C5 PLATEP5 PLATEN5 astep_dac_unit
XU6      VDD VSS INP INN GATEINP GATEINN SAMPLEB VREFP VREFN P2 P2B FORCE CALS C6 PLATEP6 PLATEN6 astep_dac_unit
XU7      VDD VSS INP INN GATEINP GATEINN SAMPLEB VREFP VREFN P2 P2B FORCE CALS C7 PLATEP7 PLATEN7 astep_dac_unit
XU8      VDD VSS INP INN GATEINP GATEINN SAMPLEB VREFP VREFN P2 P2B FORCE CALS C8 PLATEP8 PLATEN8 astep_dac_unit
XU9      VDD VSS INP INN GATEINP GATEINN SAMPLEB VREFP VREFN P2 P2B FORCE CALS C9 PLATEP9 PLATEN9 astep_dac_unit
XU10     VDD VSS INP INN GATEINP GATEINN SAMPLEB VREFP VREFN P2 P2B FORCE CALS C10 PLATEP10 PLATEN10 astep_dac_unit
XU11     VDD VSS INP INN GATEINP GATEINN SAMPLEB VREFP VREFN P2 P2B FORCE CALS C11 PLATEP11 PLATEN11 astep_dac_unit
XU12     VDD VSS INP INN GATEINP GATEINN SAMPLEB VREFP VREFN P2 P2B FORCE CALS C12 PLATEP12 PLATEN12 astep_dac_unit
XU13     VDD VSS INP INN GATEINP GATEINN SAMPLEB VREFP VREFN P2 P2B FORCE CALS C13 PLATEP13 PLATEN13 astep_dac_unit
XU14     VDD VSS INP INN GATEINP GATEINN SAMPLEB VREFP VREFN P2 P2B FORCE CALS C14 PLATEP14 PLATEN14 astep_dac_unit
XU15     VDD VSS INP INN GATEINP GATEINN SAMPLEB VREFP VREFN P2 P2B FORCE CALS C15 PLATEP15 PLATEN15 astep_dac_unit

XCP1A    TOPP     PLATEP1  sky130_fd_pr__cap_mim_m3_1 w=4 l=2  $ Cu is two cells
XCP1B    TOPP     PLATEP1  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN1A    TOPN     PLATEN1  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN1B    TOPN     PLATEN1  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP2A    TOPP     PLATEP2  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP2B    TOPP     PLATEP2  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN2A    TOPN     PLATEN2  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN2B    TOPN     PLATEN2  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP3A    TOPP     PLATEP3  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP3B    TOPP     PLATEP3  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN3A    TOPN     PLATEN3  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN3B    TOPN     PLATEN3  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP4A    TOPP     PLATEP4  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP4B    TOPP     PLATEP4  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN4A    TOPN     PLATEN4  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN4B    TOPN     PLATEN4  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP5A    TOPP     PLATEP5  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP5B    TOPP     PLATEP5  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN5A    TOPN     PLATEN5  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN5B    TOPN     PLATEN5  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP6A    TOPP     PLATEP6  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP6B    TOPP     PLATEP6  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN6A    TOPN     PLATEN6  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN6B    TOPN     PLATEN6  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP7A    TOPP     PLATEP7  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP7B    TOPP     PLATEP7  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN7A    TOPN     PLATEN7  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN7B    TOPN     PLATEN7  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP8A    TOPP     PLATEP8  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP8B    TOPP     PLATEP8  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN8A    TOPN     PLATEN8  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN8B    TOPN     PLATEN8  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP9A    TOPP     PLATEP9  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP9B    TOPP     PLATEP9  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN9A    TOPN     PLATEN9  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN9B    TOPN     PLATEN9  sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP10A   TOPP     PLATEP10 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP10B   TOPP     PLATEP10 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN10A   TOPN     PLATEN10 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN10B   TOPN     PLATEN10 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP11A   TOPP     PLATEP11 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP11B   TOPP     PLATEP11 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN11A   TOPN     PLATEN11 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN11B   TOPN     PLATEN11 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP12A   TOPP     PLATEP12 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP12B   TOPP     PLATEP12 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN12A   TOPN     PLATEN12 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN12B   TOPN     PLATEN12 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP13A   TOPP     PLATEP13 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP13B   TOPP     PLATEP13 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN13A   TOPN     PLATEN13 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN13B   TOPN     PLATEN13 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP14A   TOPP     PLATEP14 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP14B   TOPP     PLATEP14 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN14A   TOPN     PLATEN14 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN14B   TOPN     PLATEN14 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP15A   TOPP     PLATEP15 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCP15B   TOPP     PLATEP15 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN15A   TOPN     PLATEN15 sky130_fd_pr__cap_mim_m3_1 w=4 l=2
XCN15B   TOPN     PLATEN15 sky130_fd_pr__cap_mim_m3_1 w=4 l=2

* Drawn in layout/astep_residue.tcl; benches simulate the extraction, so
* no wire estimates stand here.

.ends astep_residue
