model_sampling: the sampling network's error against input and slope, and the hold leakage, for the real-number model
* Both bootstrapped switches on the extracted array (bottom plates at the 50 ohm reference, as the drivers hold them
* while tracking), the preamp on the top plates, wire loads as in sar_adc. The inputs are the near-Nyquist sine of
* the SNDR test from 50 ohm sources, about 0.4 V (the model bench passes its fin and amp). The switches track for 3 periods of
* the 14 MHz clock and hold for 1, ten times after a first hold that charges the bootstrap capacitors, so that
* the samples fall at spread phases of the sine. Each held
* value, 20 ns after the switch opens, against the source voltage at the falling edge of smp, is one sample's error;
* the model bench fits it against input and slope.
.param fin = 496.8e3
.param amp = 0.37758
.param tper = 71.4n
.param td = 100n

* supplies
VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
Rref vrefs vref 50
Xvcm vref vcm 0 sar_vcm
Xwvr vref 0 cparasitic c=60f

* device
Xdac topp topn vref vref vref vref vref vref vref vref vref vref vref vref vref vref vref vref vref vref 0 sar_capdac
Vinp vinps 0 sin(0.4 {amp} {fin})
Vinn vinns 0 sin(0.4 {-amp} {fin})
Rinp vinps vinp 50
Rinn vinns vinn 50
Vsmp smp 0 pulse(0 {vdd} {td} 0.1n 0.1n {3*tper - 0.1n} {4*tper})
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
save v(topp) v(topn) v(vinps) v(vinns)
tran 0.1n 3.1u 0 2n
let k = 0
while k < 10
  let ts = 100.05n + 3*71.4n + k*4*71.4n
  let th = ts + 20n
  meas tran hp find v(topp) at=$&th
  meas tran hn find v(topn) at=$&th
  echo "sample_t_$&k = $&ts"
  echo "held_p_$&k = $&hp"
  echo "held_n_$&k = $&hn"
  let k = k + 1
end
.endc
.end
