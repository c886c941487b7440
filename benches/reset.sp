reset: a reset asserted in the middle of a +0.75 V conversion, then calibration again and two conversions
* The whole ADC with its controller, as in the dc bench. After the first calibration it converts +0.75 V once,
* then reset falls just after the next sample is taken, while the top plates hold 0.75 V apart, and rises again
* 2.5 cycles later. The second calibration must start its search on settled top plates and find the same
* trim word; then +0.75 V and -0.75 V are converted.

.include ../analog/sar_adc.spice
.include ../rtl/sar_ctrl.spice

* A looser reltol than the block benches and the KLU solver: the dc deck gave the same codes and analog power at tt
* as with reltol 3e-4 and the default solver, in 0.77 of the time
.option reltol=1e-3 klu

.param tck = {1/14e6}
.param t0 = 20n
.param trel = {t0 + 30*tck + tck/4}
.func tf(m) {t0 + (29 + m)*tck + tck/2}
* reset just after the hold starts (falling edge 70), released a quarter period before falling edge 73
.param tassert = {tf(70) + 10n}
.param trel2 = {tf(73) - tck/4}
* the input turns to -0.75 V in the hold of the first conversion after the second calibration
.param tneg = {tf(132)}

* supplies
* supplies and reference
Vdd vdd 0 PWL(0 0 100n {vdd})
Vref vrefs 0 PWL(0 0 100n {vref})
Rref vrefs vref 50

* clock and reset
* clock held low through the first reset wait; reset, then reset again mid-conversion
Vclk clks 0 PULSE(0 {vdd} {t0 + 26*tck} 1n 1n {tck/2 - 1n} {tck})
Rclk clks clk 50
Vrst rsts 0 PWL(0 0 {trel} 0 {trel + 1n} {vdd} {tassert} {vdd} {tassert + 1n} 0 {trel2} 0 {trel2 + 1n} {vdd})
Rrst rsts rst_n 50

* stimulus
* input
Vinp inps 0 PWL(0 0.775 {tneg} 0.775 {tneg + 1n} 0.025)
Vinn inns 0 PWL(0 0.025 {tneg} 0.025 {tneg + 1n} 0.775)
Rinp inps vinp 50
Rinn inns vinn 50

* device
* device and controller
Xadc vinp vinn clk clkc dout_p dout_n smp cal trim5 trim4 trim3 trim2 trim1 trim0
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dpu dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dnu vref vdd 0 sar_adc
Xctl clkc rst_n dout_p dout_n smp cal trim5 trim4 trim3 trim2 trim1 trim0
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dpu dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dnu ready valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sar_ctrl

* analysis
.control
save vdd ready valid cal d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 trim5 trim4 trim3 trim2 trim1 trim0 xadc.topp xadc.topn
let tck = 1/14e6
let t0 = 20n
let tassert = t0 + (29 + 70)*tck + tck/2 + 10n
let trel2 = t0 + (29 + 73)*tck + tck/2 - tck/4
let tstop = t0 + (29 + 154)*tck + tck/2 + 20n
* steps capped at 0.5 ns. About one run in 60 stops on ngspice's least time step as the latch decides on its delayed
* clock; the bench (model/bench.py) then runs the deck again with a 0.2 ns cap, which has not stopped
tran 0.5n $&tstop 0 0.5n
meas tran vddv find v(vdd) at=150n
let half = vddv/2

* the reset took the controller back: cal high and the top plates moving toward vcm
let tin = tassert + tck
meas tran cal_during find v(cal) at=$&tin
let cal_in_reset = cal_during/vddv
echo "cal_in_reset = $&cal_in_reset"
let tin = tassert - 2n
meas tran tpa find v(xadc.topp) at=$&tin
meas tran tna find v(xadc.topn) at=$&tin
let top_diff_at_reset_v = tpa - tna
echo "top_diff_at_reset_v = $&top_diff_at_reset_v"

* settled top plates at the first decision of the second search (before falling edge 20 after release)
let tsearch = trel2 + tck/4 + 19*tck - tck/2 - 1n
meas tran tps find v(xadc.topp) at=$&tsearch
meas tran tns find v(xadc.topn) at=$&tsearch
let top_diff_at_search_mv = abs(tps - tns)*1000
echo "top_diff_at_search_mv = $&top_diff_at_search_mv"

* ready again, and the trim words of both calibrations
meas tran tready when v(ready)=$&half rise=2
let ready_cycles = (tready - trel2)/tck
echo "ready_cycles = $&ready_cycles"
let tw1 = tassert - 5n
let tw2 = tstop - 5n
let trim_first = 0
let trim_second = 0
let w = 32
foreach b trim5 trim4 trim3 trim2 trim1 trim0
  meas tran b1 find v($b) at=$&tw1
  meas tran b2 find v($b) at=$&tw2
  if b1 > half
    let trim_first = trim_first + w
  end
  if b2 > half
    let trim_second = trim_second + w
  end
  let w = w / 2
end
echo "trim_first = $&trim_first"
echo "trim_second = $&trim_second"
let trim_change = abs(trim_second - trim_first)
echo "trim_change = $&trim_change"

* codes: before the reset (+0.75 V), after it (+0.75 V, then -0.75 V)
let codes = vector(3)
let k = 1
while k <= 3
  meas tran tv when v(valid)=$&half rise=$&k
  let tr = tv + 10n
  let code = 0
  let w = 512
  foreach b d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
    meas tran bit find v($b) at=$&tr
    if bit > half
      let code = code + w
    end
    let w = w / 2
  end
  let codes[k - 1] = code
  echo "code_$&k = $&code"
  let k = k + 1
end
let code_change_lsb = abs(codes[1] - codes[0])
echo "code_change_lsb = $&code_change_lsb"
let e1 = abs(codes[1] - 992)
let e2 = abs(codes[2] - 32)
let code_error_lsb = e1
if e2 > e1
  let code_error_lsb = e2
end
echo "code_error_lsb = $&code_error_lsb"
.endc
.end
