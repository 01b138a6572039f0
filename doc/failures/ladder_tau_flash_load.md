# Fine ladder too slow under the resized flash

**Seen.** With the fine comparators' inputs at 24 um2, the fine-ladder deck at ss_hot gave a recovery time constant of 9.91 ns against the 9.7 ns of ladder_tau (F0 9.28 ns at 1.71 V, FP8 5.26 ns); it had been 8.37 ns with inputs of 12 um2 (`signoff sim signoff/astep.toml ladder_fine --corner ss_hot`).

**Cause.** Each input now adds 82 fF at tt against 42 fF, and F0 also carries the CMFB capacitors and the replica's gate. F0's resistance was set by the centre divider, two chains of five elements of two res_high_po each from VCM: 2.2 kohm, about 1.5 kohm with the string's 5 kohm.

**Fix.** Three res_high_po in each element of the divider: 1.47 kohm from VCM, about 1.1 kohm with the string. The divider draws no current at balance, so the reference pins and the trim steps are unchanged. The same deck gave 7.43 ns at ss_hot (F0 6.86 ns), and the CI run of 2026-12-25 5.03 ns to 7.43 ns over the four corners; at the crossings 4.74 ns to 7.69 ns.
