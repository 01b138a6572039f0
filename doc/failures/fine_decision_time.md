# Fine decisions cut short by the sample phase

**Seen.** The comparator deck gave 2.1 ns at tt and 3.1 ns at ss_cold from CK to a decided latch at 1 mV of overdrive, with 30 uA in the tail. The sample phase began 3.5 ns after CLK rose, when the OTA leaves the residue and goes to unity gain, and the fine comparators were clocked 0.6 ns after CLK.

**Cause.** The static tail of the comparator sets the decision time, and 30 uA is what the power budget allows for 46 comparators.

**Fix.** The sample phase and its auto-zero now begin about 5.3 ns after CLK rises (clock bench, tt), which costs 2 ns of the 97 ns of tracking. The fine comparators reset 1.7 ns after CLK falls, after the auto-zero switches have opened, so their reset no longer reaches the stored offset.
