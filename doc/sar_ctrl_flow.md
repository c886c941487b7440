# sar_ctrl through the OpenROAD flow

The controller (rtl/sar_ctrl.sv) is taken from RTL to a routed GDS by the stock OpenROAD-flow-scripts
platform ihp-sg13g2. `make flow` (or `python3 flow/run_flow.py` from the project root) copies
flow/config.mk, flow/sar_ctrl.sdc, the two routing scripts and the RTL into build/flow/, runs the flow
there, and then times the routed block in one openroad session (flow/sta.tcl). Synthesis reads the
SystemVerilog through read_slang. The flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty with a hold margin of 0.1 ns, on one core.

![routed sar_ctrl](sar_ctrl_flow.png)

The picture is the routed GDS (build/flow/results/ihp-sg13g2/sar_ctrl/base/6_final.gds), drawn by
`klayout -zz -r flow/plot_layout.py` after the run below.

## Floorplan

| item | value |
|---|---|
| die | 142 um x 146 um |
| core | 100.8 um x 102.06 um, from (20.16, 22.68) um |
| cells, fill aside | 469 |
| cell area, fill aside | 7045 um2 |
| flip-flops | 70 (sg13g2_dfrbpq_1) |
| clock tree | 21 buffers, 3 levels, 10 dummy loads |

The core is kept at 100 um or more with 20 um to the die edge, because the stock power ring does not fit
a smaller core. Its corners sit on the site grid, since the floorplan otherwise snaps the core inwards
to under 100 um. Every flop of the RTL is on the falling edge and the library has rising-edge flops
only, so each flop gets its own clock inverter (100 inv_1 in all). The ports are buffered (66 buf_1,
most of them port buffers and the reset tree).

The platform's routing tracks miss the cells' grid, so flow/make_tracks.tcl puts Metal1 to Metal5 on a
0.48 um by 0.42 um grid, and flow/fastroute.tcl raises the global router's layer adjustment to 0.3.
With the stock tracks the same block took 198 s in the flow, of which pin access and detailed routing
took 190 s. With these two scripts the stages add up to 64 s.

## Constraints

The SDC (flow/sar_ctrl.sdc) counts every port budget from the clock at the clk port, which is the same
buffered clock that drives the comparator.

| constraint | value | reason |
|---|---|---|
| clk | 71.4 ns, high from 0 to 35.7 ns | 14 MHz, comparator evaluates in the high half |
| dout_p, dout_n input delay | at most 25 ns, at least 0 after the rising edge | the latch's decision is valid 25 ns after the rising edge and changes only after one |
| output delay, every output | 66.4 ns before the next falling edge | an output must be valid 5 ns after the falling edge that launches it, when the DAC drivers start to settle |
| rst_n | max delay 5 ns, no hold check | asynchronous |
| drivers | buf_4 on clk, inv_1 on dout_p and dout_n, buf_1 on rst_n | the kit cells that drive them in the ADC |
| loads | 10 fF on each output | one kit inv_1 and its wire |
| max fanout | 8 | the Liberty limit, on the clock too |
| derate | 0.95 early, 1.05 late | the sign-off derate, so the flow repairs against it |

The reset needs a note. rst_n reaches only the clear pins of the two-flop synchroniser, which takes care
of its release, so a recovery or removal check against clk would judge an edge that has no relation to
the clock. We bound the assertion path instead with `set_max_delay -ignore_clock_latency 5` from rst_n
and drop its hold check with `set_false_path -hold`. The internal reset from the synchroniser's second
flop is an ordinary clocked net, and its recovery and removal checks at every other flop stay in.

## Results

From `signoff sim signoff/hibiscus.toml flow --corner tt`, 2026-12-25, on the routed layout with the
parasitics that the flow extracts (OpenRCX, the platform's rules). The corner name only labels the rows,
because the script itself times the slow and fast Liberty. The run took 95 s of wall time on one core,
of which the flow's stages took 64 s.

| figure | value | limit |
|---|---|---|
| route_violations | 0 | 0 |
| setup_slack_ns | 4.010 ns (fast: 4.588 ns) | at least 0 |
| hold_slack_ns | 0.116 ns (slow: 0.275 ns) | at least 0 |
| power_uw | 98.09 uW | reported |

Setup is set by the output budget. The worst path is cal at the slow corner, which arrives 0.99 ns after
the falling edge against the 5 ns allowed. The worst hold is the synchroniser's second flop at the fast
corner. The paths inside the block have almost a whole period of setup slack.

Power is from `report_power` at the typical Liberty (1.2 V, 25 C) at 14 MHz. The activity is assumed,
not simulated: the decision (dout_p, dout_n) toggles with a probability of 0.5 every cycle, rst_n stays
high, and the logic takes what the power engine propagates. Of the 98 uW, 54 uW is in the flops, mostly
their clock pins, and 40 uW in the clock tree, so the figure hardly depends on the data.

Both corners are timed on one set of extracted parasitics, because the platform's OpenRCX rules give
nominal RC only. Sign-off of a block of kind block would take max RC at the slow corner and min RC at the
fast one.

## Design failures

**Clock root over its fanout limit.** Cause: with CTS_BUF_DISTANCE = 100 the tree builder put no buffer
between the root and its 16 leaf buffers, because the block is smaller than that distance, and the root
drove 16 loads against the Liberty's limit of 8. Fix: CTS_BUF_DISTANCE = 50, which adds one level
(root, 4 branch buffers, 16 leaf buffers). A distance of 20 also passed, but built five levels with
31 buffers where 21 do.

**Core under 100 um.** Cause: the floorplan snapped a core given as (20, 20) to (120, 120) um to the site
grid, which left 99.84 um by 94.5 um. Fix: the core's corners given on the grid.
