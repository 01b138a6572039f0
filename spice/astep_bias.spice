* ----------------------------------------------------------------------
* astep_bias.spice  beta-multiplier current reference with start-up
* ----------------------------------------------------------------------

.subckt astep_bias VDD VSS NB PB

* ---- core loop: 20 uA a branch ----------------------------------------
XMN1     NB       NB       VSS      VSS      sky130_fd_pr__nfet_01v8 W=8     L=0.5   ad=2.32    as=2.32    pd=16.58   ps=16.58  $ NB diode, 20 uA, weak inversion, OTA mirror reference
XMN2     PB       NB       SOURCE   VSS      sky130_fd_pr__nfet_01v8 W=32    L=0.5   ad=9.28    as=9.28    pd=64.58   ps=64.58  $ four times XMN1
XRS      SOURCE   VSS      VSS      sky130_fd_pr__res_high_po w=1.41 l=13  $ sets the current, gm of XMN1 near 1/R
XMP3     PB       PB       VDD      VDD      sky130_fd_pr__pfet_01v8 W=8     L=1     ad=2.32    as=2.32    pd=16.58   ps=16.58  $ PB diode, 20 uA
XMP4     NB       PB       VDD      VDD      sky130_fd_pr__pfet_01v8 W=8     L=1     ad=2.32    as=2.32    pd=16.58   ps=16.58  $ matches XMP3

* ---- start-up ---------------------------------------------------------
* START stays high while NB is low and pulls PB down until the loop conducts.
XMS1     PB       START    VSS      VSS      sky130_fd_pr__nfet_01v8 W=1     L=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58  $ kick
XMS2     START    VSS      VDD      VDD      sky130_fd_pr__pfet_01v8 W=0.42  L=20    ad=0.1218  as=0.1218  pd=1.42    ps=1.42  $ weak pull-up, well under 1 uA
XMS3     START    NB       VSS      VSS      sky130_fd_pr__nfet_01v8 W=4     L=0.15  ad=1.16    as=1.16    pd=8.58    ps=8.58  $ releases the kick

CWNB     NB       VSS      10f  $ wire estimate
CWPB     PB       VSS      10f  $ wire estimate
CWS      SOURCE   VSS      2f  $ wire estimate
CWST     START    VSS      2f  $ wire estimate

.ends astep_bias
