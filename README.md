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
| astep_frontend | model/astep_frontend.sv | real-number model of astep_core, parameters from block simulations |
| astep_model | model/astep_model.sv | astep_frontend with astep_logic |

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

## 2. Results

The figures below are the worst over the corners each row is judged at, from the CI run of 2026-12-24 (`make check` in a clean clone, commit "Converter bench: KLU, device bypass and 4 ns maximum step"). All are on the schematic with estimated wire loads; nothing is drawn or extracted yet.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| dc_levels_tt, code error at 8 levels | at most 0.5 LSB | 0 LSB | tt | met |
| dc_levels, code error at 8 levels | at most 1 LSB | 0 LSB | tt, ss_cold, ss_hot, ff_cold | met |
| cal_conversions | at most 6 | 6 | every corner | met |
| power at 5 MS/s | at most 7 mW | 3.37 mW | tt | met |
| noise, input-referred | at most 1 mV | 0.51 mV | ff_cold | met |
| fine_offset, mean and 3 sigma | within ±12 mV | 19.4 mV | ss_hot, 30 samples | missed, listed |
| settle to 0.2 % | at most 70 ns | 33.4 ns | ss_cold | met |
| stability_amplify | at least 60 deg | 91.8 deg | ss_hot | met |
| stability_sample | at least 45 deg | 68.1 deg | ff_cold | met |
| stability_cm | at least 45 deg | 83.9 deg | ff_cold | met |
| startup, bias within 5 % after VDD reaches 1.71 V | at most 2 us | 0 us | every corner | met |
| logic_reset, outputs unknown after reset | 0 | 0 | Icarus | met |
| cal_search, wrong search decisions | 0 | 4 | tt, ss_cold, ss_hot | missed, listed |
| model_agreement, dnl, sndr, logic_bench, flow rows | | | | not built, listed |

The bias reaches 5 % of its final current before the supply crosses 1.71 V, so the startup figure is 0. The same run gave these codes and trim results from the converter bench:

| Corner | Code at −0.85 V | Code at +0.85 V | Final TRIM | Power |
|---|---|---|---|---|
| tt | 0 | 255 | 0 | 3.37 mW |
| ss_cold | 0 | 255 | 0 | 2.30 mW |
| ss_hot | 0 | 255 | 0 | 3.17 mW |
| ff_cold | 0 | 255 | 8 | 3.51 mW |

TRIM ends at 0 at three corners because the search decisions are moved by the residue common mode; cal_search counts them. The eight DC levels still give their codes because the error stays below the fine redundancy.

The model bench, its dnl and sndr rows and the converter's model_agreement row were run outside CI after this run; 'astep real-number model' gives their figures by corner. In short, dnl is met at tt, ss_cold and ss_hot (worst 0.47 LSB) and missed at ff_cold (0.77 LSB on one die of six, where comparator 24 is 10.9 mV off), sndr is at least 47.59 dB on every die, and the model gave every code of the transistors at all four corners, with TRIM within one code of theirs except at ss_cold (19 against 22).

## 3. Run time

The time of each bench in the same CI run is given below, each run on one core. The converter figure is ngspice's user and system CPU time as the bench prints it; the others are wall time, taken as the span between the first and last file that each run wrote, summed over its corners or samples.

| Bench | Runs | Time | Longest run |
|---|---|---|---|
| converter | 4 corners | 27.8 min | 9.96 min, ff_cold |
| comparator | 90 samples | 25.8 min | 21 s |
| residue | 2 corners | 1.1 min | 32 s |
| stability | 4 corners | 0.3 min | 7 s |
| noise | 4 corners | 0.2 min | 4 s |
| startup | 4 corners | under 0.1 min | under 1 s |
| logic | 1 | under 0.1 min | under 1 s |

The model bench, run outside CI, takes 2.0 to 3.0 CPU minutes a die at tt, ss_cold and ss_hot and 4.7 to 5.8 minutes at ff_cold, so its 24 dies take about 75 CPU minutes (note 'Model bench over its CPU budget'). The converter bench's own model run adds 2.2 to 5.2 minutes a corner, which takes ff_cold to 17.8 minutes against 16.

The whole of `.ci/run`, package installation included, took 614 s of wall time on 8 cores. Each converter corner stays under 16 minutes on one core; at −40 °C it needs about 1.6 times the Newton iterations of 27 °C (note 'Converter run over its CPU budget').

## 4. Sign-off

`signoff` is a tool the project needs; it is installed on the machine and is not part of this repository. `make check` runs `signoff run signoff/astep.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed off. The verdict today is SIGNOFF OPEN: every row, cell and fault that is unmet or not built yet is in signoff/pending with its figure and reason, and `make check` prints that list.

## 5. How to run

The tools are ngspice, Icarus Verilog, Yosys, tclsh, GNU time and `signoff`, with the sky130A kit under PDK_ROOT. The commands are given below.

| Command | Does |
|---|---|
| `make` | the whole converter at tt, printing its levels, codes, search steps and trim |
| `make check` | builds the logic, runs the project's own tests, `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `.ci/run` | installs make, tcl, patch and time, then runs `make check` |
| `signoff sim signoff/astep.toml model --corner tt --samples 2` | characterises two dies at tt and runs the model on each |

## 6. Documents

The review 'astep architecture review' gives each case found in the plan, its fix and the run that covers it. 'astep real-number model' gives the model's equations, its parameter file, how the model bench characterises a die, and its results. Each design failure met on the way has a short note under doc/failures, with its cause and fix.
