bootstrap: two sar_bootstrap switches on 4.8 pF top plates, with the comparator's preamp on the plates
* Phases: 0-200 ns supply ramp and hold; 200-570 ns track with a 20 uA load on each top plate and
* the inputs in steps of 0.1 V (Ron); then six 1 us cycles (250 ns track, 750 ns hold) at 1 MS/s with
* the inputs at 0.775/0.025 V both ways and the top plates moved to 0.4, 0.2, 0 V by their bottom
* plates. Cycles 4 and 5 give the hold leakage into a plate at 0 V. Cycles 6 and 7 repeat them with each
* input pin moved 0.1 V past its range (-0.1 V and 0.9 V) during the hold, as when the MCU's multiplexer
* moves to the next channel right after sampling.

* supplies
* supplies, ramped
Vdd vdd 0 pwl(0 0 2n {vdd})
Vddp vddp 0 pwl(0 0 2n {vdd})
Vref vref_src 0 {vref}
Rref vref_src vref 50

* stimulus
* inputs from 50 ohm sources; vinn = 0.8 V - vinp
Vinp vinp_src 0 pwl(0 0 200n 0 240n 0.0 241n 0.1 280n 0.1 281n 0.2 320n 0.2 321n 0.3 360n 0.3
+ 361n 0.4 400n 0.4 401n 0.5 440n 0.5 441n 0.6 480n 0.6 481n 0.7 520n 0.7 521n 0.8 560n 0.8
+ 561n 0.775 1000n 0.775 1001n 0.775 2000n 0.775 2001n 0.025 3000n 0.025 3001n 0.775
+ 4000n 0.775 4001n 0.025 5000n 0.025 5001n 0.775 6000n 0.775 6001n 0.025 7000n 0.025 7001n 0.775
+ 7258n 0.775 7260n 0.9 8000n 0.9 8001n 0.025 8258n 0.025 8260n -0.1)
Binn vinn_src 0 v = 0.8 - v(vinp_src)
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50

* sampling clock, 100 ps edges: hold 0-200 ns, track 200-570 ns, then 250 ns in each 1 us cycle
* from 1000 ns
Vsmp smp 0 pwl(0 0 200n 0 200.1n {vdd} 570n {vdd} 570.1n 0 1000n 0 1000.1n {vdd} 1250n {vdd}
+ 1250.1n 0 2000n 0 2000.1n {vdd} 2250n {vdd} 2250.1n 0 3000n 0 3000.1n {vdd} 3250n {vdd}
+ 3250.1n 0 4000n 0 4000.1n {vdd} 4250n {vdd} 4250.1n 0 5000n 0 5000.1n {vdd} 5250n {vdd}
+ 5250.1n 0 6000n 0 6000.1n {vdd} 6250n {vdd} 6250.1n 0 7000n 0 7000.1n {vdd} 7250n {vdd}
+ 7250.1n 0 8000n 0 8000.1n {vdd} 8250n {vdd} 8250.1n 0)

* device
* switches, each reaching its plate through a 0 V source that reads its current
X1 vinp swp smp vdd 0 sar_bootstrap
X2 vinn swn smp vdd 0 sar_bootstrap
Vasp swp topp 0
Vasn swn topn 0

* preamp on the plates as in the comparator, cal = 0 and trim code 0, on its own supply so that the
* power figure stays the switches' own. Its cal switches from vcm are the other off devices on a plate.
Xvcm vref vcm 0 sar_vcm
Xpre prp prn vcm vref 0 0 pop pon 0 0 0 0 0 0 vddp 0 sar_preamp
Vapp prp topp 0
Vapn prn topn 0
Xwo1 pop 0 cparasitic c=5f
Xwo2 pon 0 cparasitic c=5f

* top plates: 56 x 56 um cap_cmim, about 4.8 pF, and the comparator input and routing
XCP topp botp cap_cmim w=56u l=56u
XCN topn botn cap_cmim w=56u l=56u
Xwp topp 0 cparasitic c=50f
Xwn topn 0 cparasitic c=50f

