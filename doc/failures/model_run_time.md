# Model bench over its CPU budget

**Seen.** The first whole run of the model bench at tt took 3.2 CPU minutes a die against the budget of 1.5 minutes. Loading the 46 comparators in one ngspice circuit took 100 s of the run before any analysis, and the circuit held 2.3 GB.

**Cause.** Three things.

1. The kit's transistor models are subcircuits whose binned model cards hold instance parameters, so every transistor gets its own copies of all bins. Without the kit's ngspice settings (`ngbehavior=hsa`, `ng_nomodcheck`) the set-up of one circuit grows with the square of its transistors: 5 comparators took 2.3 s, 20 took 24.6 s.
2. A bisection that restarts the transient for each trial solves the operating point again each time (0.2 s for 8 comparators, up to 360 iterations) and throws away the first decision's context.
3. The residue conversions of the extracted stage are dominated by the clock edges: about 150 of the 200 timepoints a conversion sit within 10 ns of an edge, so a larger maximum step gains little (4 ns against 1 ns saved 15 %).

**Fix.** The session runs with the kit's ngspice settings, which cut the set-up of the residue circuit from 12.2 s to 3.7 s. The comparators are bisected in six circuits of eight, each in one transient that stops after every decision, moves each input with `alter` and resumes. The residue circuit runs at a relative tolerance of 2e-3, which moved the residue by 0.1 mV to 0.3 mV against a run at 1e-4 and a 0.5 ns step (tt, sample 1) and cut its time by 40 %.

**Second fix.** The residue and comparator circuits run on KLU. On the residue transient of ff_cold, sample 1, run alone, it took 172 s against 273 s, with readings within 30 µV; on one comparator circuit it saved 12 %. Looser current and voltage tolerances, a higher iteration limit, device bypass and gear integration did not shorten the run (1.2 µs of it, one run each). The residue stage at ff and 27 °C needs 4.4 iterations a timepoint against 9.6 at ff_cold, so the count follows the cold fast corner and not a setting. A maximum step of 0.5 ns in the comparator circuits in place of 0.25 ns moved trip points by up to 7 mV and was dropped.

**Open.** Run alone with KLU, a die took 1.7 to 2.5 CPU minutes at tt and 3.4 to 3.9 at ff_cold before the clock's half-period timers (`signoff sim signoff/astep.toml model --corner tt,ff_cold --samples 2`), of which about 0.4 minutes is the noise circuit, which solves its operating point five times by gmin stepping. With the timers, the resized comparator and three clock periods before the first conversion, a die took 2.9 to 4.7 CPU minutes at tt, ss_cold and ss_hot and 8.0 to 8.9 at ff_cold in the CI run of 2026-12-25: the clock alone at ff_cold takes 13.7 Newton iterations a timepoint against 4.7 at tt (note 'Converter run over its CPU budget'). The budget of 1.5 minutes is not met; it stands in signoff/pending as model_cpu.
