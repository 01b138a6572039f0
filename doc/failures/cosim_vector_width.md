# Logic outputs frozen in d_cosim

**Seen.** With one 48-bit input vector on the co-simulated logic, CAL and CAL_DONE never moved in the ngspice run.

**Cause.** The Icarus shim of d_cosim passes at most 32 bits a port.

**Fix.** The wrapper astep_logic_cosim takes two input vectors, {CLK, RST_N, COARSE} and FINE, in declaration order.
