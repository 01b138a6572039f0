# Model's coarse count 0 taken from the clock's first cycle

**Seen.** With the clock's half-period timers, the converter at tt gave every DC code right, but the model of the same corner gave code 11 for the level of code 3 (k = 0), 8 LSB off, and 0 LSB on the other seven levels.

**Cause.** The model bench's residue circuit starts the clock from its operating point with CLK rising at 0 and sampled its first conversion, k = 0, at the first fall. The timers' slow ramps start charged, so in that first cycle P2 ends 17 ns to 21 ns after CLK falls instead of about 23 ns after it rises (clock bench waveforms at ss_cold and ff_cold), and the sample phase is cut. The residue of k = 0, and the DAC step taken from it, were wrong. The converter holds the clock running through 2 us of reset, so its own first cycle never reaches a conversion.

**Fix.** The residue circuit of the model bench runs one clock period before its first conversion (setting `lead`). The model then gave the eight codes of the transistors at tt and the same TRIM, 16.
