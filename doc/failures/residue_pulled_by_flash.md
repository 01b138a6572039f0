# Residue pulled by the fine flash while comparator 24 decides

**Seen.** With P2 held 21 ns to 26 ns past CLK rising, the converter at tt (`signoff sim signoff/astep.toml converter --corner tt`) still moved RESP − RESN by 8 mV to 13.5 mV toward zero between CLK rising and comparator 24's decision, 3.1 ns to 3.3 ns later, in calibration and by 4.5 mV to 8.6 mV at the conversions with k = 0, 8 and 15, against 0.3 mV. The move peaks 2 ns to 3 ns after CLK rises and the OTA has taken it back by about 8 ns. With P2 ending 1.5 ns after CLK rises, as before, it was 30 mV in calibration.

**Cause.** When CKF rises, X and Y of all 31 fine comparators fall through the steering cascodes, and the drains DL and DR of each input quad fall with them, fastest on the side whose input lies furthest above its reference. Their gate-drain capacitance pulls RESP and RESN, and the sum over the flash shrinks the residue. The residue sits on the OTA's 1.5 pF in closed loop, whose response takes several nanoseconds, so comparator 24 integrates on a residue that is still moving. Holding the DAC phase removed the 20 mV that the switches' opening added, not this term.

**Fix.** None yet. With the comparator resized for its offset (inputs of 24 um2, note 'Fine-comparator offset above 12 mV'), the same run gave 13.6 mV in calibration, comparator 24 deciding 3.4 ns after CLK rises. The comparator's input stage and its clocked tails are redesigned next, inside the window that P2 now holds. The row residue_hold stands in signoff/pending with this figure.
