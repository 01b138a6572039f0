# Fine comparator decisions depend on the one before

**Seen.** Bisecting the trip points of the fine comparators with one transient a trial, each started from the operating point, gave offsets of up to 18 mV (tt, sample 1, comparators 1 to 8). The same comparators clocked every 16 ns in one transient gave offsets within 6 mV, and comparator 2 moved from +17 mV to +2.3 mV. With its input held 10 mV above its taps, comparator 2 answered "below" in the first decision after the operating point and "above" in every later one.

Clocked periodically, comparator 5 answered with its previous decision for inputs within about 2 mV of its trip point: at +0.75 mV and +1.5 mV it said "above" after a strong "above" and "below" after a strong "below", at +3 mV "above" both times. The band was the same with periods of 16 ns, 50 ns, 100 ns and 200 ns, so it is not the recovery of the ladder taps.

**Cause.** The operating point with CK low is not the state that the comparator returns to after a decision, so the first decision of a transient is not a periodic one. The 2 mV memory came from the SR latch: its NOR gates sat on ON and OP, and their load then depended on the state that the last decision left (note 'Fine-comparator offset above 12 mV').

**Fix.** Inverters now buffer ON and OP to the SR latch; the trip point after a strong "above" and after a strong "below" differs by 0.00 mV at ss_hot, against 2.5 mV before (scratch runs on the comparator bench's circuit). The model bench still bisects in one transient per circuit and throws the first decision away. The comparator bench already reads the second decision of each transient.
