model_latch_noise: the latch's own noise for the real-number model
* A latch held in evaluation (clk high) with both inputs at the preamp's output common mode lcm, which the model bench
* passes in: the input-referred noise of the path to its integrating nodes xa and xb, integrated to 5 GHz, an
* estimate from .noise as in the preamp bench. The model bench runs this deck without mismatch: held in evaluation,
* a latch with an offset regenerates to one side, where its gain to xa and xb vanishes and .noise refers a
* meaningless figure to its input (1.6 V on three seeds of 60).
.param lcm = 0.25
VDDN vddn 0 {vdd}
Vckh ckh 0 {vdd}
Vlnp lnp 0 dc {lcm} ac 1
Vlnn lnn 0 dc {lcm}
Xln lnp lnn ckh lno lnq vddn 0 sar_latch

.control
set noaskquit
op
noise v(xln.xa,xln.xb) vlnp dec 20 1e3 5e9
let x = inoise_total
echo "noise_latch = $&x"
.endc
.end
