* sar_preamp: two-stage comparator preamplifier with offset trim and cal shorts (IHP SG13G2)
.subckt sar_preamp inp inn vcm vref cal eq outp outn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* ---- logic inputs, each through an inverter pair (b = inverted, q = buffered)
XIc1 calb cal vdd vss sg13g2_inv_1
XIc2 calq calb vdd vss sg13g2_inv_1
XIt0a t0b trim0 vdd vss sg13g2_inv_1
XIt0b t0q t0b vdd vss sg13g2_inv_1
XIt1a t1b trim1 vdd vss sg13g2_inv_1
XIt1b t1q t1b vdd vss sg13g2_inv_1
XIt2a t2b trim2 vdd vss sg13g2_inv_1
XIt2b t2q t2b vdd vss sg13g2_inv_1
XIt3a t3b trim3 vdd vss sg13g2_inv_1
XIt3b t3q t3b vdd vss sg13g2_inv_1
XIt4a t4b trim4 vdd vss sg13g2_inv_1
XIt4b t4q t4b vdd vss sg13g2_inv_1
XIt5a t5b trim5 vdd vss sg13g2_inv_1
XIt5b t5q t5b vdd vss sg13g2_inv_1
XIe1 eqb eq vdd vss sg13g2_inv_1
XIe2 eqq eqb vdd vss sg13g2_inv_1

