* ----------------------------------------------------------------------
* astep_ladder_fine.spice  fine ladder with 5-bit end-resistor trims
* ----------------------------------------------------------------------
* Taps FPm and FNm sit at the centre +- m/32 of the span; the span is
* s = 32 R_f / (30 R_f + 2 R_end). Both end DACs take the same TRIM code
* (T4 the MSB); a set bit shorts its segment, so TRIM = 31 is the widest span.

.subckt astep_ladder_fine VDD VSS VREFP VREFN T0 T1 T2 T3 T4 F0
+ FP1 FP2 FP3 FP4 FP5 FP6 FP7 FP8 FP9 FP10 FP11 FP12 FP13 FP14 FP15
+ FN1 FN2 FN3 FN4 FN5 FN6 FN7 FN8 FN9 FN10 FN11 FN12 FN13 FN14 FN15

* ----------------------------------------------------------------------
* Thirty-unit string
* ----------------------------------------------------------------------
XRF1   FN15  FN14  VSS  sky130_fd_pr__res_high_po w=5.73 l=30  $ unit R_f, 1.76 kohm, 0.18 %
XRF2   FN14  FN13  VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF3   FN13  FN12  VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF4   FN12  FN11  VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF5   FN11  FN10  VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF6   FN10  FN9   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF7   FN9   FN8   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF8   FN8   FN7   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF9   FN7   FN6   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF10  FN6   FN5   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF11  FN5   FN4   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF12  FN4   FN3   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF13  FN3   FN2   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF14  FN2   FN1   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF15  FN1   F0    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF16  F0    FP1   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF17  FP1   FP2   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF18  FP2   FP3   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF19  FP3   FP4   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF20  FP4   FP5   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF21  FP5   FP6   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF22  FP6   FP7   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF23  FP7   FP8   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF24  FP8   FP9   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF25  FP9   FP10  VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF26  FP10  FP11  VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF27  FP11  FP12  VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF28  FP12  FP13  VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF29  FP13  FP14  VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF30  FP14  FP15  VSS  sky130_fd_pr__res_high_po w=5.73 l=30

