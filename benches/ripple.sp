ripple: codes of three DC inputs without and with 30 mV p-p, 7 MHz square ripple on vdd, both polarities
* The whole ADC with its controller, as in the dc bench. Each input is converted three times back to back: quiet,
* with the ripple, and with the ripple inverted. The ripple is a square of +-15 mV with 1 ns edges at every rising
* clock edge (7 MHz = half the clock), so a supply edge lands at the start of every decision; the two polarities put
* the rising and the falling supply edge on each decision. The inputs sit a few LSB from the thresholds that the
* early decisions resolve, so D9 and D8 see only about 5 mV: +5.2 mV (just above midscale), 0.3948 V (just below
* the +0.4 V threshold of D8) and -0.3948 V (just above the -0.4 V one). Prints code_k (quiet) and rcode_k (with
* ripple), paired by k; the post script measure/ prints code_shift_lsb.
.include ../analog/sar_adc.spice
.include ../rtl/sar_ctrl.spice

* A looser reltol than the block benches and the KLU solver: the dc deck gave the same codes and analog power at tt
* as with reltol 3e-4 and the default solver, in 0.77 of the time
.option reltol=1e-3 klu

.param tck = {1/14e6}
.param t0 = 20n
.param trel = {t0 + 30*tck + tck/4}
.func tf(m) {t0 + (29 + m)*tck + tck/2}
* Frame k (1..9) runs from falling edge 54 + 14 (k - 1) (the previous result, tracking starts) to 54 + 14 k.
.func fs(k) {tf(54 + 14*(k - 1))}
* Inputs change 6 cycles into the hold of the last conversion of the one before.
.func tk(k) {tf(60 + 14*(3*k - 1))}
.param va = 5.2m
.param vb = 0.3948
.param vc = -0.3948

* supplies
Vdc vdd0 0 PWL(0 0 100n {vdd})
* Ripple gate: 0 quiet, +1 ripple, -1 ripple inverted, frame by frame (quiet, +, -) for each input.
Vgate gate 0 PWL(0 0 {fs(2)} 0 {fs(2) + 1n} 1 {fs(3)} 1 {fs(3) + 1n} -1 {fs(4)} -1 {fs(4) + 1n} 0
+ {fs(5)} 0 {fs(5) + 1n} 1 {fs(6)} 1 {fs(6) + 1n} -1 {fs(7)} -1 {fs(7) + 1n} 0
+ {fs(8)} 0 {fs(8) + 1n} 1 {fs(9)} 1 {fs(9) + 1n} -1 {fs(10)} -1 {fs(10) + 1n} 0)
Vsq sq 0 PULSE(-15m 15m {t0 - 0.5n} 1n 1n {tck - 1n} {2*tck})
Bdd vdd 0 V = v(vdd0) + v(sq)*v(gate)
Vref vrefs 0 PWL(0 0 100n {vref})
Rref vrefs vref 50

* clock and reset
* clock held low through the reset wait; it starts four cycles before release
Vclk clks 0 PULSE(0 {vdd} {t0 + 26*tck} 1n 1n {tck/2 - 1n} {tck})
Rclk clks clk 50
Vrst rsts 0 PWL(0 0 {trel} 0 {trel + 1n} {vdd})
Rrst rsts rst_n 50

* stimulus
Vinp inps 0 PWL(0 {0.4 + va/2} {tk(1)} {0.4 + va/2} {tk(1) + 1n} {0.4 + vb/2} {tk(2)} {0.4 + vb/2} {tk(2) + 1n} {0.4 + vc/2})
Vinn inns 0 PWL(0 {0.4 - va/2} {tk(1)} {0.4 - va/2} {tk(1) + 1n} {0.4 - vb/2} {tk(2)} {0.4 - vb/2} {tk(2) + 1n} {0.4 - vc/2})
Rinp inps vinp 50
Rinn inns vinn 50

* device
Xadc vinp vinn clk clkc dout_p dout_n smp cal trim5 trim4 trim3 trim2 trim1 trim0
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dpu dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dnu vref vdd 0 sar_adc
Xctl clkc rst_n dout_p dout_n smp cal trim5 trim4 trim3 trim2 trim1 trim0
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dpu dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dnu ready valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sar_ctrl

* analysis
.control
save vdd vdd0 ready valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
let tck = 1/14e6
let t0 = 20n
let tstop = t0 + (29 + 54 + 14*9)*tck + tck/2 + 20n
* steps capped at 0.5 ns. About one run in 60 stops on ngspice's least time step as the latch decides on its delayed
* clock; the bench (model/bench.py) then runs the deck again with a 0.2 ns cap, which has not stopped
tran 0.5n $&tstop 0 0.5n
meas tran vddv find v(vdd0) at=150n
let half = vddv/2
let k = 1
let q = 0
let r = 1
while k <= 9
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
  * Frames 1, 4, 7 are quiet: that code pairs with both ripple runs of the same input.
  if k % 3 = 1
    let q = code
  else
    echo "code_$&r = $&q"
    echo "rcode_$&r = $&code"
    let r = r + 1
  end
  let k = k + 1
end
.endc
.end
