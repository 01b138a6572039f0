# Residue gain error of -3.5 %

**Seen.** The residue gain came out 3.5 % low, close to the -5 % end of the trim range (residue bench, tt).

**Cause.** An input pair at L = 0.15 um had an output conductance of 94 uS, which cut the first-stage gain.

**Fix.** The pair was lengthened to L = 0.3 um and the common-mode sense resistors raised to 200 kohm. The gain error is now -1.7 % to -2.1 % at the four corners.
