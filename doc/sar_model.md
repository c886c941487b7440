# Real-number model

The model is the analog half of hibiscus-sar written in SystemVerilog reals (`model/sar_afe_model.sv`), wired to
the real controller `rtl/sar_ctrl.sv` in `model/sar_adc_model.sv`. It works on charge, one event at a time, and
takes every number from short simulations of the blocks at the corner and mismatch seed of the run. It builds in
Verilator (`make model`, build/model/Vsar_model_run with the stimulus bench `model/sar_model_run.sv`) and also
runs in Icarus, which the logic bench uses.

## Pins

| pin | type | meaning |
|---|---|---|
| clk | in | 14 MHz clock, comparator evaluates while high |
| rst_n | in | asynchronous reset, active low; calibration runs after its release |
| vinp, vinn | in, real (V) | the two inputs, 0.4 V common mode; full scale is +-0.8 V differential |
| data[9:0], valid, ready | out | as the macro's pins |

Plusargs: `+model_params=FILE` (the parameter file, without which the model is ideal), `+model_seed=N` (its noise
stream) and `+model_noise_off`. An input that a testbench moves must be updated at least every 20 ns, since the
model takes the slope between updates for the sampling error; an input that stands still for longer counts as DC.

## Equations

When smp falls, each top plate holds

    v_held = vin + e(vin, s) + n_kTC,    e = c0 + c1 v + c2 v^2 + c3 v^3 + (d0 + d1 v) s

where vin is the input extrapolated to the edge, s its slope in V/us, and n_kTC a Gaussian draw of sqrt(kT/C_top).
While holding, each plate is

    v_top = v_held + sum_k r_k (v_bot,k - vref) + integral(I_leak(v_top, vin) / C_top dt)

with r_k the bit's share of the plate (its step on the plate over its own step), the bottom plate at 0 for a bit
switched to ground and at vcm for the last unit, and I_leak stepped at every clock edge along the plate's and the
input's voltages. At each rising edge the comparator decides

    dout_p = (v_top,p - v_top,n + eps_k dv_k > V_trip(cm, trim) - m d + n_cmp)

where dv_k is the differential step of the move made at the falling edge before, eps_k the part of it still missing
at the decision, cm = (v_top,p + v_top,n) / 2, n_cmp a Gaussian draw of the comparator's noise at that common
mode, and m the comparator's lean toward the decision it holds (d = +1 for dout_p = 1, -1 for 0), what the
equaliser leaves of its memory after a DAC step. The noise is the preamplifier's at the latch's edge at that common
mode and the latch's over the preamplifier's gain at that edge, added in power:

    n_cmp^2 = S/2 x integral_release^t_d h(u)^2 du / g(t_d)^2 + flicker + (sigma_latch / g(t_d))^2

with S the preamplifier's white input density and its flicker from .noise, and g(t) its gain a time t after the
equaliser's release, h = dg/dt (doc/sar_comparator.md, Noise at the decision). The trip is the preamplifier's trip plus the latch's over the preamplifier's gain,

    V_trip(cm, trim) = V_0(cm) + sum_k trim_k w_k(cm) + V_latch / A(cm)

linear in cm between 0.4, 0.2, 0.1, 0.05 and 0 V. While cal = 1 both plates sit at vcm, and the trip is the one
measured with cal = 1, which includes the half-step unit. The controller's own search finds the trim word.

## Parameters

Each run of the model bench (`python3 -m model.bench model`, signoff's bench model) simulates the blocks through
signoff's models and cells, then writes `model_params.txt` into its run folder.

| parameters | deck (benches/) | what is simulated |
|---|---|---|
| V_0, w_k, A, S and flicker | model_comparator.sp | nested DC sweep of the differential input at five common modes and at vcm with cal = 1, trim code 0 and each bit alone; .noise spectra of the preamp loaded by the latch at the five common modes, trim code 32 |
| V_latch | model_latch.sp | the latch clocked through the kit buffer, its trip searched in 14 decisions at the preamp's output common mode |
| latch noise | latch_noise.sp | the S-curve of 60 clocked decisions of the run's own seeded latch (the header of model_latch), with seeded noise on its input pair, centred on model_latch's trip |
| g(t), h, the release and t_d | model_memory.sp | periods 7 and 8 of the comparator with its equaliser and delayed latch clock at 0.2 V: -0.5 mV and +0.5 mV, both after a decision at -0.5 mV, their difference over 1 mV |
| r_k, C_top | model_dac.sp | a 1 MHz test current into each top plate of the extracted array with the switches, the preamp and wire loads; each bottom plate's returned current |
| eps_k | model_settling.sp | both drivers on the extracted array making the moves of a conversion at 14 MHz |
| c, d | model_sampling.sp | both switches on the extracted array sampling the -0.5 dBFS, 496.8 kHz sine ten times at spread phases; least squares of the held error |
| I_leak | model_leakage.sp | DC sweep of a forced plate, -0.1 to 0.8 V, at five input voltages, switch open |
| m | model_memory.sp | the comparator with its equaliser, after +0.4 V and after -0.4 V steps to the trip at common mode 0.2 V; half the difference of the preamp's outputs before the edge, over its gain |
| vref, vcm | model_comparator.sp | the reference pin after its 50 ohm source and its loads, and vcm from sar_vcm |

Mismatch comes from the kit's statistical models at the run's seed in every deck, the cap_cmim units of the array
included (sigma 1 % over the square root of the unit's area in um^2). The latch decks run with the seed plus 7919,
so that their devices do not draw the same numbers as the preamp's in the other decks. The latch comes first in both
latch decks (model_latch places its clock buffer after it), so it draws the same mismatch in both, and the noise
deck's five levels are centred on model_latch's trip. The comparator's noise is an estimate (ngspice's devices are
silent in transient): the preamplifier's from .noise, the latch's from its noise sources sized from its input
pair's own drain noise (`doc/sar_latch.md`).

The step response is taken once, at 0.2 V, and its shape serves every common mode: the first stage's output common
mode is fixed, so the poles hardly move with the input's. Each common mode has its own S and flicker (referred to
the input through its own DC gain) and its own gain at the latch's edge, its DC gain times g(t_d) over the DC gain at
0.2 V. The latch's sigma comes from 60 decisions at levels about 0.7 sigma apart (`lscale`), known to about a
third (eight seeds of the noise at ff_hot read 0.55 to 1.73 mV against 1.16 mV from 500 decisions). Its share of
the noise power is 5 to 16 % (ss_cold to the hot crossings, preamp bench), so that leaves the comparator's noise
within about 2 to 5 % in rms, under 0.1 dB of SNDR.

The latch's search ends within microvolts of its trip, where the kit's MOS models now and then stop a transient on
its least time step (tt seed 11 of the 60 in the CI run of commit c7f52dc). The bench then runs that deck once more with a 0.2 ns step
cap (on that seed, caps of 0.2 and 1 ns gave trips 0.5 uV apart); any other failure stops the bench.

## Figures

The bench converts a slow ramp of 22000 conversions from -0.81 to +0.81 V with the noise off (about 21 hits a code,
so DNL to 0.05 LSB) for DNL and INL (`measure/density.py`, end-point INL), and a coherent 4096-point sine of 2035
cycles (496.8 kHz at 1 MS/s, -0.5 dBFS) with the noise on for SNDR (`measure/spectrum.py`). It prints
offset_cm_change_mv, the trip's largest change from 0.4 V to the lower common modes with the found trim word.
The figures at each corner are in doc/datasheet.md and doc/results.md, written from the last CI run.
