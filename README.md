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

The figures below are the worst over the corners and samples that each row is judged at, from the CI run of 2026-12-24 (`.ci/run` in a clean clone with an empty HOME, commit "Datasheet, README and pending from the CI run with the model fault on two dies"). The residue stage is simulated from its extraction (capacitance only) in every bench that uses it: converter, model, residue, stability and noise. The bias, clock, comparators and ladders are simulated from their schematics, so signoff prints "on the schematic" for those rows too. The datasheet gives the same rows with their sources. Rows marked "project" are the project's own, held in signoff/astep.toml.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| dc_levels_tt, code error at 8 levels | at most 0.5 LSB | 0 LSB | tt | extracted residue stage | met |
| dc_levels, code error at 8 levels | at most 1 LSB | 0 LSB | every corner | extracted residue stage | met |
| cal_conversions | at most 6 | 6 | every corner | extracted residue stage | met |
| cal_search, wrong search decisions (project) | 0 | 0 | every corner | extracted residue stage | met |
| power at 5 MS/s | at most 7 mW | 3.53 mW | tt | extracted residue stage | met |
| model_agreement, code difference at 8 levels | at most 1 LSB | 0 LSB | every corner | model and transistors | met |
| trim_agreement, model TRIM against transistors' (project) | at most 1 code | 3 codes | ss_cold | model and transistors | missed, listed |
| cm_search, δ at the search decisions less δ at +0.4 V (project) | within ±0.5 mV | −4.59 mV | tt | extracted residue stage | missed, listed |
| cm_zero, δ at a residue near 0 (project) | within ±1 mV | 2.68 mV | ss_cold | extracted residue stage | missed, listed |
| noise, input-referred | at most 1 mV | 0.47 mV | ff_cold | extracted residue stage | met |
| settle to 0.2 % | at most 70 ns | 37.8 ns | ss_cold | extracted residue stage | met |
| settle_drawn, on the drawn block alone | at most 70 ns | 37.8 ns | ss_cold | extracted | met |
| stability_amplify | at least 60 deg | 91.5 deg | ss_hot | extracted residue stage | met |
| stability_sample | at least 45 deg | 68.2 deg | ff_cold | extracted residue stage | met |
| stability_cm | at least 45 deg | 72.8 deg | ff_cold | extracted residue stage | met |
| stability_replica (project) | at least 45 deg | 58.4 deg | ff_cold | extracted residue stage | met |
| startup, bias within 5 % after a 10 ns supply step | at most 2 µs | 0.092 µs | ss_hot | schematic | met |
| fine_offset, mean and 3 sigma | within ±12 mV | 19.3 mV | ss_hot, 30 samples | schematic | missed, listed |
| dnl, 6 dies a corner | below 0.5 LSB | 0.45 LSB | ss_cold sample 2 | model | met |
| dnl_typical, 2 dies, target of the ladder fault (project) | below 0.5 LSB | 0.33 LSB | tt sample 2 | model | met |
| sndr, 1 MHz | at least 47 dB | 48.44 dB | ff_cold sample 3 | model | met |
| sndr_stretch | at least 48.5 dB | 48.44 dB | ff_cold sample 3 | model | printed, missed on one die |
| model_trim_inside, codes from 0 and 31 (project) | at least 1 | 7 | ff_cold sample 4 | model | met |
| logic_bench, around the model | 0 | 0 | Icarus | RTL and model | met |
| logic_reset, outputs unknown after reset | 0 | 0 | Icarus | RTL | met |
| flow_route, flow_setup, flow_hold | 0, at least 0 ns, at least 0 ns | 0, 10.08 ns, 0.26 ns | fast corner | sky130hd flow | met |
| DRC and LVS of astep_residue | clean, matched | clean, matched | | layout | met |

The dnl row is met with its worst die 0.05 LSB inside the limit, but the model's comparator offsets are bisected to within about ±3 mV, and on one die comparator 24 read 9 mV off a monotonic sweep; since comparator 24 sets the span, ±3 mV there is ±0.12 LSB at the coarse boundaries (note 'Comparator offsets of the model uncertain by a few mV'). Of the DNL budget of the architecture (section 5), the model's breakdown of each die's worst boundary code puts the offset term at up to 0.39 LSB (ss_hot) against 0.21 LSB planned, where the boundary lands between fine comparators other than 24 and 9, and the span term at up to 0.42 LSB (ff_cold), because the noisy search ends up to 3 codes from its noiseless result: the residue noise at a search decision is about 3 mV rms against 2.1 mV budgeted. The model's noise is simulated in each die's session from the noise bench's deck, except the comparator's decision noise, which is the architecture's budget (listed as model_noise).

The converter bench in the same run gave the figures below. TRIM is the code the search ended at; "expected" is the code that the residue and the threshold-24 taps of the same run call for, judged on what comparator 24 compares (RESP against FP8), and "differential" the code that a differential comparison would call for. The model TRIM is the model's own noiseless calibration of the same corner. δ is the residue common mode less the fine ladder's middle tap, over the five search decisions and at the conversion residues nearest +0.4 V and 0.

