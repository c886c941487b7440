Design review: cases of the second review of the plan
=====================================================

The second review of the plan read the plan and the specification and simulated nothing. Each case is
restated here in the project's terms with what was run for it. Their status against the benches stands
in the review table (docs/review.md, rows S1 to S4); what is not built yet stands in signoff/pending.
All figures are from the schematic (no block is drawn yet), from the CI run of commit 912deb8 (clean
clone, 2026-12-24).

S3. The half-step start of the trim search
------------------------------------------

**Held for the plan.** A binary search over six trim bits ends at the code just below the offset, so
the residual lies between 0 and +1 trim step: one-sided. Shifting every trim level by a fixed half step
while the search runs, and removing it afterwards, centres the residual on zero (within +-0.5 step plus
the carry error). The plan asked for a half-step start but gave neither block the half step.

**Fix.** sar_preamp has a seventh trim unit of half the LSB size, switched in only while cal = 1, on
the side that centres the result. The bench preamp measures it (row cal_half_step: 0.50 step at tt,
ss_cold and ff_hot), and the bench startup measures the residual offset with cal = 0 after ready, over
20 seeds at each corner (row offset_trimmed: -0.46 to +0.33 mV over the 60 runs, limit +-1.0 mV). The startup deck has no transient noise, so the effect of
comparator noise on the five-vote majority is not simulated; it waits for the model's noise.

S4. DC inputs of the ripple row
-------------------------------

**Held for the plan.** A supply edge moves a decision only when the top-plate difference at that
decision is smaller than the disturbance. With inputs far from the thresholds of the first decisions,
a disturbance of several millivolts at D9 or D8 leaves every code in place, and the row passes while a
user's input a few LSB from midscale would move by several LSB.

**Fix.** The bench ripple converts +5.2 mV (a few LSB above midscale) and +-0.3948 V (a few LSB inside
the quarter-scale thresholds that D8 decides), so D9 and D8 see differences of about 1 to 5 mV. Each
input runs quiet and with the square ripple in both polarities, with supply edges during every
decision. Row code_shift_lsb: 0 at tt, ss_cold and ff_hot.

S1. Differential hold leakage near midscale at ff_hot
------------------------------------------------------

**Not shown either way yet.** Near midscale, after D9 one top plate sits at 0 V while the other steps
through 0.4, 0.2, 0.1 and 0.05 V; the off sampling switches and the cross-coupled dummies then leak
unequally for several cycles, which can narrow codes 511 and 512 beyond the DNL limit at ff_hot, a
corner where the DNL row does not run. The bench bootstrap prints the hold droop with the top plate at
0, 0.2 and 0.4 V at ff_hot (0.14 LSB at nominal); the DNL it causes needs the model with leakage taken
along the switched top-plate waveforms and a DNL row of our own at ff_hot over 20 seeds. Both wait for
the model (signoff/pending: leakage_dnl_ff_hot).

S2. Sampling distortion in the SNDR row
---------------------------------------

**Not shown either way yet.** The model's inputs (offset, trim step, noise, settling, droop, bit steps)
say nothing of tracking a moving input, while the SNDR budget counts sampling distortion; every
transistor deck converts DC inputs, so a switch whose boost fades at high input could meet the Ron limit
and still cost the SNDR row. The sampling network is to be simulated with moving inputs at each corner
and its error against input and slope put into the model before the SNDR run (signoff/pending:
sampling_in_model).
