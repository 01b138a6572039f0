* ----------------------------------------------------------------------
* astep_ladder_coarse.spice  16-unit res_high_po coarse reference ladder
* ----------------------------------------------------------------------
* Tap Kn sits at VREFN + n/16 (VREFP - VREFN). VSS is the resistor body.

.subckt astep_ladder_coarse VREFP VREFN VSS K1 K2 K3 K4 K5 K6 K7 K8 K9 K10 K11 K12 K13 K14 K15

* ----------------------------------------------------------------------
* Resistor string
* ----------------------------------------------------------------------
XRU1   VREFN  K1     VSS  sky130_fd_pr__res_high_po w=5.73 l=30  $ unit, 1.76 kohm, 0.18 %
XRU2   K1     K2     VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRU3   K2     K3     VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRU4   K3     K4     VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRU5   K4     K5     VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRU6   K5     K6     VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRU7   K6     K7     VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRU8   K7     K8     VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRU9   K8     K9     VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRU10  K9     K10    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRU11  K10    K11    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRU12  K11    K12    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRU13  K12    K13    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRU14  K13    K14    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRU15  K14    K15    VSS  sky130_fd_pr__res_high_po w=5.73 l=30
XRU16  K15    VREFP  VSS  sky130_fd_pr__res_high_po w=5.73 l=30

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
CWK1   K1    VSS  2f  $ wire estimate
CWK2   K2    VSS  2f  $ wire estimate
CWK3   K3    VSS  2f  $ wire estimate
CWK4   K4    VSS  2f  $ wire estimate
CWK5   K5    VSS  2f  $ wire estimate
CWK6   K6    VSS  2f  $ wire estimate
CWK7   K7    VSS  2f  $ wire estimate
CWK8   K8    VSS  2f  $ wire estimate
CWK9   K9    VSS  2f  $ wire estimate
CWK10  K10   VSS  2f  $ wire estimate
CWK11  K11   VSS  2f  $ wire estimate
CWK12  K12   VSS  2f  $ wire estimate
CWK13  K13   VSS  2f  $ wire estimate
CWK14  K14   VSS  2f  $ wire estimate
CWK15  K15   VSS  2f  $ wire estimate

.ends astep_ladder_coarse
