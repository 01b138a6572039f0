# astep

astep is an 8-bit, 5 MS/s fully differential two-step flash ADC on SKY130 that calibrates its inter-stage gain at power-up. It digitises the received-power and laser-bias monitor channels of an optical transceiver. Full scale is 1.6 V differential around 0.9 V, so one LSB is 6.25 mV.

## 1. Design

The input is sampled through transmission gates, whose NMOS sides are bootstrapped, onto the capacitor array of the residue stage. On the same edge a 4-bit coarse flash compares the live input with the taps of a res_high_po ladder. The residue stage, a switched-capacitor multiplying DAC with a gain of 8 around a two-stage Miller OTA, subtracts the coarse estimate and amplifies the rest. Its switched-capacitor CMFB takes the fine ladder's middle tap as reference and its NB from a replica of the OTA's second stage. A 5-bit fine flash with one bit of redundancy resolves the residue over 200 mV of input, so coarse errors up to 50 mV are corrected. Every comparator is a differential-difference StrongARM latch with no preamplifier. At power-up the logic trims the span of the fine ladder to the gain of the residue stage in a five-step binary search. The residue stage is drawn and every bench that uses it simulates its extraction.

```
  VINP VINN          VREFP VREFN VCM                          CLK  RST_N
    |    |              |     |    |                            |     |
    +----+--[ residue stage x8 ]----------+--[ fine flash 31 ]---+     |
    |       16 units and Cf = 2 units      |   fine ladder with   |     |
    |       input TGs, bootstrapped NMOS,  |   5-bit end trims    | FINE|
    |       OTA auto-zeroed, replica CMFB  |        ^ TRIM        v     v
    +--[ coarse flash 15 ]-- COARSE ------>+--[ calibration logic, encoders,
        coarse ladder                           correction adder ]--> D[7:0] VALID CAL_DONE
  bias (self-biased), clock phases (non-overlapping), bootstraps, switch drivers
```

The blocks are listed below, one subcircuit a file in spice/, the logic in rtl/ and the layout scripts in layout/.

| Block | File | Function |
|---|---|---|
| astep | spice/astep.spice | top level: core and logic |
| astep_core | spice/astep_core.spice | analog converter below the logic; TRIM taken into five flip-flops on P2 rising |
| astep_clock | spice/astep_clock.spice | non-overlapping phases, comparator clocks, CAL taken at the sampling edge; half-period RC timers hold the DAC phase past CLK rising and end the CMFB sample (P2C) before it |
| astep_bias | spice/astep_bias.spice | beta-multiplier current reference with start-up |
| astep_residue | spice/astep_residue.spice, layout/astep_residue.tcl | MIM array, input gates, DAC units, drivers, SC CMFB; drawn |
| astep_dac_unit | spice/astep_dac_unit.spice | one DAC unit's switches and drivers, repeated as instances |
| astep_ota | spice/astep_ota.spice | two-stage Miller OTA with switched sample-phase compensation |
| astep_cm_replica | spice/astep_cm_replica.spice | replica of the OTA's second stage that sets NB for the CMFB |
| astep_bootstrap | spice/astep_bootstrap.spice | holds an NMOS gate at VDD above its source |
| astep_comparator | spice/astep_comparator.spice | differential-difference StrongARM with static tail, steering cascodes and done gate, SR latch behind inverters; fine inputs 24 um2 |
| astep_flash_coarse, astep_flash_fine | spice/ | 15 and 31 comparators |
| astep_ladder_coarse, astep_ladder_fine | spice/ | res_high_po ladders; the fine one 20 kohm with 5-bit end trims, code 16 at a span of 0.953, and a centre divider from VCM to F0 |
| astep_logic | rtl/astep_logic.sv | reset synchroniser, trim search, encoders, correction adder |
| astep_frontend | model/astep_frontend.sv | real-number model of astep_core, parameters from block simulations |
| astep_model | model/astep_model.sv | astep_frontend with astep_logic |

The ports of the top level are given below.

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.71 V to 1.89 V |
| VINP, VINN | analog input | 0.9 V ± 0.4 V each |
| VREFP, VREFN, VCM | bench reference | 1.30 V, 0.50 V, 0.90 V |
| CLK | clock input | 5 MHz, 50 % duty cycle |
| RST_N | reset input | asserts at once, releases through one flip-flop; low for at least 2 µs after VDD reaches 1.71 V, with CLK and the references running (the CMFB settles within 0.25 mV by 1.8 µs after a 10 ns supply step at ss_hot) |
| D[7:0] | output | offset binary, 0 at −0.8 V |
| VALID | output | high while D holds a calibrated conversion |
| CAL_DONE | output | high once calibration has finished, at the sixth falling CLK edge after RST_N rises |

