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

.subckt astep_clock_nor3 VDD VSS A B C Y wn=0.5 wp=3.6
XMPA S1 A VDD VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series triple, triple width
XMPB S2 B S1  VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC Y  C S2  VDD sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC Y C VSS VSS sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends astep_clock_nor3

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
* Half-period timer
* ----------------------------------------------------------------------

* Comparator, on while EN is high; OUT high once S has passed L, low while
* off. The mirror and XM7 are short pfets: a 1 um pfet needs 1.3 V at
* 2 uA and -40 C, which would leave the pair no room at 1.71 V. XM7 is
* drawn as the mirror, so OUT turns near the balance.
.subckt astep_clock_cmp VDD VSS L S EN OUT
XM1  D1  L   T   VSS sky130_fd_pr__nfet_01v8 W=1    L=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58  $ pair, sigma about 7 mV, 0.3 ns
XM2  D2  S   T   VSS sky130_fd_pr__nfet_01v8 W=1    L=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
XM3  D1  D1  VDD VDD sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ mirror
XM4  D2  D1  VDD VDD sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XRT  T   TS  VSS sky130_fd_pr__res_high_po w=0.69 l=212                                       $ tail, 100 kohm, 1 to 8 uA
XM5  TS  EN  VSS VSS sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ enable
XM6  D2  EN  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ D2 high while off
XM7  OUT D2  VDD VDD sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ as the mirror
XM8  OUT D2  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak while D2 sits low
CW1  D1  VSS 1f                                         $ wire estimate
CW2  D2  VSS 1f                                         $ wire estimate
CW3  T   VSS 1f                                         $ wire estimate
.ends astep_clock_cmp

