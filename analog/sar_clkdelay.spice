* sar_clkdelay: the latch's evaluation clock, a delayed copy of the comparator clock
.subckt sar_clkdelay clk clkd vdd vss

* placeholder: two kit inverters, no added delay yet
XI1 ckb clk vdd vss sg13g2_inv_1
XI2 clkd ckb vdd vss sg13g2_inv_1
.ends sar_clkdelay
