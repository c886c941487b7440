# hibiscus-sar

A 10-bit, 1 MS/s differential successive-approximation ADC for the analog inputs of a microcontroller on IHP
SG13G2, on the MCU core's 1.2 V supply (1.08 to 1.32 V, -40 to 85 C). Full scale is +-0.8 V differential from a
0.8 V reference (one LSB is 1.5625 mV), the input common mode is 0.4 V and the clock is 14 MHz, 14 cycles a
conversion. The DAC uses monotonic switching with top-plate sampling and a Vcm-switched last unit, so the array is
256 cap_cmim units a side, a quarter of a conventional one. The comparator, a PMOS-input preamplifier and a
StrongARM latch, trims its own offset with a majority-voted binary search each time it leaves reset, so no factory
trim word is stored. The controller is synthesisable SystemVerilog and runs inside ngspice through d_cosim and
Verilator, so the transistor benches convert with the real logic.

```
 vinp --[sar_bootstrap]--+-- topp ----------------+------------------------+
                         |                        |                        |
                 [sar_capdac] 2 x 256 units   [sar_preamp]--[sar_latch]--> dout_p/dout_n
                         |  bottom plates      (PMOS in,   (PMOS-input     |
 vinn --[sar_bootstrap]--+-- topn ---|----------+ rppd loads, StrongARM     |
                                     |            trim 6b,   + SR latch)    |
                 [sar_dacdrv] x2 <---|-- vref,    cal shorts)               |
                         ^           vcm <-[sar_vcm] (rppd + decap)          v
                         +------- sar_ctrl (SystemVerilog; d_cosim in ngspice) <-- clk (buffered), rst_n
                                  -> data[9:0], valid, ready
```
Each side also has a cross-coupled dummy sampling switch held off (vinn to topp, vinp to topn), so that hold
leakage is common mode.

## Sign-off
The project needs `signoff`, the sign-off command installed on its machines (`signoff help`). It runs the
benches in `benches/` at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch where the
specification asks for it, and holds each figure to the specification's locked limits
(`signoff/hibiscus.limits.toml`, included by `signoff/hibiscus.toml`). Its last line is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands on the list of open items,
`signoff/pending`, which every run prints; no release is cut while it holds a binding row.

## Commands
- `make sim`: the main job. Builds the array netlist and the controller, then converts eight DC inputs from
  -0.75 to +0.75 V with the whole ADC on transistors at the typical corner, printing the codes, the code error
  and the line error.
- `make test`: builds everything from source, runs the measurement tests and the controller's Icarus bench, prints
  `signoff/pending`, runs `signoff run signoff/hibiscus.toml` whole, and fails on SIGNOFF FAIL. `.ci/run` installs
  what it uses and calls it.

## Results
Every figure below is from the schematic (no block is drawn yet), from `signoff sim signoff/hibiscus.toml BENCH
--corner ...` runs of 2026-12-24 with the benches and circuits of this commit; the CI run of `make test` reruns
them all and prints its own. Limits marked (own) are the architecture's budgets, rows of signoff/hibiscus.toml.

| row | figure | tt | ss_cold | ff_hot | limit | status |
|---|---|---|---|---|---|---|
| function_tt, function | dc.code_error_lsb | 7 | 7 | 7 | <= 24 LSB | met |
| dc_linearity | dc.line_error_lsb | 0.0003 | 0.0003 | 0.0003 | <= 2 LSB | met on the schematic (the dc deck has no mismatch; the array is not drawn) |
| power | dc.analog_power_uw | 35.0 | 26.4 | 46.5 | <= 180 uW at tt | met |
| (reported) | dc.gain_error_pct | +1.35 | +1.35 | +1.35 | | the top-plate parasitic: codes spread by Ctot / (Ctot + Cp) |
| supply_ripple | ripple.code_shift_lsb | 0 | 0 | 0 | <= 1 LSB | met |
| ready | startup.ready_cycles | 53.3 | 53.3 | 53.3 | <= 80 cycles | met (ff_hot: the CI run of commit 912deb8) |
| offset_trimmed | startup.residual_offset_mv, 20 seeds | -0.43 to +0.21 | -0.17 to +0.17 | -0.46 to +0.33 | +-1.0 mV | met (the 20 seeds at each corner: the CI run of commit 912deb8) |
| cp_ratio (own) | cp.cp_ratio_p_pct / _n_pct | 1.43 / 1.44 | 1.41 / 1.41 | 1.51 / 1.51 | <= 3 % | met |
| bootstrap_ron (own) | bootstrap.ron_max_ohm | 321 | 468 | 283 | <= 1000 ohm | met |
| bootstrap_droop (own) | bootstrap.droop_max_lsb | 0.002 | 0.00001 | 0.14 | <= 0.3 LSB | met |
| bootstrap_stress (own) | bootstrap.stress_ratio | 1.07 | 1.10 | 1.05 | <= 1.0 x vdd | missed (pending) |
| trim_step (own) | preamp.trim_step_mv | 0.55 | 0.42 | 0.67 | 0.39 to 0.70 mV | met |
| trim_carry (own) | preamp.carry_err_step | 0.007 | 0.029 | 0.009 | <= 0.3 step | met |
| preamp_gain (own) | preamp.gain_min | 5.6 | 6.4 | 4.39 | >= 5 | missed at ff_hot (pending) |
| preamp_cin_change (own) | preamp.cin_delta_ff | 4.97 | 4.77 | 5.06 | <= 5 fF | missed at ff_hot (pending) |
| noise (own) | preamp.noise_uv_est (estimate from .noise) | 153 | 120 | 174 | <= 250 uV rms | met |
| decision_time (own) | comparator.tdec_ns | 0.57 | 1.24 | 0.37 | <= 25 ns | met |
| offset_vs_cm (own) | comparator.offset_cm_change_mv | 0.08 | 0.01 | 0.05 | <= 0.3 mV | met (nominal) |
| dacdrv_settle (own) | dacdrv.settle_ns | 8.8 | 14.2 | 5.6 | <= 25 ns | met |