* bottom plates at vref while tracking; 5 ns into hold each moves by (V - sampled input) so that
* the top plate goes to V = 0.4, 0.4, 0.2, 0.2, 0, 0 V, as the DAC moves it
Vbp botp 0 pwl(0 {vref} 1255n {vref} 1256n {vref-0.375} 2000n {vref-0.375} 2001n {vref}
+ 2255n {vref} 2256n {vref+0.375} 3000n {vref+0.375} 3001n {vref} 3255n {vref}
+ 3256n {vref-0.575} 4000n {vref-0.575} 4001n {vref} 4255n {vref} 4256n {vref+0.175}
+ 5000n {vref+0.175} 5001n {vref} 5255n {vref} 5256n {vref-0.775} 6000n {vref-0.775}
+ 6001n {vref} 6255n {vref} 6256n {vref-0.025} 7000n {vref-0.025} 7001n {vref} 7255n {vref}
+ 7256n {vref-0.775} 8000n {vref-0.775} 8001n {vref} 8255n {vref} 8256n {vref-0.025} 9000n {vref-0.025})
Vbn botn 0 pwl(0 {vref} 1255n {vref} 1256n {vref+0.375} 2000n {vref+0.375} 2001n {vref}
+ 2255n {vref} 2256n {vref-0.375} 3000n {vref-0.375} 3001n {vref} 3255n {vref}
+ 3256n {vref+0.175} 4000n {vref+0.175} 4001n {vref} 4255n {vref} 4256n {vref-0.575}
+ 5000n {vref-0.575} 5001n {vref} 5255n {vref} 5256n {vref-0.025} 6000n {vref-0.025}
+ 6001n {vref} 6255n {vref} 6256n {vref-0.775} 7000n {vref-0.775} 7001n {vref} 7255n {vref}
+ 7256n {vref-0.025} 8000n {vref-0.025} 8001n {vref} 8255n {vref} 8256n {vref-0.775} 9000n {vref-0.775})

* 20 uA drawn from each top plate while Ron is measured
Iltp topp 0 pwl(0 0 201n 0 202n 20u 565n 20u 566n 0)
Iltn topn 0 pwl(0 0 201n 0 202n 20u 565n 20u 566n 0)

* analysis
.control
let lsb = 1.5625m
save v(vinp) v(vinn) v(topp) v(topn) v(smp) i(vdd) v(vdd)
+ v(x1.g) v(x1.ctop) v(x1.cbot) v(x1.x) v(x1.n1) v(x1.m) v(x1.m2) v(x1.s1) v(x1.s1d) v(x1.s2)
+ v(x2.g) v(x2.ctop) v(x2.cbot) v(x2.x) v(x2.n1) v(x2.m) v(x2.m2) v(x2.s1) v(x2.s1d) v(x2.s2)
+ i(vasp) i(vasn) i(vapp) i(vapn)
tran 0.1n 9000n 0 1n
let t = time
let vd = v(vdd)

* Ron of each switch: (vin - vout) / 20 uA, averaged over the last 3 ns of each 40 ns step
let ron_max_ohm = 0
let ron_min_ohm = 1e9
let k = 0
while k < 9
  let t2 = 240n + k*40n - 1n
  let w = (t ge (t2 - 3n)) * (t le t2)
  let rp = mean((v(vinp) - v(topp)) * w) / mean(w) / 20u
  let rn = mean((v(vinn) - v(topn)) * w) / mean(w) / 20u
  echo "ron at vinp = $&k x 0.1 V: $&rp ohm, vinn side $&rn ohm"
  let ron_max_ohm = max(ron_max_ohm, max(rp, rn))
  let ron_min_ohm = min(ron_min_ohm, min(rp, rn))
  let k = k + 1
end

* six cycles: track settling to 0.1 LSB (from the end-of-track value) and the differential droop
* from 18 ns to 718 ns into hold
let track_settle_ns = 0
let droop_max_lsb = 0
let ped_max_lsb = 0
let k = 0
while k < 6
  let t0 = 1000n + k*1000n
  let wf = (t ge (t0 + 247n)) * (t le (t0 + 249n))
  let vfp = mean(v(topp) * wf) / mean(wf)
  let vfn = mean(v(topn) * wf) / mean(wf)
  let wt = (t ge t0) * (t le (t0 + 249n))
  let badp = wt * (abs(v(topp) - vfp) gt 0.1*lsb)
  let badn = wt * (abs(v(topn) - vfn) gt 0.1*lsb)
  let tsp = vecmax(t * badp) - t0
  let tsn = vecmax(t * badn) - t0
  let track_settle_ns = max(track_settle_ns, max(tsp, tsn) * 1e9)
  let w1 = (t ge (t0 + 268n)) * (t le (t0 + 270n))
  let w2 = (t ge (t0 + 968n)) * (t le (t0 + 970n))
  let d1 = mean((v(topp) - v(topn)) * w1) / mean(w1)
  let d2 = mean((v(topp) - v(topn)) * w2) / mean(w2)
  let p1 = mean(v(topp) * w1) / mean(w1)
  let n1 = mean(v(topn) * w1) / mean(w1)
  let dr = abs(d2 - d1) / lsb
