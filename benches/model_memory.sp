model_memory: the comparator's lean toward its last decision after a DAC step, for the real-number model
* The comparator with its equaliser pulse, each input a 4.7 pF cap_cmim driven through 500 ohm (2.35 ns, slower than
* the drivers) from a source that moves only in the reset phase. Periods 1 and 3 decide +-0.4 V at common mode
* 0.4 V; in periods 2 and 4 the inputs step to 0 V differential at 0.2 V (the MSB move). The preamp's output 0.3 ns
* before the latch's delayed clock rises in periods 2 and 4 differs by the memory; periods 5 and 6 (+-0.5 mV at
* 0.2 V, no step) give the gain there. memory_v is the input-referred lean toward the last decision. Periods 7 and 8
* (-0.5 mV, then +0.5 mV, both after a decision at -0.5 mV) give the preamp's step response for the noise at the
* latch's edge: the model bench takes their difference over 1 mV from the equaliser's release in period 7
* (model_memory_g.txt).
.include ../analog/sar_comparator.spice

.param tper = 71.4n
.param tck0 = 50n

* supplies
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VREF vrefs 0 {vref}
Rref vrefs vref 50
Xvcm vref vcm 0 sar_vcm

* clock and reset
Vck ckraw 0 pulse(0 {vdd} {tck0 - 0.5n} 1n 1n {tper/2 - 1n} {tper})
Rck ckraw ckin 50
Xwck ckin 0 cparasitic c=50f
Xckb clk ckin vddb 0 sg13g2_buf_4

* stimulus: differential and common mode of period k change 1 ns after its falling edge
.func tk(k) {tck0 + (k - 1)*tper + tper/2 + 1n}
Vd vd 0 pwl(0 0.4 {tk(1)} 0.4 {tk(1) + 1n} 0 {tk(2)} 0 {tk(2) + 1n} -0.4 {tk(3)} -0.4 {tk(3) + 1n} 0
+ {tk(4)} 0 {tk(4) + 1n} 0.5m {tk(5)} 0.5m {tk(5) + 1n} -0.5m {tk(7)} -0.5m {tk(7) + 1n} 0.5m)
Vc vc 0 pwl(0 0.4 {tk(1)} 0.4 {tk(1) + 1n} 0.2 {tk(2)} 0.2 {tk(2) + 1n} 0.4 {tk(3)} 0.4 {tk(3) + 1n} 0.2)
Bsp srcp 0 V = v(vc) + 0.5*v(vd)
Bsn srcn 0 V = v(vc) - 0.5*v(vd)
Rsp srcp inp 500
Rsn srcn inn 500
XCtp inp 0 cap_cmim w=56u l=56u
XCtn inn 0 cap_cmim w=56u l=56u

* device
Xcmp inp inn vcm vref 0 clk outp outn vdd 0 0 0 0 0 vdd 0 sar_comparator
Xlp outp 0 cparasitic c=10f
Xln outn 0 cparasitic c=10f

* analysis
.control
set noaskquit
save v(xcmp.pop) v(xcmp.pon) v(vdd) v(clk) v(xcmp.xpre.eqq) v(xcmp.clkd)
let tper = 71.4n
let tck0 = 50n
* the latch's edge in period 8 comes at most 30 ns after its rising edge (its read margin)
let tstop = tck0 + 7*tper + 30n
* steps capped at 0.5 ns: on 2 ns steps ngspice stopped on its least time step as the latch clock's detector switched
tran 0.5n $&tstop 0 0.5n
let vpre = v(xcmp.pop) - v(xcmp.pon)
let vh = v(vdd)[0]/2
foreach k 2 4 5 6
  meas tran cd{$k} when v(xcmp.clkd)=$&vh rise=$k
  let t{$k} = cd{$k} - 0.3n
end
meas tran v2 find vpre at=$&t2
meas tran v4 find vpre at=$&t4
meas tran v5 find vpre at=$&t5
meas tran v6 find vpre at=$&t6

* figures
let gain = (v5 - v6)/1e-3
let memory_v = (v2 - v4)/2/gain
echo "memory_gain = $&gain"
echo "memory_v = $&memory_v"

* the step response: the falling edge before period 7's decision, the equaliser's release and the latch's edge
let x = v(vdd)[0]/2
set vh = "$&x"
let tf7 = -1
let tr7 = -1
let te7 = -1
meas tran tf7 when v(clk)=$vh fall=6
meas tran tr7 when v(xcmp.xpre.eqq)=$vh fall=1 from=$&tf7
meas tran te7 when v(xcmp.clkd)=$vh rise=1 from=$&tr7
let x = tf7*1e9
echo "gain_fall_ns = $&x"
let x = tr7*1e9
echo "gain_release_ns = $&x"
let x = te7*1e9
echo "gain_edge_ns = $&x"
let x = tper*1e9
echo "gain_period_ns = $&x"
wrdata model_memory_g.txt vpre
.endc
.end
