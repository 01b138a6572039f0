# Reset removal margin lost in routing

**Seen.** With a hold margin of 0.10 ns, the flow found no hold path to repair after the clock tree, but the routed layout had 0.085 ns of slack at the fast corner. The path was the removal check of a D register against the synchronised reset, which is released on the same falling edge that clocks the register.

**Cause.** The reset fans out to 23 registers through one buffer. The routed parasitics of that net and of the clock tree moved the check by more than the 0.10 ns that the margin had left, and no repair runs after detailed routing.

**Fix.** HOLD_SLACK_MARGIN is 0.25 ns. The repair after the clock tree now adds 13 hold buffers, and the worst hold slack after routing is 0.26 ns at the fast corner, with 0.44 ns on the reset removal.
