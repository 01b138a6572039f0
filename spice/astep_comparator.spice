* ----------------------------------------------------------------------
* astep_comparator.spice  differential-difference StrongARM, SR latch
* ----------------------------------------------------------------------
* Q is high when INP - INN > REFP - REFN. CK high evaluates, CK low
* resets. wi is the width of each input, 24 um for the fine flash.
*
* The input quad never leaves saturation, so its gate charge stays put
* and a decided comparator does not kick the residue or the ladder taps
* while its neighbours still decide. Its tail is static and mirrored from
* NB. Its drains DL and DR reach X and Y through the steering cascodes
* only while EN is high: from CK rising until X or Y has fallen to the
* trip point of the done gate. Otherwise the dump followers hold DL and DR
* one threshold below VDD, and DN pulls X and Y down to finish the latch.

.subckt astep_comparator VDD VSS INP INN REFP REFN CK NB Q QB wi=24

* ---- input quad --------------------------------------------------------
* DL collects INP and REFN, DR collects INN and REFP.
XM1      DL       INP      S        VSS      sky130_fd_pr__nfet_01v8 W={wi}  L=1     ad={0.145*wi} as={0.29*wi} pd={wi+0.58} ps={2*wi+0.58}  $ offset budget; two fingers, shared drain
XM2      DR       INN      S        VSS      sky130_fd_pr__nfet_01v8 W={wi}  L=1     ad={0.145*wi} as={0.29*wi} pd={wi+0.58} ps={2*wi+0.58}
XM3      DR       REFP     S        VSS      sky130_fd_pr__nfet_01v8 W={wi}  L=1     ad={0.145*wi} as={0.29*wi} pd={wi+0.58} ps={2*wi+0.58}
XM4      DL       REFN     S        VSS      sky130_fd_pr__nfet_01v8 W={wi}  L=1     ad={0.145*wi} as={0.29*wi} pd={wi+0.58} ps={2*wi+0.58}
XMT      S        NB       VSS      VSS      sky130_fd_pr__nfet_01v8 W=12    L=0.5   ad=3.48    as=3.48    pd=24.58   ps=24.58  $ 30 uA, 1.5 NB diodes; sets the decision time

* ---- steering and dump ---------------------------------------------------
XMS1     X        EN       DL       VSS      sky130_fd_pr__nfet_01v8 W=2     L=0.5   ad=0.58    as=0.58    pd=4.58    ps=4.58   $ cascode; 1 um2, was 0.15 um2 and half the offset
XMS2     Y        EN       DR       VSS      sky130_fd_pr__nfet_01v8 W=2     L=0.5   ad=0.58    as=0.58    pd=4.58    ps=4.58
XMD1     VDD      ENB      DL       VSS      sky130_fd_pr__nfet_01v8 W=2     L=0.5   ad=0.58    as=0.58    pd=4.58    ps=4.58   $ follower, 1 um2 for its offset share
XMD2     VDD      ENB      DR       VSS      sky130_fd_pr__nfet_01v8 W=2     L=0.5   ad=0.58    as=0.58    pd=4.58    ps=4.58
XMP1     X        DN       VSS      VSS      sky130_fd_pr__nfet_01v8 W=1     L=1     ad=0.29    as=0.29    pd=2.58    ps=2.58   $ weak, keeps the X-Y difference
XMP2     Y        DN       VSS      VSS      sky130_fd_pr__nfet_01v8 W=1     L=1     ad=0.29    as=0.29    pd=2.58    ps=2.58

* ---- integration capacitors ---------------------------------------------
XCX      X        VSS      sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5  $ 5 fF beside the larger cascode and latch
XCY      Y        VSS      sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* ---- latch -------------------------------------------------------------
XMN5     ON       OP       X        VSS      sky130_fd_pr__nfet_01v8 W=2     L=0.5   ad=0.58    as=0.58    pd=4.58    ps=4.58   $ 1 um2 for latch offset
XMN6     OP       ON       Y        VSS      sky130_fd_pr__nfet_01v8 W=2     L=0.5   ad=0.58    as=0.58    pd=4.58    ps=4.58
XMP7     ON       OP       VDD      VDD      sky130_fd_pr__pfet_01v8 W=1     L=0.3   ad=0.29    as=0.29    pd=2.58    ps=2.58   $ long for latch offset
XMP8     OP       ON       VDD      VDD      sky130_fd_pr__pfet_01v8 W=1     L=0.3   ad=0.29    as=0.29    pd=2.58    ps=2.58

