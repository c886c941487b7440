* sar_latch: PMOS-input StrongARM latch with a NAND SR latch (IHP SG13G2)
.subckt sar_latch inp inn clk outp outn vdd vss

* clock, inverted: the PMOS tail conducts while clk is high
XIck ckb clk vdd vss sg13g2_inv_2

* tail switch
XMt tl ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* input pair: 3 um2 each, sigma(dVt) 1.8 mV, the largest share of the latch's offset
XM1 xa inp tl vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM2 xb inn tl vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* cross-coupled PMOS, sourced from xa and xb; 0.4u long since length mismatch does not shrink with width
XM3 oa ob xa vdd sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 ob oa xb vdd sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled NMOS: 1.6 um2 each; they finish the swing after the PMOS pair has decided
XM5 oa ob vss vss sg13_lv_nmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM6 ob oa vss vss sg13_lv_nmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* reset switches: 0.3u long so that their charge at the clock edge matches between the sides
XM7 oa ckb vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 ob ckb vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 xa ckb vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10 xb ckb vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR latch: both sides low in reset give 1 to both NAND inputs, so it holds the last decision
XIa oan oa vdd vss sg13g2_inv_1
XIb obn ob vdd vss sg13g2_inv_1
XNq q obn qn vdd vss sg13g2_nand2_1
XNqn qn oan q vdd vss sg13g2_nand2_1

* output drivers
XIop outp qn vdd vss sg13g2_inv_1
XIon outn q vdd vss sg13g2_inv_1
.ends sar_latch
