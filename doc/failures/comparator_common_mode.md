# Calibration decisions moved by the common mode

**Seen.** In the whole converter at tt the search dropped every bit and ended at TRIM = 0, although at steps 3 to 5 the residue lay 6 mV to 10 mV above the threshold-24 taps of the same run (row cal_search, 3 wrong steps). The comparator_24 deck at tt moved its trip point from −1.4 mV to +14.7 mV when the residue common mode was set 8 mV below that of the ladder taps; the comparator deck went out of its ±40 mV window for a shift of 25 mV.

**Cause.** At a threshold away from mid-scale the two low-side inputs of the quad sit well below the two high-side ones, and in weak inversion they carry almost none of the tail. The comparator then compares RESP with REFP alone, so any common-mode difference between the residue and the fine ladder moves the threshold by twice that difference. The low side cannot be given its own pair: at ss_cold and 10 uA an nfet_01v8 of 12 um by 1 um with its gate at 0.525 V needs its source at −0.13 V, and a pfet_01v8 needs its source at 1.77 V, above the 1.71 V supply (a deck of one device of each type, not kept). In the converter the residue common mode settled from +1 mV to −5 mV against the ladder over the five search steps.

**Fix so far.** The CMFB of the residue stage takes the middle tap of the fine ladder as its reference instead of VCM, which removed the ladder's own offset of 2 mV to 5 mV. The remaining difference is the static error and the slow settling of the switched-capacitor CMFB. The row cal_search stays open in signoff/pending; the next step is a CMFB whose static error is below 1 mV and a reset long enough for it to settle.
