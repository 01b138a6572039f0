# 22 mA from the reference before the supply

**Seen.** The first converter run drew 22 mA from VREFP at the operating point, with VDD still at 0 V.

**Cause.** The bench applied the reference before the supply ramp, so VREFP fed VDD through the drain junctions of the pfet DAC switches.

**Fix.** The converter bench ramps the references and the input with the supply, as a board does.
