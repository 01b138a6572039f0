* ----------------------------------------------------------------------
* astep_ladder_fine.spice  fine ladder with 5-bit end-resistor trims
* ----------------------------------------------------------------------
* Taps FPm and FNm sit at the centre +- m/32 of the span; the span is
* s = 32 R_f / (30 R_f + 2 R_end). Both end DACs take the same TRIM code
* (T4 the MSB); a set bit shorts its segment, so TRIM = 31 is the widest span.
*
* Every resistor position of the string and the end DACs holds 3
* res_high_po in parallel, so every ratio is that of one element and the
* string is about 20 kohm at tt. The three are one instance with m=3: the
* kit's resistor carries its own models, and 218 instances made every
* circuit with the ladder slow to set up. They share one mismatch draw,
* 1.7 times the unit mismatch of three, which is still far below a trim
* step. A search step then moves the string
* current by at most 1.4 uA (ff_cold), 0.03 mV across the two 10 ohm
* reference pins; four in parallel would break that at ff_cold. A centre
* resistor to VCM holds F0, which carries the CMFB capacitors Cr and the
* replica gate, so that every tap recovers within a tenth of the 97 ns
* between the residue's step and the decision.

.subckt astep_ladder_fine VDD VSS VREFP VREFN VCM T0 T1 T2 T3 T4 F0
+ FP1 FP2 FP3 FP4 FP5 FP6 FP7 FP8 FP9 FP10 FP11 FP12 FP13 FP14 FP15
+ FN1 FN2 FN3 FN4 FN5 FN6 FN7 FN8 FN9 FN10 FN11 FN12 FN13 FN14 FN15

* ----------------------------------------------------------------------
* Thirty-unit string
* ----------------------------------------------------------------------
XRF1      FN15   FN14   VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3  $ unit R_f, 3 x 1.76 kohm
XRF2      FN14   FN13   VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF3      FN13   FN12   VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF4      FN12   FN11   VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF5      FN11   FN10   VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF6      FN10   FN9    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF7      FN9    FN8    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF8      FN8    FN7    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF9      FN7    FN6    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF10     FN6    FN5    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF11     FN5    FN4    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF12     FN4    FN3    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF13     FN3    FN2    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF14     FN2    FN1    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF15     FN1    F0     VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF16     F0     FP1    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF17     FP1    FP2    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF18     FP2    FP3    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF19     FP3    FP4    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF20     FP4    FP5    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF21     FP5    FP6    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF22     FP6    FP7    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF23     FP7    FP8    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF24     FP8    FP9    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF25     FP9    FP10   VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF26     FP10   FP11   VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF27     FP11   FP12   VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF28     FP12   FP13   VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF29     FP13   FP14   VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRF30     FP14   FP15   VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3

* ----------------------------------------------------------------------
* Centre divider
* ----------------------------------------------------------------------
* Two chains of five elements, each three res_high_po units in parallel,
* from VCM to F0: 2.9 kohm a chain at tt. F0 sees about 1.1 kohm instead
* of the string's 5 kohm, with Cr (1.8 pF while P2C is high) and the
* fine flash's gate charge. F0 sits at the mid-reference, which VCM equals, so the divider
* draws no current: fed from VREFP and VREFN it drew 90 uA, whose drop on
* the reference pins shrank full scale by 0.3 % and moved the code at
* +0.778 V by one. A current into F0 moves FPm and FNm alike, so the
* thresholds keep their ratios.
XRCP1     VCM    CP1    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3  $ 1.76 kohm units, three in parallel
XRCP2     CP1    CP2    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRCP3     CP2    CP3    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRCP4     CP3    CP4    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRCP5     CP4    F0     VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRCN1     VCM    CN1    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3  $ 1.76 kohm units, three in parallel
XRCN2     CN1    CN2    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRCN3     CN2    CN3    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRCN4     CN3    CN4    VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3
XRCN5     CN4    F0     VSS  sky130_fd_pr__res_high_po w=5.73 l=30 m=3

