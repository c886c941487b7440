* sar_preamp: two-stage comparator preamplifier with equaliser, offset trim and cal shorts (IHP SG13G2)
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

* ---- cal shorts
* The shortest NMOS leaks least at Vgs = 0 into a low top plate; 0.6u keeps R x 4.8 pF under 125 ns.
XMcp inp calq vcm vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMcn inn calq vcm vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- bias
* level shifters: Vrb = vcm + Vsg(Mf) - Vgs(Mn) across Rb
XRf vdd s1 vss rppd w=0.5u l=20u b=9
XMf vss vcm s1 s1 sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn pb s1 nb vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRb nb vss vss rppd w=0.5u l=40u b=9
* mirror unit 10u/2u at 0.1 uA/sq; every current below is a number of its fingers
XMb pb pb vdd vdd sg13_lv_pmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
* tail, 6 Ib: the first pair's gm sets the noise; 0.16 V of headroom at common mode 0.4 V, ss_cold
XMt tail pb vdd vdd sg13_lv_pmos w=300u l=2u ng=30 as=60p ad=57p ps=332u pd=311.4u

* ---- input pair
* 1.8 um2 for 2.3 mV of dVt; 5.4u/0.33u keeps Vsg low at 3 Ib, and a larger pair changes the input
* capacitance by more than 5 fF
XMip d1n inp tail tail sg13_lv_pmos w=5.4u l=0.33u ng=2 as=1.836p ad=1.026p ps=12.16u pd=6.16u
XMin d1p inn tail tail sg13_lv_pmos w=5.4u l=0.33u ng=2 as=1.836p ad=1.026p ps=12.16u pd=6.16u

* ---- first-stage loads
* rppd beside a sink of 0.6 of the side current: twice the resistor at the same 0.15 V, A1 about 3.3
XRlp d1p vss vss rppd w=1u l=63u b=1
XRln d1n vss vss rppd w=1u l=63u b=1
* sink bias, 1.8 Ib
XMp1 nd1 pb vdd vdd sg13_lv_pmos w=90u l=2u ng=9 as=18.6p ad=18.6p ps=103.72u pd=103.72u
XMd1 nd1 nd1 vss vss sg13_lv_nmos w=51u l=5.6u ng=12 as=10.97p ad=9.69p ps=64.66u pd=55.56u
* sinks: 288 um2, saturated at 0.12 V
XMs1p d1p nd1 vss vss sg13_lv_nmos w=51u l=5.6u ng=12 as=10.97p ad=9.69p ps=64.66u pd=55.56u
XMs1n d1n nd1 vss vss sg13_lv_nmos w=51u l=5.6u ng=12 as=10.97p ad=9.69p ps=64.66u pd=55.56u

* ---- second stage
* tail, 6 Ib: sets the recovery from a 0.4 V DAC step within the reset phase
XMt2 tail2 pb vdd vdd sg13_lv_pmos w=300u l=2u ng=30 as=60p ad=57p ps=332u pd=311.4u
* pair at the first stage's fixed output level, 1.0 mV of dVt at d1
XM2p outp d1n tail2 tail2 sg13_lv_pmos w=16u l=0.6u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM2n outn d1p tail2 tail2 sg13_lv_pmos w=16u l=0.6u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* ---- second-stage loads
* rppd beside sinks of 2/3 of the side current, so A2 is 3 times the resistor's alone at 0.23 V; the
* gain divides the latch's noise
XRl2p outp vss vss rppd w=0.5u l=88u b=1
XRl2n outn vss vss rppd w=0.5u l=88u b=1
* sink bias, 0.6 Ib
XMpl nd pb vdd vdd sg13_lv_pmos w=30u l=2u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XMdn nd nd vss vss sg13_lv_nmos w=6u l=2u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
* sinks, 10 fingers of the 2u/2u unit (2 Ib)
XMsp outp nd vss vss sg13_lv_nmos w=20u l=2u ng=10 as=4.44p ad=3.8p ps=28.48u pd=23.8u
XMsn outn nd vss vss sg13_lv_nmos w=20u l=2u ng=10 as=4.44p ad=3.8p ps=28.48u pd=23.8u
* 2 x 10 fF across the outputs, one each way so that both sides see the same bottom plate; cut the
* second stage's wideband noise
XCo1 outp outn cap_cmim w=2.6u l=2.6u
XCo2 outn outp cap_cmim w=2.6u l=2.6u

* ---- equaliser
* The channel charge at the release splits evenly between two like nodes: common mode, not offset.
XEq1 d1p eqq d1n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEq2 outp eqq outn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- trim reference
* A replica of the input pair at its current density, driven by vref/18 (44 mV), sets the unit, so
* the step 2 Iu / gm holds over temperature.
* divider, 1.5 uA from vref; Vd sets the step against the pair's gm
XRd1 vref rhi vss rppd w=0.5u l=60u b=10
XRd2 rhi rlo vss rppd w=0.5u l=60u b=0
XRd3 rlo vss vss rppd w=0.5u l=60u b=5
* replica tail, 2 Ib
XMrt rt pb vdd vdd sg13_lv_pmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
* Ib each on a third of the pair's W/L, the input pair's density; 15 um2 for 2 % of Vd
XMr1 ra rlo rt rt sg13_lv_pmos w=10u l=1.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMr2 rb rhi rt rt sg13_lv_pmos w=10u l=1.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* difference Ia - Ib into x
XMda ra ra vss vss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMca x ra vss vss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMdb rb rb vss vss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMcb py rb vss vss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMpx py py vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMpy x py vdd vdd sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* about the array's size, so the replica's noise is not multiplied into the loads at the end codes
XMpd2 x x vdd vdd sg13_lv_pmos w=36u l=10u ng=120 as=6.93p ad=6.84p ps=82.8u pd=81.6u
* gate-line filter, pole 0.9 to 1.0 MHz with the 5.6 pF of gate; the unit must settle within the
* 16-cycle wait after reset
XRtf x pd2 vss rppd w=0.5u l=38u b=0
XCtf pd2 vdd cap_cmim w=10u l=10u

* ---- trim units, bit i = 2^(i+1) fingers, and their steering switches
* Code k steers k units to d1n and 63 - k to d1p, so the trip moves by (k - 32) x step.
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
* switches of bits 3 to 5 sized to their bit's current: 0.3u left bit 5 in weak inversion dropping 0.35 V cold
XSn3 sn t3q u3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSp3 sp t3b u3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSn4 sn t4q u4 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XSp4 sp t4b u4 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XSn5 sn t5q u5 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XSp5 sp t5b u5 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* fixed unit into d1p: zero trim at code 32
XMuf sp pd2 vdd vdd sg13_lv_pmos w=0.6u l=10u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
* half-step unit, into d1p only while cal = 1
XMuc uc pd2 vdd vdd sg13_lv_pmos w=0.6u l=10u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XScp sp calq uc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XScd vss calb uc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- cascodes
* Each drain sees one identical device whatever the code; 8u keeps the NMOS switches on at ss_cold.
XMkp d1p vss sp sp sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMkn d1n vss sn sn sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* ---- swing clamp
XMk1 d1p d1p d1n vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk2 d1n d1n d1p vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends sar_preamp