* Two RC ramps on equal resistors. L runs from the end of its reset, S
* from RUNS rising; S, the faster, catches L after
*   t = T0 * tau_s / (tau_l - tau_s)
* where T0 is L's lead over S, about half a clock period. An RC into an
* inverter moved 1.8x over the corners and crossings (resistor 14 %, MIM
* 11 %, temperature and the inverter's threshold), a chain or a starved
* stage more; here only a ratio of like devices and the period count, and
* the comparator's delay of 2 ns to 5 ns.
.subckt astep_clock_timer VDD VSS RUNL RSTL RUNS RSTS EN OUT cl=12.5 cs=4.45
XRL  RUNL L   VSS sky130_fd_pr__res_high_po w=0.35 l=400                                       $ 400 kohm, like XRS
XCL  L    VSS sky130_fd_pr__cap_mim_m3_1 w={cl} l={cl}                                          $ slow ramp, 0.32 pF, 130 ns
XML  L    RSTL VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ empties CL within the pulse
XRS  RUNS S   VSS sky130_fd_pr__res_high_po w=0.35 l=400                                       $ 400 kohm
XCS  S    VSS sky130_fd_pr__cap_mim_m3_1 w={cs} l={cs}                                          $ fast ramp, sets the ratio
XMS  S    RSTS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ like XML, equal drain load
XC   VDD VSS L S EN OUT astep_clock_cmp
CW1  L    VSS 2f                                        $ wire estimate
CW2  S    VSS 2f                                        $ wire estimate
.ends astep_clock_timer

* ----------------------------------------------------------------------
* Clock generator
* ----------------------------------------------------------------------

.subckt astep_clock VDD VSS CLK CAL P1 P1B P1A P1AB P2 P2B P2C CKC CKF CALS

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
XD30 VDD VSS D30 D30B astep_clock_inv                  $ CMFB timer enable

* DAC window: S from CLK rising catches L, which started 3 ns after CLK
* fell. P2 falls W after CLK rises, and rises when D30 turns the
* comparator off, 3 ns after CLK falls.
XGL1 VDD VSS CKB D30 RL1  astep_clock_nand             $ L reset, fall to fall + 3
XRL1 VDD VSS RL1 RL1B astep_clock_inv
XGS1 VDD VSS CK  D30 RS1  astep_clock_nor              $ S reset, fall + 3 to rise
XTW  VDD VSS RL1 RL1B CK RS1 D30 YT astep_clock_timer cl=12.5 cs=4.45  $ W 23 ns at tt
XY1  VDD VSS YT  YB   astep_clock_inv wn=1 wp=2.4     $ drives the P2 pair
XY2  VDD VSS YB  Y    astep_clock_inv
XYD1 VDD VSS Y   Y1   astep_clock_delay l=0.8          $ non-overlap, as before
XYD2 VDD VSS Y1  Y2   astep_clock_delay l=0.8
XYD3 VDD VSS Y2  YD   astep_clock_delay l=0.8

* CMFB sample end: S from CLK falling catches L, which started 3 ns after
* CLK rose. Z is low while the comparator is off, so CK masks it in XG5.
XGL2 VDD VSS CKB D30 RL2  astep_clock_nor              $ L reset, rise to rise + 3
XRL2 VDD VSS RL2 RL2B astep_clock_inv
XTC  VDD VSS RL2B RL2 CKB CK D30B ZT astep_clock_timer cl=12.5 cs=7.3  $ 62 ns at tt
XZ1  VDD VSS ZT  ZB   astep_clock_inv
XZ2  VDD VSS ZB  Z    astep_clock_inv

* Phase gates
XG1  VDD VSS CK  YD  G1A  astep_clock_nand             $ P1A: rise + W + 3, fall
XG2  VDD VSS D05 YD  G1   astep_clock_nand             $ P1: rise + W + 3, fall + 0.5
XG4  VDD VSS CK  D10 GC   astep_clock_nor              $ CKC: fall + 1, rise
XG5  VDD VSS Y   Z   CK  GCM astep_clock_nor3          $ P2C: with P2, fall + 62

* Phase drivers
XP1A VDD VSS G1A P1A  P1AB astep_clock_drive
XP1  VDD VSS G1  P1   P1B  astep_clock_drive
XP2  VDD VSS YB  P2B  P2   astep_clock_drive           $ P2: fall + 3, rise + W
XCM1 VDD VSS GCM CM1  astep_clock_inv wn=0.6 wp=1.5    $ fanout 4
XCM2 VDD VSS CM1 P2C  astep_clock_inv wn=2.4 wp=6      $ 0.1 pF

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
CW8  G1A VSS 3f                                        $ wire estimate
CW9  G1  VSS 3f                                        $ wire estimate
CW10 YB  VSS 3f                                        $ wire estimate
CW11 GC  VSS 3f                                        $ wire estimate
CW12 C1  VSS 3f                                        $ wire estimate
CW13 F1  VSS 3f                                        $ wire estimate
CW14 F2  VSS 4f                                        $ wire estimate
CW15 M   VSS 1f                                        $ wire estimate
CW16 MB  VSS 1f                                        $ wire estimate
CW17 S   VSS 1f                                        $ wire estimate
CW18 SB  VSS 1f                                        $ wire estimate
CW19 O1  VSS 2f                                        $ wire estimate
CW20 Y   VSS 3f                                        $ wire estimate
CW21 YD  VSS 3f                                        $ wire estimate
CW22 D30B VSS 2f                                       $ wire estimate
CW23 RL1 VSS 2f                                        $ wire estimate
CW24 RL1B VSS 2f                                       $ wire estimate
CW25 RS1 VSS 2f                                        $ wire estimate
CW26 RL2 VSS 2f                                        $ wire estimate
CW27 RL2B VSS 2f                                       $ wire estimate
CW28 Z   VSS 2f                                        $ wire estimate
CW29 GCM VSS 2f                                        $ wire estimate
CW30 CM1 VSS 2f                                        $ wire estimate
CW31 Y1  VSS 2f                                        $ wire estimate
CW32 Y2  VSS 2f                                        $ wire estimate
CW33 YT  VSS 2f                                        $ wire estimate
CW34 ZT  VSS 2f                                        $ wire estimate
CW35 ZB  VSS 2f                                        $ wire estimate

.ends astep_clock
