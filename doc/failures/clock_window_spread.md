# DAC window from an RC moved 1.8x over the corners

**Seen.** A trial of the DAC window as an RC (res_high_po, w = 0.69 um, l = 100 um, into a 16 um MIM) with a fast reset, into an inverter of L = 2 um, gave 16.4 ns at tt, 21.5 ns at ss_cold, 11.8 ns at ff_cold, 13.8 ns at ss_cold_plow and 21.0 ns at ff_hot_low. Sized for 18 ns at ff_cold, it would end 33 ns after CLK at ss_cold and ff_hot_low, against about 28 ns. The first comparator of the timer that replaced it caught the ramps 5 ns to 7 ns late, and the CMFB timer tripped with its fast ramp still 16 mV below the slow one at ss_cold_plow.

**Cause.** The resistor moves 14 % and the MIM 11 % at the passive corners, in the same direction, and the crossings pair high passives with fast devices; the inverter's threshold adds the rest. In the comparator, the 1 um pfet mirror needed 1.3 V at -40 C, which left the input pair in triode.

**Fix.** Each window is a ratio of two RC ramps on equal resistors, a fast one from one CLK edge catching a slow one that started at the other edge, so only a MIM ratio and the half period set it. The mirror and the second stage are short pfets and the input pair is 1 um by 0.5 um. The DAC window is 21.4 ns to 25.7 ns and the CMFB sample ends 58.9 ns to 66.2 ns after CLK falls over the corners and crossings, most of the spread the comparator's delay of 2.3 ns to 5.2 ns.
