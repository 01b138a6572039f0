* ----------------------------------------------------------------------
* astep_ladder_fine.spice  fine ladder with 5-bit end-resistor trims
* ----------------------------------------------------------------------
* Taps FPm and FNm sit at the centre +- m/32 of the span; the span is
* s = 32 R_f / (30 R_f + 2 R_end). Both end DACs take the same TRIM code
* (T4 the MSB); a set bit shorts its segment, so TRIM = 31 is the widest span.
*
* Every resistor position of the string and the end DACs holds 3
* res_high_po in parallel, so every ratio is that of one element and the
* string is about 20 kohm at tt. A search step then moves the string
* current by at most 1.4 uA (ff_cold), 0.03 mV across the two 10 ohm
* reference pins; four in parallel would break that at ff_cold. A centre
* divider holds F0, which carries the CMFB capacitors Cr and the replica
* gate, so that every tap recovers within a tenth of the 97 ns between the
* residue's step and the decision.

.subckt astep_ladder_fine VDD VSS VREFP VREFN T0 T1 T2 T3 T4 F0
+ FP1 FP2 FP3 FP4 FP5 FP6 FP7 FP8 FP9 FP10 FP11 FP12 FP13 FP14 FP15
+ FN1 FN2 FN3 FN4 FN5 FN6 FN7 FN8 FN9 FN10 FN11 FN12 FN13 FN14 FN15

* ----------------------------------------------------------------------
* Thirty-unit string
* ----------------------------------------------------------------------
XRF1_1     FN15   FN14   VSS  sky130_fd_pr__res_high_po w=5.73 l=30  $ unit R_f, 3 x 1.76 kohm, 0.18 % each
XRF1_2     FN15   FN14   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF1_3     FN15   FN14   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF2_1     FN14   FN13   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF2_2     FN14   FN13   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF2_3     FN14   FN13   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF3_1     FN13   FN12   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF3_2     FN13   FN12   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF3_3     FN13   FN12   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF4_1     FN12   FN11   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF4_2     FN12   FN11   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF4_3     FN12   FN11   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF5_1     FN11   FN10   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF5_2     FN11   FN10   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF5_3     FN11   FN10   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF6_1     FN10   FN9    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF6_2     FN10   FN9    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF6_3     FN10   FN9    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF7_1     FN9    FN8    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF7_2     FN9    FN8    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF7_3     FN9    FN8    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF8_1     FN8    FN7    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF8_2     FN8    FN7    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF8_3     FN8    FN7    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF9_1     FN7    FN6    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF9_2     FN7    FN6    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF9_3     FN7    FN6    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF10_1    FN6    FN5    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF10_2    FN6    FN5    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF10_3    FN6    FN5    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF11_1    FN5    FN4    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF11_2    FN5    FN4    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF11_3    FN5    FN4    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF12_1    FN4    FN3    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF12_2    FN4    FN3    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF12_3    FN4    FN3    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF13_1    FN3    FN2    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF13_2    FN3    FN2    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF13_3    FN3    FN2    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF14_1    FN2    FN1    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF14_2    FN2    FN1    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF14_3    FN2    FN1    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF15_1    FN1    F0     VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF15_2    FN1    F0     VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF15_3    FN1    F0     VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF16_1    F0     FP1    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF16_2    F0     FP1    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF16_3    F0     FP1    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF17_1    FP1    FP2    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF17_2    FP1    FP2    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF17_3    FP1    FP2    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF18_1    FP2    FP3    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF18_2    FP2    FP3    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF18_3    FP2    FP3    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF19_1    FP3    FP4    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF19_2    FP3    FP4    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF19_3    FP3    FP4    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF20_1    FP4    FP5    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF20_2    FP4    FP5    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF20_3    FP4    FP5    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF21_1    FP5    FP6    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF21_2    FP5    FP6    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF21_3    FP5    FP6    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF22_1    FP6    FP7    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF22_2    FP6    FP7    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF22_3    FP6    FP7    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF23_1    FP7    FP8    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF23_2    FP7    FP8    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF23_3    FP7    FP8    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF24_1    FP8    FP9    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF24_2    FP8    FP9    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF24_3    FP8    FP9    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF25_1    FP9    FP10   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF25_2    FP9    FP10   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF25_3    FP9    FP10   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF26_1    FP10   FP11   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF26_2    FP10   FP11   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF26_3    FP10   FP11   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF27_1    FP11   FP12   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF27_2    FP11   FP12   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF27_3    FP11   FP12   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF28_1    FP12   FP13   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF28_2    FP12   FP13   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF28_3    FP12   FP13   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF29_1    FP13   FP14   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF29_2    FP13   FP14   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF29_3    FP13   FP14   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF30_1    FP14   FP15   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF30_2    FP14   FP15   VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRF30_3    FP14   FP15   VSS  sky130_fd_pr__res_high_po w=5.73 l=30

