* ----------------------------------------------------------------------
* astep_flash_coarse.spice  15 coarse comparators on the coarse ladder
* ----------------------------------------------------------------------
* Comparator j compares VINP - VINN with Kj - K(16-j), a threshold of
* 0.1 (j - 8) V. Cj is high when the input is above it.

.subckt astep_flash_coarse VDD VSS VINP VINN
+ K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 K12 K13 K14 K15 CK NB
+ C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
XC1      VDD VSS VINP VINN K1 K15 CK NB C1 CB1 astep_comparator wi=24  $ outer, twice the input area
XC2      VDD VSS VINP VINN K2 K14 CK NB C2 CB2 astep_comparator wi=24  $ outer, twice the input area
XC3      VDD VSS VINP VINN K3 K13 CK NB C3 CB3 astep_comparator wi=12  $ 12 um2 inputs
XC4      VDD VSS VINP VINN K4 K12 CK NB C4 CB4 astep_comparator wi=12
XC5      VDD VSS VINP VINN K5 K11 CK NB C5 CB5 astep_comparator wi=12
XC6      VDD VSS VINP VINN K6 K10 CK NB C6 CB6 astep_comparator wi=12
XC7      VDD VSS VINP VINN K7 K9 CK NB C7 CB7 astep_comparator wi=12
XC8      VDD VSS VINP VINN K8 K8 CK NB C8 CB8 astep_comparator wi=12
XC9      VDD VSS VINP VINN K9 K7 CK NB C9 CB9 astep_comparator wi=12
XC10     VDD VSS VINP VINN K10 K6 CK NB C10 CB10 astep_comparator wi=12
XC11     VDD VSS VINP VINN K11 K5 CK NB C11 CB11 astep_comparator wi=12
XC12     VDD VSS VINP VINN K12 K4 CK NB C12 CB12 astep_comparator wi=12
XC13     VDD VSS VINP VINN K13 K3 CK NB C13 CB13 astep_comparator wi=12
XC14     VDD VSS VINP VINN K14 K2 CK NB C14 CB14 astep_comparator wi=24  $ outer, twice the input area
XC15     VDD VSS VINP VINN K15 K1 CK NB C15 CB15 astep_comparator wi=24  $ outer, twice the input area

.ends astep_flash_coarse
