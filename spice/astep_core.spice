* ----------------------------------------------------------------------
* astep_core.spice  analog converter below the logic
* ----------------------------------------------------------------------

.subckt astep_core VDD VSS VINP VINN VREFP VREFN VCM CLK CAL T0 T1 T2 T3 T4
+ C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+ F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31

* ----------------------------------------------------------------------
* Digital inputs from the logic
* ----------------------------------------------------------------------

* two inverters each, so the logic sees a gate and the core a driver
xbufcal  VDD VSS CAL  CALI  astep_core_buffer

* The logic moves TRIM on CLK falling, while the array still samples
* VREFP and VREFN. The flops hold the ladder's code until P2 rises, after
* the sampling instant, so no trim switch draws on the references then.
xlatt0   VDD VSS T0   TL0   P2 P2B astep_core_trim_flop
xlatt1   VDD VSS T1   TL1   P2 P2B astep_core_trim_flop
xlatt2   VDD VSS T2   TL2   P2 P2B astep_core_trim_flop
xlatt3   VDD VSS T3   TL3   P2 P2B astep_core_trim_flop
xlatt4   VDD VSS T4   TL4   P2 P2B astep_core_trim_flop
xbuft0   VDD VSS TL0  TI0   astep_core_buffer
xbuft1   VDD VSS TL1  TI1   astep_core_buffer
xbuft2   VDD VSS TL2  TI2   astep_core_buffer
xbuft3   VDD VSS TL3  TI3   astep_core_buffer
xbuft4   VDD VSS TL4  TI4   astep_core_buffer

* ----------------------------------------------------------------------
* Bias and clock phases
* ----------------------------------------------------------------------

xbias    VDD VSS NB PB astep_bias
xclock   VDD VSS CLK CALI P1 P1B P1A P1AB P2 P2B P2C CKC CKF CALS astep_clock

* ----------------------------------------------------------------------
* Coarse path
* ----------------------------------------------------------------------

xcladder VREFP VREFN VSS K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 K12 K13 K14 K15 astep_ladder_coarse
xcflash  VDD VSS VINP VINN K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 K12 K13 K14 K15 CKC NB
+ C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 astep_flash_coarse

* ----------------------------------------------------------------------
* Residue stage and fine path
* ----------------------------------------------------------------------

xres     VDD VSS VINP VINN VREFP VREFN VCM F0 P1 P1B P1A P1AB P2 P2B P2C CALI CALS
+ C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 NB PB RESP RESN astep_residue
xfladder VDD VSS VREFP VREFN VCM TI0 TI1 TI2 TI3 TI4 F0
+ FP1 FP2 FP3 FP4 FP5 FP6 FP7 FP8 FP9 FP10 FP11 FP12 FP13 FP14 FP15
+ FN1 FN2 FN3 FN4 FN5 FN6 FN7 FN8 FN9 FN10 FN11 FN12 FN13 FN14 FN15 astep_ladder_fine
xfflash  VDD VSS RESP RESN F0
+ FP1 FP2 FP3 FP4 FP5 FP6 FP7 FP8 FP9 FP10 FP11 FP12 FP13 FP14 FP15
+ FN1 FN2 FN3 FN4 FN5 FN6 FN7 FN8 FN9 FN10 FN11 FN12 FN13 FN14 FN15 CKF NB
+ F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 F16 F17 F18 F19 F20 F21 F22 F23 F24 F25 F26 F27 F28 F29 F30 F31 astep_flash_fine

* ----------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------

cwresp   RESP VSS 100f  ; wire estimate, residue to 31 comparators
cwresn   RESN VSS 100f  ; wire estimate
cwvinp   VINP VSS 80f   ; wire estimate, input to array and flash
cwvinn   VINN VSS 80f   ; wire estimate
cwckc    CKC  VSS 60f   ; wire estimate, coarse clock tree
cwckf    CKF  VSS 120f  ; wire estimate, fine clock tree

.ends astep_core

* ----------------------------------------------------------------------
* Input buffer for a logic signal
* ----------------------------------------------------------------------

.subckt astep_core_buffer VDD VSS A Y
xmp1     N A VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; light gate load on the logic
xmn1     N A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp2     Y N VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; drives switch drivers
xmn2     Y N VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwn      N VSS 2f                                 ; wire estimate
cwy      Y VSS 20f                                ; wire estimate, across the core
.ends astep_core_buffer

* ----------------------------------------------------------------------
* TRIM flop, taken on the rising edge of P2
* ----------------------------------------------------------------------

.subckt astep_core_trim_flop VDD VSS D Q CK CKB
* master open while CK is low
xmpm1    D   CK  M   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimum, rail levels only
xmnm1    D   CKB M   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpm2    MB  M   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmnm2    MB  M   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpm3    MF  MB  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmnm3    MF  MB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpm4    MF  CKB M   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; keeper while CK is high
xmnm4    MF  CK  M   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* slave open while CK is high
xmps1    MB  CKB S   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmns1    MB  CK  S   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmps2    Q   S   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  ; drives one buffer
xmns2    Q   S   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmps3    SF  Q   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmns3    SF  Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmps4    SF  CK  S   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; keeper while CK is low
xmns4    SF  CKB S   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwm      M   VSS 1f                               ; wire estimate
cwmb     MB  VSS 1f                               ; wire estimate
cwmf     MF  VSS 1f                               ; wire estimate
cws      S   VSS 1f                               ; wire estimate
cwsf     SF  VSS 1f                               ; wire estimate
cwq      Q   VSS 2f                               ; wire estimate
.ends astep_core_trim_flop
