# Fine-comparator offset above 12 mV

**Seen.** The comparator bench (outermost fine comparator, 30 samples) gave these figures, the worst side of the mean plus or minus 3 sigma. Attempts 1, 3 and 4 were at ss_cold alone.

| Attempt | Comparator | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 1 | static tail, inputs 12 um2 | 13.3 mV | not run | not run |
| 2 | steering cascodes and done gate, inputs 12 um2 | 13.6 mV | 19.4 mV | 14.8 mV |
| 3 | as 2, inputs 24 um2 | 14.5 mV | not run | not run |
| 4 | as 2, latch devices of 1 um2 | 12.3 mV | not run | not run |

**Cause.** Only the high-side pair of the quad conducts at the outermost threshold, so the inputs give about 1.4 times the threshold spread of one device. The integration on X and Y before the done gate trips gives a gain of only about 11, so the latch, its reset devices and the done gate add about as much as the inputs; doubling the input area changed nothing that 30 samples resolve. At ss_hot the gain is lower still.

**Fix.** Not found yet. Attempt 4 also slowed the decision at ss_cold to 5.7 ns, too close to the sample phase, so the design keeps attempt 2. The row fine_offset stays open with the figures of attempt 2.
