# Search judged on the wrong margin, trim off centre after extraction

**Seen.** With the residue stage simulated from its extraction, the converter bench counted one wrong search decision at ss_cold and one at ss_hot, and the final TRIM sat 3 to 4 codes above the code that the residue and the threshold-24 taps called for (14 against 10 at ss_cold, 12 against 9 at ss_hot). At tt the search ended at TRIM 8, not 16 (runs `signoff sim signoff/astep.toml converter` at each corner, extracted residue stage, fixed 5E/3 end resistors).

**Cause.** Two separate things.

1. The bench judged each decision on the differential margin, residue less (FP8 − FN8). At threshold 24 the comparator compares RESP with FP8 alone (architecture review, FC1 and FC7; the comparator_cm bench gives a shift of −1.88 mV to −2.01 mV a mV of residue common mode at all four corners). Its threshold in residue terms therefore holds twice the common mode of the residue less that of the pair FP8, FN8. That pair's midpoint sits 1.5 mV to 2.5 mV below the middle tap F0 at ss_cold, the bow of a string whose taps are each pulled by their comparators, so the decisions leaned 3 mV to 5 mV towards "above". At ss_cold, step 4 had RESP − FP8 = +0.44 mV and RESN − FN8 = +4.69 mV: the comparator rightly answered "above", the differential margin said −4.25 mV. Calibration absorbs this offset, because normal conversion sees the same single-sided comparison at +0.4 V of residue.
2. The extracted residue stage has a gain 2.5 % below the schematic's (−3.9 % to −4.8 % against −1.9 %), from the wiring capacitance at the summing nodes, so code 16 at s = 0.98 was 8 codes above the typical search result.

**Fix.** The bench judges each decision, and works out the expected TRIM, on the threshold the comparator sees, residue − 2 (RESP − FP8), with the same 3 mV band. It prints the differential count and the differential expected TRIM beside them, so the size of the common-mode term stays visible. The fixed end resistor of the fine ladder grows from 5E/3 to 7E/2, which puts code 16 at s = 0.953.

**Result.** In the CI run of 2026-12-24 on the extracted stage, no search decision was wrong at any corner; the search ended at TRIM 16 at tt, 22 at ss_cold, 18 at ss_hot and 15 at ff_cold, against 18, 21, 19 and 15 expected (the README gives the whole table).