* ----------------------------------------------------------------------
* End-resistor segments
* ----------------------------------------------------------------------
* Every segment is built from one element E (w=5.73 l=6.1, 0.236 R_f) so
* that head and body resistance scale alike: 4E, 2E, E, E/2 and E/4 for
* T4 to T0, and a fixed 7E/2 at each string end. The fixed part puts code
* 16 at the typical gain of the extracted residue stage, s = 0.953 (its
* summing-node wiring takes 2.5 % more than the schematic's 0.98), so the
* search ends inside the range at every corner. The switches of a set bit leave k/(1+k) of its
* segment.
* The string drops about 40 mV across an end, and the switch resistance
* follows its gate drive there, so the segments are ordered T4 half, T0,
* T2, T3, T1, T4 half to give every bit the mean drive of the bits below
* it. In plain binary order the MSB step is 20 % large at ff_cold.
* VREFP end
XREP1   VREFP  P1S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1  $ element E, 0.236 R_f
XREP2   P1S1   P1     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP3   P1     P2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP4   P1     P2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP5   P1     P2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP6   P1     P2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP7   P2     P3     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP8   P3     P4S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP9   P4S1   P4     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP10  P4     P5     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP11  P4     P5     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP12  P5     P6S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP13  P6S1   P6     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP14  P6     P7     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1  $ fixed 7E/2
XREP15  P7     P7S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP16  P7S1   P7S2   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP17  P7S2   FP15   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP18  P7S2   FP15   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
* VREFN end
XREN1   VREFN  N1S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1  $ element E, 0.236 R_f
XREN2   N1S1   N1     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN3   N1     N2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN4   N1     N2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN5   N1     N2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN6   N1     N2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN7   N2     N3     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN8   N3     N4S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN9   N4S1   N4     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN10  N4     N5     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN11  N4     N5     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN12  N5     N6S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN13  N6S1   N6     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN14  N6     N7     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1  $ fixed 7E/2
XREN15  N7     N7S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN16  N7S1   N7S2   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN17  N7S2   FN15   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN18  N7S2   FN15   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
* Each segment gets unit switches in proportion to its conductance, so every
* switch is the same fraction k of its segment and the binary ratios hold
* however the on-resistance moves over corners; a larger k shrinks every
* step alike.
* The two ends must leave the same remainder, or the middle tap F0 moves
* with TRIM. The residue common mode follows F0 one clock late, so each
* search step would see the F0 step of its own trial bit. PMOS drive is
* fixed by VREFP and NMOS drive follows VDD, so the remainders differ over
* corners by a share of k; the units are wide to keep F0 within 0.25 mV
* over the MSB trial at every corner.
* VREFP end
XMSP4a_1  VREFP  TB4  P1     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ unit, k near 0.1 at ss_cold
XMSP4a_2  VREFP  TB4  P1     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP0_1  P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP0_2  P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP0_3  P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP0_4  P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP0_5  P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP0_6  P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP0_7  P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP0_8  P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP0_9  P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP0_10 P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP0_11 P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP0_12 P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP0_13 P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP0_14 P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP0_15 P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP0_16 P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP2_1  P2     TB2  P3     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP2_2  P2     TB2  P3     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP2_3  P2     TB2  P3     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP2_4  P2     TB2  P3     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP3_1  P3     TB3  P4     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP3_2  P3     TB3  P4     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP1_1  P4     TB1  P5     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP1_2  P4     TB1  P5     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP1_3  P4     TB1  P5     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP1_4  P4     TB1  P5     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP1_5  P4     TB1  P5     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP1_6  P4     TB1  P5     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP1_7  P4     TB1  P5     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP1_8  P4     TB1  P5     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP4b_1  P5     TB4  P6     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSP4b_2  P5     TB4  P6     VDD  sky130_fd_pr__pfet_01v8 W=64 L=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
* VREFN end
XMSN4a_1  VREFN  TD4  N1     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ unit, matches the PMOS remainder at tt
XMSN4a_2  VREFN  TD4  N1     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN0_1  N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN0_2  N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN0_3  N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN0_4  N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN0_5  N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN0_6  N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN0_7  N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN0_8  N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN0_9  N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN0_10 N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN0_11 N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN0_12 N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN0_13 N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN0_14 N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN0_15 N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN0_16 N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN2_1  N2     TD2  N3     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN2_2  N2     TD2  N3     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN2_3  N2     TD2  N3     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN2_4  N2     TD2  N3     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN3_1  N3     TD3  N4     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN3_2  N3     TD3  N4     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN1_1  N4     TD1  N5     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN1_2  N4     TD1  N5     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN1_3  N4     TD1  N5     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN1_4  N4     TD1  N5     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN1_5  N4     TD1  N5     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN1_6  N4     TD1  N5     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN1_7  N4     TD1  N5     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN1_8  N4     TD1  N5     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN4b_1  N5     TD4  N6     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSN4b_2  N5     TD4  N6     VSS  sky130_fd_pr__nfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ----------------------------------------------------------------------
* Code drivers
* ----------------------------------------------------------------------
* TBb drives the pfet gates (low when set), TDb the nfet gates.
XMIP0  TB0  T0   VDD  VDD  sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ up to 1.7 pF of gates
XMIN0  TB0  T0   VSS  VSS  sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ up to 1.7 pF of gates
XMDP0  TD0  TB0  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ up to 0.4 pF of gates
XMDN0  TD0  TB0  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ up to 0.4 pF of gates
XMIP1  TB1  T1   VDD  VDD  sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ up to 1.7 pF of gates
XMIN1  TB1  T1   VSS  VSS  sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ up to 1.7 pF of gates
XMDP1  TD1  TB1  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ up to 0.4 pF of gates
XMDN1  TD1  TB1  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ up to 0.4 pF of gates
XMIP2  TB2  T2   VDD  VDD  sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ up to 1.7 pF of gates
XMIN2  TB2  T2   VSS  VSS  sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ up to 1.7 pF of gates
XMDP2  TD2  TB2  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ up to 0.4 pF of gates
XMDN2  TD2  TB2  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ up to 0.4 pF of gates
XMIP3  TB3  T3   VDD  VDD  sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ up to 1.7 pF of gates
XMIN3  TB3  T3   VSS  VSS  sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ up to 1.7 pF of gates
XMDP3  TD3  TB3  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ up to 0.4 pF of gates
XMDN3  TD3  TB3  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ up to 0.4 pF of gates
XMIP4  TB4  T4   VDD  VDD  sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ up to 1.7 pF of gates
XMIN4  TB4  T4   VSS  VSS  sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ up to 1.7 pF of gates
XMDP4  TD4  TB4  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ up to 0.4 pF of gates
XMDN4  TD4  TB4  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ up to 0.4 pF of gates

* ----------------------------------------------------------------------
* Tap decoupling
* ----------------------------------------------------------------------
* Each tap holds 200 fF so that the comparators' kickback at CK rise moves
* it about as little as it moves the residue outputs; more would slow the
* trim settling past 90 ns.
XCDF0    F0    VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 10 x 10 um, about 200 fF
XCDFP1   FP1   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFP2   FP2   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFP3   FP3   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFP4   FP4   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFP5   FP5   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFP6   FP6   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFP7   FP7   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFP8   FP8   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFP9   FP9   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFP10  FP10  VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFP11  FP11  VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFP12  FP12  VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFP13  FP13  VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFP14  FP14  VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFP15  FP15  VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFN1   FN1   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFN2   FN2   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFN3   FN3   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFN4   FN4   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFN5   FN5   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFN6   FN6   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFN7   FN7   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFN8   FN8   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFN9   FN9   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFN10  FN10  VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFN11  FN11  VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFN12  FN12  VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFN13  FN13  VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFN14  FN14  VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCDFN15  FN15  VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
CWF0     F0     VSS  2f  $ wire estimate
CWFP1    FP1    VSS  2f  $ wire estimate
CWFP2    FP2    VSS  2f  $ wire estimate
CWFP3    FP3    VSS  2f  $ wire estimate
CWFP4    FP4    VSS  2f  $ wire estimate
CWFP5    FP5    VSS  2f  $ wire estimate
CWFP6    FP6    VSS  2f  $ wire estimate
CWFP7    FP7    VSS  2f  $ wire estimate
CWFP8    FP8    VSS  2f  $ wire estimate
CWFP9    FP9    VSS  2f  $ wire estimate
CWFP10   FP10   VSS  2f  $ wire estimate
CWFP11   FP11   VSS  2f  $ wire estimate
CWFP12   FP12   VSS  2f  $ wire estimate
CWFP13   FP13   VSS  2f  $ wire estimate
CWFP14   FP14   VSS  2f  $ wire estimate
CWFP15   FP15   VSS  2f  $ wire estimate
CWFN1    FN1    VSS  2f  $ wire estimate
CWFN2    FN2    VSS  2f  $ wire estimate
CWFN3    FN3    VSS  2f  $ wire estimate
CWFN4    FN4    VSS  2f  $ wire estimate
CWFN5    FN5    VSS  2f  $ wire estimate
CWFN6    FN6    VSS  2f  $ wire estimate
CWFN7    FN7    VSS  2f  $ wire estimate
CWFN8    FN8    VSS  2f  $ wire estimate
CWFN9    FN9    VSS  2f  $ wire estimate
CWFN10   FN10   VSS  2f  $ wire estimate
CWFN11   FN11   VSS  2f  $ wire estimate
CWFN12   FN12   VSS  2f  $ wire estimate
CWFN13   FN13   VSS  2f  $ wire estimate
CWFN14   FN14   VSS  2f  $ wire estimate
CWFN15   FN15   VSS  2f  $ wire estimate
CWP1     P1     VSS  2f  $ wire estimate
CWP2     P2     VSS  2f  $ wire estimate
CWP3     P3     VSS  2f  $ wire estimate
CWP4     P4     VSS  2f  $ wire estimate
CWP5     P5     VSS  2f  $ wire estimate
CWP1S1   P1S1   VSS  2f  $ wire estimate
CWP4S1   P4S1   VSS  2f  $ wire estimate
CWP6S1   P6S1   VSS  2f  $ wire estimate
CWP6     P6     VSS  2f  $ wire estimate
CWP7     P7     VSS  2f  $ wire estimate
CWP7S1   P7S1   VSS  2f  $ wire estimate
CWN1     N1     VSS  2f  $ wire estimate
CWN2     N2     VSS  2f  $ wire estimate
CWN3     N3     VSS  2f  $ wire estimate
CWN4     N4     VSS  2f  $ wire estimate
CWN5     N5     VSS  2f  $ wire estimate
CWN1S1   N1S1   VSS  2f  $ wire estimate
CWN4S1   N4S1   VSS  2f  $ wire estimate
CWN6S1   N6S1   VSS  2f  $ wire estimate
CWN6     N6     VSS  2f  $ wire estimate
CWN7     N7     VSS  2f  $ wire estimate
CWN7S1   N7S1   VSS  2f  $ wire estimate
CWTB0   TB0    VSS  5f  $ wire estimate
CWTD0   TD0    VSS  5f  $ wire estimate
CWTB1   TB1    VSS  5f  $ wire estimate
CWTD1   TD1    VSS  5f  $ wire estimate
CWTB2   TB2    VSS  5f  $ wire estimate
CWTD2   TD2    VSS  5f  $ wire estimate
CWTB3   TB3    VSS  5f  $ wire estimate
CWTD3   TD3    VSS  5f  $ wire estimate
CWTB4   TB4    VSS  5f  $ wire estimate
CWTD4   TD4    VSS  5f  $ wire estimate

.ends astep_ladder_fine
