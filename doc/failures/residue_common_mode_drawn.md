# Residue common mode moved by the drawn CMFB wiring

**Seen.** The extracted residue stage at ss_cold put the residue common mode 10.7 mV (calibration), 11.1 mV (residue 0), 10.3 mV (+0.4 V) and 11.7 mV (−0.4 V) above CMREF, against 0.5 mV to 0.6 mV for the schematic. Moving only the couplings from clocked nets onto CMX, SENSE and REP (13 fF) to VSS in that netlist brought residue 0 to 2.2 mV; making OUTP–CMX equal to OUTN–CMX as well brought +0.4 V and −0.4 V within 0.1 mV of each other.

**Cause.** GATEAZ swings about 2.6 V once a cycle. In the OTA its metal 2 track ran 0.3 um from the CMFB gate track under row 1 (2.8 fF); in the switch cell it ran beside SENSE over 50 um (3.8 fF), the switches' gate stubs rose through the CMX and REP tracks, and in the core GATEAZ's vertical ran beside REP's. A kick onto CMX while it floats in the amplify phase ends on Ccm and moves the output common mode by about q/(2 Ccm). CMX's track lay next to OUTP's and not OUTN's, and OUTP's row 1 track in the OTA crossed one more CMFB device than OUTN's: OUTP–CMX was 20.8 fF against 18.2 fF, which turns a differential residue into common mode.

**Fix.** The switches take their gates from below, from a clocked band with a VSS shield over it under the capacitors, and their sources and drains from above, so no clocked wire enters the channel. In the channel CMX and each output and summing node have VSS on both sides, and each track that a pair's drop or riser crosses spans both members of the pair. In the OTA COMP runs on metal 1 under a metal 2 VSS band with a metal 1 VSS line between it and the CMFB gates, CMFB is one metal 1 strap over the gate rows, and the OUTN track spans the mirror of OUTP's. COMP leaves the OTA at XMXA's gate into metal 1 under the switch cell's top VSS track. In the core the clocked verticals sit between the VSS and VDD straps and the replica's nets east of the VDD strap. Clocked coupling is now at most 0.12 fF onto CMX and 0.05 fF onto SENSE, and OUTP–CMX and OUTN–CMX differ by 0.08 fF. Extracted at ss_cold: 1.58 mV (calibration), 1.65 mV (0), 1.58 mV (+0.4 V), 1.55 mV (−0.4 V).

**Open.** The rest is the charge that XMRCP and XMRCN leave on CMX when P1A falls. The extraction without any wiring capacitance gives 1.30 mV at residue 0; through a cycle the output common mode sits 0.13 mV above CMREF at the end of P1A and 1.65 mV at the end of P2. The schematic has the same step, but there XM6R (W = 50) and XM6A (W = 100) fall in different model bins and leave CMX 0.7 mV below REP, which cancels half of it; the drawn devices are identical fingers and cancel nothing. Two dummy switches of half width on CMX, gated by P1AB, put into the extracted netlist, give 0.38 mV at residue 0 and 0.30 mV in calibration. That is a change to the schematic and the switch row.

**Dummies drawn.** XMDCP and XMDCN (W = 0.5 um, gate P1AB) are now in the schematic and in the switch row, with P1AB on a band track that leaves the CMFB cell on its right edge. The extracted stage then gives δ within 0.12 mV of CMREF in calibration and after residues of 0 and ±0.4 V, and settles in 37.8 ns at ss_cold and 35.7 ns at ss_hot (`signoff sim signoff/astep_residue.toml residue` at each corner).

**CMFB sample split.** Since the CMFB samples on P2C, which ends 35 ns before the fine decision, the couplings onto NB and CMX from the plates that P2C leaves floating count as well. The note 'Residue common mode moved by the end of the CMFB sample' gives them and today's δ at each corner.
