.. ----------------------------------------------------------------------
.. design_review.rst  review of the astep architecture
.. ----------------------------------------------------------------------

=============================
astep architecture review
=============================

1. Result
=========

The architecture was read against the specification with numbers from
the kit's model files and no simulation; the cases DR1 to DR10 come from
that reading and R1 to R4 from a second one. F1 was found in the first
converter runs. FC1 to FC10 come from a review of the first whole
converter and a second reading of the changed plan; F2 to F4 were found
while fixing them and drawing the residue stage, and F5 and F6 with
the model and its planted fault. CR1 to CR10 come from a review of the
drawn residue stage and the model and a reading of the changed plan; F7
to F11 were found while holding the residue through the fine decision.
Each case that held is listed below with its severity, the
fix now in the design and the run that covers it. "Covered" names a bench
that runs in CI today. "To come" names a part that is not built yet or a
figure not met, which stands in signoff/pending.

.. list-table:: Findings
   :header-rows: 1
   :widths: 6 30 14 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - At ss_cold the nfet and pfet thresholds with body effect add to about
       1.95 V against 1.71 V, so a transmission gate passing 0.9 V is off.
     - blocks dc_levels, cal_conversions, stability_sample
     - Every switch that passes a level between 0.6 V and 1.2 V has a
       bootstrapped NMOS gate; one bootstrap a side serves the input gates.
     - Covered: the residue bench prints the input switch resistance at
       ss_cold from 0.5 V to 1.3 V; the converter levels include code 128
       at every corner.
   * - DR2
     - Sixteen DAC units a side but fifteen coarse decisions, so Vin = 0
       gave code 136 or a gain of 7.5.
     - blocks dc_levels_tt, dc_levels
     - Unit 16 is two half cells, one on VREFP and one on VREFN in the
       amplify phase.
     - Covered: converter levels at codes 127, 128 and 129 and near both
       ends at every corner.
   * - DR3
     - Calibration through ladder taps 9 and 7 carried ladder-ratio,
       DAC-sum, comparator and noise errors that gave 0.5 LSB to 0.62 LSB
       of DNL at each coarse boundary.
     - blocks dnl
     - Calibration switches VREFP and VREFN onto the array and forces
       k = 15, so one half cell moves charge; fine inputs of 12 um2; the
       OTA is auto-zeroed.
     - Covered: the converter bench prints the trim code and checks each
       search step against the residue and taps of the same run; the
       model bench's dnl row takes six dies at every corner.
   * - DR4
     - A settling conversion plus five steps put CAL_DONE at the seventh
       falling edge, and an asynchronous release could split the step
       counter from TRIM.
     - blocks cal_conversions
     - Reset state CAL = 1, TRIM = 16; one synchronising flip-flop; five
       search conversions; CAL_DONE at the sixth falling edge.
     - Covered: cal_conversions in the converter bench at every corner; the
       logic test releases RST_N at four phases of CLK.
   * - DR5
     - CAL could fall at the sampling edge after the last step, so the next
       conversion sampled the calibration level and was flagged valid.
     - blocks dc_levels
     - CAL falls on the rising edge after the fifth calibration sample; the
       core takes CAL at each sampling edge for the amplify phase.
     - Covered: the first converter level is the conversion sampled at the
       edge where CAL_DONE rises.
   * - DR6
     - COARSE was taken 1 ns before the next coarse decision started, with
       about 0.4 ns of hold margin that no check saw.
     - costs a margin
     - COARSE is taken on the rising edge and paired with FINE at the next
       falling edge.
     - Covered: converter levels change k at every conversion; the logic
       test changes COARSE 1 ns after each falling edge.
   * - DR7
     - The offset of a differential-difference latch was sized as one
       pair, though all four inputs reach the decision.
     - blocks fine_offset
     - Fine comparator inputs of 24 um2, with the cascodes, followers and
       latch NMOS behind them resized so that their shares stay below the
       inputs' (CR1).
     - Covered: the comparator bench measures the outermost fine comparator
       with 30 samples at ss_cold, ss_hot and ff_cold (row fine_offset).
   * - DR8
     - In the sample phase the OTA drives 1.75 pF to 2.2 pF in unity gain,
       leaving 37 deg to 48 deg at ff_cold.
     - blocks stability_sample
     - The sample-phase crossover is lowered by switched compensation.
     - Covered: the stability bench with switches and array in the loop at
       every corner.
   * - DR9
     - Converter and model runs alone took most of the 240 CPU-minutes.
     - costs the CI aim
     - The converter bench uses KLU, device bypass and a 4 ns maximum
       step. The model bench characterises a die in one ngspice session
       and bisects the comparators in one transient a circuit; a die
       takes 2.9 to 8.9 CPU minutes against 1.5 with KLU (note 'Model
       bench over its CPU budget'), listed as model_cpu. The converter
       characterises its model beside its transient. The ladder fault
       aims at a row of two dies at tt.
     - Covered: the converter and model benches print their CPU time. In
       the CI run of 2026-12-25 the converter's transient at ff_cold took
       30 CPU minutes, and the whole CI 46.3 minutes on 8 cores against
       30, listed as ci_time: the clock's timers triple the Newton
       iterations at ff_cold. The README records each bench.
   * - DR10
     - The trim term is one-sided and the DAC-unit term is 0.038 LSB, not
       0.02 LSB.
     - minor
     - Budgeted at 0.05 LSB and 0.04 LSB.
     - Covered: the model's dnl row; each die prints the span, unit,
       ladder and offset terms of its worst coarse boundary.
   * - R1
     - A core fault that holds FINE[24] low ends the search at TRIM = 0
       while every DC code stays right, and the model's own calibration
       hides the 0.64 LSB of DNL.
     - blocks dnl, unseen
     - The converter bench compares every search decision with the residue
       and the threshold-24 taps measured in the same run, outside a 3 mV
       band.
     - Covered: the project's row cal_search at every corner, judged on
       the comparison that comparator 24 makes (F4).
   * - R2
     - A half-size MIM cell is not half of a unit because of its edges
       (3 % at the kit's width offset), which sets the span 3 % wide.
     - blocks dnl, unseen by DC levels
     - Every unit is two identical half-size cells and Cf is four, so a
       half unit is exactly one cell.
     - Covered by construction in the residue stage; the model bench
       fits every unit's charge on the extracted stage and prints the
       largest departure from their mean.
   * - R3
     - RST_N low for 2 us after VDD lets calibration start on an amplifier
       whose CMFB has not settled.
     - blocks dnl
     - Fixed with FC2 and FC9: the replica CMFB settles within 0.25 mV by
       1.8 us after a 10 ns supply step at the slowest corner, ss_hot, on
       the schematic (note 'Residue common mode off the fine ladder and
       unsettled after reset'), so RST_N stays low 2 us.
     - Covered: the converter bench steps the supply and holds RST_N low
       exactly 2 us, and prints the common mode at each search decision.
   * - R4
     - The DNL budget took o24 + o8 for the offset term and 4.5 mV for
       noise; the terms are 2 o24 + o(i-15) - o(i) and 6.2 mV, which make
       0.50 LSB before latch offset.
     - blocks dnl
     - The model draws decision noise in its calibration. The offset and
       noise targets are not tightened yet.
     - Covered: the model's dnl row at every corner. The model finds the
       worst code where a coarse boundary lands, which need not be at
       comparators 24 and 9, and prints its offset term; the terms larger
       than planned are given with the dnl row in signoff/pending.
   * - F1
     - Found in the converter run, not in the plan: away from mid-scale a
       fine comparator compares RESP with REFP alone, because at ss_cold
       neither device type conducts at the low-side levels, so a
       common-mode difference between residue and ladder moves every such
       threshold by twice that difference.
     - blocks cal_search, dnl
     - The residue CMFB takes the ladder's middle tap as reference, with NB
       from a replica of the second stage (FC2).
     - Covered: cal_search in the converter bench; the common mode at the
       decisions is listed under FC2.
   * - FC1
     - The search kept no bit: at threshold 24 comparator 24 compares RESP
       with FP8 alone, so the residue-to-ladder common-mode difference
       entered its threshold twice and TRIM ended at 0 at three corners.
     - blocks calibration, dnl
     - The common mode is made small and the same in the search as in
       conversion (FC2), so calibration absorbs what remains; the
       comparator is not changed (FC7).
     - Covered: cal_search at every corner in CI, on the extracted residue
       stage; the converter bench prints TRIM beside the code its own
       readings call for.
   * - FC2
     - The residue common mode drifted by up to 8 mV over the search and
       followed the residue, because the switched-capacitor CMFB had no
       loop gain on the second stage's gate need.
     - blocks calibration, dnl
     - NB comes from a replica of the second stage, built of the same
       units; dummy switches take back the charge left on CMX; the
       converter deck runs without device bypass.
     - Covered: the residue bench prints δ in calibration and after
       residues of 0 and ±0.4 V, within 0.12 mV on the extracted stage at
       ss_cold and ss_hot. Unmet in the whole converter, where the fine
       ladder's middle tap moves at the decisions (F3). The project's rows
       cm_search and cm_zero hold the converter's δ to these limits at
       every corner; both are unmet and listed.
   * - FC3
     - The input switches were bootstrapped NMOS gates alone, not the
       specification's transmission gates.
     - departs from the specification
     - Each input switch is a transmission gate with a bootstrapped NMOS
       side.
     - Covered: the residue bench prints the switch resistance from 0.5 V
       to 1.3 V at ss_cold and ss_hot in CI.
   * - FC4
     - The startup figure was zero by construction: the bias settled
       during the 1 us ramp and negative times were clamped.
     - the row could not fail
     - The startup bench steps the supply in 10 ns and prints a second
       figure from a 100 us ramp; nothing is clamped.
     - Covered: the startup row at every corner in CI.
   * - FC5
     - Code-centre DC levels cannot see a wrong span, so a dead
       calibration passed every transistor row.
     - a dead calibration passes
     - The model is to run its own calibration on the block figures and
       the converter's levels, noiseless, and compare its TRIM with the
       transistors'.
     - Covered: cal_search, and the project's row trim_agreement, which
       holds the model's noiseless TRIM within one code of the
       transistors' at every corner (converter bench, trim_difference).
       It is met at every corner, one code apart, in the CI run of
       2026-12-25; model_agreement is met at every corner.
   * - FC6
     - The residue netlist repeated one unit sixteen times.
     - costs the layout and LVS
     - One subcircuit, astep_dac_unit, repeated as instances.
     - Covered: LVS of the drawn residue stage in the configuration
       astep_residue.
   * - FC7
     - The fine comparators cannot reject the common mode: at threshold 24
       the low-side pair is cut off.
     - rules out one fix of FC1
     - Dropped as a fix; the measured shift goes to the model.
     - Run outside CI: the comparator_cm bench at tt, ss_cold, ss_hot and
       ff_cold gives −1.88 mV to −2.01 mV a mV of residue common mode at
       thresholds 24 and 31.
   * - FC8
     - The trim range was centred on a span of 1, away from the gain, so a
       negative common-mode difference pinned TRIM at 0.
     - blocks dnl on a tail die
     - Fixed end resistors of 7E/2 put code 16 at s = 0.953, the typical
       gain of the extracted stage with its common-mode term (F4).
     - Covered: the project's row model_trim_inside holds every model
       die's TRIM at least one code from 0 and 31 at every corner over
       6 samples; every die also prints its TRIM without noise and the
       code its figures call for, and the converter bench prints TRIM.
   * - FC9
     - A reset long enough for the CMFB would overrun the converter's CPU
       budget.
     - costs the CI aim
     - The replica loop settles in 1.8 us from a 10 ns supply step at the
       slowest corner; RST_N stays low 2 us.
     - Covered: the converter bench prints its CPU time at every corner;
       the README gives the figures of the CI run.
   * - FC10
     - A noisy model cannot agree with a noiseless transient on TRIM.
     - makes the TRIM check flaky
     - The model calibrates without noise for that comparison.
     - Covered by the converter bench's model run at every corner and the
       row trim_agreement, met (note 'Model TRIM three codes below the
       transistors' at ss_cold').
   * - F2
     - Found in the first extraction: clocked wires coupled 13 fF onto the
       floating CMFB nodes CMX, SENSE and REP, which put the residue
       common mode 10 mV to 12 mV above CMREF.
     - blocks calibration
     - Clocked nets are kept off those nets and shielded, outputs couple
       evenly to CMX, and dummy switches on P1AB take back the charge of
       the CMX switches (note 'Residue common mode moved by the drawn CMFB
       wiring').
     - Covered: the residue bench on the extracted stage at ss_cold and
       ss_hot in CI.
   * - F3
     - Found in the converter run: the fine ladder's middle tap is kicked
       about 10 mV by the residue swing and 7 mV to 19 mV by the fine
       comparators and recovers over 45 ns to 75 ns, so the common mode
       at the decisions scatters with the data.
     - blocks the common-mode limits of FC2
     - Fixed with CR3: the fine ladder recovers within the 9.7 ns of
       ladder_tau, F0 held by a centre divider from VCM. CMREF at VCM, a ladder of half resistance and
       50 fF tap capacitors had been tried before.
     - Covered: the rows cm_search and cm_zero at every corner.
   * - F4
     - Found with the extracted stage: the gain fell 2.5 % below the
       schematic's, and the bench judged the search on the differential
       margin although comparator 24 compares RESP with FP8 alone, so two
       decisions at ss_cold and ss_hot were counted wrong that the
       comparator made rightly.
     - hides a working calibration
     - The bench judges each decision on residue − 2 (RESP − FP8) and
       prints the differential count beside it; code 16 moves to the
       extracted gain (FC8). Note 'Search judged on the wrong margin, trim
       off centre after extraction'.
     - Covered: cal_search at every corner in CI.
   * - F5
     - Found with the planted ladder fault: one fine-ladder unit a third
       long moved the outer fine comparators up to 24 mV through the tap
       common mode, beyond the ±24 mV bisection window, and the model
       bench stopped before its DNL could show the slip.
     - hides a ladder fault
     - The fine window is ±48 mV in 7 steps, the same final step. Note
       'Model bench stopped where a fine-ladder unit was a third long'.
     - Covered: the fault entry tests/faults/fine_ladder_unit.patch must
       fail the project's row dnl_typical, the model's DNL at tt on two
       dies, so that the fault check runs two dies and not 24.
   * - F6
     - Found with the model: comparator 24 of one ff_cold die read
       +10.9 mV by bisection, −2.6 mV on KLU, and about +2 mV by a
       monotonic sweep, and that die's DNL moved from 0.77 LSB to
       0.28 LSB.
     - makes the dnl row uncertain by about ±0.12 LSB
     - Not fixed: a measurement that settles each comparator from one
       side before every trial would take several times the decisions.
       Note 'Comparator offsets of the model uncertain by a few mV'.
     - Stated beside the dnl row in the README and the datasheet.
   * - CR1
     - The fine comparators' 30 samples give a mean and 3 sigma of 12.6 mV
       to 19.3 mV; the offset is set behind the input quad, in the latch,
       steering cascodes, followers and done gate.
     - blocks fine_offset
     - A budget of each device group's share at ss_hot and ss_cold (note
       'Fine-comparator offset above 12 mV'); cascodes, followers and latch
       NMOS of 1 um2, inputs of 24 um2, and inverters between the latch
       and the SR latch, which took away 2.5 mV of memory.
     - Covered: the row fine_offset at ss_cold, ss_hot and ff_cold, 30
       samples each, and the project's row fine_decision (comparator
       bench).
   * - CR2
     - The residue left its amplify-phase state about 5 ns after CLK rose,
       so a slower, larger latch had no time to decide.
     - caps the comparator's offset
     - P2 holds the DAC units until 21.4 ns to 25.7 ns after CLK rises at
       the corners and crossings, from a half-period timer in the clock;
       the sample phase begins about 3 ns later and tracks for 72 ns to
       77 ns.
     - Covered: the project's rows dac_window (at least 18 ns, clock
       bench) and fine_decision (at most 6 ns at 0.1 mV, comparator
       bench) at every corner.
   * - CR3
     - The 60 kOhm fine ladder recovered with a time constant of 40 ns to
       60 ns, so F0, FP8 and FN8 wandered by about 4 mV a cycle and moved
       the calibration point.
     - blocks cm_search, cm_zero
     - Three res_high_po a position (19.8 kOhm at tt), no tap capacitors,
       and a centre divider from VCM to F0 of about 1.5 kOhm at tt, which
       draws no reference current (F7).
     - Covered: the project's rows ladder_tau (fine-ladder deck) and
       tap_excursion, cm_search and cm_zero (converter) at every corner.
   * - CR4
     - The converter was never run at the crossings of the
       specification's ranges.
     - a corner could fail unseen
     - `make crossings-converter` runs the whole converter at the four
       crossings, outside CI; the results are in 'astep corner crossings'.
     - Run outside CI and recorded; no crossing missed cal_search or a DC
       level, so none became a corner.
   * - CR5
     - 46 static comparator tails of 30 uA draw about 2.5 mW at tt.
     - costs the power budget
     - To come with the comparator redesign: tails that run only around
       the decision.
     - The row power at tt (met); the comparators' share to be printed by
       the converter.
   * - CR6
     - Tails switched one by one at their own decisions would kick the
       taps that comparator 24 still reads.
     - would block calibration
     - To come with the comparator redesign: one enable for the 31 fine
       tails, on well before CLK rises and off with phase 1.
     - The converter prints F0, FP8 and FN8 in the 10 ns before each
       decision (tap_excursion); their values during comparator 24's
       integration come with the redesign.
   * - CR7
     - Gating the tails would move NB, which also biases the OTA and the
       CMFB replica.
     - would move the residue and REP
     - To come with the comparator redesign: the tails' own mirror branch
       with its own diode and MIM capacitor.
     - To come: the converter's print of NB, REP and the residue with the
       tails gated; startup with the gated load.
   * - CR8
     - P2 ended 1.5 ns after CLK rose, inside every fine decision, and the
       CMFB sampled F0 across the decision.
     - blocks calibration
     - P2 is split: the DAC units hold through the window of CR2, and the
       CMFB samples on P2C, which ends 33.8 ns to 41.1 ns before CLK rises.
     - Covered: the project's rows dac_window and cmfb_lead (clock bench)
       and residue_hold (converter). residue_hold is missed: the fine
       flash itself pulls the residue by 12.6 mV to 20.1 mV while
       comparator 24 decides (F11), listed in signoff/pending.
   * - CR9
     - The logic moved TRIM at the sampling edge, while the array sampled
       VREFP and VREFN.
     - moves the calibration residue
     - The core takes TRIM into five flip-flops on P2 rising, after the
       sampling instant.
     - Covered: the project's row reference_hold (converter), VREFP -
       VREFN at each search decision against the sampling instant, within
       40 uV; trim_agreement, met at every corner.
   * - CR10
     - A string of lower resistance with unscaled switches would leave a
       shorted segment half its resistance and pull the range off the
       gain.
     - blocks dnl on a tail die
     - Every trim switch is three times as wide with the string, and its
       drivers with it; the fixed end stays 7E/2 and code 16 at s = 0.954.
     - Covered: the project's row ladder_switch_share (at most 0.1) and
       model_trim_inside. At the crossing ss_cold_plow, run outside CI, a
       shorted segment keeps 0.12, listed in signoff/pending.
   * - F7
     - Found with the fine-ladder deck: no string meets both the 9.7 ns
       recovery at F0, which carries 1.8 pF of Cr, and 30 uV on the
       reference pins over the first trim step; 20 kOhm gave 24.7 ns at
       ss_hot.
     - blocks CR3
     - A centre divider holds F0 at the mid-reference; TRIM never moves
       its current (note 'Fine ladder too slow at F0 with any string the
       reference allows').
     - Covered: ladder_tau and reference_hold.
   * - F8
     - Found in the clock bench: a DAC window from an RC into an inverter
       moved 1.8 times over the corners and crossings.
     - blocks CR2
     - Each window is the catch of a fast RC ramp on a slow one started
       at the other clock edge, so a MIM ratio and the half period set it
       (note 'DAC window from an RC moved 1.8x over the corners').
     - Covered: dac_window and cmfb_lead at every corner.
   * - F9
     - Found with the extracted stage: ending the CMFB sample 35 ns early
       put the residue common mode 0.6 mV to 0.7 mV above CMREF at
       ss_cold, through couplings of the bootstrap plate onto NB and of
       Cr's plates onto CMX.
     - costs the cm_zero margin
     - NB and CMX are shielded in the drawn stage (note 'Residue common
       mode moved by the end of the CMFB sample').
     - Covered: the residue bench on the extracted stage; cm_search and
       cm_zero in the converter.
   * - F10
     - Found in the converter's model run: the clock's first cycle from
       its operating point cuts the sample phase, and the model bench took
       its k = 0 residue from it, 8 LSB off.
     - blocks model_agreement
     - The model's residue circuit runs one clock period before its first
       conversion (note 'Model's coarse count 0 taken from the clock's
       first cycle').
     - Covered: model_agreement at every corner.
   * - F11
     - Found in the converter: with the DAC phase held, the fine flash
       still pulls RESP - RESN toward zero by up to 16 mV within 3 ns
       of CKF rising, while comparator 24 decides.
     - blocks residue_hold
     - Not fixed by the resize for CR1, which doubled the inputs: 13.6 mV
       at tt. To come with the tails and input stage around the decision
       (note 'Residue pulled by the fine flash while comparator 24
       decides').
     - The row residue_hold, listed in signoff/pending.
