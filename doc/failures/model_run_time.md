# Model bench over its CPU budget

**Seen.** The first whole run of the model bench at tt took 3.2 CPU minutes a die against the budget of 1.5 minutes. Loading the 46 comparators in one ngspice circuit took 100 s of the run before any analysis, and the circuit held 2.3 GB.

**Cause.** Three things.

1. The kit's transistor models are subcircuits whose binned model cards hold instance parameters, so every transistor gets its own copies of all bins. Without the kit's ngspice settings (`ngbehavior=hsa`, `ng_nomodcheck`) the set-up of one circuit grows with the square of its transistors: 5 comparators took 2.3 s, 20 took 24.6 s.
2. A bisection that restarts the transient for each trial solves the operating point again each time (0.2 s for 8 comparators, up to 360 iterations) and throws away the first decision's context.
3. The residue conversions of the extracted stage are dominated by the clock edges: about 150 of the 200 timepoints a conversion sit within 10 ns of an edge, so a larger maximum step gains little (4 ns against 1 ns saved 15 %).

**Fix.** The session runs with the kit's ngspice settings, which cut the set-up of the residue circuit from 12.2 s to 3.7 s. The comparators are bisected in six circuits of eight, each in one transient that stops after every decision, moves each input with `alter` and resumes. The residue circuit runs at a relative tolerance of 2e-3, which moved the residue by 0.1 mV to 0.3 mV against a run at 1e-4 and a 0.5 ns step (tt, sample 1) and cut its time by 40 %.

**Open.** A die still takes 2.0 to 3.0 CPU minutes at tt, ss_cold and ss_hot: about 1.1 minutes for the 19 residue conversions, 0.8 minutes for the comparators and 0.3 minutes for the model runs and the rest. At ff_cold it takes 4.7 to 5.8 minutes, of which the residue transient alone takes about 4 minutes: at −40 °C the extracted stage needs about 9 Newton iterations a timepoint against 4.4 at tt, at about the same number of timepoints. Six dies at four corners come to about 75 CPU minutes against the 36 of the architecture's table. The row stands in signoff/pending as model_cpu.
