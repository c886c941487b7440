* sar_ctrl: the SystemVerilog controller (rtl/sar_ctrl.sv) in ngspice through d_cosim (Verilator).
* Build the library first: make cosim (build/sar_ctrl_cosim.so; signoff reads it as $ROOT/build/...).
* Logic levels: inputs are read against {vdd}/2; outputs swing 0 to {vdd} with 100 ps edges.
* Timing at the pins: every output changes only at a falling edge of clk (or at once when rst_n
* falls), starting 100 ps (input bridge) + 200 ps (controller, clock to output) after clk crosses
* {vdd}/2, and reaching its new level 100 ps later.
* dout_n is the complement of dout_p once decided; the logic decides on dout_p alone.

.subckt sar_ctrl clk rst_n dout_p dout_n smp cal trim5 trim4 trim3 trim2 trim1 trim0
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dpu dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dnu
+ ready valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0

* Inputs: one threshold at {vdd}/2, 100 ps bridge delay.
ain [clk rst_n dout_p dout_n] [clk_d rst_n_d dout_p_d dout_n_d] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* The controller. Pin order: input vector in_v[3:0]; outputs out_a[16:0], then out_b[20:0]
* (the Makefile checks the order that vlnggen generated). delay: clock to output of the logic.
actrl [clk_d rst_n_d dout_p_d dout_n_d]
+ [smp_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+  dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dpu_d
+  dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d dnu_d
+  ready_d valid_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] ctrl_logic
.model ctrl_logic d_cosim simulation="$ROOT/build/sar_ctrl_cosim.so" delay=200p

* Outputs: 0 to {vdd}, 100 ps rise and fall.
aout [smp_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+  dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dpu_d
+  dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d dnu_d
+  ready_d valid_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [smp cal trim5 trim4 trim3 trim2 trim1 trim0
+  dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dpu
+  dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dnu
+  ready valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends sar_ctrl
