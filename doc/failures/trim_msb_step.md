# Fine-ladder trim step too large at the MSB

**Seen.** With the end-DAC segments in plain binary order, the MSB step of the span was 20 % too large at ff_cold (a deck of the fine ladder alone, not kept).

**Cause.** The on-resistance of each shorting switch follows its gate drive, which changes along the 40 mV drop across each end resistor.

**Fix.** The segments are ordered T4 half, T0, T2, T3, T1, T4 half, so that every bit sees the same average gate drive as the bits below it, and the trim element was shortened to l = 6.1 um. The steps are now 0.31 % to 0.36 % at every corner.
