# Fine ladder too slow at F0 with any string the reference allows

**Seen.** The fine-ladder deck, under the whole fine flash and with the two CMFB capacitors Cr and the replica's gate on F0, timed the recovery from a 10 fC step from 10 % to 1 % of its peak. The limit is 9.7 ns, and the string's current step over the first search step (code 16 to 24) may put at most 0.03 mV on the two 10 Ω reference pins.

| String | Tap capacitors | F0, tt | F0, ss_hot | FP8, ss_hot | Pins over the step, ff_cold |
|---|---|---|---|---|---|
| one element a position, 59 kΩ at tt | 200 fF | 80 ns | | | |
| four in parallel, 15 kΩ | 200 fF | 24.5 ns | | | 0.036 mV |
| four in parallel, 15 kΩ | none | 16.4 ns | 20.3 ns | 6.4 ns | 0.036 mV |
| three in parallel, 20 kΩ | none | | 24.7 ns | 7.5 ns | 0.027 mV |

**Cause.** The step moves the string current by 2.75 % of itself, so the pins allow a string of at least 14.6 kΩ at ff_cold, and res_high_po is 1.4 times that at ss_hot. F0 then sees at least a quarter of 20 kΩ, and carries Cr (1.8 pF) and about 0.6 pF of gates; the reference gates of the flash are about 0.3 pF a tap before any capacitor. Tap capacitors only slow it: 100 fF and 200 fF a tap took F0 to 11.6 ns and 14.1 ns and FP8 to 7.5 ns and 10.7 ns at ss_hot, with a centre divider of 3 R_f a side.

**Fix.** Three elements a position (19.8 kΩ at tt, 16.5 kΩ at ff_cold), no tap capacitors, and a centre divider of 5 R_f / 2 from each reference to F0. TRIM leaves the centre at the mid-reference, so the divider's 90 µA (tt) never changes with the code, and a current into F0 moves FPm and FNm alike. F0 recovers in 6.9 ns at tt and 8.3 ns at ss_hot, FP8 in 4.0 ns; the pins move by 0.027 mV at ff_cold. A divider of 3 R_f a side gave 9.0 ns at ss_hot and 1.89 V.

**Not settled here.** Without the capacitors a decision kicks the taps harder: in the clocked flash at tt, RESP − FP8 moves by up to 6.3 mV within 5 ns of CKF rising, against 3.6 mV with the old ladder. It is gone long before the next decision, but comparator 24 may still integrate while it lasts.
