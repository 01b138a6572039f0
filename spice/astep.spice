* ----------------------------------------------------------------------
* astep.spice  converter top level with its logic
* ----------------------------------------------------------------------

.subckt astep VDD VSS VINP VINN VREFP VREFN VCM CLK RST_N
+ D0 D1 D2 D3 D4 D5 D6 D7 VALID CAL_DONE

xcore    VDD VSS VINP VINN VREFP VREFN VCM CLK CAL T0 T1 T2 T3 T4
+ C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+ F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31 astep_core

xlogic   VDD VSS CLK RST_N
+ C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+ F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31
+ CAL T0 T1 T2 T3 T4 D0 D1 D2 D3 D4 D5 D6 D7 VALID CAL_DONE astep_logic_a

.ends astep
