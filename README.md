# hibiscus-sar

A 10-bit, 1 MS/s differential successive-approximation ADC for the analog inputs of a microcontroller on IHP
SG13G2, on the MCU core's 1.2 V supply (1.08 to 1.32 V, -40 to 85 C). Full scale is +-0.8 V differential from a
0.8 V reference (one LSB is 1.5625 mV), the input common mode is 0.4 V and the clock is 14 MHz, 14 cycles a
conversion. The DAC uses monotonic switching with top-plate sampling and a Vcm-switched last unit, so the array is
256 cap_cmim units a side, a quarter of a conventional one. The comparator, a two-stage PMOS-input preamplifier and
a StrongARM latch, trims its own offset with a majority-voted binary search each time it leaves reset, so no factory
trim word is stored. Its trim step comes from a replica of the input pair, so a part trimmed cold holds its offset
hot, and both preamplifier stages are equalised after every DAC move, so a decision does not lean toward the last. The controller is synthesisable SystemVerilog and runs inside ngspice through d_cosim and
Verilator, so the transistor benches convert with the real logic. The unit array is drawn by script and simulated
extracted. A real-number SystemVerilog model of the analog half, around the same controller, serves chip
simulations and the records too long for transistors (DNL, INL, SNDR); its parameters come from block simulations
at each corner and seed. The datasheet is `doc/datasheet.md`.

```
 vinp --[sar_bootstrap]--+-- topp ----------------+------------------------+
                         |                        |                        |
                 [sar_capdac] 2 x 256 units   [sar_preamp]--[sar_latch]--> dout_p/dout_n
                         |  bottom plates      (PMOS in,   (PMOS-input     |
 vinn --[sar_bootstrap]--+-- topn ---|----------+ 2 stages, StrongARM     |
                                     |            trim 6b,   + SR latch)    |
                 [sar_dacdrv] x2 <---|-- vref,    cal shorts)               |
                         ^           vcm <-[sar_vcm] (rppd + decap)          v
                         +------- sar_ctrl (SystemVerilog; d_cosim in ngspice) <-- clk (buffered), rst_n
                                  -> data[9:0], valid, ready
```

## Pins

| pin | direction | description |
|---|---|---|
| vinp, vinn | analog in | differential input, 0.4 V common mode, +-0.8 V full scale |
| vref | supply | 0.8 V reference (the bench drives it through 50 ohm) |
| vdd, vss | supply | 1.2 V core supply and ground |
| clk | in | 14 MHz conversion clock |
| rst_n | in | asynchronous reset, active low; release it at least 2 us after vdd and vref are valid |
| data[9:0] | out | last result, offset binary: code = 512 + vin / 1.5625 mV |
| valid | out | one clock cycle high when data is new |
| ready | out | high once the comparator's offset trim is done (54 cycles after release) |

## Sign-off
The project needs `signoff`, the sign-off command installed on its machines (`signoff help`). It runs the
benches in `benches/` at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch where the
specification asks for it, and holds each figure to the specification's locked limits
(`signoff/hibiscus.limits.toml`, included by `signoff/hibiscus.toml`). `signoff/capdac.toml` holds the drawn array
alone: DRC, LVS, extraction and its own rows. Its last line is the verdict: only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed stands on the list of open items, `signoff/pending`, which every run
prints; no release is cut while it holds a binding row.

## Commands
- `make sim`: the main job. Builds the array netlist and layout and the controller, then converts eight DC inputs
  from -0.75 to +0.75 V with the whole ADC on transistors (the array extracted) at the typical corner, printing the
  codes, the code error and the line error.
- `make test`: builds everything from source, runs the measurement and layout-rule tests and the controller's
  Icarus bench, prints `signoff/pending`, runs `signoff run` whole on both configurations, and fails on SIGNOFF FAIL.
  `.ci/run` installs what it uses and calls it.
- `make crossings`: each block's shortest bench at the crossing corners (outside CI), results in
  `doc/crossings.md`. `make results`: `doc/results.md` and the datasheet's table by corner from the last
  `signoff run`. `make cputime`: the CPU minutes of the last `signoff run` by bench, from its run folders (also
  printed at the end of `make test`). `make plots`: the datasheet's plots from the last `signoff run` (installs
  matplotlib from PyPI into build/venv).
- `make model`: the real-number model and its stimulus bench, built with Verilator (build/model/Vsar_model_run).
  The model also runs in Icarus (`iverilog -g2012`), which the logic bench uses. `make flow`: the controller through
  the stock OpenROAD flow (`doc/sar_ctrl_flow.md`).

