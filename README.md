# astep

astep is an 8-bit, 5 MS/s fully differential two-step flash ADC on SKY130 that calibrates its inter-stage gain at power-up. It digitises the received-power and laser-bias monitor channels of an optical transceiver. Full scale is 1.6 V differential around 0.9 V, so one LSB is 6.25 mV.

## 1. Design

The input is sampled by bootstrapped NMOS gates onto the capacitor array of the residue stage. On the same edge a 4-bit coarse flash compares the live input with the taps of a res_high_po ladder. The residue stage, a switched-capacitor multiplying DAC with a gain of 8 around a two-stage Miller OTA with switched-capacitor CMFB, subtracts the coarse estimate and amplifies the rest. A 5-bit fine flash with one bit of redundancy resolves the residue over 200 mV of input, so coarse errors up to 50 mV are corrected. Every comparator is a differential-difference StrongARM latch with no preamplifier. At power-up the logic trims the span of the fine ladder to the gain of the residue stage in a five-step binary search.

```
  VINP VINN          VREFP VREFN VCM                          CLK  RST_N
    |    |              |     |    |                            |     |
    +----+--[ residue stage x8 ]----------+--[ fine flash 31 ]---+     |
    |       16 units and Cf = 2 units      |   fine ladder with   |     |
    |       bootstrapped input gates, OTA  |   5-bit end trims    | FINE|
    |       auto-zeroed, SC CMFB           |        ^ TRIM        v     v
    +--[ coarse flash 15 ]-- COARSE ------>+--[ calibration logic, encoders,
        coarse ladder                           correction adder ]--> D[7:0] VALID CAL_DONE
  bias (self-biased), clock phases (non-overlapping), bootstraps, switch drivers
```

The blocks are listed below, one subcircuit a file in spice/ and the logic in rtl/.

| Block | File | Function |
|---|---|---|
| astep | spice/astep.spice | top level: core and logic |
| astep_core | spice/astep_core.spice | analog converter below the logic |
| astep_clock | spice/astep_clock.spice | non-overlapping phases, comparator clocks, CAL taken at the sampling edge |
| astep_bias | spice/astep_bias.spice | beta-multiplier current reference with start-up |
| astep_residue | spice/astep_residue.spice | MIM array, input and DAC switches, drivers, SC CMFB |
| astep_ota | spice/astep_ota.spice | two-stage Miller OTA with switched sample-phase compensation |
| astep_bootstrap | spice/astep_bootstrap.spice | holds an NMOS gate at VDD above its source |
| astep_comparator | spice/astep_comparator.spice | differential-difference StrongARM with static tail, steering cascodes and done gate, SR latch |
| astep_flash_coarse, astep_flash_fine | spice/ | 15 and 31 comparators |
| astep_ladder_coarse, astep_ladder_fine | spice/ | res_high_po ladders, fine one with 5-bit end trims |
| astep_logic | rtl/astep_logic.sv | reset synchroniser, trim search, encoders, correction adder |

The ports of the top level are given below.

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.71 V to 1.89 V |
| VINP, VINN | analog input | 0.9 V ± 0.4 V each |
| VREFP, VREFN, VCM | bench reference | 1.30 V, 0.50 V, 0.90 V |
| CLK | clock input | 5 MHz, 50 % duty cycle |
| RST_N | reset input | asserts at once, releases through one flip-flop; low for at least 2 µs after VDD reaches 1.71 V, with CLK and the references running |
| D[7:0] | output | offset binary, 0 at −0.8 V |
| VALID | output | high while D holds a calibrated conversion |
| CAL_DONE | output | high once calibration has finished, at the sixth falling CLK edge after RST_N rises |