## 2. Results

The figures below are the worst over the corners and samples that each row is judged at, from the CI run of 2026-12-25 (`.ci/run` in a clean clone with an empty HOME, commit "Model residue circuit runs three periods before its first conversion"). The residue stage is simulated from its extraction (capacitance only) in every bench that uses it: converter, model, residue, stability and noise. The bias, clock, comparators and ladders are simulated from their schematics, so signoff prints "on the schematic" for those rows too. The datasheet gives the same rows with their sources. Rows marked "project" are the project's own, held in signoff/astep.toml.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| dc_levels_tt, code error at 8 levels | at most 0.5 LSB | 0 LSB | tt | extracted residue stage | met |
| dc_levels, code error at 8 levels | at most 1 LSB | 0 LSB | every corner | extracted residue stage | met |
| cal_conversions | at most 6 | 6 | every corner | extracted residue stage | met |
| cal_search, wrong search decisions (project) | 0 | 0 | every corner | extracted residue stage | met |
| power at 5 MS/s | at most 7 mW | 3.60 mW | tt | extracted residue stage | met |
| model_agreement, code difference at 8 levels | at most 1 LSB | 0 LSB | every corner | model and transistors | met |
| trim_agreement, model TRIM against transistors' (project) | at most 1 code | 1 code | every corner | model and transistors | met |
| cm_search, δ at the search decisions less δ at +0.4 V (project) | within ±0.5 mV | −0.32 mV | ss_hot | extracted residue stage | met |
| cm_zero, δ at a residue near 0 (project) | within ±1 mV | 0.94 mV | ss_cold | extracted residue stage | met |
| residue_hold, residue move to comparator 24's decision (project) | at most 0.3 mV | 20.1 mV | ss_hot | extracted residue stage | missed, listed |
| reference_hold, VREFP − VREFN at a search decision against its sample (project) | at most 40 µV | 23.1 µV | ff_cold | extracted residue stage | met |
| tap_excursion, F0, FP8, FN8 before a decision against idle (project) | at most 0.3 mV | 0.22 mV | tt | extracted residue stage | met |
| dac_window, DAC phase held after CLK rises (project) | at least 18 ns | 21.4 ns | ff_cold | schematic | met |
| cmfb_lead, CMFB sample ended before CLK rises (project) | at least 25 ns | 35.3 ns | ss_hot | schematic | met |
| ladder_tau, fine-ladder recovery (project) | at most 9.7 ns | 7.43 ns | ss_hot | schematic | met |
| ladder_switch_share, shorted trim segment (project) | at most 0.1 | 0.094 | ss_cold | schematic | met |
| noise, input-referred | at most 1 mV | 0.42 mV | ff_cold | extracted residue stage | met |
| settle to 0.2 % | at most 70 ns | 30.9 ns | ss_cold | extracted residue stage | met |
| settle_drawn, on the drawn block alone | at most 70 ns | 30.9 ns | ss_cold | extracted | met |
| stability_amplify | at least 60 deg | 87.1 deg | ss_hot | extracted residue stage | met |
| stability_sample | at least 45 deg | 62.4 deg | ff_cold | extracted residue stage | met |
| stability_cm | at least 45 deg | 70.8 deg | ff_cold | extracted residue stage | met |
| stability_replica (project) | at least 45 deg | 58.5 deg | ff_cold | extracted residue stage | met |
| startup, bias within 5 % after a 10 ns supply step | at most 2 µs | 0.092 µs | ss_hot | schematic | met |
| fine_offset, mean and 3 sigma | within ±12 mV | 7.84 mV | ss_hot, 30 samples | schematic | met |
| fine_decision, at 0.1 mV of overdrive (project) | at most 6 ns | 4.99 ns | ss_cold | schematic | met |
| dnl, 6 dies a corner | below 0.5 LSB | 0.41 LSB | ff_cold sample 3 | model | met |
| dnl_typical, 2 dies, target of the ladder fault (project) | below 0.5 LSB | 0.22 LSB | tt sample 1 | model | met |
| sndr, 1 MHz | at least 47 dB | 48.94 dB | ff_cold sample 3 | model | met |
| sndr_stretch | at least 48.5 dB | 48.94 dB | ff_cold sample 3 | model | met |
| model_trim_inside, codes from 0 and 31 (project) | at least 1 | 7 | ss_cold sample 6 | model | met |
| logic_bench, around the model | 0 | 0 | Icarus | RTL and model | met |
| logic_reset, outputs unknown after reset | 0 | 0 | Icarus | RTL | met |
| flow_route, flow_setup, flow_hold | 0, at least 0 ns, at least 0 ns | 0, 10.08 ns, 0.26 ns | fast corner | sky130hd flow | met |
| DRC and LVS of astep_residue | clean, matched | clean, matched | | layout | met |

