dacdrv: one sar_dacdrv on a lumped array for settling and power, and both sides' drivers on the drawn array
* for the least top-plate voltage over a full-scale and a midscale conversion
* Settling and power: lumped cap_cmim per weight (2^k units of 3.5 x 3.5 um) to a common top plate, with 100 fF of
* comparator input and routing on the top plate.
* 0-1000 ns: each input alone steps up at 100 ns + 100 ns x i (i = 0..8: in7..in0, inu) and back down
* 50 ns later; the settling of the top plate to 0.1 LSB is taken after each of the 18 edges.
* 1000-3050 ns: two conversions at 1 MS/s (250 ns track, a decision every 70 ns), one switching
* in7, in5, in3, in1, inu and the other in6, in4, in2, in0, as the two sides of one conversion do;
* their energy over 1 us is the power of both sides' drivers.
* Both reference nets come through 50 ohm, as the ADC's does.

* supplies
Vdd vdd 0 pwl(0 0 2n {vdd})
Vref vrefs 0 {vref}
Rref vrefs vref 50

* stimulus
* vcm as sar_vcm makes it: two 50 kohm from vref (25 kohm Thevenin) and 4 pF of decap
Vcms vcm_src 0 0.4
Rcm vcm_src vcm 25k
XCcm vcm 0 cap_cmim w=51u l=51u

* logic inputs, 100 ps edges
Vi7 in7 0 pwl(0 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0 1250n 0 1250.1n {vdd} 2000n {vdd} 2000.1n 0)
Vi6 in6 0 pwl(0 0 200n 0 200.1n {vdd} 250n {vdd} 250.1n 0 2320n 0 2320.1n {vdd} 3000n {vdd} 3000.1n 0)
Vi5 in5 0 pwl(0 0 300n 0 300.1n {vdd} 350n {vdd} 350.1n 0 1390n 0 1390.1n {vdd} 2000n {vdd} 2000.1n 0)
Vi4 in4 0 pwl(0 0 400n 0 400.1n {vdd} 450n {vdd} 450.1n 0 2460n 0 2460.1n {vdd} 3000n {vdd} 3000.1n 0)
Vi3 in3 0 pwl(0 0 500n 0 500.1n {vdd} 550n {vdd} 550.1n 0 1530n 0 1530.1n {vdd} 2000n {vdd} 2000.1n 0)
Vi2 in2 0 pwl(0 0 600n 0 600.1n {vdd} 650n {vdd} 650.1n 0 2600n 0 2600.1n {vdd} 3000n {vdd} 3000.1n 0)
Vi1 in1 0 pwl(0 0 700n 0 700.1n {vdd} 750n {vdd} 750.1n 0 1670n 0 1670.1n {vdd} 2000n {vdd} 2000.1n 0)
Vi0 in0 0 pwl(0 0 800n 0 800.1n {vdd} 850n {vdd} 850.1n 0 2740n 0 2740.1n {vdd} 3000n {vdd} 3000.1n 0)
Viu inu 0 pwl(0 0 900n 0 900.1n {vdd} 950n {vdd} 950.1n 0 1810n 0 1810.1n {vdd} 2000n {vdd} 2000.1n 0)

* device
X1 in7 in6 in5 in4 in3 in2 in1 in0 inu bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botu vref vcm vdd 0
+ sar_dacdrv

* the array: w = l = 3.5 um x sqrt(2^k)
XC7 top bot7 cap_cmim w=39.6u l=39.6u
XC6 top bot6 cap_cmim w=28u l=28u
XC5 top bot5 cap_cmim w=19.8u l=19.8u
XC4 top bot4 cap_cmim w=14u l=14u
XC3 top bot3 cap_cmim w=9.9u l=9.9u
XC2 top bot2 cap_cmim w=7u l=7u
XC1 top bot1 cap_cmim w=4.95u l=4.95u
XC0 top bot0 cap_cmim w=3.5u l=3.5u
XCu top botu cap_cmim w=3.5u l=3.5u
Xwt top 0 cparasitic c=100f
* the top plate floats during a conversion; 1 Tohm to 0.4 V only defines its operating point
Vtb tb 0 0.4
Rtb top tb 1e12

* Undershoot: sar_capdac (extracted) with both sides' drivers, vref through 50 ohm and 60 fF of wiring, vcm from
* sar_vcm, each top plate with 30 fF of routing and comparator input. Ideal switches sample -0.75 V until 300 ns,
* then the moves of code 25 follow at falling clock edges: dn7 dn6 dn5 dn4 dn3 dp2 dp1 dn0 dnu. Tracking again
* from 1000 ns, +0.8 mV (code 512) converts from 1300 ns: dp7 then dn6 .. dn0 and dnu. Its first move takes topp
* from 0.4 V to about 0 V, the deepest undershoot of any code.
.param tck = {1/14e6}
.func tm(k) {335n + k*tck}
.func tn(k) {1335n + k*tck}
Vdda vdda 0 pwl(0 0 2n {vdd})
Vrefa vrefas 0 {vref}
Rrefa vrefas vrefa 50
Xwra vrefa 0 cparasitic c=60f
Xvcma vrefa vcma 0 sar_vcm

