# astep corner crossings

## 1. What was run

The CI corners pair slow devices with the typical supply and fast devices with cold. The specification's ranges (1.71 V to 1.89 V, −40 °C to 85 °C, passives high and low) also allow the four crossings below, which bench/crossings.toml defines. `make crossings` ran each block's shortest bench once at each of them, outside CI. Every bench used the same decks and cells as CI, with the residue stage simulated from its extraction.

| Crossing | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_plow | ss | 1.71 V | −40 °C | low |
| ff_hot_low | ff | 1.71 V | 85 °C | high |
| ff_hot_low_plow | ff | 1.71 V | 85 °C | low |
| tt_hot_high | tt | 1.89 V | 85 °C | typical |

Startup, clock and comparator ran on 2026-12-24 from the commit "Crossings: make target keeps each run's log". Residue, stability and noise ran on the same day from the branch that drew the residue stage, after its CMX dummies were drawn. The mismatch-sampled comparator row (fine_offset) and the whole converter were not run at the crossings.

## 2. Results

Every block worked at every crossing, and every figure met the limit of its row. The figures are given below, in the order ss_cold_plow, ff_hot_low, ff_hot_low_plow, tt_hot_high.

| Bench | Figure | Limit | Figures |
|---|---|---|---|
| startup | bias within 5 % after a 10 ns step, µs | at most 2 | 0.063, 0.103, 0.095, 0.075 |
| startup | same from a 100 µs ramp, µs after 1.71 V | printed | −6.64, −9.24, −8.74, −0.32 |
| clock | non-overlap, ns | printed | 2.77, 2.39, 2.39, 2.26 |
| clock | slowest edge, ns | printed | 0.31, 0.31, 0.25, 0.27 |
| clock | power, µW | printed | 121, 159, 131, 168 |
| comparator | decision time, ns | printed | 2.82, 2.74, 1.82, 2.39 |
| comparator | kick on the reference input, mV | printed | 2.52, 1.01, 1.45, 0.36 |
| residue | settling to 0.2 %, ns | at most 70 | 22.8, 35.9, 21.8, 26.6 |
| residue | gain error, % | printed | −5.24, −4.38, −5.90, −4.69 |
| residue | δ during calibration, mV | printed | +0.01, −0.10, −0.11, −0.00 |
| residue | δ at residue 0, mV | printed | +0.05, +0.06, +0.06, +0.08 |
| residue | δ at ±0.4 V, worst, mV | printed | −0.10, −0.06, −0.14, +0.05 |
| residue | input switch, worst from 0.5 V to 1.3 V, Ω | printed | 501, 508, 523, 526 |
| stability | amplify-phase margin, deg | at least 60 | 93.5, 91.5, 92.0, 92.3 |
| stability | sample-phase margin, deg | at least 45 | 64.6, 72.6, 65.1, 69.7 |
| stability | CMFB margin, deg | at least 45 | 73.9, 76.7, 75.2, 76.0 |
| stability | replica margin, deg | at least 45 | 61.0, 64.5, 59.8, 62.2 |
| noise | input-referred, mV rms | at most 1 | 0.48, 0.42, 0.56, 0.51 |

δ is the residue common mode less CMREF. The negative ramp times mean that the bias is within 5 % before the ramp reaches 1.71 V.

## 3. Reading

The lowest gain, 0.941 at ff_hot_low_plow, lies inside the fine trim's range (0.90 to 1.00 with code 16 at 0.953), so the search can end inside it there too. Low passives shorten settling, because the array and the compensation capacitors shrink with the MIM; the ss_cold CI corner (37.8 ns) stays the slowest. No crossing needs to become a corner of the project's configuration.
