# Fine-comparator offset above 12 mV

**Seen.** The comparator bench (outermost fine comparator, 30 samples) gave these figures, the worst side of the mean plus or minus 3 sigma. Attempts 1, 3 and 4 were at ss_cold alone; attempt 5's figures are from the CI run of 2026-12-25.

| Attempt | Comparator | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 1 | static tail, inputs 12 um2 | 13.3 mV | not run | not run |
| 2 | steering cascodes and done gate, inputs 12 um2 | 13.6 mV | 19.4 mV | 14.8 mV |
| 3 | as 2, inputs 24 um2 | 14.5 mV | not run | not run |
| 4 | as 2, latch devices of 1 um2 | 12.3 mV | not run | not run |
| 5 | as 2, inputs 24 um2, cascodes, followers and latch NMOS 1 um2, SR latch behind inverters | 7.06 mV | 7.84 mV | 7.11 mV |

**Budget.** Each device's share is the shift of the trip point for a shift of one sigma of its threshold, from the kit's mismatch coefficients for its W and L: a source in series with the device's gate, the trip point bisected in 14 steps of one transient each, at +1 and -1 sigma, half the difference. The first decision of each transient was a strong "below", as in the converter. Shares were summed in power within each group and over the groups. These runs were made with a scratch script outside the project, on the comparator bench's circuit. Attempt 2's budget has every device. Attempt 5's leaves out the tail, the low-side pair of the quad, which is off at this threshold, and all of the done gate but one pull-up and one stack device, and has the SR latch's NOR gates at ss_cold alone; in attempt 2 these together gave under 0.1 mV.

| Group | Attempt 2, ss_cold | Attempt 2, ss_hot | Attempt 5, ss_cold | Attempt 5, ss_hot |
|---|---|---|---|---|
| input quad | 2.87 mV | 2.86 mV | 2.01 mV | 2.01 mV |
| steering cascodes | 1.55 mV | 2.89 mV | 0.32 mV | 0.74 mV |
| dump followers | 1.48 mV | 2.38 mV | 0.62 mV | 0.97 mV |
| latch NMOS | 1.53 mV | 2.30 mV | 0.91 mV | 1.27 mV |
| weak pull-downs | 0.10 mV | 0.53 mV | 0.10 mV | 0.34 mV |
| MIM X/Y | 0.13 mV | 0.21 mV | 0.10 mV | 0.17 mV |
| latch PMOS, reset, done gate, SR latch | 0.06 mV | 0.11 mV | 0.07 mV | 0.12 mV |
| sum in power | 3.90 mV | 5.27 mV | 2.32 mV | 2.70 mV |
| 30-sample sigma, comparator bench | 3.9 mV | 5.8 mV | 2.24 mV | 2.47 mV |

**Cause.** Only the high-side pair of the quad conducts at the outermost threshold, so each input device's share is twice its threshold spread. Behind the quad, the steering cascodes and dump followers (1 x 0.15 um) and the latch NMOS (1 x 0.3 um) each added about as much as the quad, and more at ss_hot, where the integration on X and Y gives less gain before the latch takes over. Doubling the input area alone (attempt 3) could not show through them. The SR latch's NOR gates sat on ON and OP, whose load then depended on the last decision: the trip point moved by 2.5 mV between a preceding "above" and "below" at ss_hot, and by 1.1 mV to 1.2 mV in the mean.

**Fix.** Attempt 5. The steering cascodes and dump followers are 2 x 0.5 um, the latch NMOS 2 x 0.5 um and the weak pull-downs 1 x 1 um, which take their shares below the quad's; the inputs are 24 um2; X and Y carry 5 fF instead of 13 fF, so the decision stays as fast. Inverters buffer ON and OP to the SR latch, which takes the memory to 0.00 mV and the mean offset to -0.05 mV (scratch runs at ss_hot). The decision at 0.1 mV either side of the trip point takes 4.99 ns at ss_cold, 3.69 ns at ss_hot, 2.62 ns at ff_cold and 3.08 ns at tt (comparator bench, nominal, same CI run), inside the 6 ns that the held residue allows (row fine_decision). Each input adds 82 fF at tt against 42 fF before; the residue, noise and stability benches carry the doubled flash load. The model's characterisation held its own copy of the fine comparators' width (12 um) and of their load on the residue (1.4 pF); it was found by reading bench/characterise.tcl before the CI run and brought to 24 um and 2.6 pF. The fine ladder then recovered too slowly (note 'Fine ladder too slow under the resized flash').