Vsmp smp 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 1000n 0 1000.1n {vdd} 1300n {vdd} 1300.1n 0)
Vinp inp 0 pwl(0 0.025 1000n 0.025 1000.1n 0.4004)
Vinn inn 0 pwl(0 0.775 1000n 0.775 1000.1n 0.3996)
Ssp inp topp smp 0 sample
Ssn inn topn smp 0 sample
.model sample sw vt={vdd/2} vh=0 ron=100 roff=1e15
Xwtp topp 0 cparasitic c=30f
Xwtn topn 0 cparasitic c=30f

Vdn7 dn7 0 pwl(0 0 {tm(0)} 0 {tm(0)+0.1n} {vdd} 1000n {vdd} 1000.1n 0)
Vdn6 dn6 0 pwl(0 0 {tm(1)} 0 {tm(1)+0.1n} {vdd} 1000n {vdd} 1000.1n 0 {tn(1)} 0 {tn(1)+0.1n} {vdd})
Vdn5 dn5 0 pwl(0 0 {tm(2)} 0 {tm(2)+0.1n} {vdd} 1000n {vdd} 1000.1n 0 {tn(2)} 0 {tn(2)+0.1n} {vdd})
Vdn4 dn4 0 pwl(0 0 {tm(3)} 0 {tm(3)+0.1n} {vdd} 1000n {vdd} 1000.1n 0 {tn(3)} 0 {tn(3)+0.1n} {vdd})
Vdn3 dn3 0 pwl(0 0 {tm(4)} 0 {tm(4)+0.1n} {vdd} 1000n {vdd} 1000.1n 0 {tn(4)} 0 {tn(4)+0.1n} {vdd})
Vdn2 dn2 0 pwl(0 0 {tn(5)} 0 {tn(5)+0.1n} {vdd})
Vdn1 dn1 0 pwl(0 0 {tn(6)} 0 {tn(6)+0.1n} {vdd})
Vdn0 dn0 0 pwl(0 0 {tm(7)} 0 {tm(7)+0.1n} {vdd} 1000n {vdd} 1000.1n 0 {tn(7)} 0 {tn(7)+0.1n} {vdd})
Vdnu dnu 0 pwl(0 0 {tm(8)} 0 {tm(8)+0.1n} {vdd} 1000n {vdd} 1000.1n 0 {tn(8)} 0 {tn(8)+0.1n} {vdd})
Vdp7 dp7 0 pwl(0 0 {tn(0)} 0 {tn(0)+0.1n} {vdd})
Vdp6 dp6 0 0
Vdp5 dp5 0 0
Vdp4 dp4 0 0
Vdp3 dp3 0 0
Vdp2 dp2 0 pwl(0 0 {tm(5)} 0 {tm(5)+0.1n} {vdd} 1000n {vdd} 1000.1n 0)
Vdp1 dp1 0 pwl(0 0 {tm(6)} 0 {tm(6)+0.1n} {vdd} 1000n {vdd} 1000.1n 0)
Vdp0 dp0 0 0
Vdpu dpu 0 0

Xdac topp topn bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpu bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnu 0 sar_capdac
Xdrp dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dpu bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpu vrefa vcma vdda 0 sar_dacdrv
Xdrn dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dnu bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnu vrefa vcma vdda 0 sar_dacdrv

* analysis
.control
let lsb = 1.5625m
save v(top) i(vdd) i(vref) i(vcms) v(vdd) v(vrefs) v(vcm_src) v(bot7) v(botu) topp topn
tran 0.02n 3050n 0 0.5n
let t = time

* settling of the top plate to 0.1 LSB after each edge of the first 1000 ns
let settle_ns = 0
let k = 0
while k < 18
  let te = 100n + k*50n
  let wf = (t ge (te + 46n)) * (t le (te + 49n))
  let vf = mean(v(top) * wf) / mean(wf)
  let wt = (t ge te) * (t le (te + 49n))
  let bad = wt * (abs(v(top) - vf) gt 0.1*lsb)
  let ts = (vecmax(t * bad) - te) * 1e9
  let w0 = (t ge (te - 3n)) * (t le (te - 1n))
  let v0 = mean(v(top) * w0) / mean(w0)
  let stepmv = (vf - v0) * 1e3
  echo "edge $&k at $&te s: top-plate step $&stepmv mV, settled to 0.1 LSB after $&ts ns"
  let settle_ns = max(settle_ns, ts)
  let k = k + 1
end

* energy of the two conversions (vdd, vref and the vcm source), over 1 us: both sides
let pdd = -v(vdd) * i(vdd)
let pref = -v(vrefs) * i(vref)
let pcm = -v(vcm_src) * i(vcms)
meas tran edd integ pdd from=1000n to=3050n
meas tran eref integ pref from=1000n to=3050n
meas tran ecm integ pcm from=1000n to=3050n
let power_uw = (edd + eref + ecm) / 1u * 1e6
let power_vdd_uw = edd / 1u * 1e6
let power_ref_uw = (eref + ecm) / 1u * 1e6
* least top-plate voltage over the moves of both conversions
meas tran topp_min min v(topp) from=301n to=999n
meas tran topn_min min v(topn) from=301n to=999n
meas tran topp_min2 min v(topp) from=1301n to=2000n
meas tran topn_min2 min v(topn) from=1301n to=2000n
let top_min_v = min(min(topp_min, topn_min), min(topp_min2, topn_min2))

echo "settle_ns = $&settle_ns"
echo "power_uw = $&power_uw"
echo "power_vdd_uw = $&power_vdd_uw"
echo "power_ref_uw = $&power_ref_uw"
echo "top_min_v = $&top_min_v"
.endc
.end