The three planted faults of the converter's configuration were caught: the fine-ladder unit by dnl_typical (0.70 LSB), the Miller capacitor by stability_amplify (48.4 deg) and the adder's offset by logic_bench; the bridged array via of the residue stage's configuration by LVS.

The fine comparator was resized from an offset budget (note 'Fine-comparator offset above 12 mV'): its 30 samples give sigma 2.24 mV, 2.47 mV and 2.23 mV at ss_cold, ss_hot and ff_cold (mean and 3 sigma 7.06 mV, 7.84 mV and 7.11 mV) against 3.9 mV to 5.8 mV before. Of the DNL budget of the architecture (section 5), the model's breakdown of each die's worst boundary code puts the offset term at up to 0.39 LSB against 0.21 LSB planned and the span term at up to 0.35 LSB; the worst die meets the row by 0.09 LSB. The model's noise is simulated in each die's session from the noise bench's deck, except the comparator's decision noise, which is the architecture's budget (listed as model_noise). residue_hold is missed at every corner: the fine flash itself pulls the residue toward zero by 3 % to 5 % before comparator 24 decides (note 'Residue pulled by the fine flash while comparator 24 decides').

The converter bench in the same run gave the figures below. TRIM is the code the search ended at; "expected" is the code that the residue and the threshold-24 taps of the same run call for, judged on what comparator 24 compares (RESP against FP8), and "differential" the code that a differential comparison would call for. The model TRIM is the model's own noiseless calibration of the same corner. δ is the residue common mode less the fine ladder's middle tap, over the five search decisions and at the conversion residues nearest +0.4 V and 0.

| Corner | TRIM | Expected | Differential | Model TRIM | δ in the search, mV | δ near +0.4 V, mV | δ near 0, mV | Power | CPU, ngspice and model |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15 | 16 | 15 | 16 | +0.22 to +0.42 | +0.29 at +0.22 V | +0.23 | 3.60 mW | 11.9 + 3.9 min |
| ss_cold | 20 | 20 | 18 | 19 | +1.04 to +1.18 | +1.11 at +0.36 V | +0.94 | 2.45 mW | 14.2 + 3.9 min |
| ss_hot | 17 | 17 | 16 | 18 | +0.41 to +0.59 | +0.73 at +0.22 V | +0.45 | 3.38 mW | 11.7 + 3.9 min |
| ff_cold | 13 | 13 | 13 | 14 | −0.37 to −0.25 | −0.36 at +0.22 V | −0.23 | 3.77 mW | 30.0 + 10.3 min |

The search works at every corner, and the model's noiseless calibration agrees within one code at every corner. The residue common mode at the decisions is within its limits; the fine ladder recovers within 7.4 ns, and F0, FP8 and FN8 sit within 0.22 mV of their idle division before each decision. The converter at the four corner crossings is recorded in 'astep corner crossings'.

The model dies of the same run gave the ranges below over six samples a corner.

| Corner | DNL (LSB) | SNDR (dB) | TRIM | TRIM without noise | CPU a die (min) |
|---|---|---|---|---|---|
| tt | 0.19 to 0.39 | 49.01 to 49.66 | 10 to 20 | 11 to 20 | 3.7 to 4.3 |
| ss_cold | 0.16 to 0.38 | 49.11 to 49.76 | 15 to 24 | 15 to 24 | 3.4 to 4.7 |
| ss_hot | 0.17 to 0.38 | 49.16 to 49.70 | 11 to 20 | 13 to 22 | 2.9 to 3.6 |
| ff_cold | 0.19 to 0.41 | 48.94 to 49.66 | 10 to 16 | 10 to 18 | 8.0 to 8.9 |

## 3. Run time

The time of each bench in the same CI run is given below. The times are wall spans, the time between the first and last file that each run wrote, summed over its corners or samples; the two configurations ran side by side, so up to 16 runs shared the 8 cores and each span is longer than the run's CPU time. The converter's CPU time in ngspice is in the table above.

