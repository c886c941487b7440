Design review
=============

The plan was reviewed before any circuit existed (R1 to R10), twice more on paper (S1 to S4, and W1 to W5 on
the revised comparator plan), and the first circuit was reviewed from its netlists and waveforms (V1 to V10).
Removing the dummy sampling switches had a review of its own (D1 to D3). The built specification was reviewed from
its runs (X1 to X8), and the plan's next steps on paper (Y1 to Y5). The reworked comparator was reviewed from its
runs (Z1 to Z5), and the plan's section on its timing and on CI for two cores on paper (T1 to T4). Each case below names the failing
case, its severity, the fix or the reason for none, and the bench row or run that covers it. Figures of the
rows are in ``doc/results.md``, the table that ``signoff run`` leaves, which says for each row whether it
comes from the schematic or the extracted array.

Severity: **serious** (a locked row or the function fails), **margin** (a budget or a yield is short),
**bench** (the bench itself measures the wrong thing), **minor**.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - NMOS diode loads hold the preamp outputs near 0.5 V, so the PMOS pair leaves saturation at D6 to D0
       and a PMOS latch at ss_cold gets Vsg below threshold.
     - serious
     - rppd loads with the outputs at 0.15 to 0.3 V, a PMOS-input latch, pair and tail headroom rows.
     - bench preamp (preamp_out_cm_low/high, preamp_pair_vsd, preamp_tail_headroom), bench comparator
       (decision_time); the crossings in ``doc/crossings.md``.
   * - R2
     - A 200 ohm switch leaks 60 to 240 nA at ff_hot into a top plate near 0 V: 4 to 14 LSB.
     - serious
     - Ron up to 1 kohm, the switch 1.8 um wide. The cross-coupled dummies of the first fix were taken
       out again (V8, D1 to D3).
     - bench bootstrap (bootstrap_ron, bootstrap_droop, bootstrap_leak).
   * - R3
     - Cp outside the array (preamp gates, switches) is missing from the model: 5 to 10 LSB at full scale.
     - margin
     - Preamp input at most 1 % of Ctot, its change at most 5 fF; Cp measured on the assembled node.
     - bench cp (cp_ratio_p/n, on the extracted array), bench preamp (preamp_cin, preamp_cin_change).
   * - R4
     - The DNL budget left out the offset change between D9 (0.4 V) and D0 (0.01 V).
     - serious
     - Offset change at most 0.3 mV a seed at every corner.
     - bench startup (offset_cm_trimmed, 20 seeds a corner), bench comparator (offset_vs_cm).
   * - R5
     - Six bits at 0.3 mV span only +-9.45 mV; a plain search leaves a one-sided residual; the carry can
       reach two steps.
     - serious
     - Step 0.39 to 0.70 mV, carry at most 0.3 step, the half-step start (S3).
     - bench preamp (trim_step, trim_range, trim_carry, cal_half_step), bench startup (offset_trimmed).
   * - R6
     - A PMOS StrongARM fed through plain buffers decides while the DAC moves.
     - serious
     - clk means evaluate while high and is inverted inside; the SR latch holds through reset.
     - bench comparator (dac_step_correct, dac_step_margin), bench dc (function_tt).
   * - R7
     - A reset mid-conversion leaves the top plates 0.75 V apart and an 8-cycle wait is too short.
     - margin
     - cal = 1 in the reset state, a 16-cycle wait, cal switch R x Ctop at most 125 ns at ss_cold.
     - bench reset at ss_cold (reset_case, reset_top_settled, reset_trim_same, reset_ready, reset_codes),
       bench preamp (cal_settling).
   * - R8
     - CI had no time budget.
     - margin
     - Per-run budgets, ``minutes`` on heavy benches, faults aimed at short benches.
     - CI's wall time and the run times in the README.
   * - R9
     - The controller's clock led the comparator's by 0.1 to 0.3 ns.
     - minor
     - Both take the clock after the same kit buffers.
     - sar_adc by construction; bench dc (function_tt).
   * - R10
     - The vcm decap and the power sum were short.
     - minor
     - Decap 4.4 pF, power budget 150 uW with the clock buffers.
     - bench dc (power).
   * - S1
     - Leakage at midscale is differential at ff_hot and no DNL row sees it.
     - serious
     - The model integrates the leakage along the switched top-plate waveforms, midscale included, from a
       DC sweep of a holding plate against its voltage and the input's (benches/model_leakage.sp).
     - bench model (dnl, 20 seeds at ff_hot as at every corner); bench bootstrap (bootstrap_leak).
   * - S2
     - The SNDR row uses a model with no sampling switch.
     - margin
     - The sampling network with moving inputs at each corner, its error put into the model.
     - bench model (sndr; benches/model_sampling.sp fits the held error against input and slope).
   * - S3
     - A plain six-bit search leaves a residual of up to one full step.
     - serious
     - A half-step unit, on only while cal = 1.
     - bench preamp (cal_half_step), bench startup (offset_trimmed, measured with cal = 0).
   * - S4
     - Three DC inputs far from the early thresholds leave the ripple row blind to D9 and D8.
     - margin
     - Inputs of +5.2 mV and +-0.3948 V, both ripple polarities, supply edges on every decision.
     - bench ripple (supply_ripple).
   * - V1
     - At ff_hot the one-stage preamp's gain falls from 5.6 to 4.4 at common mode 0, so the latch's offset,
       referred through it, moves by up to 2.36 mV over 20 seeds.
     - serious
     - A two-stage preamp (gain at least 8, at most 10 % change over common mode), a latch sized for matching.
     - bench preamp (preamp_gain, preamp_gain_cm_change), bench startup (offset_cm_trimmed); dnl at every
       corner waits for the model.
   * - V2
     - The trim range covered about 4 sigma of the untrimmed offset.
     - margin
     - Less offset after the pair (V1, W3, W5).
     - bench startup (trim_code_spread, statistic sigma over 20 seeds), the analysis in
       ``doc/sar_comparator.md`` (W4).
   * - V3
     - The noise row left the latch out.
     - margin
     - More preamp gain, so the latch's share shrinks.
     - bench preamp (noise, an estimate from .noise of the preamp and of the latch held in evaluation,
       its noise integrated up to 5 GHz; ``doc/sar_comparator.md``): missed once the bench's gain step was
       mended, open in ``signoff/pending``; bench model (sndr) takes the same estimates.
   * - V4
     - The reference reached the benches without its 50 ohm; vcm came from an ideal source.
     - bench
     - 50 ohm on vref in every deck, vcm from sar_vcm.
     - every deck in ``benches/``.
   * - V5
     - The comparator bench interpolated the trip at 0.1 and 0.2 V.
     - bench
     - The trip is searched at every common mode, in the comparator and start-up benches.
     - bench comparator, bench startup.
   * - V6
     - A whole-ADC deck took 10 to 11 min against 6.
     - margin
     - The clock held during the reset wait, a 2 ns step cap, two fewer bootstrap instances.
     - run times in the README; what is still over stands in ``signoff/pending`` (run_time_budget).
   * - V7
     - bootstrap_stress was 1.10 x vdd from edge overshoot of the kit cells.
     - margin
     - Three attempts recorded in ``doc/sar_bootstrap.md``; the row stays open at its best figure.
     - bench bootstrap (bootstrap_stress), ``signoff/pending``.
   * - V8
     - At ff_hot the low top plate gathers about 9 nA, so codes 511 and 512 are about 0.5 LSB wide.
     - serious
     - Dummies removed, the switch narrowed to 1.8 um, the cal switches made short (D1).
     - bench bootstrap (bootstrap_leak, at most 3 nA at every corner).
   * - V9
     - Top plates undershoot to -0.18 to -0.29 V during large DAC moves.
     - margin
     - The drivers' edges and holding strength, in ``doc/sar_dacdrv.md``.
     - bench dc (top_undershoot), bench dacdrv.
   * - V10
     - A start-up run stopped with "timestep too small" at ss, 1.32 V, -40 C.
     - bench
     - Deck settings that finish at every corner and crossing.
     - ``make crossings`` (``doc/crossings.md``).
   * - W1
     - The CI budget table did not fit the measured run times.
     - serious
     - The offset against common mode is measured inside the 60 start-up runs; reset runs at ss_cold only.
     - CI's wall time in the README.
   * - W2
     - One stage can't give a gain of 8 that changes by at most 10 % over common mode.
     - serious
     - Two stages, the second at the first's fixed output level.
     - bench preamp (preamp_gain, preamp_gain_cm_change, preamp_pair_vsd).
   * - W3
     - The second stage's offset was in no budget.
     - serious
     - Everything after the pair at most 1.3 mV sigma at the pair's drains.
     - ``doc/sar_comparator.md`` (analysis), bench startup (offset_cm_trimmed).
   * - W4
     - Twenty seeds can't prove 5 sigma.
     - margin
     - The case is made by analysis; the trim code's spread over 20 seeds is a coarse check.
     - ``doc/sar_comparator.md``, bench startup (trim_code_spread).
   * - W5
     - Width alone won't bring the latch to 5 mV, since the length mismatch does not shrink.
     - margin
     - The latch's pairs 0.4 um long.
     - ``analog/sar_latch.spice``, ``doc/sar_comparator.md``.
   * - D1
     - A 0.3/0.13 um cal switch leaks little but needs 188 ns at ss_cold (limit 125 ns): 9 mV left on the
       top plates at the first search decision after a reset at +0.75 V.
     - serious
     - The cal switch is 0.6/0.13 um (86 ns at ss_cold, about 0.5 nA at ff_hot).
     - bench preamp (cal_settling), bench reset (reset_top_settled), bench bootstrap (bootstrap_leak).
   * - D2
     - The leakage budget's arithmetic: 3 nA over 0.7 us on 4.8 pF is 0.28 LSB, not 0.2 (0.2 LSB is 2.1 nA).
     - minor
     - The row stays at 3 nA; the DNL sum with 0.28 LSB is 0.73 LSB against 0.8, and the model's DNL row
       will show the rest.
     - bench bootstrap (bootstrap_leak); bench model (dnl).
   * - D3
     - The droop row holds the input still; a near-Nyquist input moving during hold gathers about 0.15 LSB
       nominal, 0.23 LSB worst of 20 seeds, against 0.3.
     - margin
     - None in the circuit (inside the budget); the model takes the droop along the input's path.
     - bench model (dnl and sndr: the leakage is taken at the input's voltage at each clock edge).
   * - X1
     - The latch's share of the noise row came from .noise of a latch held at a static point, which grows with the
       band and has no meaning for a StrongARM; the preamp alone was 280 uV at tt and 328 uV at ff_hot.
     - serious
     - The latch's decision noise from an S-curve of a clocked transient with seeded noise sources on its input
       pair; a quieter first stage; the row adds both at every corner.
     - bench preamp (noise, with the latch's S-curve); bench model (sndr, sndr_seeds take the same figures).
   * - X2
     - After the MSB move at ss_cold a decision 0.25 mV past the trip came out toward the last one, because the
       preamp's outputs were still recovering from a 0.6 V swing.
     - margin
     - Both stages' outputs equalised from the falling edge by a pulse made in the comparator from its clock.
     - bench comparator (comparator_memory: 0.156 mV on the adverse side after a 0.4 V step; comparator_memory_high_supply
       at ss, 1.32 V, -40 C, the crossing where the pulse is shortest against the preamp's recovery).
   * - X3
     - The trim step followed kT/q while the offset did not: trimmed at -40 C and read at 85 C, a residual drifts
       by about 0.29 of the untrimmed offset, past 1 mV for about one part in six.
     - serious
     - The trim unit current from a replica of the input pair driven by a fixed fraction of vref. Two seeds at
       ss_cold still drifted past 1 mV, from bit 5's steering switch in weak inversion when cold; the switches of
       bits 3 to 5 are now sized to their bits' currents (a longer and a wider pair were tried first).
     - bench trim_temp (trim_temperature, 20 seeds each way at each corner's process and supply).
   * - X4
     - The step's window of 0.39 to 0.70 mV was the plan's own and too narrow for the untrimmed spread.
     - margin
     - The step 0.5 to 0.8 mV at every corner.
     - bench preamp (trim_step); bench startup (trim_code_spread, offset_trimmed).
   * - X5
     - The model took the source's 0.8 V for vref, not the pin's 0.79959 V after the 50 ohm, which was the agree
       row's 1 LSB at tt.
     - bench
     - The model bench reads v(vref) from its own block deck.
     - bench agree (model_agreement at every corner).
   * - X6
     - With smp falling a cycle early the controller's own testbench failed 176 checks while the logic row, which
       summed only the runs around the model, read zero.
     - bench
     - The logic row counts the controller's own testbench too, and the bench around the model checks the track
       length.
     - bench logic (logic_bench); planted fault ctrl_smp_short.
   * - X7
     - CI's simulations took about 144 CPU minutes on an idle machine and about 190 on a loaded one, most of the
       120 minutes a run gets on 2 cores.
     - serious
     - Simulations within 180 CPU minutes, faults included, measured from the run folders; the start-up trip
       search starts from the residual and takes fewer decisions.
     - ``make cputime``; the README's table by bench.
   * - X8
     - An input pin at -0.075 V during the hold leaks about 8 nA into the held plate near 0 V at ff_hot (0.56 LSB by
       the last decision).
     - minor
     - The switch is not changed. The datasheet states that the pins stay within 0 to 0.8 V while a conversion
       holds, with the figure at 0.1 V past either end.
     - bench bootstrap (bootstrap_leak_overrange, reported at every corner).
   * - Y1
     - Standby with the clock running: the latch fires every cycle, a supply-side bias switch turns every mirror
       on, the replica's divider stays on.
     - serious
     - Belongs to the power-down mode of a later step, which is not built yet.
     - None yet.
   * - Y2
     - rst_n released during pd leaves a trim word never searched.
     - serious
     - Belongs to the power-down mode of a later step, which is not built yet.
     - None yet.
   * - Y3
     - An equaliser released a few ns after the edge leaves the memory, since the top plates are still moving and
       the preamp clips again.
     - serious
     - The equaliser held until the top plates have settled, by a delay that tracks the drivers; first-stage gm,
       not a bandwidth limit, as the noise lever; the gain at the decision instant kept at least 8.
     - bench comparator (comparator_memory); bench preamp (gain_decision).
   * - Y4
     - The replica's noise reaches the loads at the end codes, where .noise at mid-code can't see it.
     - margin
     - An RC filter on the unit mirror's gate line, a mirror near 1:1, the noise row at codes 0, 32 and 63.
     - bench preamp (noise).
   * - Y5
     - The 180 CPU minutes can't hold if the temperature row is made of whole start-up decks.
     - serious
     - The temperature row is a short trim search of its own; the start-up runs are shortened first; no fault aims
       at the temperature row.
     - bench trim_temp; ``make cputime``.
   * - Z1
     - At ss_cold the equaliser releases 24 ns after the falling edge and the latch decided 12 ns later, about one
       time constant of the preamp: gain 16 against 28 at DC, and the white noise 1.47 times its settled value. The
       noise row took the settled .noise over a gain from an ideal 10 ns pulse, at common mode 0.4 V only.
     - serious
     - The latch evaluates on a copy of the clock delayed by its own element (sar_clkdelay, an rppd charging a
       gate capacitance, Td 19 to 24 ns). The noise row is the equation of a preamp reset by the equaliser, with h
       and g from a transient through the real equaliser and delayed clock, at common mode 0.4 and 0 V and trim
       codes 0, 32 and 63. At the fast corners the preamp was near settled already, so the delay alone left 252 uV
       at ff_hot and 274 uV at ff, 1.08 V, 85 C (see T1).
     - bench preamp (noise, preamp_gain_decision), bench clkdelay (clkdelay_rise), bench noise_check
       (noise_equation_check at tt); the crossings in ``doc/crossings.md``.
   * - Z2
     - With a 45 % low phase the memory check comes out wrong at ss, 1.32 V, -40 C (0.166 mV of lean against
       0.156), and the datasheet gives no duty range.
     - serious
     - Z1's delayed clock; the datasheet states a low phase of 45 to 55 %; the rows at both ends of that range.
     - bench comparator (comparator_memory_high_supply at ss_cold, 1.32 V, duty 0.45 and 0.55; settle_margin at
       duty 0.55, every corner); bench decision (preamp_gain_decision_duty at ff_hot, 1.08 V, duty 0.45 and 0.55).
   * - Z3
     - ff, 1.32 V, -40 C, where the equaliser's pulse is shortest, was not among the crossings (lean up to 88 % of
       the memory check's margin over 5 seeds).
     - margin
     - The crossing ff_1v32_cold added; the comparator and eqpulse benches rerun at every crossing.
     - ``make crossings``; ``doc/crossings.md``.
   * - Z4
     - CI took 233.7 CPU minutes: agree simulated the dc bench's eight conversions again, the model's 60 seeded runs
       each repeated the latch's S-curve on a nominal header, and the start-up's common-mode segments measured what
       the model's block runs measure.
     - serious
     - model_agreement is read from the dc bench, which runs the dc deck and the model on the same inputs; the agree
       bench is gone. Each model run measures the S-curve of its own seeded latch, with fewer decisions. The start-up
       keeps its clocked trip at 0.4 and 0 V, and model_offset_cm covers 0.2, 0.1 and 0.05 V. A start-up and a
       whole-ADC run were profiled first. Still over: the clean-clone CI run of commit ddaf07a took 212.1 CPU
       minutes, and the budget stands in ``signoff/pending`` (cpu_budget) with what was tried.
     - ``make cputime`` on a clean clone; the README's table by bench.
   * - Z5
     - The datasheet's generated table lost the gain error and the untrimmed offset spread, its text claimed the
       trim holds over temperature while its row missed at ss_cold, and bootstrap_leak_overrange missed a 3 nA limit
       on no list.
     - minor
     - Both figures in the generated table (gain_error from the dc bench; the trim code's sigma times the trim step),
       the text as measured, the over-range row reported without a limit (the datasheet states the pins' range in
       hold and the figure).
     - ``make results`` (``doc/datasheet.md``); tests/test_datasheet.py.
   * - T1
     - A gain rule of 0.85 of DC raises the white noise power 1.35 times at ff_hot and ff, 1.08 V, 85 C, past 250 uV.
     - serious
     - Td is placed from the noise equation, near settled at the fast corners. The preamp's current moved from its
       second stage into its first (6 Ib each, the pair 5.4u/0.33u at its old current density, 68.3 uW at tt), with
       more second-stage gain: 231 uV at ff, 1.08 V, 85 C. A wider latch pair was tried and made it worse
       (``doc/failures.md``).
     - bench preamp (noise) at every corner and at the crossings (``doc/crossings.md``).
   * - T2
     - One time constant for the preamp read 6 or 14 ns depending on the fit, so a model fed the wrong one
       under-reads the noise power 1.7 times.
     - serious
     - Gain and noise factor from the measured step response, never from a time constant, in the benches and the
       model alike.
     - bench decision; bench preamp (noise); bench model (sndr, from the model's own step response).
   * - T3
     - An S-curve of 300 decisions has a standard error of about 10 %, so it can't judge a 10 % margin.
     - serious
     - The row is judged on the equation; the S-curve of the whole comparator checks the equation at tt within two
       of its standard errors.
     - bench noise_check (noise_equation_check, noise_check_undecided).
   * - T4
     - The named cuts leave about 175 CPU minutes, and a noise row by S-curves at three corners and a delay element
       like the equaliser's would add about 40 more.
     - serious
     - The noise S-curve at one corner, the delay element with few transitions, and each lever measured against 180
       CPU minutes. Not met: the delay element and the latch's separate decision cost about a third of a whole-ADC
       run, and CI took 212.1 CPU minutes (commit ddaf07a); cpu_budget stays in ``signoff/pending``.
     - ``make cputime``; the README's table by bench (CPU minutes, with the start-up deck's iterations).
