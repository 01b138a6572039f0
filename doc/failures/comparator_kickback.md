# Flash decisions swamped by comparator kickback

**Seen.** Three versions of the comparator were run in the whole converter at tt.

1. With a clocked tail, a deck of one comparator with INP on 1.5 pF and REFP on 2 kohm (not kept) decided high 50 mV below its threshold, and in the converter the residue fell by 60 mV to 150 mV within 4 ns of each fine decision.
2. With a static tail and the drains of the input quad wired straight to the latch, the residue difference fell by 66 mV between 1 ns and 2.5 ns after CLK rose, while comparator 24, the one closest to its threshold, was still deciding. The search dropped three bits that the residue and the taps said to keep.
3. With the steering cascodes and the done gate of the present design, the residue moves by less than 3 mV while the fine flash decides (converter, tt), and the comparator deck prints a kick of 0.2 mV to 0.5 mV on the residue.

**Cause.** An input device that leaves saturation changes its gate charge by tens of femtocoulombs. In version 1 the common source fell by about 0.7 V when the tail switched on. In version 2 the latch pulled X and Y to ground once it had decided; the drains of the quad followed, the quad went into triode and the common source collapsed. The comparators far from their thresholds decide first, so their kick lands on the residue while the comparators near it still integrate.

**Fix.** The input quad keeps its static tail, and its drains DL and DR reach X and Y through NMOS cascodes whose gate EN falls as soon as X or Y has dropped about a PMOS threshold. NMOS followers then hold DL and DR one threshold below VDD, and weak pull-downs finish the latch without the inputs. The quad stays saturated through reset, decision and regeneration.