| Bench | Runs | Time | Longest run |
|---|---|---|---|
| model | 24 dies | 120.2 min | 9.1 min, ff_cold sample 5 |
| converter, with its model beside it | 4 corners | 86.2 min | 34.8 min, ff_cold |
| comparator | 94 runs | 28.7 min | 0.5 min |
| ladder_fine | 4 corners | 22.5 min | 6.7 min, ss_cold |
| residue | 2 corners, astep.toml | 15.3 min | 7.7 min, ss_hot |
| residue | 2 corners, astep_residue.toml | 20.0 min | 10.6 min, ss_cold |
| stability | 4 corners | 12.2 min | 3.8 min, tt |
| noise | 4 corners | 6.8 min | 1.9 min, ss_hot |
| clock | 4 corners | 2.5 min | 0.7 min, tt |
| flow | 1 | 1.8 min | |
| startup, logic | 5 | under 0.1 min | |
| faults: fine_ladder_unit (2 model dies), miller_tenth (layout and 4 stability runs), logic_adder_offset | 3 | 333 s for the fault check | |

The whole of `.ci/run`, package installation included, took 46.3 min of wall time on 8 cores, against the aim of 30 minutes; the spec check of astep took 40.5 min. The ff_cold corner costs most: there the converter's transient takes 30 CPU minutes against 12 at tt, and a model die 8 to 9 against 2.9 to 4.7, because the clock's half-period timers raise the Newton iterations a timepoint about threefold (note 'Converter run over its CPU budget'). Both stand in signoff/pending, as ci_time and model_cpu. The planted ladder fault is aimed at the project's row dnl_typical, two dies at tt, because signoff's fault check reruns a row's corners and samples at 2 jobs.
## 4. Layout

The residue stage is drawn by layout/astep_residue.tcl and the scripts it calls, which place the kit's device generators and draw every wire; `make layout` builds build/layout/astep_residue.gds. The cell is 53 929 µm². The MIM array is common-centroid with a ring of dummies, and the OTA input pair common-centroid with dummies. `signoff run signoff/astep_residue.toml` gives zero DRC errors, an LVS match and settle_drawn on the extraction. The plot below is made by `make layout-png` (scripts/layout_png.py) from the built GDS.

![astep_residue layout](doc/astep_residue_layout.png)

## 5. Sign-off

`signoff` is a tool the project needs; it is installed on the machine and is not part of this repository. `make check` runs `signoff run` on signoff/astep.toml (the converter's rows) and on signoff/astep_residue.toml (the drawn residue stage), each of whose last line is the verdict. Only SIGNOFF PASS is signed off. The verdict today is SIGNOFF OPEN for the converter and SIGNOFF PASS for the residue stage: every row, cell and fault that is unmet or not built yet is in signoff/pending with its figure and reason, and `make check` prints that list.

## 6. How to run

The tools are ngspice, Icarus Verilog, Yosys, tclsh, GNU time, Magic, Netgen, KLayout and `signoff`, with the sky130A kit under PDK_ROOT. The commands are given below.

| Command | Does |
|---|---|
| `make` | the whole converter at tt, printing its levels, codes, search steps and trim |
| `make layout` | draws the residue stage into build/layout/astep_residue.gds |
| `make layout-png` | redraws doc/astep_residue_layout.png from the built GDS |
| `make flow` | runs the logic through the stock OpenROAD flow on sky130hd |
| `make datasheet-plots` | redraws the datasheet's curves from the run folders of `make check` (needs matplotlib) |
| `make crossings` | runs block benches at the corner crossings of bench/crossings.toml, outside CI |
| `make crossings-converter` | runs the whole converter at the four crossings side by side, outside CI |
| `make check` | builds the logic and the layout, runs the project's own tests, `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `.ci/run` | installs make, tcl, patch and time, then runs `make check` |
| `signoff sim signoff/astep.toml model --corner tt --samples 2` | characterises two dies at tt and runs the model on each |

## 7. Documents

The review 'astep architecture review' gives each case found in the plan, its fix and the run that covers it. 'astep corner crossings' records the block benches and the whole converter at the corners that CI leaves out. 'astep datasheet' gives the converter's ports, timing, power-up and every figure; 'astep real-number model' and 'astep_logic in the OpenROAD flow' describe the model, how it characterises a die and its results, and the OpenROAD flow. Each design failure met on the way has a short note under doc/failures, with its cause and fix.
