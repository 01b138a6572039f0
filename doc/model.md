# astep real-number model

## 1. Design

The model replaces astep_core with equations in real-number SystemVerilog (model/astep_frontend.sv) and keeps the calibration logic as it is: model/astep_model.sv wires the front end to rtl/astep_logic.sv. Every figure of the front end comes from block simulations of the same die at the same corner, made by the model bench in one ngspice session and passed in a parameter file.

At each falling edge of CLK the front end takes CAL and, 0.5 ns later, samples the differential input with kT/C noise. The coarse flash compares the live input 1 ns after the edge with the coarse ladder taps plus each comparator's offset, and COARSE is stable 2 ns after the edge. The residue is

    r = g (8 vin - sum of c_j q_j) + offset + 8 g n_ota

with c_j = +1 for a unit switched to VREFP and -1 otherwise, q_j the charge of unit j in volts at the input, and n_ota the OTA noise referred to the input. With CAL the residue is the calibration residue of the extracted stage instead. At the rising edge the fine comparators decide, and FINE is stable 2 ns later. Fine comparator i trips when

    r + n_i > T_i(TRIM) + o_i + k_i delta(r)

where T_i is the tap difference FPm - FNm (or its negative below the middle) at that TRIM code, o_i the comparator's offset, k_i its trip-point shift per volt of common mode, and delta(r) the residue common mode less the middle tap F0, a quadratic in the residue (its own measured value with CAL). This timing is what astep_logic expects: COARSE is taken at the rising edge and FINE at the next falling edge.

The plusargs are listed below.

| Plusarg | Meaning |
|---|---|
| +astep_params=FILE | parameter file, required |
| +astep_seed=N | seed of the noise generators, default 1 |
| +astep_noiseless | every noise source off |

## 2. Parameters

The parameter file holds one record a line, a name, its indices and one value. A record that is missing, repeated, out of range or not a number stops the simulation. The records are listed below.

| Record | Count | Source |
|---|---|---|
| gain, offset | 1 each | residue stage, extracted, coarse sweep |
| unit j | 15 | step of each DAC unit at its coarse count |
| cal_residue, cm_cal | 1 each | residue stage with CAL |
| cm_fit n | 3 | common mode less F0 against the residue |
| coarse j | 15 | coarse ladder taps and comparator trip points, input volts |
| fine_offset i, fine_shift i | 31 each | fine comparator trip points at the middle tap and 10 mV above it |
| tap code m | 32 x 15 | fine ladder, FPm - FNm at each TRIM code |
| noise_ktc, noise_ota | 1 each | residue stage, extracted, noise circuit: kT/C; OTA noise of both phases in quadrature |
| noise_comparator | 1 | the architecture's budget, 0.8 mV at the comparator input; not simulated |

## 3. Characterisation

The model bench (bench/model.tcl) characterises one die a sample in one ngspice session of five kinds of circuit, each reseeded from the sample's seed so that no two draw the same mismatch.

| Circuit | What is simulated | Figures |
|---|---|---|
| residue stage | extracted astep_residue with astep_clock, bias, fine ladder as CMREF and the fine-flash load; 16 conversions at coarse counts 0 to 15, one repeat at count 8, two with CAL | gain, offset, unit charges, common mode against the residue, calibration residue and its common mode |
| ladders | fine ladder at each of the 32 TRIM codes, coarse ladder | tap differences |
| comparators | six circuits of eight comparators on their own ladders, each input through its source impedance; one transient clocks them every 16 ns and bisects all trip points at once | offset of each of the 46 comparators, shift of each fine one with a 10 mV rise of the residue common mode |
| residue noise | the noise bench's own deck on the die's header and netlist, less its include of the residue stage: .noise of the extracted stage in the amplify and sample phases from 100 kHz, kT/C of a res_high_po and Cs reference | kT/C, OTA noise held from the sample phase, OTA noise of the amplify phase, input-referred |

The residue and comparator circuits run on KLU, which cut the residue transient at ff_cold from 273 s to 172 s and moved its readings by under 30 µV (one run each of the same deck). The fine bisection window is ±48 mV in 7 steps, wide enough that a fine-ladder slip shows in the DNL (note 'Model bench stopped where a fine-ladder unit was a third long'); the coarse window is ±40 mV, and the pass with the raised common mode ±30 mV in 6 steps.

The noise circuit is the noise bench's deck as it stands, so the model takes the same estimate that the noise row judges, on the die's own mismatch. The session reads its figures like the other records, each exactly once and positive, and fails if the noise circuit ran on KLU, which breaks .noise. The circuit solves its operating point five times, each by gmin stepping, and costs 0.4 to 0.6 CPU minutes of the die (Section 4).

The comparator noise is the architecture's budget, 0.1 mV at the converter input, 0.8 mV at a fine comparator, and is not simulated. .noise on a comparator gives the density of its input quad, but its decision noise depends on the window over which the latch integrates that density and on the latch's own noise as it regenerates, which .noise does not see; a transient with seeded noise is confounded by the decision memory of about 2 mV (note 'Fine comparator decisions depend on the one before').

The model then calibrates itself with noise and converts a ramp of 64 samples a code and a coherent 4096-point sine of 1.0022 MHz (bin 821) at full scale less half an LSB. The DNL comes from the code density of codes 1 to 254 and the SNDR from the spectrum. A second, noiseless run gives the static DNL and the TRIM without noise, and the bench works out the TRIM that the figures call for and the terms of the code width at each coarse boundary.

