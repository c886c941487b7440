startup: calibration of the comparator, then its trip searched at input common mode 0.4 V and 0 V with the found trim word
* The comparator, the array's top plates as its input load (bottom plates driven by the bench, standing in for the
* drivers), sar_vcm fed from the reference through 50 ohm, the kit clock buffers and the controller in d_cosim.
* After ready the bench runs its own binary search of the trip on the top plates: at each falling edge it moves the
* top-plate difference against the decision just held, by a step that halves every cycle. At common mode 0.4 V it
* starts at the trim's residual with a 1 mV step (7 decisions, reach +-2 mV, last step 16 uV). Then it moves both
* bottom plates together to 0 V and searches from the last trip with a 0.5 mV step (6 decisions, reach +-1 mV, last
* step 16 uV). Both reaches are twice the limits they serve, so a trip past a limit still reads past it.
* The common modes between, 0.2, 0.1 and 0.05 V, are left to the model's block runs, whose row model_offset_cm takes
* the same change at every one of them, at the same corners over 20 seeds, from DC trips of the seeded comparator
* with the trim word the model's controller found. What those runs can't see is the clocked decision's own share
* (the equaliser's release and the latch's kick), so the clocked trip is kept at the end of the range, 0 V, where
* the last bits are decided and the preamp's output common mode is lowest; the comparator bench reads the clocked
* change at 0.2, 0.1 and 0 V on the nominal devices (offset_vs_cm).

.include ../analog/sar_comparator.spice
.include ../rtl/sar_ctrl.spice

* A looser reltol than the block benches and the KLU solver: at tt the same trim word and the trips within the
* search's 16 uV against reltol 3e-4 with the default solver, in 0.70 of the time
.option reltol=1e-3 klu

.param tck = {1/14e6}
.param t0 = 20n
.param trel = {t0 + 30*tck + tck/4}
* first search decision at rising edge 86; a segment a common mode: its decisions, then the move and a settling cycle
.param ts0 = {t0 + 86*tck}
.param tstop = {ts0 + 16*tck}
* top-plate share of a bottom-plate move (Cp about 1.5 %)
.param ashare = 0.985

* supplies
* supplies and reference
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
* trip search: one step a cycle in the low phase, against the held decision. Cycle c of the search: segment 0 is
* c = 0..8, segment 1 is c = 9..16
Vwin win 0 PULSE(0 1 {ts0 + tck/2 + 3n} 0.1n 0.1n 9.9n {tck})
Bcyc cyc 0 V = (time > {ts0}) ? floor((time - {ts0})/{tck}) : -1
Bidx idx 0 V = v(cyc) - 9 - 8*floor((v(cyc) - 9)/8 + 1e-6)
Bstep stp 0 V = (v(cyc) > -0.5) * (v(cyc) < 16.5) * ((v(cyc) < 6.5) * 1e-3 * pow(0.5, max(v(cyc), 0))
+ + (v(cyc) > 8.5) * (v(idx) < 5.5) * 0.5e-3 * pow(0.5, max(v(idx), 0)))
Bsearch 0 srch I = v(win) * v(stp) * (v(dout_p) > {vdd/2} ? -1 : 1) / 10n
Csearch srch 0 1
Rsearch srch 0 1e12

* common-mode step of the bottom plates, in the low phase of the cycle after segment 0's last decision
.func tm(j) {ts0 + (j*8 + 7)*tck + tck/2 + 2n}
Vcms cms 0 PWL(0 0 {tm(0)} 0 {tm(0) + 20n} {0.4/ashare})
Bbp bps 0 V = v(vrefs) - v(cms) + v(srch)/(2*{ashare})
Bbn bns 0 V = v(vrefs) - v(cms) - v(srch)/(2*{ashare})
Rbp bps bp 50
Rbn bns bn 50

* device
Xck1 clkb1 clk vdd 0 sg13g2_buf_2
Xck2 clkc clkb1 vdd 0 sg13g2_buf_4
* The array's top plates: every bottom plate moves together in this deck, so each side is one 4.7 pF cap_cmim
* with the array's own top-plate parasitic (0.74 % in its extraction). With the extracted array's 648 kit capacitors
* (each with an inner node) the nominal run at tt found the same trim word and trips within the search's 16 uV, in
* 1.08 times the time.
XCtp topp bp cap_cmim w=56u l=56u
XCtn topn bn cap_cmim w=56u l=56u
Xwap topp 0 cparasitic c=35f
Xwan topn 0 cparasitic c=35f
Xvcm vref vcm 0 sar_vcm
Xcmp topp topn vcm vref cal clkc dout_p dout_n trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 sar_comparator
Xctl clkc rst_n dout_p dout_n smp cal trim5 trim4 trim3 trim2 trim1 trim0
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dpu dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dnu ready valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sar_ctrl

* wire loads as in sar_adc
Xwtp topp 0 cparasitic c=15f
Xwtn topn 0 cparasitic c=15f
Xwck clkc 0 cparasitic c=20f
Xwvc vcm 0 cparasitic c=40f

* analysis
.control
save vdd ready topp topn trim5 trim4 trim3 trim2 trim1 trim0
let tck = 1/14e6
let t0 = 20n
let trel = t0 + 30*tck + tck/4
let ts0 = t0 + 86*tck
let tstop = ts0 + 16*tck
* steps capped at 0.5 ns. About one run in 60 stops on ngspice's least time step as the latch decides on its delayed
* clock; the bench (model/bench.py) then runs the deck again with a 0.2 ns cap, which has not stopped
tran 0.5n $&tstop 0 0.5n
meas tran vddv find v(vdd) at=150n
let half = vddv/2

* ready and the trim word found
meas tran tready when v(ready)=$&half rise=1
let ready_cycles = (tready - trel)/tck
echo "ready_cycles = $&ready_cycles"
let trim_code = 0
let w = 32
foreach b trim5 trim4 trim3 trim2 trim1 trim0
  meas tran tb find v($b) at=$&ts0
  if tb > half
    let trim_code = trim_code + w
  end
  let w = w / 2
end
echo "trim_code = $&trim_code"

* trip at each common mode: the top-plate difference after the last step of its segment
let trip = vector(2)
let cmv = vector(2)
let j = 0
while j < 2
  let tq = ts0 + (j*8 + 7)*tck - 2n
  meas tran vtp find v(topp) at=$&tq
  meas tran vtn find v(topn) at=$&tq
  let trip[j] = (vtp - vtn)*1000
  let cmv[j] = (vtp + vtn)/2
  let j = j + 1
end
let residual_offset_mv = trip[0]
echo "residual_offset_mv = $&residual_offset_mv"
let change = abs(trip - trip[0])
let offset_cm_change_mv = vecmax(change)
let c = cmv[0]
echo "cm_0p4_v = $&c"
let c = cmv[1]
echo "cm_0_v = $&c"
let d = trip[1] - trip[0]
echo "offset_change_0_mv = $&d"
echo "offset_cm_change_mv = $&offset_cm_change_mv"
.endc
.end
