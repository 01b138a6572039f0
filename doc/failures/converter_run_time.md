# Converter run over its CPU budget

**Seen.** The first whole-converter run at tt was stopped after 30 minutes, against a budget of 16 minutes a corner. After the first fix, tt took about 7.5 minutes, but ff_cold ran past the sign-off time-out of 30 minutes and gave no figures.

**Cause.** Without a maximum step ngspice took the print step of 0.2 ns as its largest step, and with XSPICE devices present it lowers its truncation tolerance to 1, so it took about 4,000 points a microsecond. Expanding the kit's mismatch parameters for about 1,800 devices took another 40 s to 80 s. At −40 °C each timepoint needs about 1.6 times the Newton iterations of 27 °C (ff, first 1.2 us: 10,287 against 6,527 iterations over about 1,300 points, 18 % of timepoints rejected), and device evaluation, not the matrix, takes most of the time.

**Fix.** The bench uses trapezoidal integration and sets xtrtol = 7, which returns the XSPICE devices to the usual tolerance. It then uses the KLU solver with device bypass and a 4 ns maximum step; the step control still cuts the step at every clock edge. The reset after the supply ramp is the datasheet's minimum of 2 us. The bench prints ngspice's CPU time as cpu_minutes.

The runs that set these figures, each the whole converter bench at one corner on one core, some side by side with other ngspice runs:

| Settings | tt | ff_cold |
|---|---|---|
| sparse solver, 1 ns maximum step | about 7.5 min | over 30 min, stopped |
| KLU, bypass, 1 ns maximum step | 12.1 min | 18.3 min |
| KLU, bypass, 4 ns maximum step | 8.8 min | 16.3 min |

In the CI run of 2026-12-24, each corner alone on its core, the bench printed 5.82 min at tt, 6.36 min at ss_cold, 5.66 min at ss_hot and 9.96 min at ff_cold; the figures in the table above are higher, from runs made with other jobs on the machine; the cause of the difference was not measured.

Tried and not kept: Gear integration (slower than trapezoidal), a shunt conductance on every node (no gain), and 25 or 50 Newton iterations a timepoint in place of 10 (266 s and 284 s against 274 s for the first 1.2 us at ff_cold, three runs side by side).

The 4 ns step moved the residue at the search decisions by up to 3.4 mV at tt, with the same search path and codes. Device bypass made the residue of identical calibration conversions scatter by up to 5 mV and its common mode by 1 mV (ss_hot), so the bench now turns it off; the 1 ns step with bypass scattered as much. Without bypass a simulated microsecond costs about 17 % more CPU time, and the shorter reset from a 10 ns supply step makes up for it (5.2 min at tt, 7.0 min at ss_cold, 6.2 min at ss_hot, 11.2 min at ff_cold, each run beside one other ngspice run).

**Again over the time-out.** With the clock's half-period timers and the resized comparator the transient at ff_cold took 28 CPU minutes (CI run of the resized comparator), and with the model's characterisation after it the bench passed the 30-minute time-out. The clock alone at ff_cold, unloaded, takes 13.7 Newton iterations a timepoint against 4.7 at tt; with the two timers' outputs replaced by ideal pulses it takes 4.8 with its loads, while an ideal comparator, ideal resistors or ideal capacitors inside the timers leave it at 7.4 to 8.5 (1 us runs, scratch decks from the CI run's cells). So the cost comes with the timers' ramps and what they drive, not with one device of theirs. Counted in 20 ns windows of the clock alone with its loads at ff_cold, the windows in which a timer's output switches take 300 to 860 iterations (13 to 18 a timepoint) and a quiet window 15; ideal timers (an ideal comparator, resistors, capacitors and switches) with their outputs on the logic cost as much, the same ideal timers with their outputs left open and ideal pulses driving the logic do not, and 10 fF or 30 fF more on the comparator's output node changed nothing (scratch decks, one run each).

**Fix for the time-out.** The bench characterises the model of its corner in a second ngspice process while the transient runs (tt: 10.4 minutes of wall time for 12.5 CPU minutes), and its time-out is 60 minutes. In the CI run of 2026-12-25 the bench at ff_cold took 30 CPU minutes in its transient and 10.3 in its model, 34.8 minutes of wall time beside the other runs. The timers' share of the run time is not reduced yet; CI took 46.3 minutes, listed as ci_time.