* ----------------------------------------------------------------------
* Centre divider
* ----------------------------------------------------------------------
* 5 R_f / 2 from each reference to F0. F0 sees about 1.5 kohm instead of
* the string's 5 kohm, and Cr (1.8 pF while P2C is high) with it. TRIM
* leaves the centre at the mid-reference, so the divider's current never
* changes, and a current into F0 moves FPm and FNm alike: the thresholds
* keep their ratios. About 90 uA at tt.
XRCP1_1   VREFP  CP1    VSS  sky130_fd_pr__res_high_po w=5.73 l=30  $ unit R_f, two in parallel
XRCP1_2   VREFP  CP1    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRCP2_1   CP1    CP2    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRCP2_2   CP1    CP2    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRCP3_1   CP2    CP3    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRCP3_2   CP2    CP3    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRCP4_1   CP3    CP4    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRCP4_2   CP3    CP4    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRCP5_1   CP4    F0     VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRCP5_2   CP4    F0     VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRCN1_1   VREFN  CN1    VSS  sky130_fd_pr__res_high_po w=5.73 l=30  $ unit R_f, two in parallel
XRCN1_2   VREFN  CN1    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRCN2_1   CN1    CN2    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRCN2_2   CN1    CN2    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRCN3_1   CN2    CN3    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRCN3_2   CN2    CN3    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRCN4_1   CN3    CN4    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRCN4_2   CN3    CN4    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRCN5_1   CN4    F0     VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRCN5_2   CN4    F0     VSS  sky130_fd_pr__res_high_po w=5.73 l=30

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
XREP1_1    VREFP  P1S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1  $ element E, 3 in parallel
XREP1_2    VREFP  P1S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP1_3    VREFP  P1S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP2_1    P1S1   P1     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP2_2    P1S1   P1     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP2_3    P1S1   P1     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP3_1    P1     P2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP3_2    P1     P2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP3_3    P1     P2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP4_1    P1     P2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP4_2    P1     P2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP4_3    P1     P2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP5_1    P1     P2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP5_2    P1     P2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP5_3    P1     P2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP6_1    P1     P2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP6_2    P1     P2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP6_3    P1     P2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP7_1    P2     P3     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP7_2    P2     P3     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP7_3    P2     P3     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP8_1    P3     P4S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP8_2    P3     P4S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP8_3    P3     P4S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP9_1    P4S1   P4     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP9_2    P4S1   P4     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP9_3    P4S1   P4     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP10_1   P4     P5     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP10_2   P4     P5     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP10_3   P4     P5     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP11_1   P4     P5     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP11_2   P4     P5     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP11_3   P4     P5     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP12_1   P5     P6S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP12_2   P5     P6S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP12_3   P5     P6S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP13_1   P6S1   P6     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP13_2   P6S1   P6     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP13_3   P6S1   P6     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP14_1   P6     P7     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1  $ fixed 7E/2
XREP14_2   P6     P7     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP14_3   P6     P7     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP15_1   P7     P7S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP15_2   P7     P7S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP15_3   P7     P7S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP16_1   P7S1   P7S2   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP16_2   P7S1   P7S2   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP16_3   P7S1   P7S2   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP17_1   P7S2   FP15   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP17_2   P7S2   FP15   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP17_3   P7S2   FP15   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP18_1   P7S2   FP15   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP18_2   P7S2   FP15   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREP18_3   P7S2   FP15   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
* VREFN end
XREN1_1    VREFN  N1S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1  $ element E, 3 in parallel
XREN1_2    VREFN  N1S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN1_3    VREFN  N1S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN2_1    N1S1   N1     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN2_2    N1S1   N1     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN2_3    N1S1   N1     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN3_1    N1     N2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN3_2    N1     N2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN3_3    N1     N2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN4_1    N1     N2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN4_2    N1     N2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN4_3    N1     N2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN5_1    N1     N2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN5_2    N1     N2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN5_3    N1     N2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN6_1    N1     N2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN6_2    N1     N2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN6_3    N1     N2     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN7_1    N2     N3     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN7_2    N2     N3     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN7_3    N2     N3     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN8_1    N3     N4S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN8_2    N3     N4S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN8_3    N3     N4S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN9_1    N4S1   N4     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN9_2    N4S1   N4     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN9_3    N4S1   N4     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN10_1   N4     N5     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN10_2   N4     N5     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN10_3   N4     N5     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN11_1   N4     N5     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN11_2   N4     N5     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN11_3   N4     N5     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN12_1   N5     N6S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN12_2   N5     N6S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN12_3   N5     N6S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN13_1   N6S1   N6     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN13_2   N6S1   N6     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN13_3   N6S1   N6     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN14_1   N6     N7     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1  $ fixed 7E/2
XREN14_2   N6     N7     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN14_3   N6     N7     VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN15_1   N7     N7S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN15_2   N7     N7S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN15_3   N7     N7S1   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN16_1   N7S1   N7S2   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN16_2   N7S1   N7S2   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN16_3   N7S1   N7S2   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN17_1   N7S2   FN15   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN17_2   N7S2   FN15   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN17_3   N7S2   FN15   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN18_1   N7S2   FN15   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN18_2   N7S2   FN15   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
XREN18_3   N7S2   FN15   VSS  sky130_fd_pr__res_high_po w=5.73 l=6.1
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

