cp: top-plate parasitic against the array on the assembled node, and each bit's effective step
* The whole sar_adc at one corner, its logic inputs driven by the bench (100 ps edges), the comparator clock held
* low (reset), trim at mid code. Phase 1 samples +0.8 V differential (vinp 0.8 V, vinn 0 V), then moves the p
* bottom plates one by one as a full-scale conversion would (weight 128 .. 1, then the last unit to vcm): topp
* falls from 0.8 V to about 0 V through the comparator's whole input range. Phase 2 does the same on the n side.
* a = (sum of the steps) / (vref x 255.5 / 256) is Ctot / (Ctot + Cp); cp_ratio_pct = (1/a - 1) x 100 (R3).
* Each bit's step is printed in LSB of 1.5625 mV (ideal: 256, 128, ... 2, 1 times a).
.include ../analog/sar_adc.spice

* supplies
Vdd vdd 0 PWL(0 0 100n {vdd})
Vref vrefs 0 PWL(0 0 100n {vref})
Rref vrefs vref 50

* clock and reset
Vclk clks 0 0
Rclk clks clk 50

* stimulus
Vinp inps 0 PWL(0 0.8 1300n 0.8 1301n 0)
Vinn inns 0 PWL(0 0 1300n 0 1301n 0.8)
Rinp inps vinp 50
Rinn inns vinn 50
Vsmp smp 0 PWL(0 0 50n 0 50.1n {vdd} 300n {vdd} 300.1n 0 1350n 0 1350.1n {vdd} 1600n {vdd} 1600.1n 0)
Vcal cal 0 0
* Trim at mid code (100000).
Vt5 trim5 0 {vdd}
Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
* p bits move at 400, 500, ... 1200 ns and all return to vref at 1300 ns; n bits at 1700 .. 2500 ns.
Vdp7 dp7 0 PWL(0 0 400n 0 400.1n {vdd} 1300n {vdd} 1300.1n 0)
Vdp6 dp6 0 PWL(0 0 500n 0 500.1n {vdd} 1300n {vdd} 1300.1n 0)
Vdp5 dp5 0 PWL(0 0 600n 0 600.1n {vdd} 1300n {vdd} 1300.1n 0)
Vdp4 dp4 0 PWL(0 0 700n 0 700.1n {vdd} 1300n {vdd} 1300.1n 0)
Vdp3 dp3 0 PWL(0 0 800n 0 800.1n {vdd} 1300n {vdd} 1300.1n 0)
Vdp2 dp2 0 PWL(0 0 900n 0 900.1n {vdd} 1300n {vdd} 1300.1n 0)
Vdp1 dp1 0 PWL(0 0 1000n 0 1000.1n {vdd} 1300n {vdd} 1300.1n 0)
Vdp0 dp0 0 PWL(0 0 1100n 0 1100.1n {vdd} 1300n {vdd} 1300.1n 0)
Vdpu dpu 0 PWL(0 0 1200n 0 1200.1n {vdd} 1300n {vdd} 1300.1n 0)
Vdn7 dn7 0 PWL(0 0 1700n 0 1700.1n {vdd})
Vdn6 dn6 0 PWL(0 0 1800n 0 1800.1n {vdd})
Vdn5 dn5 0 PWL(0 0 1900n 0 1900.1n {vdd})
Vdn4 dn4 0 PWL(0 0 2000n 0 2000.1n {vdd})
Vdn3 dn3 0 PWL(0 0 2100n 0 2100.1n {vdd})
Vdn2 dn2 0 PWL(0 0 2200n 0 2200.1n {vdd})
Vdn1 dn1 0 PWL(0 0 2300n 0 2300.1n {vdd})
Vdn0 dn0 0 PWL(0 0 2400n 0 2400.1n {vdd})
Vdnu dnu 0 PWL(0 0 2500n 0 2500.1n {vdd})

* device
Xadc vinp vinn clk clkc dout_p dout_n smp cal trim5 trim4 trim3 trim2 trim1 trim0
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dpu dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dnu vref vdd 0 sar_adc

* analysis
.control
save xadc.topp xadc.topn vref
tran 0.2n 2600n 0 0.5n
meas tran vrefv find v(vref) at=390n
let lsb = 1.6/1024
let j = 0
foreach side p n
  let tstart = 400n + j*1300n
  let sum = 0
  let i = 0
  foreach b 7 6 5 4 3 2 1 0 u
    let ta = tstart + i*100n - 5n
    let tb = tstart + i*100n + 90n
    meas tran va find v(xadc.top{$side}) at=$&ta
    meas tran vb find v(xadc.top{$side}) at=$&tb
    let step = (va - vb)/lsb
    echo "step_{$side}{$b}_lsb = $&step"
    let sum = sum + (va - vb)
    let i = i + 1
  end
  let a = sum / (vrefv*255.5/256)
  let cp_pct = (1/a - 1)*100
  echo "cp_ratio_{$side}_pct = $&cp_pct"
  let j = j + 1
end
.endc
.end
