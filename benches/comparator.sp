comparator: offset, decision time, DAC steps in reset, memory and latch power of sar_comparator (transient)
* Clock: a 50 ohm, 1 ns-edge 14 MHz source, 50 fF of wire, a kit sg13g2_buf_4 (on its own supply), low for a
* fraction duty of the period. The latch decides on clkd, the clock delayed inside the comparator.
* Each input: a cap_cmim of 4.7 pF (56u x 56u) for the array's top plate, driven through 500 ohm
* (2.4 ns, as the DAC drivers settle) from a bench source that moves only in the reset phase.
* Trim code 32 (trim5 = 1), cal = 0. Outputs loaded with 10 fF each (the controller's inputs).
* vcm comes from sar_vcm on the 50 ohm reference.
* The transient starts from the operating point with clk low, so the StrongARM starts in reset;
* the SR latch takes its first value at the first rising edge, a period that is not judged.
.include ../analog/sar_comparator.spice

.param tper = 71.4n
.param tck0 = 100n
.param duty = 0.5
.param mode = 0
.param cmv = 0.4
.param s0 = 16m
.param v0 = 0
.param p0 = 0 p1 = 0 p2 = 0 p3 = 0 p4 = 0 p5 = 0 p6 = 0 p7 = 0 p8 = 0 p9 = 0 p10 = 0
.param p11 = 0 p12 = 0 p13 = 0 p14 = 0 p15 = 0 p16 = 0 p17 = 0 p18 = 0 p19 = 0 p20 = 0
.param p21 = 0 p22 = 0 p23 = 0 p24 = 0
.param c0 = 0.4 c1 = 0.4 c2 = 0.4 c3 = 0.4 c4 = 0.4 c5 = 0.4 c6 = 0.4 c7 = 0.4 c8 = 0.4
.param c9 = 0.4 c10 = 0.4 c11 = 0.4 c12 = 0.4 c13 = 0.4 c14 = 0.4 c15 = 0.4 c16 = 0.4
.param c17 = 0.4 c18 = 0.4 c19 = 0.4 c20 = 0.4 c21 = 0.4 c22 = 0.4 c23 = 0.4 c24 = 0.4

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VREF vrefs 0 {vref}
Rref vrefs vref 50
Xvcm vref vcm 0 sar_vcm
Vck ckraw 0 pulse(0 {vdd} {tck0 - 0.5n} 1n 1n {(1 - duty)*tper - 1n} {tper})
Rck ckraw ckin 50
Xwck ckin 0 cparasitic c=50f
Xckb clk ckin vddb 0 sg13g2_buf_4

* mode 0, offset search by the bench (successive approximation): after each decision, in a
* 4.5 ns window 2 ns after the falling edge, vsr moves by s0*2^-k against the decision
* (down when outp = 1), starting from v0. The first search takes 14 periods (the last move 2 uV,
* the range +-32 mV); each later one starts from the trip before it and takes 9 periods with
* s0 = 0.5 mV (range +-1 mV, three times the offset_vs_cm limit), to keep the run short.
Vw win 0 pulse(0 1 {tck0 + (1 - duty)*tper + 1.5n} 0.5n 0.5n 4n {tper})
Bsr 0 vsr I = -{s0}/4.5n*pow(2, -(time - {tck0} - {(1 - duty)*tper} - 1.5n)/{tper})*v(win)*(v(outp) - v(outn))/{vdd}
Csr vsr 0 1
Rsr vsr 0 1e12
* mode 1, a pattern: differential pk and common mode ck in period k (changing 1 ns after each
* falling edge, 1 ns ramps)
.func tk(k) {tck0 + (1 - duty)*tper + 1n + k*tper}
Vpat vpat 0 pwl(0 {p0} {tk(0)} {p0} {tk(0) + 1n} {p1} {tk(1)} {p1} {tk(1) + 1n} {p2}
+ {tk(2)} {p2} {tk(2) + 1n} {p3} {tk(3)} {p3} {tk(3) + 1n} {p4} {tk(4)} {p4} {tk(4) + 1n} {p5}
+ {tk(5)} {p5} {tk(5) + 1n} {p6} {tk(6)} {p6} {tk(6) + 1n} {p7} {tk(7)} {p7} {tk(7) + 1n} {p8}
+ {tk(8)} {p8} {tk(8) + 1n} {p9} {tk(9)} {p9} {tk(9) + 1n} {p10} {tk(10)} {p10} {tk(10) + 1n} {p11}
+ {tk(11)} {p11} {tk(11) + 1n} {p12} {tk(12)} {p12} {tk(12) + 1n} {p13} {tk(13)} {p13} {tk(13) + 1n} {p14}
+ {tk(14)} {p14} {tk(14) + 1n} {p15} {tk(15)} {p15} {tk(15) + 1n} {p16} {tk(16)} {p16} {tk(16) + 1n} {p17}
+ {tk(17)} {p17} {tk(17) + 1n} {p18} {tk(18)} {p18} {tk(18) + 1n} {p19} {tk(19)} {p19} {tk(19) + 1n} {p20}
+ {tk(20)} {p20} {tk(20) + 1n} {p21} {tk(21)} {p21} {tk(21) + 1n} {p22} {tk(22)} {p22} {tk(22) + 1n} {p23}
+ {tk(23)} {p23} {tk(23) + 1n} {p24})
Vcpat cpat 0 pwl(0 {c0} {tk(0)} {c0} {tk(0) + 1n} {c1} {tk(1)} {c1} {tk(1) + 1n} {c2}
+ {tk(2)} {c2} {tk(2) + 1n} {c3} {tk(3)} {c3} {tk(3) + 1n} {c4} {tk(4)} {c4} {tk(4) + 1n} {c5}
+ {tk(5)} {c5} {tk(5) + 1n} {c6} {tk(6)} {c6} {tk(6) + 1n} {c7} {tk(7)} {c7} {tk(7) + 1n} {c8}
+ {tk(8)} {c8} {tk(8) + 1n} {c9} {tk(9)} {c9} {tk(9) + 1n} {c10} {tk(10)} {c10} {tk(10) + 1n} {c11}
+ {tk(11)} {c11} {tk(11) + 1n} {c12} {tk(12)} {c12} {tk(12) + 1n} {c13} {tk(13)} {c13} {tk(13) + 1n} {c14}
+ {tk(14)} {c14} {tk(14) + 1n} {c15} {tk(15)} {c15} {tk(15) + 1n} {c16} {tk(16)} {c16} {tk(16) + 1n} {c17}
+ {tk(17)} {c17} {tk(17) + 1n} {c18} {tk(18)} {c18} {tk(18) + 1n} {c19} {tk(19)} {c19} {tk(19) + 1n} {c20}
+ {tk(20)} {c20} {tk(20) + 1n} {c21} {tk(21)} {c21} {tk(21) + 1n} {c22} {tk(22)} {c22} {tk(22) + 1n} {c23}
+ {tk(23)} {c23} {tk(23) + 1n} {c24})

Bsp srcp 0 V = ({mode} < 0.5) ? ({cmv} + 0.5*({v0} + v(vsr))) : (v(cpat) + 0.5*v(vpat))
Bsn srcn 0 V = ({mode} < 0.5) ? ({cmv} - 0.5*({v0} + v(vsr))) : (v(cpat) - 0.5*v(vpat))
Rsp srcp inp 500
Rsn srcn inn 500
XCtp inp 0 cap_cmim w=56u l=56u
XCtn inn 0 cap_cmim w=56u l=56u

Xcmp inp inn vcm vref 0 clk outp outn vdd 0 0 0 0 0 vdd 0 sar_comparator
Xlp outp 0 cparasitic c=10f
Xln outn 0 cparasitic c=10f

.control
set noaskquit
op
let vddv = v(vdd)
set vddv = "$&vddv"
let vh = $vddv/2
set vh = "$&vh"
save v(inp) v(inn) v(clk) v(xcmp.clkd) v(outp) v(outn) i(vdd) v(vsr) v(xcmp.pop) v(xcmp.pon)

* ---------------------------------------------------------------------------------------
* offset at common mode 0.4, 0.2, 0.1 and 0 V, each searched. The trip is the differential input
* at the end of the search (within the last move, 2 uV); offset = -trip (outp = 1 when
* vid + offset > 0).
alterparam mode = 0
set tstop = 1.15u
foreach cmi 4 2 1 0
  let x = $cmi/10
  set cm = "$&x"
  alterparam cmv = $cm
  reset
  tran 0.1n $tstop 0 0.5n
  let tr = v(inp)[length(v(inp)) - 1] - v(inn)[length(v(inn)) - 1]
  set trip_{$cmi} = "$&tr"
  alterparam v0 = $&tr
  alterparam s0 = 0.5m
  set tstop = 0.742u
  let x = -tr*1e3
  echo "  offset at cm $cm: $&x mV"
end
let o4 = -$trip_4*1e3
let o2 = -$trip_2*1e3
let o1 = -$trip_1*1e3
let o0 = -$trip_0*1e3
let dos = max(max(abs(o2 - o4), abs(o1 - o4)), abs(o0 - o4))
echo "offset_cm04_mv = $&o4"
echo "offset_cm02_mv = $&o2"
echo "offset_cm01_mv = $&o1"
echo "offset_cm0_mv = $&o0"
echo "offset_cm_change_mv = $&dos"

* ---------------------------------------------------------------------------------------
* one patterned run. Period 0 is not judged. For cm 0, 0.1, 0.2, 0.4 V (periods 1-4, 5-8,
* 9-12, 13-16): trip - 10 mV, trip + 0.4 mV (outp rises), trip + 10 mV, trip - 0.4 mV (outn
* rises), each from the trip searched at that common mode.
* Periods 17-20, DAC steps in reset: +0.4 V at cm 0.4 V (outp = 1), then inp falls by 0.4 V
* (cm 0.2 V) to 0.4 mV below the trip (outn = 1), and again.
alterparam mode = 1
alterparam p0 = -0.01
alterparam c0 = 0.4
let trips = vector(4)
let trips[0] = $trip_0
let trips[1] = $trip_1
let trips[2] = $trip_2
let trips[3] = $trip_4
set j = 0
foreach cmi 0 1 2 4
  let x = $cmi/10
  set cm = "$&x"
  let tr = trips[$j]
  let k = 4*$j + 1
  set k1 = "$&k"
  let k = 4*$j + 2
  set k2 = "$&k"
  let k = 4*$j + 3
  set k3 = "$&k"
  let k = 4*$j + 4
  set k4 = "$&k"
  let x = tr - 10e-3
  alterparam p{$k1} = $&x
  let x = tr + 0.4e-3
  alterparam p{$k2} = $&x
  let x = tr + 10e-3
  alterparam p{$k3} = $&x
  let x = tr - 0.4e-3
  alterparam p{$k4} = $&x
  alterparam c{$k1} = $cm
  alterparam c{$k2} = $cm
  alterparam c{$k3} = $cm
  alterparam c{$k4} = $cm
  let x = $j + 1
  set j = "$&x"
end
let tr2 = $trip_2 - 0.4e-3
alterparam p17 = 0.4
alterparam c17 = 0.4
alterparam p18 = $&tr2
alterparam c18 = 0.2
alterparam p19 = 0.4
alterparam c19 = 0.4
alterparam p20 = $&tr2
alterparam c20 = 0.2
* Periods 21-24, memory: the same steps with 0.1 LSB (0.156 mV) past the trip, each on the side
* that the last decision does not favour: +0.4 V, then trip - 0.156 mV (outn = 1); -0.4 V, then
* trip + 0.156 mV (outp = 1).
let tr2 = $trip_2 - 0.156e-3
alterparam p21 = 0.4
alterparam c21 = 0.4
alterparam p22 = $&tr2
alterparam c22 = 0.2
let tr2 = $trip_2 + 0.156e-3
alterparam p23 = -0.4
alterparam c23 = 0.4
alterparam p24 = $&tr2
alterparam c24 = 0.2
reset
tran 0.1n 1.86u 0 0.5n
let vpre = v(xcmp.pop) - v(xcmp.pon)

* decision times: from the latch's delayed clock (clkd) crossing vdd/2 to the output. The settling
* margin runs from the output's crossing to the falling edge of clk, where the controller reads it.
set tdec_max = 0
set settle_min = 1e3
set j = 0
foreach cmi 0 1 2 4
  let x = $cmi/10
  set cm = "$&x"
  let k = 4*$j + 3
  set ep = "$&k"
  let k = 4*$j + 5
  set en = "$&k"
  meas tran ce1 when v(xcmp.clkd)=$vh rise=$ep
  meas tran ce2 when v(xcmp.clkd)=$vh rise=$en
  meas tran fe1 when v(clk)=$vh fall=$ep
  meas tran fe2 when v(clk)=$vh fall=$en
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(outp)=$vh rise=1 from=$&ce1
  meas tran t2 when v(outn)=$vh rise=1 from=$&ce2
  let d1 = (t1 - ce1)*1e9
  let d2 = (t2 - ce2)*1e9
  let m1 = (fe1 - t1)*1e9
  let m2 = (fe2 - t2)*1e9
  if (t1 < 0) | (d1 > 35)
    let d1 = 1e3
    let m1 = -1e3
  end
  if (t2 < 0) | (d2 > 35)
    let d2 = 1e3
    let m2 = -1e3
  end
  let dm = max(d1, d2)
  let mm = min(m1, m2)
  echo "  cm $cm: decision $&d1 ns (outp), $&d2 ns (outn); settled $&m1 ns, $&m2 ns before the read"
  if dm > $tdec_max
    set tdec_max = "$&dm"
  end
  if mm < $settle_min
    set settle_min = "$&mm"
  end
  let x = $j + 1
  set j = "$&x"
end
meas tran ck3 when v(clk)=$vh rise=3
meas tran cd3 when v(xcmp.clkd)=$vh rise=3
let td = (cd3 - ck3)*1e9
echo "tdec_ns = $tdec_max"
echo "settle_margin_ns = $settle_min"
echo "clkd_delay_ns = $&td"

* DAC steps: decisions at rising edges 19 and 21 (periods 18, 20) must be outn = 1, at 20 outp = 1;
* margin from the output crossing vdd/2 to the falling edge that ends the evaluation
meas tran ce19 when v(clk)=$vh rise=19
meas tran fe19 when v(clk)=$vh fall=19
meas tran ce20 when v(clk)=$vh rise=20
meas tran ce21 when v(clk)=$vh rise=21
meas tran fe21 when v(clk)=$vh fall=21
let t19 = -1
let t21 = -1
meas tran t19 when v(outn)=$vh rise=1 from=$&ce19
meas tran t21 when v(outn)=$vh rise=1 from=$&ce21
meas tran vn19 find v(outn) at=$&fe19
meas tran vp20 find v(outp) at=$&ce21
meas tran vn21 find v(outn) at=$&fe21
let m19 = (fe19 - t19)*1e9
let m21 = (fe21 - t21)*1e9
if t19 < 0
  let m19 = -1e3
end
if t21 < 0
  let m21 = -1e3
end
let marg = min(m19, m21)
let ok = (vn19 gt $vh) & (vp20 gt $vh) & (vn21 gt $vh)
echo "dacstep_margin_ns = $&marg"
echo "dacstep_correct = $&ok"

* memory: decisions at rising edges 22 to 25 (periods 21-24) must be 1, 0, 0, 1. The margin is read
* from the preamp's output 0.3 ns before clkd's rising edges 23 and 25, against what the same input
* gives with no step before it: the output at trip +-0.4 mV in periods 10 and 12 (cm 0.2 V,
* after +-10 mV) gives the gain and the output at the trip. memory_bias_mv is the input-referred error
* toward the last decision, the larger of the two.
foreach k 11 13 22 23 24 25
  meas tran cd{$k} when v(xcmp.clkd)=$vh rise=$k
  meas tran fe{$k} when v(clk)=$vh fall=$k
  let tb = cd{$k} - 0.3n
  meas tran vpre{$k} find vpre at=$&tb
end
meas tran vm22 find v(outp) at=$&fe22
meas tran vm23 find v(outn) at=$&fe23
meas tran vm24 find v(outn) at=$&fe24
meas tran vm25 find v(outp) at=$&fe25
let mok = (vm22 gt $vh) & (vm23 gt $vh) & (vm24 gt $vh) & (vm25 gt $vh)
let gain_edge = (vpre11 - vpre13)/0.8e-3
let vtrip = (vpre11 + vpre13)/2
let bias1 = (vpre23 - vtrip)/gain_edge*1e3 + 0.156
let bias0 = -(vpre25 - vtrip)/gain_edge*1e3 + 0.156
let mbias = max(bias1, bias0)
* a wrong reference (gain_edge near 0 or below) would make the bias meaningless
if gain_edge < 1
  let mbias = 1e3
end
let v1 = (vpre23 - vtrip)*1e3
let v0 = (vpre25 - vtrip)*1e3
let vexp = 0.156*gain_edge
echo "  memory: preamp output $&v1 mV after +0.4 V, $&v0 mV after -0.4 V, against +-$&vexp mV"
echo "memory_correct = $&mok"
echo "memory_bias_mv = $&mbias"
echo "gain_edge = $&gain_edge"

* latch power: mean supply current over periods 17-20 (a decision change in every period) less
* the current at the end of a reset phase (the preamp and bias alone)
meas tran ce17 when v(clk)=$vh rise=17
meas tran iavg avg i(vdd) from=$&ce17 to=$&ce21
let tid = ce17 - 1n
meas tran iidle find i(vdd) at=$&tid
let pl = -(iavg - iidle)*$vddv*1e6
let pp = -iidle*$vddv*1e6
echo "latch_power_uw = $&pl"
echo "preamp_power_uw = $&pp"
.endc
.end
