* sar_bootstrap: bootstrapped NMOS top-plate sampling switch (hibiscus-sar)
* smp = 1 (vdd level): track, vout follows vin; smp = 0: hold.
* The gate of the switch is lifted to vin + (about) vdd by cb, charged to vdd while holding.
* Thin-oxide stress: the gate-source, gate-drain and drain-source voltages stay within vdd but for
* edge kicks of a few per cent; the nodes above vdd (ctop, g) face the substrate only through
* junctions, n-wells tied to ctop, and the gates on g over their inverted channels.
* MOS diffusion: as = ad = w*0.34u, ps = pd = 2*(w+0.34u).
* Internal nets: s1 = smp inverted (hold), s1d = s1 delayed, s2 = track, cb between ctop and cbot,
* g = gate of the switch, x = gate of the pass PMOS MP2, n1 = between MP2 and MP2B,
* m and m2 = midpoints of the gate discharge.
.subckt sar_bootstrap vin vout smp vdd vss
* smp enters through a small inverter (0.3/0.45 um): its edges are slow enough that the kit gates
* after it kick their outputs little beyond the rails
XMI1N s1 smp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI1P s1 smp vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
* s2 = track, from a kit NAND of s1 and s1 delayed by a kit delay cell: it rises with s1's fall
* but falls about 0.2 ns after s1 rises, once g has fallen below vdd, so that MNP (gate s2) does
* not see g - s2 above vdd
Xd1 s1d s1 vdd vss sg13g2_dlygate4sd1_1
Xn1 s2 s1 s1d vdd vss sg13g2_nand2_1
* main switch: 1.8 um keeps Ron under 1 kohm at ss_cold (855 ohm at vin = 0.8 V) and no wider, since
* its off leakage lands on a top plate near 0 V (2 nA at ff_hot with 0.775 V across it). L = 0.13u is
* also the least leakage: the kit's longer NMOS have a lower threshold.
XMS vin g vout vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
* bootstrap capacitor: 10 x 10 um = 150 fF, about 9x its load (gate of MS about 5 fF; gates of
* MNB, MNX and MNG1 and the junctions on g and ctop about 13 fF); simulated boost g - vin
* 0.88 to 0.93 vdd at tt, ss_cold and ff_hot
XCB ctop cbot cap_cmim w=10u l=10u
* cbot to vss: 4 x 4 um, about 26 fF. As track starts, the charge of x and of the gates that switch
* lands on cbot while cb floats; this keeps the kick on ctop and cbot to a few mV
XCK cbot vss cap_cmim w=4u l=4u
* x to vss: 2 x 2 um, about 6 fF, so that the channel charge of MPX and MNX2 moves x by little
XCX x vss cap_cmim w=2u l=2u
* charges ctop to vdd in hold: PMOS gated by n1 (near |Vtp| in hold; ctop as soon as MP2 turns on
* in track, so off in track before cbot moves up), n-well on ctop, the higher of its two ends;
* 2 um recharges 150 fF well within a hold phase with Vsg = vdd - |Vtp|
XMPC ctop n1 vdd ctop sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cbot to vss in hold; 1 um gives tens of ps against cb
XMNC cbot s1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cbot to vin in track (gate g, Vgs about vdd); 1.5 um: cb's bottom charge and the gate load come
* from vin through it, so it sets how fast g follows vin
XMNB vin g cbot vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* ctop to g in track (x low), n-wells on ctop. MP2 is the switch (small: little charge on x); it
* lifts n1 to ctop at once, which turns MPC off. MP2B in series, gate on cbot (Vsg = ctop - cbot
* = vdd in track), 0.15/4 um, limits the current so that g rises over about 10 ns and the top plate
* follows: the gate of MS stays close to vdd of vout even when vout starts 0.75 V below vin.
* At l = 2u a narrower switch let g pass vout + 1.14 vdd at ss_cold; at l = 6u g had not settled
* 40 ns into track.
* In hold MP2B lets n1 down to about |Vtp| above g = 0.
XMP2 n1 x ctop ctop sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2B g cbot n1 ctop sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* g to vdd - Vt from vdd as track starts (gate s2): MNB turns on at once, so the charge of g's load
* comes from vdd and vin, not from cb alone (which would pull cbot below vss). Off once g passes
* vdd - Vt; it then sees g - vdd (at most vin) across it. 0.5 um: g at 0.6 V in about 0.5 ns
XMNP vdd s2 g vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* x to vdd in hold (turns MP2 off); small, it charges only MP2's gate
XMPX x s2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* x to cbot in track: MNX2 (gate s2) starts the boost, MNX (gate g) passes x fully to vin above
* vdd - Vt; so MP2 sees Vsg = ctop - cbot = boost, never vin + vdd
XMNX2 x s2 cbot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNX x g cbot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* g to vss in hold: MNG1 (gate on ctop) follows g in track, so m rises to g - Vt and the
* cascode MNG3 (gate vdd) splits m between itself and MNG2; at the start of hold MNG2 pulls m2
* down, MNG3 and then MNG1 conduct with g - m near Vt. A cascode with its gate on vdd alone
* would start to conduct only at m = vdd - Vt, with g - m above vdd at ss_cold.
* MNG1 2 um: g follows m closely; MNG3 1 um, MNG2 0.5 um (its channel charge kicks g below
* vss as track starts): g falls from 1.8 V to 0.6 V in about 0.2 ns at tt
XMNG1 g ctop m vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNG3 m vdd m2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNG2 m2 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* estimated wire loads
Xw1 g 0 cparasitic c=2f
Xw2 ctop 0 cparasitic c=2f
Xw3 cbot 0 cparasitic c=2f
Xw4 x 0 cparasitic c=1f
Xw5 s1 0 cparasitic c=1f
Xw6 s2 0 cparasitic c=2f

* edge damping: the kit NAND and delay cell kick s2 and s1d about 0.1 vdd past the rails at an edge
* (Miller charge of the other input); 6 to 26 fF on each cuts that to about 0.03 vdd
XCS1 s1 vss cap_cmim w=2u l=2u
XCS1D s1d vss cap_cmim w=4u l=4u
XCS2 s2 vss cap_cmim w=3u l=3u
.ends sar_bootstrap
