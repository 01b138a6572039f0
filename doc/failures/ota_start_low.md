# OTA held at VSS at start-up

**Seen.** The residue bench started in the sample phase with the top plates low. The OTA input pair was off, so the first-stage loads and the output pfets carried no current and the outputs stayed near VSS (residue bench, tt).

**Cause.** In unity gain a two-stage OTA whose input pair is cut off has no current path that pulls its outputs back up.

**Fix.** A 4 uA bleed from NB on each first-stage output keeps the loads and the output pfets conducting.
