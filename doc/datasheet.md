# astep datasheet

## 1. Design

astep is a fully differential 8-bit, 5 MS/s two-step flash ADC on SKY130 that calibrates its inter-stage gain at power-up. It digitises the monitor channels of an optical transceiver. Full scale is 1.6 V differential around 0.9 V, so one LSB is 6.25 mV.

The input is sampled through transmission gates, whose NMOS sides are bootstrapped, onto the capacitor array of the residue stage. On the same edge a 4-bit coarse flash compares the live input with the taps of a res_high_po ladder. The residue stage subtracts the coarse estimate and amplifies the rest by 8 around a two-stage Miller OTA with switched-capacitor common-mode feedback. A 5-bit fine flash with one bit of redundancy resolves the residue over 200 mV of input, so coarse errors up to ±50 mV are corrected. Every comparator is a differential-difference StrongARM latch with no preamplifier. At power-up the logic trims the span of the fine ladder to the gain of the residue stage in a five-step binary search.

```
  VINP VINN          VREFP VREFN VCM                          CLK  RST_N
    |    |              |     |    |                            |     |
    +----+--[ residue stage x8 ]----------+--[ fine flash 31 ]---+     |
    |       16 units and Cf = 2 units      |   fine ladder with   |     |
    |       input TGs, bootstrapped NMOS,  |   5-bit end trims    | FINE|
    |       OTA auto-zeroed, replica CMFB  |        ^ TRIM        v     v
    +--[ coarse flash 15 ]-- COARSE ------>+--[ calibration logic, encoders,
        coarse ladder                           correction adder ]--> D[7:0] VALID CAL_DONE
```

With k coarse comparators tripped and f fine ones, the residue and the output code are

    r = 8 (VINP − VINN) − 0.4 (2k − 15)  V
    D = min(255, max(0, 16k + f − 8))

## 2. Ports

The ports of the top level are given below.

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.71 V to 1.89 V |
| VINP, VINN | analog input | 0.9 V ± 0.4 V each |
| VREFP, VREFN, VCM | reference inputs | 1.30 V, 0.50 V, 0.90 V |
| CLK | clock input | 5 MHz, 50 % duty cycle |
| RST_N | reset input | asserts at once, releases through one flip-flop on a falling CLK edge |
| D[7:0] | output | offset binary, 0 at −0.8 V |
| VALID | output | high while D holds a calibrated conversion |
| CAL_DONE | output | high once calibration has finished |

## 3. Timing

The input is sampled at each falling edge of CLK. The coarse decision is taken by the logic at the next rising edge, where the fine flash fires on the settled residue, and D is formed at the falling edge after that, one clock after the sample. The phases of one conversion are given below.

| Event | Time |
|---|---|
| Sample phase | CLK high |
| Input switches open, input sampled | 0.5 ns after CLK falls |
| Coarse comparators fire | 1 ns after CLK falls |
| Amplify phase | from 3 ns after CLK falls |
| Residue settled to 0.2 % | within 70 ns of the amplify phase |
| Fine comparators fire, COARSE taken | CLK rises |
| D and VALID updated | next CLK fall |

## 4. Power-up and calibration

RST_N must be held low for at least 2 µs after VDD reaches 1.71 V, with CLK and the references running. During that time the logic holds CAL = 1 and TRIM = 16, and the residue stage's common-mode loop settles. From a 10 ns supply step it is within 0.25 mV of its final value by 1.8 µs at ss_hot, the slowest corner (schematic runs, note 'Residue common mode off the fine ladder and unsettled after reset').

After RST_N rises, the first five conversions are the steps of the search. In calibration the residue stage samples VREFP and VREFN and forces a coarse count of 15, which gives a residue of 0.4 g at threshold 24 of the fine flash, where g is the stage's gain over 8. Each step keeps a bit of TRIM when comparator 24 trips. CAL falls after the fifth sample, CAL_DONE rises at the sixth falling edge of CLK, and VALID rises at the seventh with the first calibrated code. Taking RST_N low at any time restarts the search.

The trim moves the fine ladder's span s = 32 R_f / (30 R_f + 2 R_end) in 32 steps from 0.906 to 1.003, with code 16 at 0.953, the typical gain of the extracted residue stage.

## 5. Performance

MODEL_TABLE

## 6. Curves

The plots below are made by `make datasheet-plots` (scripts/datasheet_plots.py) from the run folders of the CI run named in section 5, and by `make layout-png` from the built layout.

PLOTS

## 7. Unmet

UNMET
