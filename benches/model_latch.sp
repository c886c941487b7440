model_latch: the latch's trip for the real-number model
* The model bench runs this deck with its own seed, so that the latches draw their mismatch apart from the
* preamp's in model_comparator. The searched latch is clocked through the kit buffer at a 20 ns period (its trip is the same as at
* 71.4 ns within 0.03 mV) with its inputs at the preamp's output common mode lcm, which the model bench passes in.
* After each decision the bench moves the input by s0 2^-k against it: 14 decisions to 2 uV over +-32 mV.
.param tper = 20n
.param tck0 = 20n
.param lcm = 0.25
.param s0 = 16m

* supplies
VDDL vddl 0 {vdd}
VDDB vddb 0 {vdd}

* clock and reset (the buffer is placed after the latch, below)
Vck ckraw 0 pulse(0 {vdd} {tck0 - 0.5n} 1n 1n {tper/2 - 1n} {tper})
Rck ckraw ckin 50
Xwck ckin 0 cparasitic c=50f

* stimulus
Vw win 0 pulse(0 1 {tck0 + tper/2 + 1.5n} 0.5n 0.5n 4n {tper})
Bsr 0 vsr I = -{s0}/4.5n*pow(2, -max(time - {tck0} - {tper/2} - 1.5n, 0)/{tper})*v(win)*(v(lop) - v(lon))/{vdd}
Csr vsr 0 1
Rsr vsr 0 1e12
Blp lip 0 V = {lcm} + 0.5*v(vsr)
Bln lin 0 V = {lcm} - 0.5*v(vsr)
Xw1 lip 0 cparasitic c=5f
Xw2 lin 0 cparasitic c=5f

* device
* The latch comes before the clock buffer, as it comes first in benches/latch_noise.sp: under the same seed both decks
* then draw the same mismatch for it, and the model bench centres that deck's S-curve on this trip.
Xls lip lin clk lop lon vddl 0 sar_latch
Xw3 lop 0 cparasitic c=10f
Xw4 lon 0 cparasitic c=10f
Xckb clk ckin vddb 0 sg13g2_buf_4

* analysis
.control
set noaskquit
op
save v(lip) v(lin)
tran 0.05n 300n 0 0.5n
let tr = v(lip)[length(v(lip)) - 1] - v(lin)[length(v(lin)) - 1]
echo "latch_trip = $&tr"
.endc
.end
