* sar_bootstrap: bootstrapped NMOS top-plate sampling switch (smp = 1 tracks)
.subckt sar_bootstrap vin vout smp vdd vss

* ---- smp in, track and hold phases
* A small inverter: its slow edges keep the kit gates after it from kicking past the rails.
XMI1N s1 smp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI1P s1 smp vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
* s2 = track, falling about 0.2 ns after s1 rises, once g is below vdd, so that MNP never sees g - s2 above vdd.
Xd1 s1d s1 vdd vss sg13g2_dlygate4sd1_1
Xn1 s2 s1 s1d vdd vss sg13g2_nand2_1

* ---- switch
* Ron 855 ohm at ss_cold and no wider, since its off leakage lands on a top plate near 0 V; the shortest
* NMOS leaks least in this kit
XMS vin g vout vss sg13_lv_nmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u

* ---- boost capacitor and its charge
XCB ctop cbot cap_cmim w=10u l=10u
* 26 fF: takes the charge of x and the switching gates while cb floats
XCK cbot vss cap_cmim w=4u l=4u
* 6 fF: holds x against the channel charge of MPX and MNX2
XCX x vss cap_cmim w=2u l=2u
* ctop to vdd in hold; n-well on ctop, the higher end
XMPC ctop n1 vdd ctop sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNC cbot s1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- track: cb between vin and g
* cbot to vin; sets how fast g follows vin
XMNB vin g cbot vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* ctop to g, n-wells on ctop. MP2B (0.15/4u) slows g's rise to about 10 ns so that the top plate keeps up:
* g must never sit more than vdd above vout when vout starts 0.75 V below vin.
XMP2 n1 x ctop ctop sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP2B g cbot n1 ctop sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* g to vdd - Vt as track starts, so that g's load charges from vdd and not from cb alone (cbot would dip below vss)
XMNP vdd s2 g vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* x: high in hold (MP2 off); in track MNX2 starts the boost and MNX passes x to vin, so MP2 sees the boost
* and never vin + vdd
XMPX x s2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNX2 x s2 cbot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNX x g cbot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- hold: g to vss through a cascode that splits g's swing
* MNG1's gate on ctop lets m follow g in track; a cascode gated by vdd alone would leave g - m above vdd at
* ss_cold. MNG2 small: its channel charge kicks g below vss as track starts.
XMNG1 g ctop m vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNG3 m vdd m2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNG2 m2 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- estimated wire loads
Xw1 g 0 cparasitic c=2f
Xw2 ctop 0 cparasitic c=2f
Xw3 cbot 0 cparasitic c=2f
Xw4 x 0 cparasitic c=1f
Xw5 s1 0 cparasitic c=1f
Xw6 s2 0 cparasitic c=2f

* ---- edge damping
* The kit NAND and delay cell kick s2 and s1d about 0.1 vdd past the rails through the other input's Miller
* charge; 6 to 26 fF cut that to about 0.03 vdd.
XCS1 s1 vss cap_cmim w=2u l=2u
XCS1D s1d vss cap_cmim w=4u l=4u
XCS2 s2 vss cap_cmim w=3u l=3u
.ends sar_bootstrap