## Results
The figures of every row at every corner are in `doc/results.md`, the table that `signoff run` itself leaves,
with the commit and date of the run that made it, and the datasheet (`doc/datasheet.md`) gathers them by corner.
The transistor benches simulate the schematic of every block but the DAC array, which is extracted from its layout;
the model's rows come from the real-number model with parameters from block simulations at each corner and seed.
Status in the last clean-clone CI run, of commit ddaf07a (`bash .ci/run` with an empty HOME, 2026-12-26; exit 0
after 1656 s, SIGNOFF OPEN for hibiscus with 77 of 78 spec items passed, SIGNOFF PASS for the drawn array);
`doc/results.md`, the datasheet's table and its plots are from that run:

| group | rows | status |
|---|---|---|
| function on transistors | function_tt, function, dc_linearity, power, supply_ripple | met at every corner |
| start-up | ready, offset_trimmed, offset_cm_trimmed (0.4 V to 0 V) and trim_code_spread (20 seeds a corner) | met at every corner |
| trim over temperature | trim_temperature (trimmed at one end of -40..85 C, read at the other, 20 seeds) | met at every corner |
| comparator blocks | preamp rows, noise at the latch's edge and its check by an S-curve at tt, the gain at the latch's edge (and at 45 and 55 % low phase), the memory check (and at ss, 1.32 V, -40 C at both duty ends), the settling margin before the read, the latch clock's delay | met at every corner |
| sampling switch | bootstrap rows, hold leakage; the leakage with a pin past its range reported (stretch row) | met but bootstrap_stress (pending, three attempts recorded); bootstrap_leak_overrange is reported without a limit |
| drivers and array | dacdrv, cp, top_undershoot, gain_error, the capdac configuration (DRC, LVS, extraction) | met at every corner |
| reset mid-conversion | reset rows at ss_cold | met |
| model | dnl (20 seeds a corner), sndr, sndr_seeds, model_offset_cm; stretch rows inl_stretch and sndr_stretch | met at every corner, stretch rows too |
| agreement | model_agreement (the dc bench: the dc deck and the model on the same eight inputs, noise off) | met at every corner |
| logic | logic_bench (the controller's own testbench and the bench around the model), logic_reset, the controller in ngspice | met |
| flow | flow_routed, flow_setup, flow_hold; controller_power reported | met |
| planted faults | preamp_trim_msb, bootstrap_cap_small, ctrl_vote_threshold, ctrl_smp_short, capdac_centre_bit | five of five caught |

## CPU minutes
CI's simulations are meant to stay within 180 CPU minutes, faults included, so that a 2-core machine finishes within
the 120 minutes a CI run gets. `make cputime` sums each run folder's span (one thread a run) by bench; the table
below is from the clean-clone CI run of commit ddaf07a (2026-12-26), which took 1656 s of wall time on 8 cores
(`signoff run` 1633 s of it). Its 212.1 CPU minutes are over the budget, which stands in `signoff/pending`
(cpu_budget); on two cores they would take about 106 minutes of the 120. The figure moves with the machine's
load: a second clean-clone run the same day, of commit 6c492bd (documents and the plot script changed, not the
benches), took 252.3 CPU minutes and 1968 s, every large bench 11 to 34 % slower with the same reruns, which on two
cores would be about 126 minutes.

| bench | runs | a run (min) | CPU min |
|---|---|---|---|
| startup | 63 | 1.14 to 2.21 | 78.3 |
| model | 63 | 0.48 to 0.67 | 36.9 |
| dc (the dc deck and the model on its inputs) | 3 | 7.43 to 7.81 | 22.9 |
| ripple | 3 | 7.00 to 7.37 | 21.6 |
| trim_temp | 60 | 0.27 to 0.64 | 18.5 |
| comparator | 8 | 1.08 to 1.15 | 9.0 |
| reset | 1 | 5.95 | 5.9 |
| noise_check | 1 | 4.71 | 4.7 |
| faults (preamp, model, logic, array) | 13 | 0.00 to 1.17 | 5.9 |
| preamp, flow, cp, dacdrv, bootstrap, decision, eqpulse, clkdelay, logic, ctrl_cosim, extraction | 27 | 0.00 to 1.41 | 8.4 |
| total | 242 | | 212.1 |

Where a run's time goes was read with ngspice's `rusage all` on copies of the tt decks (this machine, shared with
other runs, so within about 20 %). In the start-up deck 89 to 93 % of the time is the devices' evaluation (the PSP
models through OSDI), so the time follows the Newton iterations: 1.9 us before the clock starts, 60 clocked cycles
of calibration (the wait with cal = 1 and the voted trim search, which the controller sets) and 16 cycles of trip
search at 0.4 V and 0 V common mode. The whole-ADC decks (startup, dc, ripple, reset) take 129 of the 212 minutes.
Counted in iterations of the nominal start-up run at tt (`ngspice -b` with `rusage` on copies of the run's deck,
schematic comparator, 2026-12-26):

