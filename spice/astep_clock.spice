* ----------------------------------------------------------------------
* astep_clock.spice  non-overlapping phases and comparator clocks
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------

.subckt astep_clock_inv VDD VSS A Y wn=0.42 wp=1 l=0.15
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends astep_clock_inv

.subckt astep_clock_nand VDD VSS A B Y wn=1 wp=1.2
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ parallel, one pfet a side
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA Y A S   VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ series pair, double width
XMNB S B VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends astep_clock_nand

.subckt astep_clock_nor VDD VSS A B Y wn=0.5 wp=2.4
XMPA S A VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair, double width
XMPB Y B S   VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends astep_clock_nor

.subckt astep_clock_tgate VDD VSS A Y EN ENB
XMP Y ENB A VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, rail levels only
XMN Y EN  A VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends astep_clock_tgate

* ----------------------------------------------------------------------
* Delay stage and phase driver
* ----------------------------------------------------------------------

* Long-channel pair, equal delay on both edges
.subckt astep_clock_delay VDD VSS A Y l=0.7
X1   VDD VSS A M astep_clock_inv wn=0.42 wp=1 l={l}  $ L sets the delay, balanced edges
X2   VDD VSS M Y astep_clock_inv wn=0.42 wp=1 l={l}
CW1  M VSS 2f                                         $ wire estimate
.ends astep_clock_delay

* Complementary pair into 1 pF each from an active-low gate output. The
* complement path has one stage less, so its first stage runs at a fanout
* of about 10 to land its edges with those of the true output.
.subckt astep_clock_drive VDD VSS G X XB
XT1  VDD VSS G  T1 astep_clock_inv wn=1    wp=2.5      $ fanout 4
XT2  VDD VSS T1 T2 astep_clock_inv wn=4    wp=10       $ fanout 4
XT3  VDD VSS T2 X  astep_clock_inv wn=16   wp=46       $ 1 pF, edge under 300 ps
XC1  VDD VSS G  C1 astep_clock_inv wn=1.8  wp=4.5      $ fanout 10, skew match
XC2  VDD VSS C1 XB astep_clock_inv wn=16   wp=46       $ 1 pF, edge under 300 ps
CW1  T1 VSS 2f                                         $ wire estimate
CW2  T2 VSS 4f                                         $ wire estimate
CW3  C1 VSS 4f                                         $ wire estimate
.ends astep_clock_drive

* ----------------------------------------------------------------------
* Clock generator
* ----------------------------------------------------------------------

.subckt astep_clock VDD VSS CLK CAL P1 P1B P1A P1AB P2 P2B CKC CKF CALS

* Input buffer
XIN1 VDD VSS CLK CKB  astep_clock_inv wn=1  wp=2.4     $ light load on the pin
XIN2 VDD VSS CKB CK   astep_clock_inv wn=3  wp=7       $ drives chain, gates, flop

* Delay taps
* Named by the phase edge they set. The NOR paths run about 0.3 ns slower
* than the NAND paths, so D15 sits nearer 1.2 ns.
XD1  VDD VSS CK  D05  astep_clock_delay l=0.55         $ 0.5 ns
XD2  VDD VSS D05 D10  astep_clock_delay l=0.55         $ 1.0 ns
XD3  VDD VSS D10 D15  astep_clock_delay l=0.3          $ 1.2 ns
XD4  VDD VSS D15 D25  astep_clock_delay l=0.8          $ 2.3 ns
XD5  VDD VSS D25 D30  astep_clock_delay l=0.55         $ 2.8 ns
XD6  VDD VSS D30 D45  astep_clock_delay l=0.8          $ 4.0 ns
XD7  VDD VSS D45 D60  astep_clock_delay l=0.8          $ 5.2 ns, fine decisions done

* Phase gates
XG1  VDD VSS CK  D60 G1A  astep_clock_nand             $ P1A: rise + 5, fall
XG2  VDD VSS D05 D60 G1   astep_clock_nand             $ P1: rise + 5, fall + 0.5
XG3  VDD VSS D15 D30 G2   astep_clock_nor              $ P2: fall + 3, rise + 1.5
XG4  VDD VSS CK  D10 GC   astep_clock_nor              $ CKC: fall + 1, rise

* Phase drivers
XP1A VDD VSS G1A P1A  P1AB astep_clock_drive
XP1  VDD VSS G1  P1   P1B  astep_clock_drive
XP2  VDD VSS G2  P2B  P2   astep_clock_drive

* Comparator clocks
XC1  VDD VSS GC  C1   astep_clock_inv wn=2   wp=5      $ fanout 4
XC2  VDD VSS C1  CKC  astep_clock_inv wn=9   wp=26     $ 15 comparators, 0.5 pF
XF1  VDD VSS GC  F1   astep_clock_inv wn=1.2 wp=3      $ CKF: rise, fall + 1
XF2  VDD VSS F1  F2   astep_clock_inv wn=5   wp=12.5    $ fanout 4
XF3  VDD VSS F2  CKF  astep_clock_inv wn=18  wp=50     $ 31 comparators, 1 pF

* CAL flop, taken at CLK fall
XM1  VDD VSS CAL M    CK  CKB astep_clock_tgate        $ master open, CLK high
XM2  VDD VSS M   MB   astep_clock_inv wn=0.42 wp=1
XM3  VDD VSS MB  MF   astep_clock_inv wn=0.42 wp=1
XM4  VDD VSS MF  M    CKB CK  astep_clock_tgate
XS1  VDD VSS MB  S    CKB CK  astep_clock_tgate        $ slave open, CLK low
XS2  VDD VSS S   SB   astep_clock_inv wn=0.42 wp=1
XS3  VDD VSS SB  SF   astep_clock_inv wn=0.42 wp=1
XS4  VDD VSS SF  S    CK  CKB astep_clock_tgate
XO1  VDD VSS SB  O1   astep_clock_inv wn=0.6 wp=1.5
XO2  VDD VSS O1  CALS astep_clock_inv wn=2   wp=5      $ DAC switch select

* Wire estimates
CW1  CKB VSS 6f                                        $ wire estimate
CW2  CK  VSS 15f                                       $ wire estimate
CW3  D05 VSS 3f                                        $ wire estimate
CW4  D10 VSS 3f                                        $ wire estimate
CW5  D15 VSS 3f                                        $ wire estimate
CW6  D25 VSS 2f                                        $ wire estimate
CW7  D30 VSS 5f                                        $ wire estimate
CW20 D45 VSS 2f                                        $ wire estimate
CW21 D60 VSS 4f                                        $ wire estimate
CW8  G1A VSS 3f                                        $ wire estimate
CW9  G1  VSS 3f                                        $ wire estimate
CW10 G2  VSS 3f                                        $ wire estimate
CW11 GC  VSS 3f                                        $ wire estimate
CW12 C1  VSS 3f                                        $ wire estimate
CW13 F1  VSS 3f                                        $ wire estimate
CW14 F2  VSS 4f                                        $ wire estimate
CW15 M   VSS 1f                                        $ wire estimate
CW16 MB  VSS 1f                                        $ wire estimate
CW17 S   VSS 1f                                        $ wire estimate
CW18 SB  VSS 1f                                        $ wire estimate
CW19 O1  VSS 2f                                        $ wire estimate

.ends astep_clock
