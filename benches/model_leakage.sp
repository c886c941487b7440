model_leakage: the current into a holding top plate against its voltage and the input's, for the real-number model

* supplies
* One bootstrapped switch held open (smp = 0) and the preamp's input side with its cal switch off, on a top plate
* forced by a source; the source's current is what the plate would gain in hold. The plate is swept from -0.1 to
* 0.8 V at inputs of 0, 0.2, 0.4, 0.6 and 0.8 V, so the model can follow the plate as the DAC moves it and the input
* as it moves during hold.
VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
Rref vrefs vref 50
Xvcm vref vcm 0 sar_vcm

* clock and reset
Vsmp smp 0 0

* stimulus
Vin vin 0 0.4
Vtop top 0 0.4
Vtn topn 0 0.4

* device
Xsw vin top smp vdd 0 sar_bootstrap
Xpre top topn vcm vref 0 0 pop pon vdd 0 0 0 0 0 vdd 0 sar_preamp

* analysis
.control
set noaskquit
dc vtop -0.1 0.8 0.1 vin 0 0.8 0.2
let k = 0
while k < length(i(vtop))
  let x = i(vtop)[k]
  echo "leak_$&k = $&x"
  let k = k + 1
end
.endc
.end