| start-up deck at tt | Newton iterations | seconds |
|---|---|---|
| steps capped at 0.2 ns | 169,238 | 137 |
| steps capped at 0.5 ns (as in CI) | 127,643 | 97 |
| steps capped at 2 ns | 118,299 | 96 to 108 |
| 0.5 ns, clkd from an ideal delayed pulse source | 100,391 | 72 |
| 0.5 ns, the latch on clk itself (no delay) | 83,161 | 62 |

So the delay element's own transitions cost about a fifth of a whole-ADC run and the latch's separate decision
instant about as much again. Tried against them (`doc/failures.md`, "Whole-ADC decks"): the trapezoidal method
(0.77 times the iterations, but 3 of 15 tt runs stopped on the least time step and the trips moved by up to
0.09 mV), a snapping PMOS in the detector and a MIM in place of its gate capacitance (runs still stopped),
first-order gear (3.2 times the iterations); trtol and itl4 changed nothing measurable. Even an
ideal delayed clock would leave the whole-ADC decks at about 101 minutes and CI at about 184. The rest is fixed by
rows of 20 seeds at three corners: the start-up's 63 runs and the model's 63 (specification), and trim_temp's 60
(its own row). Cut already: the agree bench (the dc bench runs the model on its inputs), the start-up's trip
searches at 0.2, 0.1 and 0.05 V (model_offset_cm measures them), the model runs' repeated nominal latch S-curve,
trim_temp's search narrowed to +-2 mV in 7 decisions, and the whole-ADC decks on 0.5 ns steps with a rerun at
0.2 ns only where a run stops on the least time step (one start-up run of 63 in the run above).

## Layout of the project
- `analog/`: one block a file, hand-written SPICE on sg13_lv MOS, cap_cmim and rppd, with each size's reason
  beside the device: the leaves `sar_bootstrap`, `sar_capdac`, `sar_dacdrv`, `sar_vcm`, `sar_preamp`,
  `sar_latch`, `sar_eqpulse`, and the parents `sar_comparator` and `sar_adc`, which only instantiate. `sar_capdac.spice` is
  generated by `sar_capdac.py` beside it (`make capdac` checks the committed copy).
- `layout/`: the array's layout script, its picture script and our own checks of LU.b and the wide-metal spacing
  rules (tests in `tests/test_layout_rules.py`).
- `rtl/`: the controller `sar_ctrl.sv`, its cosimulation wrapper `sar_ctrl_cosim.sv` (one input vector, two
  output vectors of at most 32 bits each, since ngspice's shim reads bits 31 and up of a wider port wrongly) and
  `sar_ctrl.spice`, the d_cosim instance with its bridges.
- `benches/`: plain ngspice decks, one a bench (the model's block decks are `model_*.sp`; `latch_noise.sp`,
  `decision.sp`, `noise_check.sp`, `trim_temp.sp` and the whole-ADC decks `startup.sp`, `dc.sp`, `reset.sp` and
  `ripple.sp` are run by command benches, which rerun a transient that stops on ngspice's least time step with a
  0.2 ns step cap; `decision.sp` also runs alone), and
  `crossings.toml` (the crossing corners). `measure/`: the codes read from a deck's log, the least-squares line
  error, SNDR by coherent FFT, DNL/INL by code density, the latch's S-curve fit, the comparator's noise at the
  latch's edge, the `name = number` reader, the CPU minutes by bench, the datasheet's table and plots, each with its
  tests in `tests/`.
- `model/`: the real-number model (`sar_afe_model.sv`, `sar_adc_model.sv`), its stimulus bench
  (`sar_model_run.sv`) and the command benches (`bench.py`: model, dc with the model beside it, the preamp with the noise at the latch's
  edge, the check of that noise by an S-curve, the trim over temperature, and startup, reset and ripple as their
  decks stand; tests in `tests/test_model_bench.py`); `doc/sar_model.md`. `flow/`: the controller's OpenROAD flow script, its SDC and STA.
- `signoff/`: the configurations, the locked limits' copy and the open items. `tests/`: cases written here
  (`cases/`), the planted faults (`faults/`), the controller's Icarus bench (`ctrl_tb.sv`) and the logic bench around
  the model (`model_tb.sv`, `doc/logic_bench.md`).
- `doc/`: the datasheet (`datasheet.md`), the review table (`design_review.rst`), a page for each block as it
  stands (the controller's frame and start-up tables in `sar_ctrl.md`), the model's page, every design failure with
  its cause and fix (`failures.md`), the crossings (`crossings.md`) and the results (`results.md`).
