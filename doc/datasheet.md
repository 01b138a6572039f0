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

The input is sampled at each falling edge of CLK. The coarse decision is taken by the logic at the next rising edge, where the fine flash fires on the settled and held residue, and D is formed at the falling edge after that, one clock after the sample. The phases of one conversion are given below.

| Event | Time |
|---|---|
| Input switches open, input sampled | 0.5 ns after CLK falls |
| Coarse comparators fire | 1 ns after CLK falls |
| Amplify phase, TRIM taken into the core's flip-flops | from 3 ns after CLK falls |
| Residue settled to 0.2 % | within 70 ns of the amplify phase |
| CMFB sample ends | 34 ns to 41 ns before CLK rises |
| Fine comparators fire, COARSE taken | CLK rises |
| DAC units, and the residue with them, held | until 21 ns to 26 ns after CLK rises |
| Sample phase | from about 3 ns later until CLK falls, 72 ns to 77 ns |
| D and VALID updated | next CLK fall |

The clock's half-period RC timers set the end of the DAC phase and of the CMFB sample; the ranges are the clock bench's over the corners and the crossings of 'astep corner crossings'. The fine comparators decide within 6 ns at 0.1 mV of overdrive at every corner (row fine_decision), so three decisions fit in the held window.

## 4. Power-up and calibration

RST_N must be held low for at least 2 µs after VDD reaches 1.71 V, with CLK and the references running. During that time the logic holds CAL = 1 and TRIM = 16, and the residue stage's common-mode loop settles. From a 10 ns supply step it is within 0.25 mV of its final value by 1.8 µs at ss_hot, the slowest corner (schematic runs, note 'Residue common mode off the fine ladder and unsettled after reset').

After RST_N rises, the first five conversions are the steps of the search. In calibration the residue stage samples VREFP and VREFN and forces a coarse count of 15, which gives a residue of 0.4 g at threshold 24 of the fine flash, where g is the stage's gain over 8. Each step keeps a bit of TRIM when comparator 24 trips; the core takes the new TRIM into five flip-flops on the rising edge of the amplify phase, so the trim switches never move while the array samples VREFP and VREFN. CAL falls after the fifth sample, CAL_DONE rises at the sixth falling edge of CLK, and VALID rises at the seventh with the first calibrated code. Taking RST_N low at any time restarts the search.

The trim moves the fine ladder's span s = 32 R_f / (30 R_f + 2 R_end) in 32 steps from 0.906 to 1.003, with code 16 at 0.953, the typical gain of the extracted residue stage.

## 5. Performance

Every row of the specification and of the project is given below with its worst figure over the corners and samples it is judged at. All figures come from the CI run of 2026-12-25 (`.ci/run` in a clean clone, commit "Model residue circuit runs three periods before its first conversion"). "Extracted" means the residue stage was simulated from its layout extraction (capacitance only) with the other blocks as schematics; noise is an estimate from .noise plus kT/C.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| DC levels at typical | at most 0.5 LSB | 0 LSB | tt | transistors, extracted | met |
| DC levels at every corner | at most 1 LSB | 0 LSB | all four | transistors, extracted | met |
| conversions to calibrate | at most 6 | 6 | all four | transistors, extracted | met |
| wrong search decisions | 0 | 0 | all four | transistors, extracted | met |
| power at 5 MS/s | at most 7 mW | 3.60 mW | tt | transistors, extracted | met |
| model against transistors, DC levels | at most 1 LSB | 0 LSB | all four | model and transistors | met |
| model TRIM against transistors' TRIM | at most 1 code | 1 code | all four | model and transistors | met |
| δ at the search decisions less δ at +0.4 V | within ±0.5 mV | −0.32 mV | ss_hot | transistors, extracted | met |
| δ at a residue near 0 | within ±1 mV | 0.94 mV | ss_cold | transistors, extracted | met |
| residue move from CLK rising to comparator 24's decision | at most 0.3 mV | 20.1 mV | ss_hot | transistors, extracted | missed |
| VREFP − VREFN at a search decision against its sample | at most 40 µV | 23.1 µV | ff_cold | transistors, extracted | met |
| F0, FP8, FN8 before a decision against idle | at most 0.3 mV | 0.22 mV | tt | transistors, extracted | met |
| DAC phase held after CLK rises | at least 18 ns | 21.4 ns | ff_cold | schematic | met |
| CMFB sample ended before CLK rises | at least 25 ns | 35.3 ns | ss_hot | schematic | met |
| fine-ladder recovery time constant | at most 9.7 ns | 7.43 ns | ss_hot | schematic | met |
| share left by a shorted trim segment | at most 0.1 | 0.094 | ss_cold | schematic | met |
| input-referred noise (estimate) | at most 1 mV rms | 0.42 mV | ff_cold | extracted | met |
| fine-comparator offset, 3 sigma | within ±12 mV | 7.84 mV | ss_hot, 30 samples | schematic, mismatch | met |
| fine-comparator decision at 0.1 mV | at most 6 ns | 4.99 ns | ss_cold | schematic | met |
| settling to 0.2 % | at most 70 ns | 30.9 ns | ss_cold | extracted | met |
| phase margin, amplify | at least 60 deg | 87.1 deg | ss_hot | extracted | met |
| phase margin, sample | at least 45 deg | 62.4 deg | ff_cold | extracted | met |
| phase margin, CMFB | at least 45 deg | 70.8 deg | ff_cold | extracted | met |
| phase margin, CMFB replica | at least 45 deg | 58.5 deg | ff_cold | extracted | met |
| bias start-up after a 10 ns step | at most 2 µs | 0.092 µs | ss_hot | schematic | met |
| DNL, 6 dies a corner | below 0.5 LSB | 0.41 LSB | ff_cold sample 3 | model | met |
| DNL at typical, 2 dies | below 0.5 LSB | 0.22 LSB | tt sample 1 | model | met |
| SNDR at 1 MHz | at least 47 dB | 48.94 dB | ff_cold sample 3 | model | met |
| SNDR, stretch | at least 48.5 dB | 48.94 dB | ff_cold sample 3 | model | met |
| model TRIM from either end of the range | at least 1 code | 7 codes | ss_cold sample 6 | model | met |
| logic bench around the model | 0 failures | 0 | Icarus | RTL and model | met |
| unknown outputs after reset | 0 | 0 | Icarus | RTL | met |
| routing violations | 0 | 0 | sky130hd flow | logic layout | met |
| setup slack, 5 % derate | at least 0 ns | 10.08 ns | fast corner | logic layout | met |
| hold slack, 5 % derate | at least 0 ns | 0.26 ns | fast corner | logic layout | met |
| DRC and LVS of the residue stage | clean, matched | clean, matched | | layout | met |

