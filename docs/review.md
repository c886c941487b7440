# hibiscus-sar: review table

Each finding of the design review of the plan (R1 to R10) and each case of the second review of the plan (S1 to
S4), with the bench or run that covers it and its status. Status words: **handled** (a bench shows it met at the
corners named), **open** (built, but a figure misses; it stands in signoff/pending with its figure), **not built**
(the part that would show it does not exist yet; it stands in signoff/pending). Every figure here is from the
schematic (no block is drawn yet). Unless a row names another run, it is from the CI run of commit 912deb8
(`signoff run signoff/hibiscus.toml` inside `make test`, clean clone, 2026-12-24), whose circuits later commits
leave as they are; the second review's cases are told in full in `doc/design_review.rst`.

| ID | finding | covered by | status |
|---|---|---|---|
| R1 | comparator internal common mode: preamp output 0.15 to 0.3 V, gain >= 5, pair V_SD >= 0.15 V, tail >= 0.15 V, PMOS latch | bench preamp (rows preamp_gain, preamp_out_cm_low/high, preamp_pair_vsd, preamp_tail_headroom) at tt, ss_cold, ff_hot; bench comparator (decision_time) | open: output common mode 0.163 to 0.188 V, V_SD >= 0.174 V, tail >= 0.186 V, decision <= 1.24 ns are met; gain is 4.39 at ff_hot (pending). The crossing run at ff, 1.08 V, 85 C is not run yet |
| R2 | hold leakage at ff_hot: Ron <= 1 kohm, cross-coupled dummy off-switches, droop <= 0.3 LSB | bench bootstrap (bootstrap_ron, bootstrap_droop, bootstrap_stress); sar_adc has the dummies | open: Ron <= 468 ohm (ss_cold), droop 0.14 LSB at ff_hot (nominal; 5 seeds at ff_hot gave 0.08 to 0.24 in a block run outside CI); device stress 1.10 x vdd (pending) |
| R3 | top-plate parasitic outside the array: preamp input <= 1 % of Ctot, <= 5 fF change; Cp on the assembled node | bench cp (cp_ratio_p, cp_ratio_n, each bit's step); bench preamp (preamp_cin, preamp_cin_change) | open: Cp / Ctot 1.41 to 1.51 % (limit 3 %), preamp input 16 to 17 fF; its change 5.06 fF at ff_hot (pending). The model that takes the steps is not built |
| R4 | offset change with common mode <= 0.3 mV | bench comparator (offset_vs_cm) | handled at nominal (0.08 mV worst, three corners); over seeds it was run outside CI on 5 seeds at tt (0.04 to 0.29 mV, untrimmed); a row over seeds is not built |
| R5 | trim step 0.39 to 0.70 mV, range >= +-12.3 mV, carry <= 0.3 step, half-step start | bench preamp (trim_step, trim_range, trim_carry, cal_half_step); bench startup (offset_trimmed, 20 seeds x 3 corners) | handled: step 0.42 to 0.67 mV, range >= 12.99 mV, carry <= 0.03 step, half step 0.50 step; offset_trimmed over 20 seeds -0.43 to +0.21 mV (tt), -0.17 to +0.17 mV (ss_cold), -0.46 to +0.33 mV (ff_hot) |
| R6 | latch clock polarity: evaluate while high, SR latch holds through reset | bench comparator (dac_step_correct, dac_step_margin); dc (function_tt) | handled: decisions right after 0.4 V DAC steps with >= 34.4 ns to the falling edge; function_tt met |
| R7 | recalibration after a reset mid-conversion: cal switch R x Ctop <= 125 ns, 16-cycle wait | bench preamp (cal_settling: 87 ns at ss_cold); controller benches (ctrl_cosim: reset mid-conversion, ready again after 54 cycles) | open: the transistor bench of a reset at +0.75 V at ss_cold is not built (pending reset_bench) |
| R8 | CI time budget | README run times; `minutes` on the heavy benches | open: whole-ADC decks 10.0 to 11.1 min a run in CI, up to 17 min in a loaded `signoff sim` run (budget 6), startup 1.9 to 2.5 min (budget 1), cp up to 61 s (budget 1 min) (pending run_time_budget) |
| R9 | controller clock after the same kit buffers as the comparator's | sar_adc: clkc feeds the comparator and the controller's bridge | handled (by construction; function_tt met) |
| R10 | budget lines: vcm decap >= 4 pF, power 150 uW with clock buffers | sar_vcm (4.4 pF); dc (power) | handled: analog power 35 uW at tt |
| S1 | leakage at midscale is differential at ff_hot; no row measures the DNL it causes | needs the model with leakage along the switched top-plate waveforms, and a DNL row of our own at ff_hot over 20 seeds | not built (pending leakage_dnl_ff_hot) |
| S2 | the near-Nyquist SNDR row uses a model with no sampling switch | needs the sampling network simulated with moving inputs at each corner, its error put into the model | not built (pending sampling_in_model) |
| S3 | a plain 6-bit search leaves a one-sided residual of up to a full step | sar_preamp adds a half-step trim unit only while cal = 1 (bench preamp, cal_half_step 0.50 step); startup measures with cal = 0 | handled: residual offset over 20 seeds a corner within -0.46 to +0.33 mV (limit +-1.0 mV) |
| S4 | three unspecified DC inputs can leave the ripple row blind to the early decisions | bench ripple: inputs +5.2 mV, +0.3948 V and -0.3948 V (D9 and D8 see under 1 mV to 5 mV), both ripple polarities, supply edges on every decision | handled: code_shift_lsb 0 at tt, ss_cold, ff_hot |