* ---- cal switches: short, since this kit's short NMOS leaks least at Vgs = 0 (0.3u/0.5u leaked about
* 3 nA into a low top plate at ff_hot); 0.6u for 18 kohm at ss_cold (86 ns with 4.8 pF)
XMcp inp calq vcm vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMcn inn calq vcm vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- bias
* Rf: about 106 kohm, 0.8 / 1.8 / 2.9 uA through the level shifter Mf (ss_cold / tt / ff_hot)
XRf vdd s1 vss rppd w=0.5u l=20u b=9
* Mf: PMOS follower from vcm (gate only: vcm carries no DC), s1 = vcm + Vsg
XMf vss vcm s1 s1 sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Mn: NMOS follower, Vrb = s1 - Vgs (its Vgs moves with Mf's Vsg over the corners)
XMn pb s1 nb vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Rb: about 209 kohm, Ib = Vrb / Rb = 2.1 / 2.6 / 3.2 uA
XRb nb vss vss rppd w=0.5u l=40u b=9
* Mb: mirror input, 5 fingers of 10u/2u at 0.1 uA/sq (weak-moderate inversion: low Vsg, low
* Vsd,sat); L = 2u for the tail's output resistance (offset against common mode)
XMb pb pb vdd vdd sg13_lv_pmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
* Mt: tail, 20 fingers of the same unit: 4 x Ib = 8.2 / 10.5 / 13 uA; saturated with 0.15 V
* at ss_cold (0.17 V across it at input common mode 0.4 V)
XMt tail pb vdd vdd sg13_lv_pmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* ---- input pair: W x L = 1.8 um2 for sigma(dVt) 2.3 mV. 4.5u/0.4u rather than 6u/0.3u: less
* overlap, so the input capacitance changes by 4.7 fF rather than 5.1 between the decision states.
* 5 uA each at 0.45 uA/sq; the drains near 0.15 V leave Vsd >= 0.2 V at common mode 0 at ff_hot
XMip d1n inp tail tail sg13_lv_pmos w=4.5u l=0.4u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
XMin d1p inn tail tail sg13_lv_pmos w=4.5u l=0.4u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u

* ---- first-stage loads: rppd in parallel with an NMOS sink that takes 1.2 Ib (0.6 of the side
* current), so the resistor is twice the plain load's at the same 0.15 V and A1 about 3.4 at tt
* 190 squares of 1u (49 kohm), 188 um2: 0.2 % a resistor
XRlp d1p vss vss rppd w=1u l=94u b=1
XRln d1n vss vss rppd w=1u l=94u b=1
* sink bias: 6 mirror fingers (1.2 Ib) into a diode of the sinks' own size
XMp1 nd1 pb vdd vdd sg13_lv_pmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMd1 nd1 nd1 vss vss sg13_lv_nmos w=34u l=5.6u ng=8 as=7.74p ad=6.46p ps=46.14u pd=37.04u
* 192 um2, W/L 6: saturated at 0.12 V, and 0.28 mV of dVt a sink
XMs1p d1p nd1 vss vss sg13_lv_nmos w=34u l=5.6u ng=8 as=7.74p ad=6.46p ps=46.14u pd=37.04u
XMs1n d1n nd1 vss vss sg13_lv_nmos w=34u l=5.6u ng=8 as=7.74p ad=6.46p ps=46.14u pd=37.04u

* ---- second stage: PMOS pair at the first stage's fixed output common mode
* Mt2: tail, 40 fingers of the mirror unit (8 x Ib): the current sets how fast the stage recovers
* from a 0.4 V DAC step within the reset phase
XMt2 tail2 pb vdd vdd sg13_lv_pmos w=400u l=2u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
* 9.6 um2: sigma(dVt) 1.0 mV at the first stage's drains; short enough that its gate does not
* slow the first stage
XM2p outp d1n tail2 tail2 sg13_lv_pmos w=16u l=0.6u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM2n outn d1p tail2 tail2 sg13_lv_pmos w=16u l=0.6u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* ---- second-stage loads: 2.4 x Ib into each sink leaves 0.4 of the side current in Rl2
* (about 56 kohm, 0.24 V at tt), so A2 is 2.5 times what the resistor alone gives at that voltage
XRl2p outp vss vss rppd w=0.5u l=55u b=1
XRl2n outn vss vss rppd w=0.5u l=55u b=1
XMpl nd pb vdd vdd sg13_lv_pmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
XMdn nd nd vss vss sg13_lv_nmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
* 12 fingers of Mdn's 2u/2u unit (2.4 x Ib), 48 um2: little drain capacitance for the larger Rl2
XMsp outp nd vss vss sg13_lv_nmos w=24u l=2u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XMsn outn nd vss vss sg13_lv_nmos w=24u l=2u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
* 2 x 10 fF across the outputs, one each way so that the bottom plates load both sides alike:
* the output pole near 60 MHz, still 3x the first stage's, cuts the second stage's wideband noise
XCo1 outp outn cap_cmim w=2.6u l=2.6u
XCo2 outn outp cap_cmim w=2.6u l=2.6u

* ---- equaliser: one NMOS across each pair of nodes, on while eq = 1. Its channel charge at the
* release splits evenly between two like nodes, so it moves the common mode and not the difference
XEq1 d1p eqq d1n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEq2 outp eqq outn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- trim reference: a replica of the input pair at its current density, driven by vref/26
* (30.8 mV), whose current difference sets the unit. Then Iu / Id follows the replica's
* tanh(Vd gm / 2 Id) / (gm / Id) and the step 2 Iu / gm stays within a few % over temperature.
* divider: 26 segments of 80 squares (21 kohm), 1.5 uA from vref, replica gates at 0.28 and 0.31 V
XRd1 vref rhi vss rppd w=0.5u l=40u b=15
XRd2 rhi rlo vss rppd w=0.5u l=40u b=0
XRd3 rlo vss vss rppd w=0.5u l=40u b=8
* replica tail Ib/10 (half a mirror finger); each device Ib/20 on 2u/7.2u, the input pair's
* 2 Ib on 4.5u/0.4u scaled by 1/40 in W/L; 14 um2 for 0.8 mV of pair dVt, 3 % of the drive
XMrt rt pb vdd vdd sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMr1 ra rlo rt rt sg13_lv_pmos w=2u l=7.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr2 rb rhi rt rt sg13_lv_pmos w=2u l=7.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* difference: Ia sunk at x by Mca, Ib sourced into x by Mpy, the rest (Ia - Ib) drawn from Mpd2.
* Both replica drains sit on like diodes. Mirrors 2u/8u (16 um2, about 1 % each)
XMda ra ra vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMca x ra vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdb rb rb vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcb py rb vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpx py py vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpy x py vdd vdd sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Mpd2: 6 fingers of the unit's 0.3u/10u, so Iu = 1/3 of the difference (about 25 nA at tt)
XMpd2 x x vdd vdd sg13_lv_pmos w=1.8u l=10u ng=6 as=0.432p ad=0.342p ps=5.28u pd=4.08u
* gate-line filter: 250 kohm and 150 fF with Mpd2's 1/gm (about 1.3 Mohm) put the pole near
* 0.7 MHz, so the replica's noise stays off the loads where a code leaves the units unbalanced
XRtf x pd2 vss rppd w=0.5u l=48u b=9
XCtf pd2 vdd cap_cmim w=10u l=10u

* ---- trim units (bit i = 2^(i+1) fingers of Mpd2) and their steering switches
* Code k puts k units toward d1n and 63 - k toward d1p, and the fixed unit always goes to d1p, so
* outp = 1 when (inp - inn) + Vos - (k - 32) x step (+ step/2 while cal = 1) > 0, step = 2 Iu / gm.
* (switches 0.3u/0.13u: a few hundred ohms against tens of nA; bit = 1 steers toward d1n)
XMu0 u0 pd2 vdd vdd sg13_lv_pmos w=0.6u l=10u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XMu1 u1 pd2 vdd vdd sg13_lv_pmos w=1.2u l=10u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
XMu2 u2 pd2 vdd vdd sg13_lv_pmos w=2.4u l=10u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
XMu3 u3 pd2 vdd vdd sg13_lv_pmos w=4.8u l=10u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
XMu4 u4 pd2 vdd vdd sg13_lv_pmos w=9.6u l=10u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u
XMu5 u5 pd2 vdd vdd sg13_lv_pmos w=19.2u l=10u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u
XSn0 sn t0q u0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSp0 sp t0b u0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSn1 sn t1q u1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSp1 sp t1b u1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSn2 sn t2q u2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSp2 sp t2b u2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSn3 sn t3q u3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSp3 sp t3b u3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSn4 sn t4q u4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSp4 sp t4b u4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSn5 sn t5q u5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSp5 sp t5b u5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* fixed unit into d1p: centres the code at 32 (zero trim at k = 32); the size of bit 0, one unit
XMuf sp pd2 vdd vdd sg13_lv_pmos w=0.6u l=10u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
* half-step unit: into d1p while cal = 1 (+step/2), else into vss. The size of bit 0: one unit added to one
* side alone is half a step, since a code moves one unit from one side to the other. Its two switches are
* the size of the trim steering switches
XMuc uc pd2 vdd vdd sg13_lv_pmos w=0.6u l=10u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XScp sp calq uc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XScd vss calb uc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- cascodes: all trim current into d1p passes through Mkp, all into d1n through Mkn (gates
* at vss; 8u wide so the NMOS switches stay on at ss_cold). Each drain then sees one identical
* device whatever the code, and the code-dependent capacitance of the unit drains stays behind it
XMkp d1p vss sp sp sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMkn d1n vss sn sn sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* ---- swing clamp
XMk1 d1p d1p d1n vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk2 d1n d1n d1p vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends sar_preamp