| Corner | TRIM | Expected | Differential | Model TRIM | δ in the search, mV | δ near +0.4 V, mV | δ near 0, mV | Power | CPU, ngspice and model |
|---|---|---|---|---|---|---|---|---|---|
| tt | 16 | 18 | 15 | 16 | −1.22 to +0.74 | +3.37 at +0.22 V | +2.10 | 3.53 mW | 7.7 + 1.7 min |
| ss_cold | 22 | 21 | 18 | 19 | +0.21 to +0.85 | −0.28 at +0.36 V | +2.68 | 2.38 mW | 8.4 + 1.9 min |
| ss_hot | 18 | 19 | 17 | 17 | −0.41 to +0.89 | +3.87 at +0.22 V | +2.28 | 3.32 mW | 7.4 + 2.1 min |
| ff_cold | 15 | 15 | 13 | 14 | −0.78 to +0.13 | +2.84 at +0.22 V | +1.81 | 3.67 mW | 12.5 + 3.0 min |

The search works at every corner, and code 16 sits at the typical corner. The model's noiseless calibration agrees within one code except at ss_cold, 3 codes below (row trim_agreement). The common mode at the decisions is not within its limits: the fine ladder's middle tap is still moving at each decision (rows cm_search and cm_zero, three attempts). The residue bench alone holds δ within 0.12 mV at ss_cold and ss_hot. The corner crossings are recorded in 'astep corner crossings'.

The model dies of the same run gave the ranges below over six samples a corner.

| Corner | DNL (LSB) | SNDR (dB) | TRIM | TRIM without noise | CPU a die (min) |
|---|---|---|---|---|---|
| tt | 0.17 to 0.41 | 48.78 to 49.48 | 10 to 16 | 11 to 16 | 2.0 to 2.2 |
| ss_cold | 0.25 to 0.45 | 49.06 to 49.52 | 15 to 18 | 14 to 20 | 1.9 to 2.2 |
| ss_hot | 0.24 to 0.42 | 48.92 to 49.35 | 12 to 16 | 13 to 17 | 2.0 to 2.4 |
| ff_cold | 0.28 to 0.45 | 48.44 to 49.30 | 7 to 18 | 8 to 19 | 3.5 to 3.9 |

## 3. Run time

The time of each bench in the same CI run is given below, each run on one core. The converter figure is ngspice's user and system CPU time as the bench prints it, with its model run; the others are wall time, taken as the span between the first and last file that each run wrote, summed over its corners or samples.

| Bench | Runs | Time | Longest run |
|---|---|---|---|
| converter, with its model run | 4 corners | 44.7 min | 15.5 min, ff_cold |
| model | 24 dies | 60.6 min | 3.9 min, ff_cold sample 2 |
| comparator | 90 samples | 24.7 min | 28 s |
| residue | 2 corners, astep.toml | 7.2 min | 3.7 min, ss_cold |
| residue | 2 corners, astep_residue.toml | 9.7 min | 5.0 min, ss_cold |
| stability | 4 corners | 4.3 min | 75 s, tt |
| noise | 4 corners | 2.5 min | 50 s, ss_hot |
| flow | 1 | 1.9 min | |
| startup, logic | 5 | under 0.1 min | |
| faults: fine_ladder_unit (2 model dies), miller_tenth (layout and 4 stability runs), logic_adder_offset | 3 | 154 s for the fault check | |

The whole of `.ci/run`, package installation included, took 22.9 min of wall time on 8 cores, within the aim of 30 minutes; the spec check of astep took 20.2 min, and the two configurations run side by side. A model die takes 1.9 to 2.4 CPU minutes at tt, ss_cold and ss_hot and 3.5 to 3.9 at ff_cold, about 0.4 of it the noise circuit, against the 1.5 minutes planned (note 'Model bench over its CPU budget'); it stands in signoff/pending as model_cpu. The converter at ff_cold takes 12.5 CPU minutes in ngspice and 3.0 in its model run, within 16 minutes a corner. The planted ladder fault is aimed at the project's row dnl_typical, two dies at tt, because signoff's fault check reruns a row's corners and samples at 2 jobs, and the dnl row's 24 dies took more than 12 minutes there before that run was stopped.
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
| `make check` | builds the logic and the layout, runs the project's own tests, `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `.ci/run` | installs make, tcl, patch and time, then runs `make check` |
| `signoff sim signoff/astep.toml model --corner tt --samples 2` | characterises two dies at tt and runs the model on each |

## 7. Documents

The review 'astep architecture review' gives each case found in the plan, its fix and the run that covers it. 'astep corner crossings' records the block benches at the corners that CI leaves out. 'astep datasheet' gives the converter's ports, timing, power-up and every figure; 'astep real-number model' and 'astep_logic in the OpenROAD flow' describe the model, how it characterises a die and its results, and the OpenROAD flow. Each design failure met on the way has a short note under doc/failures, with its cause and fix.