* pedestal: change of the differential top-plate voltage from the end of track to 3 ns into hold
  let wh = (t ge (t0 + 253n)) * (t le (t0 + 254n))
  let dh = mean((v(topp) - v(topn)) * wh) / mean(wh)
  let pd = abs(dh - (vfp - vfn)) / lsb
  let ped_max_lsb = max(ped_max_lsb, pd)
  echo "cycle $&k: sampled p $&vfp n $&vfn, settled after $&tsp / $&tsn s; hold at p $&p1 n $&n1, droop $&dr LSB, pedestal $&pd LSB"
  let droop_max_lsb = max(droop_max_lsb, dr)
  let k = k + 1
end

* hold leakage into a plate at 0 V (cycles 4 and 5: each plate once beside 0.775 V and once beside
* 0.025 V at its input), averaged over the same 0.7 us of hold: the switch's share, the preamp's
* (its cal switch from vcm and the gate of its input transistor) and the plate's own drift; cycles 6 and
* 7 with the pins past their range
let leak_low_na = 0
let drift_low_lsb = 0
let leak_overrange_na = 0
let k = 4
while k < 8
  let t0 = 1000n + k*1000n
  let w = (t ge (t0 + 268n)) * (t le (t0 + 968n))
  let w1 = (t ge (t0 + 268n)) * (t le (t0 + 270n))
  let w2 = (t ge (t0 + 966n)) * (t le (t0 + 968n))
  let isp = mean(i(vasp) * w) / mean(w) * 1e9
  let isn = mean(i(vasn) * w) / mean(w) * 1e9
  let ipp = mean(i(vapp) * w) / mean(w) * 1e9
  let ipn = mean(i(vapn) * w) / mean(w) * 1e9
  let lp = abs(isp + ipp)
  let ln = abs(isn + ipn)
  let dp = (mean(v(topp) * w2) / mean(w2) - mean(v(topp) * w1) / mean(w1)) / lsb
  let dn = (mean(v(topn) * w2) / mean(w2) - mean(v(topn) * w1) / mean(w1)) / lsb
  echo "cycle $&k leakage into topp: switch $&isp nA, preamp $&ipp nA, drift $&dp LSB; topn: switch $&isn nA, preamp $&ipn nA, drift $&dn LSB"
  if k < 6
    let leak_low_na = max(leak_low_na, max(lp, ln))
    let drift_low_lsb = max(drift_low_lsb, max(abs(dp), abs(dn)))
  else
    let leak_overrange_na = max(leak_overrange_na, max(lp, ln))
  end
  let k = k + 1
end

