# OTA tail in triode

**Seen.** The OTA tail transistor ran in triode with the input common mode at 0.9 V (residue bench, tt).

**Cause.** NB sat at 0.87 V, so the tail needed more VDS than the pair left it.

**Fix.** The NB diode was put into weak inversion (W = 8 um), the tail made W = 64 um and the pair W = 80 um at L = 0.3 um.