δ is the residue common mode less the fine ladder's middle tap. The model bisects its comparator offsets in 7 steps, to about ±0.4 mV at the residue. In the comparator bench's circuit the trip point no longer depends on the last decision (0.00 mV against 2.5 mV before, note 'Fine comparator decisions depend on the one before'); the model's own bisection was not checked against a monotonic sweep again (note 'Comparator offsets of the model uncertain by a few mV').

The TRIM that each search ended at is given below; the model's is its own noiseless calibration of the same corner in the converter bench.

| Corner | Transistors | Called for by the run's readings | Model | Model dies, 6 samples |
|---|---|---|---|---|
| tt | 15 | 16 | 16 | 10 to 20 |
| ss_cold | 20 | 20 | 19 | 15 to 24 |
| ss_hot | 17 | 17 | 18 | 11 to 20 |
| ff_cold | 13 | 13 | 14 | 10 to 16 |

## 6. Curves

The plots below are made by `make datasheet-plots` (scripts/datasheet_plots.py) and by `make layout-png` and `make flow-png` from the built layouts. The settling, TRIM, DNL and spectrum plots were made from the run folders of the CI run of section 5.

The residue stage's response to a full-scale step, extracted, at ss_cold, is shown below. The dashed line is the 0.2 % band.

![residue settling](astep_residue_settling.png)

The TRIM that the search found at each corner, beside the code that the residue and threshold-24 taps of the same run call for, is shown below. The dashed line is code 16.

![TRIM against corner](astep_trim_corners.png)

The DNL of the model die with the worst DNL of that run, ff_cold sample 3 (0.41 LSB at code 175, TRIM 16), is shown below. The dashed lines are the ±0.5 LSB limit.

![DNL against code](astep_dnl.png)

The spectrum of the same die's 4096-point sine in bin 821 (1.002 MHz) at full scale less half an LSB is shown below. Its SNDR is 48.9 dB.

![spectrum at 1 MHz](astep_spectrum.png)

The drawn residue stage (53 929 µm²) and the logic after the OpenROAD flow are shown below.

![residue stage layout](astep_residue_layout.png)

![logic layout](astep_logic_layout.png)

## 7. Unmet

The figures below are not met, and each stands in signoff/pending with its reason.

- The residue moves toward zero by 12.6 mV to 20.1 mV between CLK rising and comparator 24's decision against 0.3 mV: the fine flash's input devices pull it through their gate-drain capacitance as the comparators integrate. The tails and input stage around the decision come next.
- At the crossing ss_cold_plow a shorted trim segment keeps 0.12 of its resistance against 0.1, and at ff_hot_low the common mode at the search decisions is 0.52 mV from that at +0.4 V against 0.5 mV ('astep corner crossings'); the CI corners meet both.
- The model's comparator decision noise is the architecture's budget, not a simulation.
- A model die takes 2.9 to 8.9 CPU minutes against the 1.5 minutes planned, and `.ci/run` takes 46 minutes against 30; the clock's timers triple the Newton iterations at ff_cold.
