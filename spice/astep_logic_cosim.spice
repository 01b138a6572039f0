* ----------------------------------------------------------------------
* astep_logic_cosim.spice  astep_logic in Icarus through d_cosim bridges
* ----------------------------------------------------------------------

.subckt astep_logic_a VDD VSS CLK RST_N
+ C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+ F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31
+ CAL T0 T1 T2 T3 T4 D0 D1 D2 D3 D4 D5 D6 D7 VALID CAL_DONE

* ----------------------------------------------------------------------
* Analog to digital
* ----------------------------------------------------------------------
* The bridges read and drive against ground, so VSS must be the deck's
* ground. The threshold is half the lowest supply.

Ain [CLK RST_N C15 C14 C13 C12 C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1
+ F31 F30 F29 F28 F27 F26 F25 F24 F23 F22 F21 F20 F19 F18 F17 F16 F15
+ F14 F13 F12 F11 F10 F9 F8 F7 F6 F5 F4 F3 F2 F1]
+ [bit_clk bit_rst_n bit_c15 bit_c14 bit_c13 bit_c12 bit_c11 bit_c10
+ bit_c9 bit_c8 bit_c7 bit_c6 bit_c5 bit_c4 bit_c3 bit_c2
+ bit_c1 bit_f31 bit_f30 bit_f29 bit_f28 bit_f27 bit_f26 bit_f25
+ bit_f24 bit_f23 bit_f22 bit_f21 bit_f20 bit_f19 bit_f18 bit_f17
+ bit_f16 bit_f15 bit_f14 bit_f13 bit_f12 bit_f11 bit_f10 bit_f9
+ bit_f8 bit_f7 bit_f6 bit_f5 bit_f4 bit_f3 bit_f2 bit_f1] to_logic

.model to_logic adc_bridge (in_low     = 0.855  in_high    = 0.855
+                           rise_delay = 20p    fall_delay = 20p)

* ----------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------
* sim_args is relative to the run folder, where the bench compiles the
* logic before the transient starts. ngspice lowers the case of the
* name, so it stays in lower case.

Alogic [bit_clk bit_rst_n bit_c15 bit_c14 bit_c13 bit_c12 bit_c11 bit_c10
+ bit_c9 bit_c8 bit_c7 bit_c6 bit_c5 bit_c4 bit_c3 bit_c2
+ bit_c1 bit_f31 bit_f30 bit_f29 bit_f28 bit_f27 bit_f26 bit_f25
+ bit_f24 bit_f23 bit_f22 bit_f21 bit_f20 bit_f19 bit_f18 bit_f17
+ bit_f16 bit_f15 bit_f14 bit_f13 bit_f12 bit_f11 bit_f10 bit_f9
+ bit_f8 bit_f7 bit_f6 bit_f5 bit_f4 bit_f3 bit_f2 bit_f1]
+ [bit_cal bit_t4 bit_t3 bit_t2 bit_t1 bit_t0 bit_d7 bit_d6
+ bit_d5 bit_d4 bit_d3 bit_d2 bit_d1 bit_d0 bit_valid bit_cal_done] logic_core

.model logic_core d_cosim (simulation = "ivlng"  sim_args = ["astep_logic_cosim.vvp"]
+                          delay      = 20p)

* ----------------------------------------------------------------------
* Digital to analog
* ----------------------------------------------------------------------

Aout [bit_cal bit_t4 bit_t3 bit_t2 bit_t1 bit_t0 bit_d7 bit_d6
+ bit_d5 bit_d4 bit_d3 bit_d2 bit_d1 bit_d0 bit_valid bit_cal_done]
+ [CAL T4 T3 T2 T1 T0 D7 D6 D5 D4 D3 D2 D1 D0 VALID CAL_DONE] to_core

.model to_core dac_bridge (out_low = 0    out_high = {vdd}  out_undef = {vdd/2}
+                          t_rise  = 50p  t_fall   = 50p)

.ends astep_logic_a
