latch_noise: decision noise of sar_latch, from the S-curve of clocked decisions with seeded gate noise
* Devices are silent in a transient, so this is an estimate: a seeded Gaussian source in series with each
* input-pair gate, sized from that device's own drain noise over the integration phase. The regenerative
* pairs' noise can't be reached from a bench without changing the block, and is left out.

.param lcm = 0.24
.param lcentre = 0
.param nper = 24
.param lstep = 1m
.param lscale = 0
.param tper = 5n
.param ts = 40p
.param sv = 1e-16
.param noise = 0

* supplies
VDD vdd 0 {vdd}

* clock: every evaluation ends tper/32 after a multiple of tper, where its decision is read
* The evaluation takes three quarters of the period to leave slow decisions near the trip time to resolve.
.param tk = 9*tper/32 - 25p
Vck clk 0 pulse(0 {vdd} {tk} 50p 50p {3*tper/4 - 50p} {tper})

* stimulus: five differential levels, lcentre - 2 lstep to lcentre + 2 lstep, nper decisions each; a level moves in
* reset. The model bench centres them on its seeded latch's own trip.
.param tl = 0.2*tper
Vid vid 0 pwl(0 {-2*lstep} {nper*tper + tl} {-2*lstep} {nper*tper + tl + 0.1n} {-lstep}
+ {2*nper*tper + tl} {-lstep} {2*nper*tper + tl + 0.1n} 0
+ {3*nper*tper + tl} 0 {3*nper*tper + tl + 0.1n} {lstep}
+ {4*nper*tper + tl} {lstep} {4*nper*tper + tl + 0.1n} {2*lstep})
Bsp sp 0 V = {lcm} + 0.5*({lcentre} + v(vid))
Bsn sn 0 V = {lcm} - 0.5*({lcentre} + v(vid))

* gate noise
* Knot k holds two unit Gaussians, drawn anew by trrandom in every reset, and passes them through a
* trapezoid of height 1/2 that rises over ts, stays ts and falls over ts, from tk + (k - 2) ts. The
* trapezoids add to 1, so the sum is a new Gaussian value every ts with the low-frequency density of a
* trrandom source of step ts, over the first 0.6 ns of each evaluation (1.5 times the integration phase at
* ss_cold) and zero elsewhere. A free-running trrandom source puts a breakpoint every ts through the whole
* period and takes three times as long. The draws happen at 0.1 tper, apart from the level moves, because
* two sources breaking at the same instant stopped a run on its least time step.
.subckt noise_knot np nn k=0
Vw w 0 pulse(0 0.5 {tk + (k - 2)*ts} {ts} {ts} {ts} {tper})
Vrp rp 0 dc 0 trrandom(2 {tper} {0.1*tper} 1 0)
Vrn rn 0 dc 0 trrandom(2 {tper} {0.1*tper} 1 0)
Bp 0 np I = v(w)*v(rp)
Bn 0 nn I = v(w)*v(rn)
.ends noise_knot
Xk0 np nn noise_knot k=0
Xk1 np nn noise_knot k=1
Xk2 np nn noise_knot k=2
Xk3 np nn noise_knot k=3
Xk4 np nn noise_knot k=4
Xk5 np nn noise_knot k=5
Xk6 np nn noise_knot k=6
Xk7 np nn noise_knot k=7
Xk8 np nn noise_knot k=8
Xk9 np nn noise_knot k=9
Xk10 np nn noise_knot k=10
Xk11 np nn noise_knot k=11
Xk12 np nn noise_knot k=12
Xk13 np nn noise_knot k=13
Xk14 np nn noise_knot k=14
Xk15 np nn noise_knot k=15
Xk16 np nn noise_knot k=16
Rnp np 0 1
Rnn nn 0 1
* one-sided density 2 sigma^2 ts = sv, found below
Bnp inp sp V = {noise}*sqrt({sv}/(2*{ts}))*v(np)
Bnn inn sn V = {noise}*sqrt({sv}/(2*{ts}))*v(nn)

* device, loaded as in sar_comparator
Xw1 inp 0 cparasitic c=5f
Xw2 inn 0 cparasitic c=5f
Xlat inp inn clk outp outn vdd 0 sar_latch
Xw3 outp 0 cparasitic c=10f
Xw4 outn 0 cparasitic c=10f

* replica of M1, set by .control to the latch's voltages along its integration phase, for gm and drain noise
Vqs qs 0 1
Vqg qg 0 dc 0.24 ac 1
Vqd qdd 0 0.3
Vqm qd qdd 0
XMq qd qg qs vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
Hq qout 0 Vqm 1
Bkelvin kelvin 0 V = temper + 273.15

