model_settling: the DAC's settling at each decision, for the real-number model

* supplies
* Both sar_dacdrv on the extracted array, with the bootstrapped switches, the preamp on the top plates, sar_vcm and the
* 50 ohm reference, as in sar_adc. The plates track 0.4 V until 100 ns; then the drivers make the moves of a conversion
* of an input just above zero (weight 128 on the p side, then 64 to 1 and the last unit on the n side), one at each
* falling edge of a 14 MHz clock, with 100 ps logic edges. The comparator decides on the plates half a period after
* each move; the part of the step still missing then, over the whole step (taken just before the next move), is that
* bit's settling error.
VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
Rref vrefs vref 50
Xvcm vref vcm 0 sar_vcm
Xwvr vref 0 cparasitic c=60f
Xwvc vcm 0 cparasitic c=40f

* device
Xdac topp topn bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpu bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnu 0 sar_capdac
Xdrp dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dpu bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpu vref vcm vdd 0 sar_dacdrv
Xdrn dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dnu bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnu vref vcm vdd 0 sar_dacdrv
Vdp7 dp7 0 pwl(0 0 171.4n 0 171.5n {vdd})
Vdp6 dp6 0 0
Vdp5 dp5 0 0
Vdp4 dp4 0 0
Vdp3 dp3 0 0
Vdp2 dp2 0 0
Vdp1 dp1 0 0
Vdp0 dp0 0 0
Vdpu dpu 0 0
Vdn7 dn7 0 0
Vdn6 dn6 0 pwl(0 0 242.8n 0 242.9n {vdd})
Vdn5 dn5 0 pwl(0 0 314.2n 0 314.3n {vdd})
Vdn4 dn4 0 pwl(0 0 385.6n 0 385.7n {vdd})
Vdn3 dn3 0 pwl(0 0 457.0n 0 457.1n {vdd})
Vdn2 dn2 0 pwl(0 0 528.4n 0 528.5n {vdd})
Vdn1 dn1 0 pwl(0 0 599.8n 0 599.9n {vdd})
Vdn0 dn0 0 pwl(0 0 671.2n 0 671.3n {vdd})
Vdnu dnu 0 pwl(0 0 742.6n 0 742.7n {vdd})
Vsmp smp 0 pwl(0 {vdd} 99.95n {vdd} 100.05n 0)
Vinp vinps 0 0.4
Vinn vinns 0 0.4
Rinp vinps vinp 50
Rinn vinns vinn 50
Xswp vinp topp smp vdd 0 sar_bootstrap
Xswn vinn topn smp vdd 0 sar_bootstrap
Xpre topp topn vcm vref 0 0 pop pon vdd 0 0 0 0 0 vdd 0 sar_preamp
Xw1 pop 0 cparasitic c=5f
Xw2 pon 0 cparasitic c=5f
Xwtp topp 0 cparasitic c=15f
Xwtn topn 0 cparasitic c=15f

* analysis
.control
set noaskquit
save v(topp) v(topn)
tran 0.1n 830n 0 1n
let vd = v(topp) - v(topn)
let k = 0
foreach bit 7 6 5 4 3 2 1 0 u
  let tm = 100.0n + (k + 1)*71.4n
  let t1 = tm - 1n
  let t2 = tm + 35.7n + 1n
  let t3 = tm + 71.4n - 1n
  meas tran v1 find vd at=$&t1
  meas tran v2 find vd at=$&t2
  meas tran v3 find vd at=$&t3
  let e = (v2 - v3)/(v3 - v1)
  echo "settle_$bit = $&e"
  let k = k + 1
end
.endc
.end
