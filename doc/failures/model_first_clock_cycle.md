# Model's coarse count 0 taken from the clock's first cycle

**Seen.** With the clock's half-period timers, the converter at tt gave every DC code right, but the model of the same corner gave code 11 for the level of code 3 (k = 0), 8 LSB off, and 0 LSB on the other seven levels.

**Cause.** The model bench's residue circuit starts the clock from its operating point with CLK rising at 0 and sampled its first conversion, k = 0, at the first fall. The timers' slow ramps start charged, so in that first cycle P2 ends 17 ns to 21 ns after CLK falls instead of about 23 ns after it rises (clock bench waveforms at ss_cold and ff_cold), and the sample phase is cut. The residue of k = 0, and the DAC step taken from it, were wrong. The converter holds the clock running through 2 us of reset, so its own first cycle never reaches a conversion.

**Fix.** The residue circuit of the model bench runs one clock period before its first conversion (setting `lead`). The model then gave the eight codes of the transistors at tt and the same TRIM, 16.

**Second cause.** In the CI run of the resized comparator the model gave 1.21 LSB of DNL and 34.9 dB on one die (ss_cold, sample 3), 0.38 LSB or less on the other 23. Its residue of k = 0 was 127 mV off, with the common mode 66 mV from F0 at that first conversion, 28 mV at the second and 10 mV at the third: the CMFB starts from an estimate of its charge and removes about 60 % of the error a clock, and on this die the estimate was far off.

**Second fix.** The residue circuit runs three periods before its first conversion. The same die then gave 0.30 LSB, its first conversion's common mode 17 mV from F0 and its residue of k = 0 within 1 mV of the others' steps, and the six dies of ss_cold 0.16 to 0.38 LSB (`signoff sim signoff/astep.toml model --corner ss_cold`).
