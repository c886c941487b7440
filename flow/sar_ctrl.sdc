# sar_ctrl timing at 14 MHz

set period 71.4
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]

# Drivers and loads
# clk comes from the kit buf_4 that also clocks the comparator
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
# dout_p and dout_n are the output inverters of the comparator's SR latch
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {dout_p dout_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]
# every output drives one kit inv_1 of the DAC drivers or the comparator, plus its wire
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# The comparator's decision is valid at most 25 ns after the rising edge and is held by its latch until
# the next rising edge, so it can change no earlier than that edge.
set_input_delay -clock clk -max 25.0 [get_ports {dout_p dout_n}]
set_input_delay -clock clk -min 0.0 [get_ports {dout_p dout_n}]

# Every output must be valid within 5 ns of the falling edge that launched it, because the DAC drivers and
# switches start settling at that edge. Counted against the next falling edge, the budget outside is T - 5 ns.
set_output_delay -clock clk -clock_fall -max [expr {$period - 5.0}] [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]

# rst_n is asynchronous and reaches only the clear pins of the two-flop synchroniser, which takes care of
# its release. We keep a bound on the assertion path instead of a recovery check, and drop the
# removal (hold) check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Sign-off derate, so that the flow repairs against it too
set_timing_derate -early 0.95
set_timing_derate -late 1.05
