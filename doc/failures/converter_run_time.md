# Converter run over its CPU budget

**Seen.** The first whole-converter run at tt was stopped after 30 minutes, against a budget of 16 minutes a corner.

**Cause.** Without a maximum step ngspice took the print step of 0.2 ns as its largest step, and with XSPICE devices present it lowers its truncation tolerance to 1, so it took about 4,000 points a microsecond. Expanding the kit's mismatch parameters for about 1,800 devices took another 40 s to 80 s.

**Fix.** The bench gives the transient a 1 ns maximum step, uses trapezoidal integration and sets xtrtol = 7, which returns the XSPICE devices to the usual tolerance. The reset after the supply ramp is the datasheet's minimum of 2 us. A run at tt now takes about 7.5 minutes of CPU.
