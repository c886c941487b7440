dc: the whole ADC with its controller converts eight DC inputs from -0.75 V to +0.75 V after calibration
* Every analog block is transistors, the array extracted; the controller is rtl/sar_ctrl.sv in d_cosim. Clock,
* reset, reference and inputs come through 50 ohm with 1 ns edges. Reset is released 2 us after the supplies are
* valid (a condition of use). The post script in measure/ adds code_error_lsb and line_error_lsb.
.include ../analog/sar_adc.spice
.include ../rtl/sar_ctrl.spice

* A looser reltol than the block benches and the KLU solver: the dc deck gave the same codes and analog power at tt
* as with reltol 3e-4 and the default solver, in 0.77 of the time
.option reltol=1e-3 klu

.param tck = {1/14e6}
.param t0 = 20n
* Falling edge m after reset release: the clock rises at t0 + n tck and falls half a period later.
.param trel = {t0 + 30*tck + tck/4}
.func tf(m) {t0 + (29 + m)*tck + tck/2}
* The inputs, in equal steps from -0.75 V to +0.75 V.
.func vin(k) {-0.75 + (k - 1)*1.5/7}
* Conversion k tracks from falling edge 54 + 14 (k - 1) to 57 + 14 (k - 1); the next input is set 3 cycles into
* its hold, while its decisions run, so that it has settled long before the next track.
.func tk(k) {tf(60 + 14*(k - 1))}

* supplies
Vdd vdd 0 PWL(0 0 100n {vdd})
Vref vrefs 0 PWL(0 0 100n {vref})
Rref vrefs vref 50

* clock and reset
* clock held low through the reset wait; it starts four cycles before release
Vclk clks 0 PULSE(0 {vdd} {t0 + 26*tck} 1n 1n {tck/2 - 1n} {tck})
Rclk clks clk 50
Vrst rsts 0 PWL(0 0 {trel} 0 {trel + 1n} {vdd})
Rrst rsts rst_n 50

* stimulus
Vinp inps 0 PWL(0 {0.4 + vin(1)/2} {tk(1)} {0.4 + vin(1)/2} {tk(1) + 1n} {0.4 + vin(2)/2}
+ {tk(2)} {0.4 + vin(2)/2} {tk(2) + 1n} {0.4 + vin(3)/2} {tk(3)} {0.4 + vin(3)/2} {tk(3) + 1n} {0.4 + vin(4)/2}
+ {tk(4)} {0.4 + vin(4)/2} {tk(4) + 1n} {0.4 + vin(5)/2} {tk(5)} {0.4 + vin(5)/2} {tk(5) + 1n} {0.4 + vin(6)/2}
+ {tk(6)} {0.4 + vin(6)/2} {tk(6) + 1n} {0.4 + vin(7)/2} {tk(7)} {0.4 + vin(7)/2} {tk(7) + 1n} {0.4 + vin(8)/2})
Vinn inns 0 PWL(0 {0.4 - vin(1)/2} {tk(1)} {0.4 - vin(1)/2} {tk(1) + 1n} {0.4 - vin(2)/2}
+ {tk(2)} {0.4 - vin(2)/2} {tk(2) + 1n} {0.4 - vin(3)/2} {tk(3)} {0.4 - vin(3)/2} {tk(3) + 1n} {0.4 - vin(4)/2}
+ {tk(4)} {0.4 - vin(4)/2} {tk(4) + 1n} {0.4 - vin(5)/2} {tk(5)} {0.4 - vin(5)/2} {tk(5) + 1n} {0.4 - vin(6)/2}
+ {tk(6)} {0.4 - vin(6)/2} {tk(6) + 1n} {0.4 - vin(7)/2} {tk(7)} {0.4 - vin(7)/2} {tk(7) + 1n} {0.4 - vin(8)/2})
Rinp inps vinp 50
Rinn inns vinn 50

* device
Xadc vinp vinn clk clkc dout_p dout_n smp cal trim5 trim4 trim3 trim2 trim1 trim0
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dpu dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dnu vref vdd 0 sar_adc
Xctl clkc rst_n dout_p dout_n smp cal trim5 trim4 trim3 trim2 trim1 trim0
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dpu dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dnu ready valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sar_ctrl

* analysis
.control
save vdd vref i(vdd) i(vref) ready valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vinp vinn xadc.topp xadc.topn
* The same times as the .param and .func lines above (the control language can't call them).
let tck = 1/14e6
let t0 = 20n
let tstop = t0 + (29 + 54 + 14*8)*tck + tck/2 + 20n
* steps capped at 0.5 ns. About one run in 60 stops on ngspice's least time step as the latch decides on its delayed
* clock; the bench (model/bench.py) then runs the deck again with a 0.2 ns cap, which has not stopped
tran 0.5n $&tstop 0 0.5n
meas tran vddv find v(vdd) at=150n
let half = vddv/2
meas tran tready when v(ready)=$&half rise=1
let k = 1
while k <= 8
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
  let vk = -0.75 + (k - 1)*1.5/7
  echo "vin_$&k = $&vk"
  echo "code_$&k = $&code"
  let k = k + 1
end
* Power of the analog blocks from vdd and vref while converting (one cycle after ready to the last result),
* from the transient.
let t1 = tready + tck
meas tran ivdd avg i(vdd) from=$&t1 to=$&tv
meas tran ivref avg i(vref) from=$&t1 to=$&tv
meas tran vrefv find v(vref) at=$&t1
let analog_power_uw = -(ivdd*vddv + ivref*vrefv) * 1e6
echo "analog_power_uw = $&analog_power_uw"

* least top-plate voltage while converting (undershoot of the DAC moves)
meas tran topp_min min v(xadc.topp) from=$&t1 to=$&tv
meas tran topn_min min v(xadc.topn) from=$&t1 to=$&tv
let top_min_v = topp_min
if topn_min < topp_min
  let top_min_v = topn_min
end
echo "top_min_v = $&top_min_v"
.endc
.end
