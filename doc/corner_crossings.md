# astep corner crossings

## 1. What was run

The CI corners pair slow devices with the typical supply and fast devices with cold. The specification's ranges (1.71 V to 1.89 V, −40 °C to 85 °C, passives high and low) also allow the four crossings below, which bench/crossings.toml defines. Each block's shortest bench and the whole converter ran once at each of them, outside CI, with the same decks and cells as CI and the residue stage simulated from its extraction.

| Crossing | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_plow | ss | 1.71 V | −40 °C | low |
| ff_hot_low | ff | 1.71 V | 85 °C | high |
| ff_hot_low_plow | ff | 1.71 V | 85 °C | low |
| tt_hot_high | tt | 1.89 V | 85 °C | typical |

All runs are of 2026-12-25, from the commit "Fine comparator resized from its offset budget". Startup, clock and comparator ran from `make crossings`; the comparator deck then still had its 80 ns clock period, which gives the same trip points as the 40 ns period of CI (30 samples at ss_hot compared). Residue, stability, noise and ladder_fine ran as `signoff sim bench/crossings.toml BENCH -j 4 --corner ...`, the same benches that `make crossings` runs, side by side. The converter ran from `make crossings-converter`. The mismatch-sampled comparator row (fine_offset) and the model's dies were not run at the crossings.

## 2. Block benches

The figures are given below in the order ss_cold_plow, ff_hot_low, ff_hot_low_plow, tt_hot_high. Two project rows miss at a crossing: ladder_switch_share at ss_cold_plow, and cm_search at ff_hot_low in section 3.

| Bench | Figure | Limit | Figures |
|---|---|---|---|
| startup | bias within 5 % after a 10 ns step, µs | at most 2 | 0.063, 0.103, 0.095, 0.075 |
| startup | same from a 100 µs ramp, µs after 1.71 V | printed | −6.64, −9.24, −8.74, −0.32 |
| clock | DAC phase held after CLK rises, ns | at least 18 | 22.0, 25.3, 22.3, 23.4 |
| clock | CMFB sample ended before CLK rises, ns | at least 25 | 41.1, 33.8, 37.6, 36.7 |
| clock | sample phase, ns | printed | 76.1, 72.9, 75.9, 75.0 |
| clock | non-overlap, ns | printed | 3.11, 2.64, 2.64, 2.52 |
| clock | power, µW | printed | 144, 180, 158, 196 |
| comparator | decision at 1 mV, ns | printed | 3.09, 2.63, 2.18, 2.37 |
| comparator | decision at 0.1 mV, slower side, ns | at most 6 | 4.04, 2.96, 2.52, 2.65 |
| comparator | kick on the reference input, mV | printed | 2.49, 1.34, 2.09, 0.21 |
| residue | settling to 0.2 %, ns | at most 70 | 27.5, 28.8, 25.6, 28.3 |
| residue | gain error, % | printed | −5.24, −4.38, −5.90, −4.69 |
| residue | δ during calibration, mV | printed | −0.09, +0.12, −0.15, +0.04 |
| residue | δ at residue 0, mV | printed | −0.01, +0.22, +0.04, +0.12 |
| residue | δ at ±0.4 V, worst, mV | printed | −0.17, +0.14, −0.16, +0.07 |
| residue | input switch, worst from 0.5 V to 1.3 V, Ω | printed | 502, 508, 523, 526 |
| stability | amplify-phase margin, deg | at least 60 | 89.9, 87.1, 87.5, 87.7 |
| stability | sample-phase margin, deg | at least 45 | 59.4, 66.1, 58.5, 63.3 |
| stability | CMFB margin, deg | at least 45 | 72.3, 74.1, 73.2, 73.5 |
| stability | replica margin, deg | at least 45 | 60.8, 64.6, 59.9, 62.3 |
| noise | input-referred, mV rms | at most 1 | 0.43, 0.37, 0.49, 0.44 |
| ladder_fine | recovery time constant, F0 or FP8, ns | at most 9.7 | 4.74, 7.69, 5.30, 6.37 |
| ladder_fine | share left by a shorted segment | at most 0.1 | **0.121**, 0.064, 0.083, 0.078 |
| ladder_fine | span at TRIM 0, 16 and 31, 1.71 V | printed | 0.905/0.952/1.000, 0.907/0.955/1.006, 0.906/0.954/1.004, 0.907/0.954/1.004 |

δ is the residue common mode less CMREF. The negative ramp times mean that the bias is within 5 % before the ramp reaches 1.71 V.

## 3. Converter

The whole converter ran at each crossing. TRIM is the transistors' search result, "expected" the code that the residue and the threshold-24 taps of the same run call for, and the model's TRIM its own noiseless calibration of the same crossing. Every crossing gave all eight DC codes right, six conversions to calibrate and no wrong search decision.

| Crossing | DC error | Wrong steps | TRIM, expected, model | cm_search | cm_zero | residue_hold | reference_hold | Power |
|---|---|---|---|---|---|---|---|---|
| ss_cold_plow | 0 LSB | 0 | 15, 15, 15 | +0.24 mV | +0.02 mV | 23.3 mV | 22.2 µV | 3.33 mW |
| ff_hot_low | 0 LSB | 0 | 16, 16, 16 | **−0.52 mV** | +0.34 mV | 9.6 mV | 15.1 µV | 3.31 mW |
| ff_hot_low_plow | 0 LSB | 0 | 11, 11, 12 | −0.16 mV | −0.04 mV | 20.4 mV | 29.2 µV | 4.52 mW |
| tt_hot_high | 0 LSB | 0 | 15, 15, 15 | +0.18 mV | +0.15 mV | 12.8 mV | 22.0 µV | 4.44 mW |

cm_search is δ at the search decisions less δ at +0.4 V (limit ±0.5 mV), cm_zero δ near a residue of 0 (±1 mV), residue_hold the move of RESP − RESN from CLK rising to comparator 24's decision (0.3 mV, missed at every corner and listed), and reference_hold VREFP − VREFN at each search decision less its value at that step's sampling instant (40 µV). F0, FP8 and FN8 stayed within 0.23 mV of their idle division at every decision (tap_excursion, 0.3 mV); comparator 24 decided 1.9 ns to 4.1 ns after CLK rose.

## 4. Reading

The lowest gain, 0.941 at ff_hot_low_plow, lies inside the fine trim's range (0.905 to 1.006 over the crossings, code 16 at 0.952 to 0.955), and the search ends there at code 11. Low passives shorten settling, because the array and the compensation capacitors shrink with the MIM. The residue_hold move is about 6 % of the calibration residue at ss_cold_plow and 2.5 % at ff_hot_low; the fine flash itself makes it (note 'Residue pulled by the fine flash while comparator 24 decides').

At ss_cold_plow a shorted trim segment keeps 0.12 of its resistance, over the 0.1 of ladder_switch_share: the low resistors and the slow, cold switches meet there. The search still ends at the expected code. At ff_hot_low cm_search is 0.02 mV outside its limit. No crossing missed cal_search or a DC level, so none became a corner of the project's configuration; both misses are listed in signoff/pending.
