noise_check: the comparator's decision noise from the S-curve of 14 MHz decisions with seeded noise, against the equation
* Devices are silent in a transient, so the noise is put in by seeded sources sized from .noise and from the latch's
* own drain noise: a trrandom source of white density sp (one-sided, V^2/Hz, a new value every tsp) in series with
* inp, as the preamp's input-referred density, and the latch's gate sources of benches/latch_noise.sp (density sv,
* knots of ts over the first 0.6 ns of each evaluation) between the preamp's outputs and the latch's inputs. The
* comparator is therefore built here from its blocks as analog/sar_comparator.spice builds it, with those two
* sources added. The preamp's flicker is left out: over a run of 21 us it is an offset, which the equation adds as
* a power of its own. The clock is the comparator bench's (50 ohm, 1 ns edges, a kit sg13g2_buf_4), and the inputs
* step to five levels about the trip (trip - 2 lstep to trip + 2 lstep, nper decisions each) in the reset phase.
* Each decision is read from outp just before the next falling edge, where the controller reads it.

.param tper = 71.4n
.param duty = 0.5
.param cmv = 0.4
.param code = 32
.param trip = 0
.param nper = 60
.param lstep = 0.15m
.param sp = 1e-15
.param tsp = 2n
.param sv = 1e-16
.param ts = 40p
.param tlat = 0
.param noise = 0

* A looser reltol than the block benches, as benches/decision.sp
.option reltol=1e-3

* supplies
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VREF vrefs 0 {vref}
Rref vrefs vref 50
Xvcm vref vcm 0 sar_vcm

* clock: decision k at the rising edge k tper + tck0, read at (k + 1) tper, 0.5 ns before the next falling edge
.param tck0 = {duty*tper + 0.5n}
Vck ckraw 0 pulse(0 {vdd} {tck0 - 0.5n} 1n 1n {(1 - duty)*tper - 1n} {tper})
Rck ckraw ckin 50
Xwck ckin 0 cparasitic c=50f
Xckb clk ckin vddb 0 sg13g2_buf_4

* trim code
Vt5 t5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt0 t0 0 {vdd*(code - 2*floor(code/2))}

* stimulus: level j from 1 ns after the falling edge before decision j nper + 1 (decision 0 is not counted)
.func tl(j) {tck0 + (j*nper + 1)*tper - duty*tper + 1n}
Vid vid 0 pwl(0 {-2*lstep} {tl(1)} {-2*lstep} {tl(1) + 0.1n} {-lstep} {tl(2)} {-lstep} {tl(2) + 0.1n} 0
+ {tl(3)} 0 {tl(3) + 0.1n} {lstep} {tl(4)} {lstep} {tl(4) + 0.1n} {2*lstep})
Bsp srcp 0 V = {cmv} + 0.5*({trip} + v(vid))
Bsn inn 0 V = {cmv} - 0.5*({trip} + v(vid))

* preamp noise: one-sided density 2 sigma^2 tsp = sp at low frequency. Its sinc^2 roll-off takes 1.5 % of the power
* that the preamp's band passes at tt (0.7 % in rms); a shorter step costs a breakpoint a step in every period.
Vnp inp srcp dc 0 trrandom(2 {tsp} {0.37*tsp} {noise*sqrt(sp/(2*tsp))} 0)

* latch noise, as benches/latch_noise.sp: knot k holds two unit Gaussians, redrawn a quarter period after the
* latch's edge, and passes them through a trapezoid of height 1/2 from tke + (k - 2) ts, tke = the latch's edge
* (tlat after the clock source's edge) less 25 ps
.param tke = {tck0 + tlat - 25p}
.subckt noise_knot np nn k=0
Vw w 0 pulse(0 0.5 {tke + (k - 2)*ts} {ts} {ts} {ts} {tper})
Vrp rp 0 dc 0 trrandom(2 {tper} {tke + 0.25*tper} 1 0)
Vrn rn 0 dc 0 trrandom(2 {tper} {tke + 0.25*tper} 1 0)
Bp 0 np I = v(w)*v(rp)
Bn 0 nn I = v(w)*v(rn)
.ends noise_knot
Xk0 np nn noise_knot k=0
Xk1 np nn noise_knot k=1
Xk2 np nn noise_knot k=2
Xk3 np nn noise_knot k=3
Xk4 np nn noise_knot k=4
Xk5 np nn noise_knot k=5
Xk6 np nn noise_knot k=6
Xk7 np nn noise_knot k=7
Xk8 np nn noise_knot k=8
Xk9 np nn noise_knot k=9
Xk10 np nn noise_knot k=10
Xk11 np nn noise_knot k=11
Xk12 np nn noise_knot k=12
Xk13 np nn noise_knot k=13
Xk14 np nn noise_knot k=14
Xk15 np nn noise_knot k=15
Xk16 np nn noise_knot k=16
Rnp np 0 1
Rnn nn 0 1
Blp lip pop V = {noise}*sqrt({sv}/(2*{ts}))*v(np)
Bln lin pon V = {noise}*sqrt({sv}/(2*{ts}))*v(nn)

* device: sar_comparator's blocks and wire loads, the latch's inputs behind the noise sources
Xpre inp inn vcm vref 0 eq pop pon t5 t4 t3 t2 t1 t0 vdd 0 sar_preamp
Xlat lip lin clkd outp outn vdd 0 sar_latch
Xeqp clk eq vdd 0 sar_eqpulse
Xdly clk clkd vdd 0 sar_clkdelay
Xw1 pop 0 cparasitic c=5f
Xw2 pon 0 cparasitic c=5f
Xw3 eq 0 cparasitic c=5f
Xw4 clkd 0 cparasitic c=5f
Xlp outp 0 cparasitic c=10f
Xln outn 0 cparasitic c=10f

* constants for the analysis
Vper per 0 {tper}
Vck0 ck0 0 {tck0}
Vcount count 0 {nper}
Vstep step 0 {lstep}

.control
set noaskquit
save v(vdd) v(per) v(ck0) v(count) v(step) v(clkd) v(outp) v(xlat.oa) v(xlat.ob)

* the latch's edge, without noise: clkd crossing vdd/2 after the first rising edge of the clock source
tran 0.1n 80n
let x = v(per)[0]
set tper = "$&x"
let x = v(ck0)[0]
set tck0 = "$&x"
let x = v(count)[0]
set nper = "$&x"
let x = v(step)[0]
set lstep = "$&x"
let x = v(vdd)[0]/2
set vh = "$&x"
meas tran tedge when v(clkd)=$vh rise=1
let x = tedge - $tck0
echo "latch_edge_ns = $&x"
alterparam tlat = $&x
alterparam noise = 1
reset

* the decisions
let tstop = (5*$nper + 1)*$tper + 1n
tran $tper $&tstop 0 0.5n
linearize v(outp) v(xlat.oa) v(xlat.ob)
let one = v(outp) gt $vh
let open = abs(v(xlat.oa) - v(xlat.ob)) lt $vh
let undecided = mean(open[2,5*$nper + 1])*5*$nper
echo "undecided = $&undecided"
let j = 0
while j < 5
  let ones = mean(one[j*$nper + 2,j*$nper + $nper + 1])*$nper
  let level = (j - 2)*$lstep
  echo "vid_$&j = $&level"
  echo "ones_$&j = $&ones"
  echo "count_$&j = $nper"
  let j = j + 1
end
.endc
.end
