* dacdrv: one sar_dacdrv on its array: lumped cap_cmim per weight (2^k units of 3.5 x 3.5 um) to a
* common top plate, with 100 fF of comparator input and routing on the top plate.
* 0-1000 ns: each input alone steps up at 100 ns + 100 ns x i (i = 0..8: in7..in0, inu) and back down
* 50 ns later; the settling of the top plate to 0.1 LSB is taken after each of the 18 edges.
* 1000-3050 ns: two conversions at 1 MS/s (250 ns track, a decision every 70 ns), one switching
* in7, in5, in3, in1, inu and the other in6, in4, in2, in0, as the two sides of one conversion do;
* their energy over 1 us is the power of both sides' drivers.

Vdd vdd 0 pwl(0 0 2n {vdd})
Vref vref 0 {vref}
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

.control
let lsb = 1.5625m
save v(top) i(vdd) i(vref) i(vcms) v(vdd) v(vref) v(vcm_src) v(bot7) v(botu)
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
let pref = -v(vref) * i(vref)
let pcm = -v(vcm_src) * i(vcms)
meas tran edd integ pdd from=1000n to=3050n
meas tran eref integ pref from=1000n to=3050n
meas tran ecm integ pcm from=1000n to=3050n
let power_uw = (edd + eref + ecm) / 1u * 1e6
let power_vdd_uw = edd / 1u * 1e6
let power_ref_uw = (eref + ecm) / 1u * 1e6
echo "settle_ns = $&settle_ns"
echo "power_uw = $&power_uw"
echo "power_vdd_uw = $&power_vdd_uw"
echo "power_ref_uw = $&power_ref_uw"
.endc
.end
