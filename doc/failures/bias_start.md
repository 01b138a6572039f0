# Bias start-up kick never released

**Seen.** In the start-up bench the start-up node of the bias stayed at 0.66 V once NB had come up, so the kick device kept injecting current.

**Cause.** The release device was too weak against the pull-up.

**Fix.** The release device was widened (W = 4 um, L = 0.15 um) and the pull-up weakened (L = 20 um).
