# sar_ctrl

The controller (`rtl/sar_ctrl.sv`) sequences the start-up trim search and each conversion. Every flop is clocked
on the falling edge of `clk`, the comparator clock taken after the same kit buffers that clock the comparator, so
every output changes only on a falling edge, or at once when `rst_n` falls. The comparator evaluates while `clk`
is high and resets while it is low. The decision taken at a falling edge is `dout_p` as held by the comparator's
SR latch (1 when the p top plate is above the n one). `dout_n` is its complement and is not used.

## Ports

| port | direction | meaning |
|---|---|---|
| clk | in | comparator clock after the kit buffers (high = evaluate) |
| rst_n | in | asynchronous reset, active low |
| dout_p, dout_n | in | comparator decision and its complement |
| smp | out | 1 = sampling switches on (track) |
| cal | out | 1 = both top plates shorted to vcm |
| trim[5:0] | out | comparator offset trim word |
| dp[7:0], dn[7:0] | out | bottom plates of weight 128..1 of side p, n: 1 = ground, 0 = vref |
| dpu, dnu | out | last unit of side p, n: 1 = vcm, 0 = vref |
| ready | out | calibration done, held until reset |
| valid | out | data holds a new result, for one cycle |
| data[9:0] | out | last result, data[9] the MSB, code = 512 + vin / LSB |

In reset (asynchronous assert) cal = 1, smp = 0, every bottom plate is at vref, trim = 0 and ready, valid and data
are 0. The release passes a two-flop synchroniser.

## Start-up

Falling edges are counted F1, F2, ... after `rst_n` rises.

| edge | action |
|---|---|
| F1, F2 | synchroniser; the state machine leaves reset after F2 |
| F3..F18 | wait 16 cycles with cal = 1 while the cal switches settle the top plates |
| F18 | trim[5] = 1 |
| F19 | decision discarded (trim settling) |
| F20..F24 | five decisions; at F24 trim[5] is kept if at least three were 1, and trim[4] = 1 |
| F30, F36, F42, F48, F54 | trim[4] .. trim[0] decided, six cycles a bit |
| F54 | ready = 1, cal = 0, smp = 1: the first conversion tracks |

Ready rises 54 cycles after release, against the 80 allowed.

## Conversion frame

A frame is 14 cycles. Cycle k runs from rising edge Rk to R(k+1); the comparator evaluates in its high half and
its decision is taken at the falling edge Fk.

| edge | action |
|---|---|
| F13 of the previous frame | data = {D9..D0}, valid = 1, smp = 1, every bottom plate back to vref |
| F0 | valid = 0 |
| F1 | tracking |
| F2 | smp = 0: the top plates hold after three cycles of tracking |
| F3 | D9 taken; dp7 = 1 if D9 = 1, else dn7 = 1 (weight 128 of the higher side to ground) |
| F4..F10 | D8..D2 taken; dp6/dn6 .. dp0/dn0 likewise (weights 64 .. 1) |
| F11 | D1 taken; dpu = 1 if D1 = 1, else dnu = 1 (last unit from vref to vcm) |
| F12 | D0 taken, nothing moves |

A reset asserted mid-conversion returns at once to the reset state, and the controller calibrates again.

The controller's own testbench (`tests/ctrl_tb.sv`) and the bench around the model (`doc/logic_bench.md`) check
these tables, the track length of three cycles included. The flow is in `doc/sar_ctrl_flow.md`.
