* sar_clkdelay: the latch's evaluation clock, the comparator clock with its rising edge delayed by an RC
.subckt sar_clkdelay clk clkd vdd vss

* clock in
XIc ckb clk vdd vss sg13g2_inv_1

* ramp: r charges through XR while clk is high and is emptied at once when it falls
* switch, a few kohm against the 300 kohm of XR
XMs ra ckb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 300 kohm, 1150 squares of 0.5 um
XR ra r vss rppd w=0.5u l=48u b=11
* reset, empties r within 0.3 ns
XMr r ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* gate capacitance, inverted below vdd - |Vtp|: its oxide is thinner at ff, where XR is bcs, so the RC
* spreads less over the corners than with a MIM
XMc vdd r vdd vdd sg13_lv_pmos w=1.6u l=3u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

* detector: long devices keep the current through both near 1 uA while r ramps slowly past the threshold
XMdn x r vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* about 3 times the NMOS's W/L: a threshold a little above mid-rail, 0.58 V at tt
XMdp x r vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clock out: clkd falls with ckb, not after the slow detector, so the latch resets with the clock edge.
* x drives the NOR's outer PMOS: on the inner one ngspice's transient stopped on its least time step at the
* rising edge in about one run in six at sf, -40 C.
XIo clkn x ckb vdd vss sg13g2_nor2_1
* drive: from the NOR alone the latch evaluated on a slow edge, and from near balance it stopped ngspice's
* transient on its least time step (start-up at ss_cold, 2 of 20 seeds)
XIb clkd clkn vdd vss sg13g2_buf_4
.ends sar_clkdelay
