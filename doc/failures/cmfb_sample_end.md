# Residue common mode moved by the end of the CMFB sample

**Seen.** With the CMFB sample on its own phase P2C, ending 35 ns before the fine decision (architecture review, CR8), and P2 holding the DAC units 20 ns past it, the extracted stage at ss_cold put the residue common mode 0.67 mV (calibration), 0.69 mV (residue 0), 0.60 mV (+0.4 V) and 0.64 mV (−0.4 V) above CMREF at the decision, against 0.04 mV to 0.12 mV with P2 as one phase. NB dipped 1.3 mV as P2C fell, and the output common mode swung from −1.4 mV to +1.4 mV before the decision.

**Cause.** Three terms, each taken from the extracted netlist with couplings removed one by one (ss_cold, δ in calibration at the decision):

1. NB's track in channel H2 ran 0.35 um from the boost plates of bootstrap pair 2. GATECM's plate (BOTTOM) falls by VCM when P2C ends, through 0.71 fF onto NB, which sets the OTA's tail. Without that coupling δ was 0.45 mV.
2. Once P2C opens, Cr floats, and the channel charge of XMRV and XMRN moves both of its plates by −27 mV. CMX floats in the amplify phase and took 2.7 fF from each RBOT (the CMX and RBOT risers ran 0.57 um apart for 19 um, and the bottom plates of Ccm and Cr were 1.6 um apart). The charge stays on CMX until P1A, and no loop sees it. Without this coupling as well, δ was 0.27 mV.
3. With the new phases but P2C held until CLK rises, δ was 0.21 mV, and 0.04 mV with the old phases on the same netlist. The output common mode still moves by ±0.5 mV 60 ns into P2, and by up to 0.8 mV over the last 20 ns of P1A after a large residue, and the Ccm charge stored when P1A ends follows it. The old 97 ns sample phase happened to end with this movement near zero. With the OTA's SENSE resistors cut tenfold in the extracted netlist (a diagnosis only, since it costs first-stage gain), the ringing was gone within 20 ns. The slow term is the first stage's common-mode node, a 100 kOhm source.

**Fix.** In the core, channel H2 has a VSS track under NB, with NB, CMREF and the replica one track higher. NB to the plate is now 0.08 fF. In the switch cell CMX joins the dummy's strips and XMRC's on metal 1 just above those devices and rises once, 1.8 um from RBOT's riser, with a VSS riser between them. Ccm sits 1.3 um closer to the switch row, so that a metal 3 VSS strip fits between the bottom plates with 1.2 um to each. CMX to each RBOT is now 0.43 fF. OUTP–CMX and OUTN–CMX still differ by 0.08 fF, and clocked nets still put at most 0.16 fF onto CMX (P1AB, the dummies' own gate) and 0.05 fF onto SENSE. The cell's size is unchanged.

The residue bench gives the common mode less CMREF below, in mV, with the figure before the split in brackets.

| Corner | Calibration | Residue 0 | +0.4 V | −0.4 V | At the end of P2C, residue 0 |
|---|---|---|---|---|---|
| tt | +0.02 (−0.01) | +0.11 (+0.08) | +0.03 (+0.02) | −0.02 (−0.03) | +0.09 |
| ss_cold | +0.26 (+0.04) | +0.28 (+0.12) | +0.18 (+0.05) | +0.22 (+0.02) | +0.58 |
| ss_hot | +0.06 (−0.08) | +0.18 (+0.06) | +0.06 (−0.04) | +0.06 (−0.07) | +0.18 |
| ff_cold | +0.12 (+0.13) | +0.12 (+0.13) | +0.07 (+0.10) | +0.02 (+0.06) | −0.26 |

Each row comes from `signoff sim signoff/astep.toml residue` at its corner.

**Open.** At ss_cold δ is still 0.1 mV to 0.2 mV above its old value, and the common mode still moves by up to 0.4 mV between the end of P2C and the decision (ss_cold, ff_cold). This is term 3, which lies in the OTA's first stage. The figures are within ±1 mV of CMREF, and δ at ±0.4 V and in calibration agree within 0.08 mV.
