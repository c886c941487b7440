# Logic bench around the model

tests/model_tb.sv drives sar_adc_model, the real controller (rtl/sar_ctrl.sv) on the real-number model of the
analog half, in Icarus (`iverilog -g2012`). It checks the macro's pins (clk, rst_n, vinp, vinn in, data, valid,
ready out) and the trim word that the controller holds (adc.ctrl.trim) against answers known beforehand. It prints
a line for every failed check and then `failures = N`.

The bench `logic` in signoff/hibiscus.toml runs it three times after the controller's own testbench
(tests/ctrl_tb.sv, whose unknown output bits after reset are row logic_reset). The failures of all four runs are
added into the one `failures = N` line that row logic_bench reads, and the command exits non-zero if a simulation
fails to compile or run, or if a run does not print its count.

| run | model | noise | checks |
|---|---|---|---|
| ideal | defaults (no parameter file) | off (+model_noise_off) | all, DC codes included |
| offset_pos | tests/cases/model_offset_pos.txt | on, +model_seed=1 | all but the DC codes |
| offset_neg | tests/cases/model_offset_neg.txt | on, +model_seed=2 | all but the DC codes |

## Checks

| check | known answer |
|---|---|
| reset at start | rst_n starts unknown and is driven low at 1 ns, before the first clock edge. 1 ns later, and again after four falling edges, ready = 0, valid = 0, data = 0 and no bit is unknown |
| ready's cycle | rst_n is released 5 ns after a rising edge. ready is still low after the 53rd falling edge and high after the 54th |
| trim at start-up | the code computed from the run's trip table (see below) |
| DC codes | 512 + floor(vin / 1.5625 mV), limited to 0..1023, for 19 inputs (ideal run only) |
| reset during valid | rst_n falls 20 ns after valid rises. 0.5 ns later ready, valid and data are 0 |
| reset mid-conversion | rst_n falls 20 ns after D5 of a +0.75 V conversion is taken (F7). 0.5 ns later the pins are in the reset state and cal = 1, and still are after three falling edges |
| recalibration | after each of those resets ready rises on the 54th falling edge again, and the trim code is the start-up one |
| forced votes | the decisions at F19..F24 are forced so that trim[5] gets two votes of five (then three of five). The bit must be dropped (kept), and the lower bits are searched on the model as usual |
| valid and data timing | valid is high for exactly one clock period and rises every 14 falling edges, data changes only at the edge where valid rises, and data, valid and ready change only at a falling edge or as rst_n falls |
| track length | while converting, smp is high for 3 falling edges and low for 11 in every frame |
| no unknowns while converting | no output bit is unknown at any falling edge between ready and the next reset |
| ready held | ready never falls while rst_n is high |

The timing checks are counted over the whole run and each reports once, with the number of frames that broke it.

### DC inputs

The inputs are given in LSB and placed mid-code, so that the ideal model's code is exact and no input sits at a
code edge. The ends are checked at and beyond full scale.

| vin (LSB) | code |
|---|---|
| -600, -512 (-0.8 V), -511.5 | 0 |
| -480.5, -300.5, -170.5, -100.5 | 31, 211, 341, 411 |
| -1.5, -0.5, 0.5, 1.5 | 510, 511, 512, 513 |
| 100.5, 170.5, 255.5, 480.5, 510.5 | 612, 682, 767, 992, 1022 |
| 511.5, 512 (+0.8 V), 600 | 1023 |

Codes 341 and 682 are 0101010101 and 1010101010, so every bit is decided both ways in neighbouring conversions.
+0.75 V and -0.75 V (480.5 and -480.5 LSB) are converted again after the mid-conversion reset.

### Trim search

In cal the top plates are both at vcm, so the comparator decides 1 while its trip in the cal group (index 5) lies
below zero. The search therefore ends on the largest code whose trip is negative. With binary trim bits of step s
this is

    code = ceil(-trip_base[5] / s) - 1,   limited to 0..63

and the bench computes it from the same parameter file that the model reads (it fails the run if the cal group's
bits are not binary). The case files give the conversion groups 0..4 an offset os at code 32, so that
trip_base = os - 32 s, and the cal group half a step less, as the real comparator's cal shift does. The code
found then leaves a conversion trip of less than half a step. The files set noise_pre to 20 uV rms. The least margin
of any trial is 0.175 mV (offset_pos, code 21), almost nine times that, so every vote is unanimous.

| case | os | s | trip_base[0..4] | trip_base[5] | code | residual trip |
|---|---|---|---|---|---|---|
| ideal (defaults) | 0 | 0.5 mV | -16 mV | -16.25 mV | 32 (100000) | 0 mV |
| offset_pos | +5.0 mV | 0.45 mV | -9.4 mV | -9.625 mV | 21 (010101) | +0.05 mV |
| offset_neg | -5.9 mV | 0.6 mV | -25.1 mV | -25.4 mV | 42 (101010) | +0.1 mV |

For offset_pos, 9.625 / 0.45 = 21.39, so the code is 21 and the residual is 5.0 - 11 x 0.45 = 0.05 mV. For
offset_neg, 25.4 / 0.6 = 42.33 gives 42 and -5.9 + 10 x 0.6 = 0.1 mV. The two codes have opposite signs about 32
and alternate their bits, so each trim bit is kept in one case and dropped in the other.

The model's defaults carry the half-step cal shift too, so the ideal model trims to 32 and converts with a trip of
0 mV. Mid-code inputs lie 0.78 mV from either edge, so a trip of up to half a step would still give the exact code.

With forced votes on trim[5] the lower five bits are searched as usual, so the expected code is the formula above
limited to 0..31 when the bit is dropped and to 32..63 when it is kept. That is 31 and 32 for the ideal run (16.25 / 0.5 = 32.5), 21 and
32 for offset_pos, 31 and 42 for offset_neg. The first forced decision (F19, the discarded one) is set opposite to
the vote, so a controller that counted it would keep the bit on the vote of two.

## Planted faults

tests/faults/ctrl_vote_threshold.patch changes the trim vote from `votes_all >= 3` to `votes_all > 3`, so a trim
bit needs four of its five decisions. Without split votes nothing changes, so the codes, the timing and the trim
searches on the model all still pass. The forced vote of three in five must keep trim[5] and does not, which gives
failures = 3 (one in each run around the model) and fails row logic_bench. The controller's own testbench has a
noiseless comparator and passes with this fault.

tests/faults/ctrl_smp_short.patch opens the sampling switches a cycle early (smp low at F1), so the top plates
track for two cycles. The model's held sample does not depend on the track length, so every code still comes out
right. The track-length check fails in each of the three runs around the model, and the controller's own testbench
fails its own smp checks, so row logic_bench reads well above zero (176 failures from tests/ctrl_tb.sv alone in an
Icarus run of the patched copy, 2026-12-25).

## Running it

    signoff sim signoff/hibiscus.toml logic --corner tt

prints reset_unknowns and failures. In that run (2026-12-25) the three runs of tests/model_tb.sv took 0.03 s to 0.08 s each, and the whole
command with both compilations takes under a second.

## Not covered

The model's tracking is ideal, so the length of the track phase never reaches a code; the frame monitor checks it
instead. A majority vote is checked only through the forced decisions, because the model's noise, at any level
that still leaves a known answer, never splits a vote.
