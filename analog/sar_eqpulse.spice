* sar_eqpulse: preamp equaliser pulse, from the comparator clock's falling edge until the DAC has settled
.subckt sar_eqpulse clk eq vdd vss

* clock in
XIc1 ckb clk vdd vss sg13g2_inv_1
XIc2 ckq ckb vdd vss sg13g2_inv_1

* ramp: the starved pull-up of sar_dacdrv's bit-7 pre-driver (0.15u/1u) at twice the length, so
* the pulse follows the driver's current over the corners. rg is held at vss while clk is high.
XS rg ckq vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XT rg ckq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* about 60 fF: eq ends at 1.8 to 1.9 times the drivers' time to 3 mV (15.0 ns at tt), late
* enough for the preamp's slow poles (doc/sar_eqpulse.md)
XCr rg vss cap_cmim w=7u l=7u

* eq while the clock is low and rg is below mid-rail
XId rb rg vdd vss sg13g2_inv_1
XAe eq ckb rb vdd vss sg13g2_and2_1
.ends sar_eqpulse
