# DNL above 0.5 LSB where comparator 24 is far off

**Seen.** At ff_cold, sample 5, the model gave a DNL of 0.77 LSB (0.63 LSB without noise) at code 47, with SNDR 47.6 dB. Its comparator 24 trips 10.9 mV above its taps, the search ended at TRIM 2 with noise and at TRIM 4 without, and the die's own breakdown put 0.67 LSB of the boundary code on the span term (`signoff sim signoff/astep.toml model --corner ff_cold --samples 6`).

**Cause.** Calibration puts threshold 24, taps plus the comparator's offset, on the calibration residue. An offset o24 therefore narrows the span by o24 at +0.4 V of residue, and every coarse boundary code loses about 2 o24 at the residue, 40 LSB/V times o24 (0.44 LSB for 10.9 mV). The noisy search adds its own error: the residue noise at a search decision is about 3 mV rms (OTA noise held from the sample phase, 0.34 mV to 0.45 mV at the input against 0.17 mV budgeted) against a trim step of 1.25 mV, and a wrong first decision cannot be undone by the later ones. The architecture's budget took 0.21 LSB for the offset term with fine offsets of 12 mV at 3 sigma, which the comparator bench does not reach (up to 19.4 mV).

**Fix.** None yet. The row stands in signoff/pending. A fix must take o24 out of the span, for example a second calibration point at threshold 8 with CAL forcing k = 0, or a smaller comparator offset, and lower the noise at the search decisions, for example by repeating each search decision.

**Later.** The +10.9 mV was itself mostly an error of the bisection: a monotonic sweep of the same circuit puts comparator 24 of that die at about +2 mV, and with KLU and the ±48 mV window the bench reads −2.6 mV and the die gives 0.28 LSB (note 'Comparator offsets of the model uncertain by a few mV'). The mechanism stands: an offset of comparator 24 narrows the span at about 40 LSB/V of offset.
