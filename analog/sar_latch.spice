* sar_latch: PMOS-input StrongARM latch with a NAND SR latch (IHP SG13G2, 1.2 V).
* clk = 1 evaluates, clk = 0 resets: clk is inverted inside (ckb) since a PMOS StrongARM evaluates
* while its tail gate is low. In reset, ckb pulls xa, xb, oa, ob to vss; the inverters then give
* 1 to both NAND inputs and the SR latch holds the last decision through the reset phase.
* inp above inn: the inn side conducts more, ob rises, outp = 1 (outn its complement).
* Inputs sit at 0.15 to 0.3 V (the preamp outputs): Vsg of the pair is 0.8 V or more.
* as/ad/ps/pd follow the kit's finger formulas.
.subckt sar_latch inp inn clk outp outn vdd vss
* clock input gate; inv_2 drives the tail and the four reset switches within 100 ps
XIck ckb clk vdd vss sg13g2_inv_2
* tail switch: 4u/0.13u gives a few tens of uA, regeneration well under 1 ns at ss_cold
XMt tl ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.88p ad=0.76p ps=9.36u pd=4.76u
* input pair: 4u/0.2u = 0.8 um2 (sigma(dVt) 3.5 mV, input-referred 0.6 mV after the preamp gain),
* about 5 fF of gate on each preamp output
XM1 xa inp tl vdd sg13_lv_pmos w=4u l=0.2u ng=2 as=0.88p ad=0.76p ps=9.36u pd=4.76u
XM2 xb inn tl vdd sg13_lv_pmos w=4u l=0.2u ng=2 as=0.88p ad=0.76p ps=9.36u pd=4.76u
* cross-coupled PMOS (regeneration, sourced from xa/xb): 1u, a quarter of the input pair, so that oa and ob
* carry little capacitance and regenerate fast
XM3 oa ob xa vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 ob oa xb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cross-coupled NMOS: 0.5u, half the PMOS; they only finish the swing once the PMOS pair has decided
XM5 oa ob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM6 ob oa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* reset switches (minimum width: they only discharge a few fF within the 35 ns reset)
XM7 oa ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8 ob ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM9 xa ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM10 xb ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* equal inverter loads on oa and ob; low-active set/reset for the NAND latch
XIa oan oa vdd vss sg13g2_inv_1
XIb obn ob vdd vss sg13g2_inv_1
XNq q obn qn vdd vss sg13g2_nand2_1
XNqn qn oan q vdd vss sg13g2_nand2_1
* output drivers, one on each latch node (equal loads)
XIop outp qn vdd vss sg13g2_inv_1
XIon outn q vdd vss sg13g2_inv_1
.ends sar_latch
