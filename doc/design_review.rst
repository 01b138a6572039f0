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
converter runs. Each case that held is listed below with its severity, the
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
       search step against the residue and taps of the same run. To come:
       the model's dnl row.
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
     - Fine comparator inputs of 12 um2. Away from mid-scale only the
       high-side pair conducts (F1), so the latch and its done gate add
       more than the inputs; inputs of 24 um2 gave no gain in the deck.
     - Covered: the comparator bench measures the outermost fine comparator
       with 30 samples at ss_cold, ss_hot and ff_cold. Unmet and listed in
       signoff/pending with its figures.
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
       step. To come: one ngspice session a die for the model, at most
       1.5 minutes.
     - Covered: the converter bench prints ngspice's CPU time. In the CI
       run of 2026-12-24 the longest corner, ff_cold, took 9.96 minutes
       against 16, and the whole CI 614 s on 8 cores against 30 minutes;
       the README records each bench.
   * - DR10
     - The trim term is one-sided and the DAC-unit term is 0.038 LSB, not
       0.02 LSB.
     - minor
     - Budgeted at 0.05 LSB and 0.04 LSB.
     - To come: the model's dnl row.
   * - R1
     - A core fault that holds FINE[24] low ends the search at TRIM = 0
       while every DC code stays right, and the model's own calibration
       hides the 0.64 LSB of DNL.
     - blocks dnl, unseen
     - The converter bench compares every search decision with the residue
       and the threshold-24 taps measured in the same run, outside a 3 mV
       band.
     - Covered: the project's row cal_search at every corner. It is unmet
       today for the cause in F1, and listed in signoff/pending.
   * - R2
     - A half-size MIM cell is not half of a unit because of its edges
       (3 % at the kit's width offset), which sets the span 3 % wide.
     - blocks dnl, unseen by DC levels
     - Every unit is two identical half-size cells and Cf is four, so a
       half unit is exactly one cell.
     - Covered by construction in the residue stage. To come: the model's
       dnl row.
   * - R3
     - RST_N low for 2 us after VDD lets calibration start on an amplifier
       whose CMFB has not settled.
     - blocks dnl
     - Not fixed yet. The converter bench ramps the supply and holds RST_N
       for the specification's 2 us, rounded up to a clock period; there the
       residue common mode still moves by 4.3 mV to 7.3 mV over the five
       search steps in the CI run of 2026-12-24.
     - To come: a longer reset in the datasheet with its run; listed in
       signoff/pending as reset_settling.
   * - R4
     - The DNL budget took o24 + o8 for the offset term and 4.5 mV for
       noise; the terms are 2 o24 + o(i-15) - o(i) and 6.2 mV, which make
       0.50 LSB before latch offset.
     - blocks dnl
     - Not fixed yet. The offset and noise targets are to be tightened to
       a total of 0.4 LSB, and the model is to draw decision noise in its
       calibration.
     - To come: the model's dnl row; listed in signoff/pending.
   * - F1
     - Found in the converter run, not in the plan: away from mid-scale a
       fine comparator compares RESP with REFP alone, because at ss_cold
       neither device type conducts at the low-side levels, so a
       common-mode difference between residue and ladder moves every such
       threshold by twice that difference.
     - blocks cal_search, dnl
     - The residue CMFB takes the ladder's middle tap as reference. Its
       static error and settling remain.
     - Covered: cal_search in the converter bench. To come: a CMFB with a
       static error below 1 mV; listed in signoff/pending.