The rows of the real-number model (dnl, sndr, model_agreement), the logic bench around the model and the
controller's flow are not built yet; they, and every other open item, stand in `signoff/pending`.
The planted circuit fault `tests/faults/preamp_trim_msb.patch` (the trim MSB drawn at the size of bit 4) turns
trim_carry from 0.007 to 21 steps at tt (preamp bench on a patched copy, 2026-12-24).

## Run times
Measured from the run folders, one core a run, on this 8-core machine while other runs shared it: the
`signoff sim` runs above, and the CI run of commit 912deb8 (from each run folder's deck written to its log's
last line, at the three corners and every seed). R8 budgets in the last column:

| bench | a run (`signoff sim`) | a run (CI) | budget |
|---|---|---|---|
| startup (calibration, then the offset ramp; 10.4 us simulated) | 2.0 min alone, 2.3 to 4 min with 8 runs at once | 1.9 to 2.5 min (63 runs) | 1 min: missed |
| dc (whole ADC, calibration and 8 conversions; 14 us) | 11.5 to 12 min (about 17 min at tt with the machine full) | 10.0 to 10.5 min | 6 min: missed |
| ripple (whole ADC, calibration and 9 conversions; 15 us) | 12.2 to 12.5 min | 10.6 to 11.1 min | 6 min: missed |
| cp, preamp, comparator, bootstrap, dacdrv, ctrl_cosim, logic | 3 s to 1.5 min | under 1 s to 61 s | 1 min (cp: 57 to 61 s, just over at one corner) |

CI's wall time is printed at the end of `.ci/run`; the last run's is recorded here: 2030 s (34 min; `signoff run` 2021 s of it), on a clean clone of commit 8510213 with
an empty HOME on this 8-core machine, 2026-12-24, verdict SIGNOFF OPEN (every failing row on `signoff/pending`); the
run of commit 912deb8 before it took 1924 s, with the same figures.

## Layout of the project
- `analog/`: one block a file, hand-written SPICE on sg13_lv MOS, cap_cmim and rppd, with each size's reason
  beside the device: the leaves `sar_bootstrap`, `sar_capdac`, `sar_dacdrv`, `sar_vcm`, `sar_preamp`,
  `sar_latch`, and the parents `sar_comparator` and `sar_adc`, which only instantiate. `sar_capdac.spice` is
  generated by `sar_capdac.py` beside it (512 unit instances; `make capdac` checks the committed copy).
- `rtl/`: the controller `sar_ctrl.sv`, its cosimulation wrapper `sar_ctrl_cosim.sv` (one input vector, two
  output vectors of at most 32 bits each: ngspice's shim reads bits 31 and up of a wider port wrongly) and
  `sar_ctrl.spice`, the d_cosim instance with its bridges.
- `benches/`: plain ngspice decks, one a bench. `measure/`: the codes read from a deck's log and the least-squares
  line error, with tests in `tests/test_measure.py`.
- `signoff/`: the configuration, the locked limits' copy and the open items. `tests/`: cases written here
  (`cases/`), the planted fault (`faults/`) and the controller's Icarus bench.
- `docs/`: the review table (`review.md`) and the design failures met (`failures.md`). `doc/design_review.rst`:
  the cases of the second review of the plan, each in the project's terms with what was run for it.
