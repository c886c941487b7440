startup: comparator with the array's top plates as its load, vcm, bias and the controller; calibration, then offset
* The comparator (transistors), the whole cap_cmim array as its input load (bottom plates driven by the bench),
* sar_vcm, the kit clock buffers and the controller (rtl/sar_ctrl.sv in d_cosim). Supplies ramp up at 0; reset is
* released 2 us after they are valid. After ready the bench moves the two sides' bottom plates in opposite
* directions, a slow differential ramp on the top plates of 2.5 mV over 60 cycles (0.042 mV a decision), at common
* mode vcm with cal off (the half-step calibration unit off). The trip point is the top-plate difference at the
* last rising clock edge before the held decision turns to 1. Prints ready_cycles and residual_offset_mv.
.include ../analog/sar_comparator.spice
.include ../rtl/sar_ctrl.spice

.param tck = {1/14e6}
.param t0 = 20n
.param trel = {t0 + 30*tck + tck/4}
* Falling edge 54 after release is ready; the ramp starts 4 cycles later and runs 60 cycles.
.param tr0 = {t0 + (29 + 58)*tck}
.param tr1 = {tr0 + 60*tck}
* Bottom-plate swing a side for +-1.25 mV on the top plates: the array passes about 0.97 of it (Cp about 3 %).
.param vb = {1.25m/0.97}

Vdd vdd 0 PWL(0 0 100n {vdd})
Vref vref 0 PWL(0 0 100n {vref})
Vclk clks 0 PULSE(0 {vdd} {t0} 1n 1n {tck/2 - 1n} {tck})
Rclk clks clk 50
Vrst rsts 0 PWL(0 0 {trel} 0 {trel + 1n} {vdd})
Rrst rsts rst_n 50
* The ramp: -1.25 mV to +1.25 mV differential on the top plates.
Vbp bps 0 PWL(0 0 100n {vref} {tr0 - 2*tck} {vref} {tr0 - tck} {vref - vb/2} {tr0} {vref - vb/2} {tr1} {vref + vb/2})
Vbn bns 0 PWL(0 0 100n {vref} {tr0 - 2*tck} {vref} {tr0 - tck} {vref + vb/2} {tr0} {vref + vb/2} {tr1} {vref - vb/2})
Rbp bps bp 50
Rbn bns bn 50

* Clock as in sar_adc: the same two kit buffers feed the comparator and the controller.
Xck1 clkb1 clk vdd 0 sg13g2_buf_2
Xck2 clkc clkb1 vdd 0 sg13g2_buf_4
Xdac topp topn bp bp bp bp bp bp bp bp bp bn bn bn bn bn bn bn bn bn 0 sar_capdac
Xvcm vref vcm 0 sar_vcm
Xcmp topp topn vcm cal clkc dout_p dout_n trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 sar_comparator
Xctl clkc rst_n dout_p dout_n smp cal trim5 trim4 trim3 trim2 trim1 trim0
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dpu dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dnu ready valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sar_ctrl
* Wire loads as in sar_adc.
Xwtp topp 0 cparasitic c=15f
Xwtn topn 0 cparasitic c=15f
Xwck clkc 0 cparasitic c=20f

.control
save vdd clkc rst_n ready dout_p topp topn trim5 trim4 trim3 trim2 trim1 trim0
let tck = 1/14e6
let t0 = 20n
let trel = t0 + 30*tck + tck/4
let tr0 = t0 + (29 + 58)*tck
let tr1 = tr0 + 60*tck
tran 0.5n $&tr1
meas tran vddv find v(vdd) at=150n
let half = vddv/2
meas tran tready when v(ready)=$&half rise=1
let ready_cycles = (tready - trel)/tck
echo "ready_cycles = $&ready_cycles"
* The trim word found.
let trim_code = 0
let w = 32
foreach b trim5 trim4 trim3 trim2 trim1 trim0
  meas tran tb find v($b) at=$&tr0
  if tb > half
    let trim_code = trim_code + w
  end
  let w = w / 2
end
echo "trim_code = $&trim_code"
* The decision held at the ramp's first falling edge: 1 there means the trip point lies below the ramp.
let tfirst = tr0 + tck/2 + 5n
meas tran d_first find v(dout_p) at=$&tfirst
let tlast = tr1 - 5n
meas tran d_last find v(dout_p) at=$&tlast
if d_first > half
  echo "residual_offset_mv = -1.25"
  echo "offset_in_ramp = 0"
end
if d_last < half
  echo "residual_offset_mv = 1.25"
  echo "offset_in_ramp = 0"
end
if d_first < half & d_last > half
  meas tran tflip when v(dout_p)=$&half rise=1 from=$&tfirst
  * The decision was taken in the high half before it appeared: the input at that rising edge is the trip point.
  let n = floor((tflip - t0)/tck)
  let trise = t0 + n*tck
  meas tran vtp find v(topp) at=$&trise
  meas tran vtn find v(topn) at=$&trise
  let residual_offset_mv = (vtp - vtn)*1000
  echo "residual_offset_mv = $&residual_offset_mv"
  echo "offset_in_ramp = 1"
end
.endc
.end