* ---- reset -------------------------------------------------------------
XMR1     X        CK       VDD      VDD      sky130_fd_pr__pfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58
XMR2     Y        CK       VDD      VDD      sky130_fd_pr__pfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58
XMR3     ON       CK       VDD      VDD      sky130_fd_pr__pfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58
XMR4     OP       CK       VDD      VDD      sky130_fd_pr__pfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58

* ---- done logic ----------------------------------------------------------
* DONE = NAND(X, Y) trips when either has fallen about a PMOS threshold.
* EN = CK and not DONE, DN = CK and DONE; neither glitches at CK rising,
* because DONE and A are steady there.
XMCP     CKB      CK       VDD      VDD      sky130_fd_pr__pfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMCN     CKB      CK       VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58
XMDP1    DONE     X        VDD      VDD      sky130_fd_pr__pfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58   $ strong pull-up, high trip
XMDP2    DONE     Y        VDD      VDD      sky130_fd_pr__pfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMDN1    DONE     X        SD1      VSS      sky130_fd_pr__nfet_01v8 W=0.42  L=1     ad=0.122   as=0.122   pd=1.42    ps=1.42   $ weak stacks, high trip
XMDN2    SD1      Y        VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.42  L=1     ad=0.122   as=0.122   pd=1.42    ps=1.42   $ both orders, equal load on X and Y
XMDN3    DONE     Y        SD2      VSS      sky130_fd_pr__nfet_01v8 W=0.42  L=1     ad=0.122   as=0.122   pd=1.42    ps=1.42
XMDN4    SD2      X        VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.42  L=1     ad=0.122   as=0.122   pd=1.42    ps=1.42
XMAP     A        DONE     VDD      VDD      sky130_fd_pr__pfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMAN     A        DONE     VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58
XMEP1    SE       CKB      VDD      VDD      sky130_fd_pr__pfet_01v8 W=2     L=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58   $ EN = NOR(CKB, DONE)
XMEP2    EN       DONE     SE       VDD      sky130_fd_pr__pfet_01v8 W=2     L=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
XMEN1    EN       CKB      VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58
XMEN2    EN       DONE     VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58
XMBP     ENB      EN       VDD      VDD      sky130_fd_pr__pfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMBN     ENB      EN       VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58
XMNP1    SN       CKB      VDD      VDD      sky130_fd_pr__pfet_01v8 W=2     L=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58   $ DN = NOR(CKB, A)
XMNP2    DN       A        SN       VDD      sky130_fd_pr__pfet_01v8 W=2     L=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58
XMNN1    DN       CKB      VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58
XMNN2    DN       A        VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58

* ---- SR latch ----------------------------------------------------------
* Inverters keep the latch's state off ON and OP: with ON and OP on the
* NOR gates, the last decision loaded them unequally and the next trip
* point moved with it.
XMIP1    SS       ON       VDD      VDD      sky130_fd_pr__pfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58   $ equal light load on ON, OP
XMIN1    SS       ON       VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58
XMIP2    RR       OP       VDD      VDD      sky130_fd_pr__pfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58
XMIN2    RR       OP       VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58
* Q = NOR(RR, QB), QB = NOR(SS, Q); SS rises when the input is above.
XMSP1    SQ       RR       VDD      VDD      sky130_fd_pr__pfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMSP2    Q        QB       SQ       VDD      sky130_fd_pr__pfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMSN1    Q        RR       VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58
XMSN2    Q        QB       VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58
XMSP3    SQB      SS       VDD      VDD      sky130_fd_pr__pfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMSP4    QB       Q        SQB      VDD      sky130_fd_pr__pfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMSN3    QB       SS       VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58
XMSN4    QB       Q        VSS      VSS      sky130_fd_pr__nfet_01v8 W=0.5   L=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58

* ---- wire estimates ------------------------------------------------------
CWS      S        VSS      3f   $ wire estimate
CWDL     DL       VSS      2f   $ wire estimate
CWDR     DR       VSS      2f   $ wire estimate
CWX      X        VSS      1f   $ wire estimate
CWY      Y        VSS      1f   $ wire estimate
CWON     ON       VSS      2f   $ wire estimate
CWOP     OP       VSS      2f   $ wire estimate
CWEN     EN       VSS      1f   $ wire estimate
CWENB    ENB      VSS      1f   $ wire estimate
CWDN     DN       VSS      1f   $ wire estimate
CWQ      Q        VSS      5f   $ wire estimate, to the logic or the DAC
CWQB     QB       VSS      1f   $ wire estimate
CWSS     SS       VSS      1f   $ wire estimate
CWRR     RR       VSS      1f   $ wire estimate

.ends astep_comparator
