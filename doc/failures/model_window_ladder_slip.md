# Model bench stopped where a fine-ladder unit was a third long

**Seen.** With the fine-ladder unit between FP4 and FP5 entered 10 µm long in place of 30 µm, the model bench stopped at tt, sample 1: a fine comparator tripped at the edge of its ±24 mV bisection window, so the die gave no DNL (`signoff sim signoff/astep.toml model --corner tt --samples 2` on a copy with the slip). Fine comparators 5 to 11 and 21 to 27 tripped 12 mV to 24 mV from their taps.

**Cause.** The short unit leaves the pairs FPm, FNm for m ≥ 5 with a common mode a third of a unit below F0, about 8 mV, while the bisection drives the inputs about F0 as the residue does. Each comparator moves by about 2 mV a mV of common mode (note 'Calibration decisions moved by the common mode'), so those trip points moved by about 18 mV on top of their offsets. The ladder slip is what the DNL must show, and the bench stopped before it could.

**Fix.** The fine window is ±48 mV, bisected in 7 steps, which keeps the final step at 0.75 mV. With it both dies at tt gave DNL of 0.62 LSB and 0.83 LSB and TRIM 30 and 31. A trip point beyond ±46 mV still stops the bench.
