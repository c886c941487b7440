* sar_dacdrv: bottom-plate drivers of one side of the DAC (hibiscus-sar)
* in7..in0 = 1 puts bot7..bot0 at vss, 0 at vref; inu = 1 moves botu from vref to vcm
* (break before make). Reset state: all inputs 0, every bottom plate at vref.
* Loads: bot7..bot0 = 128..1 units of about 19 fF, botu = 1 unit; Ctot about 4.8 pF a side.
* Each logic input enters through a kit gate on vdd; each driver is an inverter whose PMOS source
* (and n-well) is vref, so it needs a gate at vdd level (1.2 V against 0.8 V) to turn fully off.
* The PMOS that hold bits 6..3 at vref have 0.19 um a unit, and the falling edge of bits 7..4 is
* slowed to about 4 ns by a starved pre-driver, so the holders keep up with a move and the top
* plate does not undershoot its final value (doc/sar_dacdrv.md).
* MOS diffusion: as = ad = w*0.34u, ps = pd = 2*(w+0.34u).
.subckt sar_dacdrv in7 in6 in5 in4 in3 in2 in1 in0 inu bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botu
+ vref vcm vdd vss

* bit 7: 2.4 pF
* Only the pull-up of g7 is starved (0.15/1 um), so the bottom plate falls in about 4 ns and
* still rises at full speed when tracking starts.
Xa7 a7 in7 vdd vss sg13g2_inv_1
XS7 g7 a7 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XT7 g7 a7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP7 bot7 g7 vref vref sg13_lv_pmos w=18u l=0.13u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XN7 bot7 g7 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* bit 6: 1.2 pF; the same starved pull-up on half the gate gives half the fall time
Xa6 a6 in6 vdd vss sg13g2_inv_1
XS6 g6 a6 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XT6 g6 a6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP6 bot6 g6 vref vref sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XN6 bot6 g6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit 5: 0.6 pF
Xa5 a5 in5 vdd vss sg13g2_inv_1
XS5 g5 a5 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XT5 g5 a5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP5 bot5 g5 vref vref sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XN5 bot5 g5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 4: 0.3 pF
Xa4 a4 in4 vdd vss sg13g2_inv_1
XS4 g4 a4 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XT4 g4 a4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP4 bot4 g4 vref vref sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN4 bot4 g4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 3: 150 fF; its 50 mV top-plate step needs no slowing
Xa3 a3 in3 vdd vss sg13g2_inv_1
Xb3 g3 a3 vdd vss sg13g2_inv_1
XP3 bot3 g3 vref vref sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XN3 bot3 g3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bits 2..0: 76, 38, 19 fF; bit 2's PMOS at 0.15 um a unit, bits 1 and 0 at minimum
Xa2 a2 in2 vdd vss sg13g2_inv_1
Xb2 g2 a2 vdd vss sg13g2_inv_1
XP2 bot2 g2 vref vref sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN2 bot2 g2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xa1 a1 in1 vdd vss sg13g2_inv_1
Xb1 g1 a1 vdd vss sg13g2_inv_1
XP1 bot1 g1 vref vref sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN1 bot1 g1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xa0 a0 in0 vdd vss sg13g2_inv_1
Xb0 g0 a0 vdd vss sg13g2_inv_1
XP0 bot0 g0 vref vref sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN0 bot0 g0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* unit: botu to vref (PMOS, gate pg) or to vcm (NMOS, gate ng), never both: a kit NOR pair with
* each side's gate fed back to the other, so one switch is off before the other turns on
* ena = 1: vref on (pg = 0); enb = 1: vcm on (ng = 1); ng and refd (pg inverted) are fed back
Xiu inub inu vdd vss sg13g2_inv_1
Xna ena inu ng vdd vss sg13g2_nor2_1
Xnb enb inub refd vdd vss sg13g2_nor2_1
Xpa pg ena vdd vss sg13g2_inv_1
Xpb refd pg vdd vss sg13g2_inv_1
Xqa enbb enb vdd vss sg13g2_inv_1
Xqb ng enbb vdd vss sg13g2_inv_1
* vref switch: 19 fF, minimum; vcm switch: NMOS with Vgs = vdd - 0.4 V, 0.5 um (a 1.6 mV
* top-plate step)
XPU botu pg vref vref sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNU botu ng vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire loads: the long bottom-plate routes of the upper bits
Xw7 bot7 0 cparasitic c=20f
Xw6 bot6 0 cparasitic c=15f
Xw5 bot5 0 cparasitic c=10f
Xw4 bot4 0 cparasitic c=5f
.ends sar_dacdrv