* ----------------------------------------------------------------------
* End-resistor segments
* ----------------------------------------------------------------------
* Every segment is built from one element E (w=5.73 l=6.1, 0.236 R_f) so
* that head and body resistance scale alike: 4E, 2E, E, E/2 and E/4 for
* T4 to T0, and a fixed 7E/2 at each string end. The fixed part puts code
* 16 at the typical gain of the extracted residue stage, s = 0.953 (its
* summing-node wiring takes 2.5 % more than the schematic's 0.98), so the
* search ends inside the range at every corner. The switches of a set bit
* leave k/(1+k) of its segment.
* The string drops about 40 mV across an end, and the switch resistance
* follows its gate drive there, so the segments are ordered T4 half, T0,
* T2, T3, T1, T4 half to give every bit the mean drive of the bits below
* it. In plain binary order the MSB step is 20 % large at ff_cold.
* VREFP end
XREP1     VREFP  P1S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3  $ element E, 3 in parallel
XREP2     P1S1   P1     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREP3     P1     P2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREP4     P1     P2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREP5     P1     P2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREP6     P1     P2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREP7     P2     P3     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREP8     P3     P4S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREP9     P4S1   P4     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREP10    P4     P5     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREP11    P4     P5     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREP12    P5     P6S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREP13    P6S1   P6     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREP14    P6     P7     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3  $ fixed 7E/2
XREP15    P7     P7S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREP16    P7S1   P7S2   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREP17    P7S2   FP15   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREP18    P7S2   FP15   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
* VREFN end
XREN1     VREFN  N1S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3  $ element E, 3 in parallel
XREN2     N1S1   N1     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREN3     N1     N2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREN4     N1     N2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREN5     N1     N2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREN6     N1     N2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREN7     N2     N3     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREN8     N3     N4S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREN9     N4S1   N4     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREN10    N4     N5     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREN11    N4     N5     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREN12    N5     N6S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREN13    N6S1   N6     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREN14    N6     N7     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3  $ fixed 7E/2
XREN15    N7     N7S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREN16    N7S1   N7S2   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREN17    N7S2   FN15   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
XREN18    N7S2   FN15   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1 m=3
* Each segment gets unit switches in proportion to its conductance, so every
* switch is the same fraction k of its segment and the binary ratios hold
* however the on-resistance moves over corners; a larger k shrinks every
* step alike. Each unit is three times as wide as one for a
* single-element segment, so k stays near 0.1 at ss_cold.
* The two ends must leave the same remainder, or the middle tap F0 moves
* with TRIM. The residue common mode follows F0 one clock late, so each
* search step would see the F0 step of its own trial bit. PMOS drive is
* fixed by VREFP and NMOS drive follows VDD, so the remainders differ over
* corners by a share of k; the units are wide to keep F0 within 0.25 mV
* over the MSB trial at every corner.
* VREFP end
XMSP4a_1   VREFP  TB4  P1     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58  $ unit, k near 0.1 at ss_cold
XMSP4a_2   VREFP  TB4  P1     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP0_1   P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP0_2   P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP0_3   P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP0_4   P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP0_5   P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP0_6   P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP0_7   P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP0_8   P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP0_9   P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP0_10  P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP0_11  P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP0_12  P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP0_13  P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP0_14  P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP0_15  P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP0_16  P1     TB0  P2     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP2_1   P2     TB2  P3     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP2_2   P2     TB2  P3     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP2_3   P2     TB2  P3     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP2_4   P2     TB2  P3     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP3_1   P3     TB3  P4     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP3_2   P3     TB3  P4     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP1_1   P4     TB1  P5     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP1_2   P4     TB1  P5     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP1_3   P4     TB1  P5     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP1_4   P4     TB1  P5     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP1_5   P4     TB1  P5     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP1_6   P4     TB1  P5     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP1_7   P4     TB1  P5     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP1_8   P4     TB1  P5     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP4b_1   P5     TB4  P6     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMSP4b_2   P5     TB4  P6     VDD  sky130_fd_pr__pfet_01v8 W=192 L=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58
* VREFN end
XMSN4a_1   VREFN  TD4  N1     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ unit, matches the PMOS remainder at tt
XMSN4a_2   VREFN  TD4  N1     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN0_1   N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN0_2   N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN0_3   N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN0_4   N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN0_5   N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN0_6   N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN0_7   N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN0_8   N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN0_9   N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN0_10  N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN0_11  N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN0_12  N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN0_13  N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN0_14  N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN0_15  N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN0_16  N1     TD0  N2     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN2_1   N2     TD2  N3     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN2_2   N2     TD2  N3     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN2_3   N2     TD2  N3     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN2_4   N2     TD2  N3     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN3_1   N3     TD3  N4     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN3_2   N3     TD3  N4     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN1_1   N4     TD1  N5     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN1_2   N4     TD1  N5     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN1_3   N4     TD1  N5     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN1_4   N4     TD1  N5     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN1_5   N4     TD1  N5     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN1_6   N4     TD1  N5     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN1_7   N4     TD1  N5     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN1_8   N4     TD1  N5     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN4b_1   N5     TD4  N6     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMSN4b_2   N5     TD4  N6     VSS  sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58

* ----------------------------------------------------------------------
* Code drivers
* ----------------------------------------------------------------------
* TBb drives the pfet gates (low when set), TDb the nfet gates. The
* drivers are weak on purpose: TRIM moves at the start of the amplify
* phase, and a 1 ns edge into the 4.6 pF of T0's pfet gates dipped the
* supply 1.7 mV and kicked the references' common mode, which the
* residue's common-mode loop carried to the decision (0.5 mV of delta at
* tt, 85 C, 1.89 V). Edges of 10 ns to 20 ns settle long before the
* CMFB sample ends.
XMIP0  TB0  T0   VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.8 L=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18  $ weak, 4.6 pF of gates in 10 ns to 20 ns
XMIN0  TB0  T0   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38  $ weak, 4.6 pF of gates in 10 ns to 20 ns
XMDP0  TD0  TB0  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78  $ weak, follows TB's edge
XMDN0  TD0  TB0  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak, follows TB's edge
XMIP1  TB1  T1   VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.8 L=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18
XMIN1  TB1  T1   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38
XMDP1  TD1  TB1  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMDN1  TD1  TB1  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP2  TB2  T2   VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.8 L=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18
XMIN2  TB2  T2   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38
XMDP2  TD2  TB2  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMDN2  TD2  TB2  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP3  TB3  T3   VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.8 L=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18
XMIN3  TB3  T3   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38
XMDP3  TD3  TB3  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMDN3  TD3  TB3  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP4  TB4  T4   VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.8 L=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18
XMIN4  TB4  T4   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.9 L=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38
XMDP4  TD4  TB4  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMDN4  TD4  TB4  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------
* Tap load
* ----------------------------------------------------------------------
* No tap capacitors. Each tap carries two reference gates of the flash,
* about 0.3 pF, which take a decision's charge as the residue's 1.5 pF
* takes 31 gates'. 200 fF more a tap would slow FP8 from 4 ns to 11 ns
* at ss_hot.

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
CWP7S2   P7S2   VSS  2f  $ wire estimate
CWCP1    CP1    VSS  2f  $ wire estimate
CWCP2    CP2    VSS  2f  $ wire estimate
CWCP3    CP3    VSS  2f  $ wire estimate
CWCP4    CP4    VSS  2f  $ wire estimate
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
CWN7S2   N7S2   VSS  2f  $ wire estimate
CWCN1    CN1    VSS  2f  $ wire estimate
CWCN2    CN2    VSS  2f  $ wire estimate
CWCN3    CN3    VSS  2f  $ wire estimate
CWCN4    CN4    VSS  2f  $ wire estimate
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

