# Model TRIM three codes below the transistors' at ss_cold

**Seen.** The converter bench at ss_cold found TRIM 22 on transistors, and the model of the same corner, calibrated without noise, found TRIM 19; both gave every one of the eight DC codes. At tt, ss_hot and ff_cold the two were within one code (16 and 16, 18 and 17, 15 and 14).

**Cause.** In the transient comparator 24 decided 4.5 mV to 5.5 mV below the differential taps FP8 - FN8 at each search step, with the residue common mode 0.2 mV to 0.8 mV above F0. About 1.6 mV of that is the common-mode shift; the rest is the bow of the fine ladder under the whole flash, whose FP8, FN8 midpoint sits below F0 while 31 comparators pull on the string (note 'Search judged on the wrong margin, trim off centre after extraction'). The model bench bisects each comparator on a ladder that carries only its own group of eight, so its offset of comparator 24 (−0.4 mV) leaves most of that bow out. One trim code is about 1.25 mV at threshold 24.

**Fix.** None at the time; the row trim_agreement stood in signoff/pending.

**First attempt, no fix.** The whole fine flash (astep_flash_fine) was put on the fine ladder at TRIM 16, at ss_cold without mismatch, with one residue source of 300 Ω for all 31 comparators, clocked every 16 ns, and the residue swept through threshold 24 in 1 mV steps up and down (one run, scratch deck not kept). Comparator 24 tripped between +1 mV and +2 mV above its taps going up and below 0 mV going down, against −0.4 mV in the model's group of eight. A higher threshold 24 lowers the TRIM, so the static load of the whole flash does not explain a transistor TRIM 3 codes above the model's. The converter's 200 ns period, with the kick of the fine comparators recovering between decisions, and the residue common mode at the decision are the next suspects.

**What moved it.** In the CI run of 2026-12-25 the model's TRIM is one code from the transistors' at every corner: 16 against 15 at tt, 19 against 20 at ss_cold, 18 against 17 at ss_hot and 14 against 13 at ff_cold, and the row is met. Three changes came between: the DAC units and the residue now hold through the fine decision, so comparator 24 no longer decides on a residue that the opening switches move (CR2, CR8); TRIM is taken on P2 rising, so the trim switches no longer draw on VREFP and VREFN while the array samples them (CR9, reference_hold within 23 µV); and the fine ladder is 20 kOhm with its middle tap held by a divider from VCM, so the taps are settled at each decision (CR3, tap_excursion within 0.22 mV). Their shares of the 3 codes were not separated. The transistors' TRIM now lies at or one below the code that its own readings call for (16, 20, 17, 13), and the model's noiseless TRIM one code above or below the transistors'.

