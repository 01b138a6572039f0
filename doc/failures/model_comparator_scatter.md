# Comparator offsets of the model uncertain by a few mV

**Seen.** At ff_cold, sample 5, the model bench read comparator 24 at +10.9 mV from its taps in the CI run of commit "Pending: model rows as the model runs stand; datasheet draft", and the die's DNL was 0.77 LSB, 0.67 LSB of it the span term that calibration takes from comparator 24. The same die and circuit read −1.9 mV once the comparator circuits ran on KLU, and −2.6 mV with KLU and the ±48 mV window; a clock period of 32 ns or 48 ns in place of 16 ns gave −1.9 mV to −5.6 mV. A monotonic sweep of the same circuit in 2 mV steps tripped between +2 mV and +4 mV going up and between 0 and +2 mV going down. Over the 46 comparators of that die, two decisions a trial (the second read) against one moved 7 trip points by more than 3 mV, the largest by 6 mV (one run each, scratch decks not kept).

**Cause.** Each decision carries part of the one before (note 'Fine comparator decisions depend on the one before'). A bisection steps the input by 24 mV, 12 mV, 6 mV and so on with alternating sign, so within a few mV of the trip point the outcome follows the history, and a solver's rounding can tip the first decision at the rest input, after which the bisection settles in another place. The ±2 mV band of the first estimate is ±3 mV on most comparators and reached 9 mV on comparator 24 of this die.

**Effect.** Comparator 24 sets the span, so its error enters the boundary codes at about 40 LSB/V: ±3 mV is ±0.12 LSB of DNL, and the 0.77 LSB of that run came from a reading about 9 mV off. With KLU the die gives 0.28 LSB.

**Fix.** None yet. The dnl row is met in the CI run named in the README with its worst die at 0.45 LSB, closer to the limit than this uncertainty. A sound measurement would settle each comparator's input from one side before every trial, or sweep it both ways, at several times the decisions of the bisection.