## 4. Results

The table below gives the range over six dies (samples 1 to 6) at each corner, from the CI run of 2026-12-25 on commit "Model residue circuit runs three periods before its first conversion", on the extracted residue stage and the schematic comparators (resized fine comparator) and ladders, with KLU, the ±48 mV fine window and the noise circuit. CPU is the whole die under the load of CI. The TRIM without noise equals the code that the die's gain, calibration residue and threshold-24 readings call for on every die.

| Corner | DNL (LSB) | DNL without noise (LSB) | SNDR (dB) | TRIM | TRIM without noise | CPU a die (min) |
|---|---|---|---|---|---|---|
| tt | 0.19 to 0.39 | 0.11 to 0.27 | 49.01 to 49.66 | 10 to 20 | 11 to 20 | 3.69 to 4.32 |
| ss_cold | 0.16 to 0.38 | 0.11 to 0.27 | 49.11 to 49.76 | 15 to 24 | 15 to 24 | 3.40 to 4.68 |
| ss_hot | 0.17 to 0.38 | 0.11 to 0.30 | 49.16 to 49.70 | 11 to 20 | 13 to 22 | 2.91 to 3.62 |
| ff_cold | 0.19 to 0.41 | 0.11 to 0.27 | 48.94 to 49.66 | 10 to 16 | 10 to 18 | 8.02 to 8.94 |

In the CI run before, with one clock period ahead of the first conversion, ss_cold sample 3 gave 1.21 LSB and 34.9 dB: its common mode had not settled at the conversion of k = 0 (note 'Model's coarse count 0 taken from the clock's first cycle').

The worst codes sit where a coarse boundary lands, and each die prints the terms of that code. The noisy search ends up to 3 codes from its noiseless result (ss_cold and ss_hot, sample 2: 15 against 18), because the residue noise at a search decision is about 3 mV rms against a trim step of 1.25 mV; the span term reaches 0.35 LSB (ss_hot, sample 5). The offset term reaches 0.39 LSB on sample 3 at every corner (0.38 to 0.39 LSB), where the boundary lands between fine comparators other than 24 and 9.

The noise circuit gave the figures below, mV rms at the input, from `signoff sim signoff/astep.toml model --corner tt --samples 2` and the same at ff_cold. The noise bench's figures on the stage without mismatch, from `signoff sim signoff/astep.toml noise --corner tt,ff_cold`, stand beside them; noise_ota is the sample and amplify terms in quadrature.

| Die | kT/C | OTA held from the sample phase | OTA in the amplify phase | noise_ota | CPU of the noise circuit (min) |
|---|---|---|---|---|---|
| tt, sample 1 | 0.1202 | 0.4340 | 0.0888 | 0.4430 | 0.56 |
| tt, sample 2 | 0.1202 | 0.4463 | 0.0892 | 0.4551 | 0.63 |
| tt, noise bench | 0.1203 | 0.4417 | 0.0891 | 0.4506 | |
| ff_cold, sample 1 | 0.1162 | 0.4405 | 0.0860 | 0.4488 | 0.42 |
| ff_cold, sample 2 | 0.1162 | 0.4539 | 0.0865 | 0.4620 | 0.47 |
| ff_cold, noise bench | 0.1163 | 0.4488 | 0.0863 | 0.4570 | |

Mismatch moves the held OTA noise by up to 2 %. The same commands on the bench as it was before, with the noise bench's figures typed in by corner, gave the same DNL on all four dies but tt sample 1 (0.31 LSB there, 0.30 LSB here) and SNDR within 0.02 dB.

The common mode of the residue less F0 in calibration is within 0.11 mV of its value at +0.4 V of residue on every die, and lies between -3.4 mV and +0.6 mV.

The converter bench runs the model of its corner without noise on its eight levels. The table below compares it with the transistors in the same CI run.

| Corner | model_error_lsb | Model TRIM | Transistor TRIM |
|---|---|---|---|
| tt | 0 | 16 | 15 |
| ss_cold | 0 | 19 | 20 |
| ss_hot | 0 | 18 | 17 |
| ff_cold | 0 | 14 | 13 |

The TRIMs are one code apart at every corner; the 3 codes at ss_cold of the runs before closed with the held residue, the TRIM latch and the stiffer fine ladder (note 'Model TRIM three codes below the transistors' at ss_cold').

## 5. Limits

Before the SR latch was buffered, a comparator decision within a few mV of its trip point followed the decisions before it, so each bisected trip point was uncertain by about ±3 mV, and one comparator 24 read 9 mV off a monotonic sweep of the same circuit (notes 'Fine comparator decisions depend on the one before' and 'Comparator offsets of the model uncertain by a few mV'). The comparator bench's circuit now shows no such memory (0.00 mV at ss_hot); the model's own circuits were not checked against a monotonic sweep again. For the same reason, in the runs before, the shift with common mode, the difference of two bisections, is uncertain by about ±0.4 mV a mV, and some outer comparators read up to 3.2 mV a mV where a single pair gives 2. The unit charges come from one reading a count, so a unit's error includes the residue noise of the simulator, about 0.3 mV at the residue.
