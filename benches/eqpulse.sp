eqpulse: the equaliser pulse of sar_eqpulse against the settling of a bit-7 DAC move
* Clock as in the comparator bench: 50 ohm, 1 ns edges, 14 MHz, a kit sg13g2_buf_4 on its own supply.
* The reference move: one sar_dacdrv on a lumped array (as the dacdrv bench), in7 from the clock
* through a kit inverter, so bit 7 falls at every falling edge and is back at vref during evaluation.
* The pulse generator has its own supply for its power; eq drives 10 fF (the preamp's gate and wire).
* Times are from the clock's falling edge at the comparator's pin; the 3 mV point is where the top
* plate, falling by 0.39 V, is within 3 mV of its value at the next rising edge.

.param tper = 71.4n
.param tck0 = 20n

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDQ vddq 0 {vdd}
VREF vrefs 0 {vref}
Rref vrefs vref 50
Vcms vcm_src 0 0.4
Rcm vcm_src vcm 25k
XCcm vcm 0 cap_cmim w=51u l=51u

Vck ckraw 0 pulse(0 {vdd} {tck0 - 0.5n} 1n 1n {tper/2 - 1n} {tper})
Rck ckraw ckin 50
Xwck ckin 0 cparasitic c=50f
Xckb clk ckin vddb 0 sg13g2_buf_4

Xeq clk eqout vddq 0 sar_eqpulse
Xweq eqout 0 cparasitic c=10f

* the DAC move
Xin in7 clk vddb 0 sg13g2_inv_1
Xdrv in7 0 0 0 0 0 0 0 0 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botu vref vcm vdd 0 sar_dacdrv
XC7 top bot7 cap_cmim w=39.6u l=39.6u
XC6 top bot6 cap_cmim w=28u l=28u
XC5 top bot5 cap_cmim w=19.8u l=19.8u
XC4 top bot4 cap_cmim w=14u l=14u
XC3 top bot3 cap_cmim w=9.9u l=9.9u
XC2 top bot2 cap_cmim w=7u l=7u
XC1 top bot1 cap_cmim w=4.95u l=4.95u
XC0 top bot0 cap_cmim w=3.5u l=3.5u
XCu top botu cap_cmim w=3.5u l=3.5u
Xwt top 0 cparasitic c=100f
Vtb tb 0 0.4
Rtb top tb 1e12

.control
set noaskquit
save v(clk) v(eqout) v(top) v(vddq) i(vddq)
tran 0.05n 240n 0 0.1n
let vddv = v(vddq)[0]
let vh = vddv/2
* the third falling edge
meas tran tf when v(clk)=$&vh fall=3
meas tran tr when v(clk)=$&vh rise=4
meas tran teq1 when v(eqout)=$&vh rise=3
meas tran teq0 when v(eqout)=$&vh fall=3
meas tran vend find v(top) at=$&tr
let e = abs(v(top) - vend)
meas tran t10 when e=10m fall=last from=$&tf to=$&tr
meas tran t3 when e=3m fall=last from=$&tf to=$&tr
meas tran t01 when e=0.156m fall=last from=$&tf to=$&tr
let eq_start_ns = (teq1 - tf)*1e9
let eq_width_ns = (teq0 - teq1)*1e9
let eq_end_ns = (teq0 - tf)*1e9
let dac_3mv_ns = (t3 - tf)*1e9
let dac_10mv_ns = (t10 - tf)*1e9
let dac_settle_ns = (t01 - tf)*1e9
let eq_after_3mv_ns = eq_end_ns - dac_3mv_ns
let eq_to_edge_ns = (tr - teq0)*1e9
* power over two whole periods
meas tran tp0 when v(clk)=$&vh rise=2
meas tran tp1 when v(clk)=$&vh rise=4
meas tran idd avg i(vddq) from=$&tp0 to=$&tp1
let power_uw = -idd*vddv*1e6
echo "eq_start_ns = $&eq_start_ns"
echo "eq_width_ns = $&eq_width_ns"
echo "eq_end_ns = $&eq_end_ns"
echo "dac_10mv_ns = $&dac_10mv_ns"
echo "dac_3mv_ns = $&dac_3mv_ns"
echo "dac_settle_ns = $&dac_settle_ns"
echo "eq_after_3mv_ns = $&eq_after_3mv_ns"
echo "eq_to_edge_ns = $&eq_to_edge_ns"
echo "power_uw = $&power_uw"

* waveforms for the block page's plot
wrdata eqpulse.txt v(clk) v(eqout) v(top)
.endc
.end
