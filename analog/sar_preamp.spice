* sar_preamp: comparator preamplifier of hibiscus-sar (IHP SG13G2, 1.2 V).
* PMOS input pair (n-well on its common source) into rppd load resistors, with NMOS sinks
* that carry 80 % of the pair current, so that the gain is not bound by the load voltage alone.
* Bias: an rppd resistor Rb into a PMOS mirror; the voltage across Rb is vcm + Vsg(Mf) - Vgs(Mn)
* (0.47 / 0.54 / 0.60 V at ss_cold / tt / ff_hot), not vdd - Vsg, so the output common mode,
* set by the ratio Rl/Rb, stays at 0.16 to 0.19 V at every corner. vcm feeds a gate only.
* No loop: no self-bias and no start-up state (pb settles about 1 us after the supply).
* Trim: 6-bit binary PMOS unit sources (a fixed fraction of the tail current through three
* mirrors) steered into the loads through two cascodes. Code k puts k units toward outn and 63-k
* toward outp; one fixed unit always toward outp and one more while cal = 1:
*   outp = 1  when  (inp - inn) + Vos - (k - 32)*step (+ step/2 while cal = 1) > 0,
*   step = 2*Iu/gm (Iu one unit, gm one input transistor).
* cal = 1 also shorts inp and inn to vcm.
* outp is the drain of the inn transistor: inp above inn raises outp.
* as/ad/ps/pd follow the kit's own finger formulas (z1 = 0.34u, z2 = 0.38u).
.subckt sar_preamp inp inn vcm cal outp outn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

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

* ---- cal switches: Ron 18 kohm at ss_cold (87 ns with 4.8 pF, limit 125 ns); narrow and long
* for the least off leakage on the top plates (0.15u was slower: narrow-width threshold)
XMcp inp calq vcm vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMcn inn calq vcm vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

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
* at ss_cold (0.186 V across it at input common mode 0.4 V)
XMt tail pb vdd vdd sg13_lv_pmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* ---- input pair: 5 uA each at 0.25 uA/sq (gm/Id 23 / 18 / 15). L = 0.3u keeps Vsg low enough
* for the tail at ss_cold and high enough for Vsd >= 0.15 V at common mode 0 at ff_hot.
* W x L = 1.8 um2: sigma(dVt) about 2.3 mV; 16 fF input, 5 fF change between the two states
XMip outn inp tail tail sg13_lv_pmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMin outp inn tail tail sg13_lv_pmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* ---- loads: about 94 kohm (l = 2 x 90u); with about 1.9 uA left in each, the output sits near
* 0.18 V; gain = gm x (Rl // sink // pair) = 5.6 at tt
XRlp outp vss vss rppd w=0.5u l=90u b=1
XRln outn vss vss rppd w=0.5u l=90u b=1

* ---- NMOS sinks: a copy of Ib into the diode Mdn (5 fingers of 4u/4u), 8 fingers on each output
* sink 4.2 uA of the 5.3 uA (tt); L = 4u for output resistance; saturated at 0.16 V
XMpl nd pb vdd vdd sg13_lv_pmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
XMdn nd nd vss vss sg13_lv_nmos w=20u l=4u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
XMsp outp nd vss vss sg13_lv_nmos w=32u l=4u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMsn outn nd vss vss sg13_lv_nmos w=32u l=4u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* ---- trim reference: one finger of the PMOS mirror (Ib/5) into an NMOS pair in strong inversion
* (0.5u/10u: little DIBL, so the copy holds over the corners although the two drains differ),
* then into Mpd2, 23 fingers of 0.3u/10u (strong inversion, gm/Id about 9, 3 um2 each).
* Mpt is half a mirror finger (Ib/10); a trim unit is 2 fingers: Iu = Ib/10 x 2/23 = Itail/460
* (26 nA at tt), step = 2 Iu / gm = 0.42 / 0.55 / 0.67 mV
XMpt nt pb vdd vdd sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMdt nt nt vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMnt pd2 nt vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd2 pd2 pd2 vdd vdd sg13_lv_pmos w=6.9u l=10u ng=23 as=1.356p ad=1.356p ps=16.24u pd=16.24u

* ---- trim units (bit i = 2^(i+1) fingers) and their NMOS steering switches
* (0.3u/0.13u: a few hundred ohms against microamps; bit = 1 steers toward outn)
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
* fixed unit into outp: centres the code at 32 (zero trim at k = 32); the size of bit 0, one unit
XMuf sp pd2 vdd vdd sg13_lv_pmos w=0.6u l=10u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
* half-step unit: into outp while cal = 1 (+step/2), else into vss. The size of bit 0: one unit added to one
* side alone is half a step, since a code moves one unit from one side to the other. Its two switches are
* the size of the trim steering switches
XMuc uc pd2 vdd vdd sg13_lv_pmos w=0.6u l=10u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XScp sp calq uc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XScd vss calb uc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- cascodes: all trim current into outp passes through Mkp, all into outn through Mkn (gates
* at vss, sources at 0.26 to 0.42 V; 8u wide so the NMOS switches stay on at ss_cold), so each output sees one identical drain whatever the code; the
* code-dependent capacitance of the unit drains stays behind them, away from the latch's kick
XMkp outp vss sp sp sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMkn outn vss sn sn sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* ---- swing clamp: two diode-connected NMOS across the outputs, off at balance, conducting past
* about 0.3 V of difference, keep the conducting input transistor out of triode after a large
* input step (its gate capacitance would grow by the channel's share otherwise). L = 0.5u keeps their
* threshold off the short-channel roll-off, so they stay off at balance; 2u carries the tail's 10 uA
XMk1 outp outp outn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk2 outn outn outp vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends sar_preamp
