# Residue common mode off the fine ladder and unsettled after reset

**Seen.** With the replica CMFB as first drawn, the residue bench at tt put the output common mode 1.15 mV above CMREF during calibration and 1.22 mV above it at a residue of 0, against the ±1 mV that calibration allows. Over the five search decisions of the converter bench, the common mode had still moved by 4.3 mV to 7.3 mV after a 2 us reset (all corners but ff_cold), and the residue of identical calibration conversions scattered by up to 5 mV.

**Cause.** Three errors added up.

1. The second stage was one device of W = 50 um (PMOS) and W = 100 um (NMOS) a side, the replica one of half that width. At the same gate and drain voltages the wide NMOS needs a gate 0.69 mV lower (operating point with the output held at CMREF, tt), and REP carries that straight to the output.
2. The channel charge of the two NMOS switches on the bottom plate of Cr, at CMX and at REP, is left on the CMX side and raises the output by 1.2 mV to 2.4 mV (1.23 mV ss_cold, 1.35 mV ss_hot, 1.82 mV tt, 2.39 mV ff_cold with the first error removed). With ideal switches the error at tt was −0.18 mV.
3. Device bypass in the converter deck skipped device updates on the floating nodes, so the residue and its common mode moved from one identical conversion to the next by up to 5 mV and 1 mV. Part of the drift read as reset settling was this.

The replica amplifier's own offset (DRAIN 1.6 mV above CMREF at ss_cold) reaches the output divided by the second stage's gain of about 50 and is not one of the causes.

**Fix.** The second stage is now two units a side, each identical to XM5R and XM6R. A dummy NMOS of half a switch's width on CMX turns on as the switch at CMX opens and takes the charge back. The converter deck runs without device bypass (about 17 % more CPU time a simulated microsecond at ss_hot).

The residue bench gives the common mode less CMREF below, in mV.

| Corner | Calibration | Residue 0 | Residue +0.4 V | Residue −0.4 V |
|---|---|---|---|---|
| tt | −0.10 | −0.02 | −0.10 | −0.10 |
| ss_cold | −0.10 | −0.02 | −0.11 | −0.12 |
| ss_hot | −0.19 | −0.03 | −0.16 | −0.17 |
| ff_cold | +0.02 | +0.06 | +0.01 | +0.01 |

Each row comes from `signoff sim signoff/astep.toml residue` at its corner.

**Reset.** The loop leaves (Ccm + Cg)/(Ccm + Cg + Cr) = 0.39 of its error after each clock, not the 0.25 that Cr = 3 Ccm alone would leave, because the gates of the second stage load CMX as much as Ccm does. The whole converter was held in calibration from a 10 ns supply step, without bypass, and the common mode against the ladder's middle tap was read at each decision. It came within 0.25 mV of its value at 2.4 us by 1.4 us after the step at ff_cold, 1.6 us at ss_cold and 1.8 us at ss_hot, the slowest corner, which is still 88 mV off at 0.4 us. tt was not run this way. The datasheet's minimum of 2 us after VDD reaches 1.71 V puts the first search decision at 2.2 us, two clocks after the slowest corner has settled, and the converter bench holds RST_N low for exactly 2 us.

**Converter.** The converter bench after the fix gives the figures below. Every corner converts its levels with no error, takes 6 conversions to calibrate and has no wrong search step, but the common mode at the decisions is not yet within its limits (±0.5 mV from δ at +0.4 V, ±1 mV at 0).

| Corner | TRIM, expected | δ over the search, mV | δ at +0.37 V, mV | δ at +0.03 V, mV | Worst search less +0.37 V, mV | CPU, min |
|---|---|---|---|---|---|---|
| tt | 16, 16 | −1.83 to +0.29 | −0.75 | +1.95 | −1.08 | 6.5 |
| ss_cold | 18, 17 | +0.18 to +0.80 | −0.13 | +2.51 | +0.93 | 7.0 |
| ss_hot | 18, 16 | −0.42 to +0.98 | −0.28 | +2.25 | +1.26 | 6.2 |
| ff_cold | 15, 15 | −0.94 to +0.30 | −0.69 | +1.49 | +0.99 | 11.2 |

The ss_hot row comes from the bench script run by hand with the same deck; the others from `signoff sim signoff/astep.toml converter`.

**Still open.** In the whole converter the fine ladder's middle tap is not settled at the decisions. The fine comparators push the ladder up by about 10 mV when the residue swings to ±0.37 V and down by 7 mV to 19 mV when they fire, and the ladder recovers with a time constant of 45 ns to 75 ns. The SC CMFB samples the tap at the decision and follows it a clock late, so the common mode against the tap scatters with the data by ±3 mV in conversion at tt. Tying CMREF to VCM gave a repeatable curve instead (−4.2 mV at ±0.37 V, +0.3 mV at 0), which the search then reads as a span 2 % wide (TRIM 8). A fine ladder of half the resistance cut the scatter to ±1.4 mV; 50 fF tap capacitors in place of 200 fF did not help. The fix lies in the fine flash and ladder, whose common mode must settle within a clock.