* constants for the analysis
Vper per 0 {tper}
Vcount count 0 {nper}
Vstep step 0 {lstep}
Vcentre centre 0 {lcentre}
Vscale scale 0 {lscale}

.control
set noaskquit
save v(clk) v(xlat.oa) v(xlat.ob) v(xlat.tl) v(xlat.xa) v(inp) v(per) v(count) v(step) v(centre) v(scale) v(vdd) v(kelvin) onoise_spectrum

* analysis: the integration phase, without noise
* The phase runs from the clock edge until the outputs' common mode reaches 0.3 V, where the NMOS pair
* takes over. At eight points of it the replica takes M1's voltages, and its drain noise Sid (at 1 GHz,
* where it is white) and gm give the gate density sv = sum Sid / sum gm^2. A fixed gate source of that
* density then injects as much drain current noise over the phase as M1 itself, whose gm falls to a
* quarter of its peak as it enters triode.
tran 0.01n 3.01n
let x = v(per)[0]
set tper = "$&x"
let x = v(count)[0]
set nper = "$&x"
let x = v(step)[0]
set lstep = "$&x"
let x = v(centre)[0]
set lcentre = "$&x"
let x = v(scale)[0]
set lscale = "$&x"
let x = v(vdd)[0]/2
set vh = "$&x"
let cm = 0.5*(v(xlat.oa) + v(xlat.ob))
meas tran t0 when v(clk)=$vh rise=1
meas tran t1 when cm=0.3 rise=1
let x = (t1 - t0)*1e12
set tint = "$&x"
set t0 = "$&t0"
set t1 = "$&t1"
linearize v(xlat.tl) v(inp) v(xlat.xa)
set sidsum = 0
set gmsum = 0
set gm2sum = 0
foreach k 0 1 2 3 4 5 6 7
  setplot tran2
  let n = floor(($t0 + ($k + 0.5)*($t1 - $t0)/8)/0.01n + 0.5)
  let x = v(xlat.tl)[n]
  alter vqs = $&x
  let x = v(inp)[n]
  alter vqg = $&x
  let x = v(xlat.xa)[n]
  alter vqd = $&x
  op
  let gm = abs(@n.xmq.nsg13_lv_pmos[gm])
  let x = $gmsum + gm
  set gmsum = "$&x"
  let x = $gm2sum + gm*gm
  set gm2sum = "$&x"
  let x = v(kelvin)
  set kelvin = "$&x"
  noise v(qout) vqg dec 1 1e9 1e9
  let x = $sidsum + onoise_spectrum*onoise_spectrum
  set sidsum = "$&x"
end
let sv = $sidsum/$gm2sum
alterparam sv = $&sv
* with lscale set, the levels are lscale sqrt(sv / phase) apart, about 0.7 of the sigma that the bench finds, so
* that a short run centred on a seeded latch's trip keeps two or more levels between all zeros and all ones
if $lscale > 0
  let x = $lscale*sqrt(sv/($tint*1e-12))
  alterparam lstep = $&x
  set lstep = "$&x"
end
alterparam noise = 1
reset

* analysis: the decisions, each read at a multiple of tper
* The step is capped at 0.2 ns. With longer steps near balance the integration damped the regeneration, so
* a few decisions near the trip never resolved, and one run stopped on its least time step.
save v(outp) v(xlat.oa) v(xlat.ob)
let tstop = 5*$nper*$tper + $tper/32
tran $tper $&tstop 0 0.2n
linearize v(outp) v(xlat.oa) v(xlat.ob)
let one = v(outp) gt $vh
let open = abs(v(xlat.oa) - v(xlat.ob)) lt $vh

* figures
let x = $gm2sum/$gmsum*1e6
echo "gm_us = $&x"
let x = $sidsum/(4*1.380649e-23*$kelvin*$gmsum)
echo "gamma = $&x"
let x = sqrt($sidsum/$gm2sum)*1e9
echo "gate_noise_nv = $&x"
echo "tint_ps = $tint"
let undecided = mean(open[1,5*$nper])*5*$nper
echo "undecided = $&undecided"
let j = 0
while j < 5
  let ones = mean(one[j*$nper + 1,j*$nper + $nper])*$nper
  let level = $lcentre + (j - 2)*$lstep
  echo "vid_$&j = $&level"
  echo "ones_$&j = $&ones"
  echo "count_$&j = $nper"
  let j = j + 1
end
.endc
.end
