clkdelay: the rising and falling delay of sar_clkdelay and its power
* Clock as in the comparator bench: 50 ohm, 1 ns edges, 14 MHz, a kit sg13g2_buf_4 on its own supply, low for a
* fraction duty of the period. clkd carries the latch's clock input (a sar_latch at the preamp's output level)
* and 5 fF of wire, as in sar_comparator. The delay element has its own supply for its power.
* Delays are from clk crossing vdd/2 to clkd crossing vdd/2, at the third period.
.param tper = 71.4n
.param tck0 = 20n
.param duty = 0.5

* supplies
VDDB vddb 0 {vdd}
VDDD vddd 0 {vdd}
VDDL vddl 0 {vdd}

* clock
Vck ckraw 0 pulse(0 {vdd} {tck0 - 0.5n} 1n 1n {(1 - duty)*tper - 1n} {tper})
Rck ckraw ckin 50
Xwck ckin 0 cparasitic c=50f
Xckb clk ckin vddb 0 sg13g2_buf_4

* device
Xdly clk clkd vddd 0 sar_clkdelay
Xwd clkd 0 cparasitic c=5f

* load: the latch, deciding the same way every period
Vlp lip 0 0.241
Vln lin 0 0.24
Xlat lip lin clkd lop lon vddl 0 sar_latch
Xwp lop 0 cparasitic c=10f
Xwn lon 0 cparasitic c=10f

* analysis
.control
set noaskquit
op
let vddv = v(vddd)
set vddv = "$&vddv"
let vh = $vddv/2
set vh = "$&vh"
save v(clk) v(clkd) i(vddd)
tran 0.05n 240n 0 0.5n

meas tran tc1 when v(clk)=$vh rise=3
meas tran td1 when v(clkd)=$vh rise=3
meas tran tc0 when v(clk)=$vh fall=3
meas tran td0 when v(clkd)=$vh fall=3
let td_rise_ns = (td1 - tc1)*1e9
let td_fall_ns = (td0 - tc0)*1e9

* power over two whole periods
meas tran tp0 when v(clk)=$vh rise=1
meas tran idd avg i(vddd) from=$&tp0 to=$&tc1
let power_uw = -idd*$vddv*1e6

echo "td_rise_ns = $&td_rise_ns"
echo "td_fall_ns = $&td_fall_ns"
echo "power_uw = $&power_uw"
.endc
.end