* largest voltage across gate-source, gate-drain, drain-source of every MOS and across the
* capacitors (cb, cbot and x to vss), kit cells at their pins, for the sampling switch on either side,
* while the pins are within their range (to 7 us); voltages to the bulk are printed apart as vmax_substrate_v
let vmax_dev_v = 0
let vmax_bulk_v = 0
let wst = t lt 7000n
let k = 1
while k < 3
  if k = 1
    let vi = v(vinp)
    let vo = v(topp)
    let g = v(x1.g)
    let ct = v(x1.ctop)
    let cb = v(x1.cbot)
    let x = v(x1.x)
    let n1 = v(x1.n1)
    let m = v(x1.m)
    let m2 = v(x1.m2)
    let sm = v(smp)
    let s1 = v(x1.s1)
    let s2 = v(x1.s2)
    let s1d = v(x1.s1d)
  end
  if k = 2
    let vi = v(vinn)
    let vo = v(topn)
    let g = v(x2.g)
    let ct = v(x2.ctop)
    let cb = v(x2.cbot)
    let x = v(x2.x)
    let n1 = v(x2.n1)
    let m = v(x2.m)
    let m2 = v(x2.m2)
    let sm = v(smp)
    let s1 = v(x2.s1)
    let s2 = v(x2.s2)
    let s1d = v(x2.s1d)
  end
  let a = vecmax(wst*abs(vi - g)) 
  let a = max(a, vecmax(wst*abs(vo - g)))
  let a = max(a, vecmax(wst*abs(vi - vo)))
  let a = max(a, vecmax(wst*abs(ct - cb)))
  let a = max(a, vecmax(wst*abs(ct - g)))
  let a = max(a, vecmax(wst*abs(g - vd)))
  let a = max(a, vecmax(wst*abs(ct - vd)))
  let a = max(a, vecmax(wst*abs(cb - s1)))
  let a = max(a, vecmax(wst*abs(cb)))
  let a = max(a, vecmax(wst*abs(s1)))
  let a = max(a, vecmax(wst*abs(vi - cb)))
  let a = max(a, vecmax(wst*abs(g - cb)))
  let a = max(a, vecmax(wst*abs(g - x)))
  let a = max(a, vecmax(wst*abs(g - n1)))
  let a = max(a, vecmax(wst*abs(x - n1)))
  let a = max(a, vecmax(wst*abs(ct - n1)))
  let a = max(a, vecmax(wst*abs(cb - n1)))
  let a = max(a, vecmax(wst*abs(vd - n1)))
  let a = max(a, vecmax(wst*abs(x - ct)))
  let a = max(a, vecmax(wst*abs(x - s2)))
  let a = max(a, vecmax(wst*abs(x - vd)))
  let a = max(a, vecmax(wst*abs(x)))
  let a = max(a, vecmax(wst*abs(s2 - g)))
  let a = max(a, vecmax(wst*abs(s2 - vd)))
  let a = max(a, vecmax(wst*abs(x - cb)))
  let a = max(a, vecmax(wst*abs(s2 - cb)))
  let a = max(a, vecmax(wst*abs(g - m)))
  let a = max(a, vecmax(wst*abs(ct - m)))
  let a = max(a, vecmax(wst*abs(vd - m)))
  let a = max(a, vecmax(wst*abs(m - m2)))
  let a = max(a, vecmax(wst*abs(vd - m2)))
  let a = max(a, vecmax(wst*abs(m2 - s1)))
  let a = max(a, vecmax(wst*abs(m2)))
* the input gates: smp -> s1 (inverter), s1 -> s1d (kit delay cell), s1 and s1d -> s2 (kit NAND)
  let a = max(a, vecmax(wst*abs(vd - s1)))
  let a = max(a, vecmax(wst*abs(s2)))
  let a = max(a, vecmax(wst*abs(s1 - s2)))
  let a = max(a, vecmax(wst*abs(s1d - s2)))
  let a = max(a, vecmax(wst*abs(vd - s1d)))
  let a = max(a, vecmax(wst*abs(s1d)))
  let a = max(a, vecmax(wst*abs(sm - s1)))
  let a = max(a, vecmax(wst*abs(sm)))
  let a = max(a, vecmax(wst*abs(vd - sm)))
  echo "switch $&k: largest gate, drain-source or capacitor voltage $&a V"
  let vmax_dev_v = max(vmax_dev_v, a)
* to the substrate (NMOS bulk): g and ctop are the nodes above vdd; ctop's n-well and MS's gate
  let b = max(vecmax(wst*abs(g)), vecmax(wst*abs(ct)))
  let vmax_bulk_v = max(vmax_bulk_v, b)
  let k = k + 1
end
let vdd_max = vecmax(vd)
let stress_ratio = vmax_dev_v / vdd_max

* supply power of the two switches over the last 1 us cycle (1 MS/s)
let pw = -v(vdd) * i(vdd)
meas tran pavg avg pw from=6000n to=7000n
let power_uw = pavg * 1e6

echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_min_ohm = $&ron_min_ohm"
echo "track_settle_ns = $&track_settle_ns"
echo "droop_max_lsb = $&droop_max_lsb"
echo "pedestal_max_lsb = $&ped_max_lsb"
echo "leak_low_na = $&leak_low_na"
echo "drift_low_lsb = $&drift_low_lsb"
echo "leak_overrange_na = $&leak_overrange_na"
echo "vmax_dev_v = $&vmax_dev_v"
echo "stress_ratio = $&stress_ratio"
echo "vmax_substrate_v = $&vmax_bulk_v"
echo "power_uw = $&power_uw"
.endc
.end
