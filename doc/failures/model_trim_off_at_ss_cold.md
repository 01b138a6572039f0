# Model TRIM three codes below the transistors' at ss_cold

**Seen.** The converter bench at ss_cold found TRIM 22 on transistors, and the model of the same corner, calibrated without noise, found TRIM 19; both gave every one of the eight DC codes. At tt, ss_hot and ff_cold the two were within one code (16 and 16, 18 and 17, 15 and 14).

**Cause.** In the transient comparator 24 decided 4.5 mV to 5.5 mV below the differential taps FP8 - FN8 at each search step, with the residue common mode 0.2 mV to 0.8 mV above F0. About 1.6 mV of that is the common-mode shift; the rest is the bow of the fine ladder under the whole flash, whose FP8, FN8 midpoint sits below F0 while 31 comparators pull on the string (note 'Search judged on the wrong margin, trim off centre after extraction'). The model bench bisects each comparator on a ladder that carries only its own group of eight, so its offset of comparator 24 (−0.4 mV) leaves most of that bow out. One trim code is about 1.25 mV at threshold 24.

**Fix.** None yet; the row trim_agreement stands in signoff/pending. The offsets of comparators 24 and 8 would have to be bisected on a ladder loaded by the whole fine flash.

**First attempt, no fix.** The whole fine flash (astep_flash_fine) was put on the fine ladder at TRIM 16, at ss_cold without mismatch, with one residue source of 300 Ω for all 31 comparators, clocked every 16 ns, and the residue swept through threshold 24 in 1 mV steps up and down (one run, scratch deck not kept). Comparator 24 tripped between +1 mV and +2 mV above its taps going up and below 0 mV going down, against −0.4 mV in the model's group of eight. A higher threshold 24 lowers the TRIM, so the static load of the whole flash does not explain a transistor TRIM 3 codes above the model's. The converter's 200 ns period, with the kick of the fine comparators recovering between decisions, and the residue common mode at the decision are the next suspects.
