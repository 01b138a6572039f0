# Sample phase rising 5.5 ns after CLK

**Seen.** In the clock bench P1 rose 5.5 ns after CLK at tt instead of about 3 ns, and the phases had 0.5 ns edges into 1 pF.

**Cause.** Each L = 0.7 um inverter pair of the delay chain took about 0.75 ns, and the last buffer stage was too small.

**Fix.** The chain uses L = 0.55, 0.3 and 0.8 um pairs, and the final stage is Wn = 16 um, Wp = 46 um. Edges are under 0.3 ns at tt.
