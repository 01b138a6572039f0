* ----------------------------------------------------------------------
* astep_flash_fine.spice  31 fine comparators on the fine ladder
* ----------------------------------------------------------------------
* Comparator i compares RESP - RESN with (i - 16) 50 mV s: FPm - FNm above
* the middle, FNm - FPm below it, with m = |i - 16|, and F0 - F0 at i = 16.
* Inputs of W = 24 um, L = 1 um, the cell's default, for the offset.

.subckt astep_flash_fine VDD VSS RESP RESN F0
+ FP1 FP2 FP3 FP4 FP5 FP6 FP7 FP8 FP9 FP10 FP11 FP12 FP13 FP14 FP15
+ FN1 FN2 FN3 FN4 FN5 FN6 FN7 FN8 FN9 FN10 FN11 FN12 FN13 FN14 FN15 CK NB
+ F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31
XF1      VDD VSS RESP RESN FN15 FP15 CK NB F1 FB1 astep_comparator
XF2      VDD VSS RESP RESN FN14 FP14 CK NB F2 FB2 astep_comparator
XF3      VDD VSS RESP RESN FN13 FP13 CK NB F3 FB3 astep_comparator
XF4      VDD VSS RESP RESN FN12 FP12 CK NB F4 FB4 astep_comparator
XF5      VDD VSS RESP RESN FN11 FP11 CK NB F5 FB5 astep_comparator
XF6      VDD VSS RESP RESN FN10 FP10 CK NB F6 FB6 astep_comparator
XF7      VDD VSS RESP RESN FN9  FP9  CK NB F7 FB7 astep_comparator
XF8      VDD VSS RESP RESN FN8  FP8  CK NB F8 FB8 astep_comparator
XF9      VDD VSS RESP RESN FN7  FP7  CK NB F9 FB9 astep_comparator
XF10     VDD VSS RESP RESN FN6  FP6  CK NB F10 FB10 astep_comparator
XF11     VDD VSS RESP RESN FN5  FP5  CK NB F11 FB11 astep_comparator
XF12     VDD VSS RESP RESN FN4  FP4  CK NB F12 FB12 astep_comparator
XF13     VDD VSS RESP RESN FN3  FP3  CK NB F13 FB13 astep_comparator
XF14     VDD VSS RESP RESN FN2  FP2  CK NB F14 FB14 astep_comparator
XF15     VDD VSS RESP RESN FN1  FP1  CK NB F15 FB15 astep_comparator
XF16     VDD VSS RESP RESN F0   F0   CK NB F16 FB16 astep_comparator
XF17     VDD VSS RESP RESN FP1  FN1  CK NB F17 FB17 astep_comparator
XF18     VDD VSS RESP RESN FP2  FN2  CK NB F18 FB18 astep_comparator
XF19     VDD VSS RESP RESN FP3  FN3  CK NB F19 FB19 astep_comparator
XF20     VDD VSS RESP RESN FP4  FN4  CK NB F20 FB20 astep_comparator
XF21     VDD VSS RESP RESN FP5  FN5  CK NB F21 FB21 astep_comparator
XF22     VDD VSS RESP RESN FP6  FN6  CK NB F22 FB22 astep_comparator
XF23     VDD VSS RESP RESN FP7  FN7  CK NB F23 FB23 astep_comparator
XF24     VDD VSS RESP RESN FP8  FN8  CK NB F24 FB24 astep_comparator
XF25     VDD VSS RESP RESN FP9  FN9  CK NB F25 FB25 astep_comparator
XF26     VDD VSS RESP RESN FP10 FN10 CK NB F26 FB26 astep_comparator
XF27     VDD VSS RESP RESN FP11 FN11 CK NB F27 FB27 astep_comparator
XF28     VDD VSS RESP RESN FP12 FN12 CK NB F28 FB28 astep_comparator
XF29     VDD VSS RESP RESN FP13 FN13 CK NB F29 FB29 astep_comparator
XF30     VDD VSS RESP RESN FP14 FN14 CK NB F30 FB30 astep_comparator
XF31     VDD VSS RESP RESN FP15 FN15 CK NB F31 FB31 astep_comparator

.ends astep_flash_fine
