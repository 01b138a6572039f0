# Sample-phase phase margin of 47 deg

**Seen.** The stability bench gave 46.7 deg in the sample phase at tt, against a design target of 55 deg.

**Cause.** The zero resistor in series with the switched extra compensation (500 ohm) left the zero well above the lowered crossover.

**Fix.** The resistor was raised to 1.4 kohm, which gives 61 deg to 67 deg at the four corners.
