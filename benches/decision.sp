decision: the preamp's step response from the equaliser's release to the latch's edge inside sar_comparator (noise-free)
* Two comparators, each clocked as in the comparator bench (50 ohm, 1 ns edges, 14 MHz, its own kit sg13g2_buf_4),
* with duty the clock's low phase as a fraction of the period. Both inputs sit vpre past the trip for the first
* decision, then 5 ns before the falling edge step to the trip + vstep (xcp) and the trip - vstep (xcn). The
* difference of the two preamp outputs over 2 vstep is the gain g(t): the release's own offset, the latch's reset
* kick (both latches decided alike) and what the equaliser leaves of the first input drop out of it. The latch
* evaluates again only at the next rising edge of clkd, its edge t_d (clkd crossing vdd/2), so nothing kicks back
* before t_d. The latch's own inverter switches a little below mid-rail on a slow clkd edge, so the gain is read 0.3 ns
* before t_d, ahead of that kick.
* Each case (input common mode 0.4 and 0 V, trim codes 0, 32 and 63, each at its own trip) writes g(t) from just
* before the falling edge to past t_d into decision_cmC_codeK.txt, and prints the release, t_d and g(t_d).
.include ../analog/sar_comparator.spice

* A looser reltol than the block benches: at tt g(t_d) and the root of the integral of h^2 moved by 0.03 % and
* 0.11 % from reltol 1e-4, in 0.6 of the transient's time
.option reltol=1e-3

.param tper = 71.4n
.param duty = 0.5
.param tck0 = 5n
.param vpre = 2m
.param vstep = 0.25m

* supplies
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VREF vrefs 0 {vref}
Rref vrefs vref 50
Xvcm vref vcm 0 sar_vcm

* clock: rising at tck0, falling (1 - duty) tper later, rising again at tck0 + tper
Vck ckraw 0 pulse(0 {vdd} {tck0 - 0.5n} 1n 1n {(1 - duty)*tper - 1n} {tper})
Rckp ckraw ckinp 50
Xwckp ckinp 0 cparasitic c=50f
Xckp clkp ckinp vddb 0 sg13g2_buf_4
Rckn ckraw ckinn 50
Xwckn ckinn 0 cparasitic c=50f
Xckn clkn ckinn vddb 0 sg13g2_buf_4

* trim code and common mode, set by the analysis for each case
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vcmv cmv 0 0.4

* inputs: the common mode cmv and vtr + vpre at the operating point; the trip search sets vtr to the trip less vpre
.param tstep = {tck0 + (1 - duty)*tper - 5n}
Vtr vtr 0 0
Vdp vdp 0 pwl(0 {vpre} {tstep} {vpre} {tstep + 0.5n} {vstep})
Vdn vdn 0 pwl(0 {vpre} {tstep} {vpre} {tstep + 0.5n} {-vstep})
Bpp inpp 0 V = v(cmv) + 0.5*(v(vtr) + v(vdp))
Bpn innp 0 V = v(cmv) - 0.5*(v(vtr) + v(vdp))
Bnp inpn 0 V = v(cmv) + 0.5*(v(vtr) + v(vdn))
Bnn innn 0 V = v(cmv) - 0.5*(v(vtr) + v(vdn))

* times for the analysis: the falling edge and the end of the run (the latch's edge comes at most 30 ns after the
* rising one, as its read margin requires)
Vtf tfs 0 {tck0 + (1 - duty)*tper}
Vte tes 0 {tck0 + tper + 30n}
Vpr prs 0 {vpre}
Vst sts 0 {vstep}

* device
Xcp inpp innp vcm vref 0 clkp outpp outnp t5 t4 t3 t2 t1 t0 vdd 0 sar_comparator
Xcn inpn innn vcm vref 0 clkn outpn outnn t5 t4 t3 t2 t1 t0 vdd 0 sar_comparator
Xlpp outpp 0 cparasitic c=10f
Xlnp outnp 0 cparasitic c=10f
Xlpn outpn 0 cparasitic c=10f
Xlnn outnn 0 cparasitic c=10f

* analysis
.control
set noaskquit
save v(vdd) v(tfs) v(tes) v(prs) v(sts) v(clkp) v(xcp.clkd) v(xcp.xpre.eqq) v(xcp.pop) v(xcp.pon) v(xcn.pop) v(xcn.pon)
op
let x = v(vdd)
set vddv = "$&x"
let x = v(vdd)/2
set vh = "$&x"
let x = v(tfs) - 2n
set tstart = "$&x"
let x = v(tes)
set tstop = "$&x"
let x = v(prs)
set vpre = "$&x"
let x = v(sts)
set vstep = "$&x"
destroy all
set gdmin = 1e3
foreach cmi 4 0
  let x = $cmi/10
  alter vcmv dc = $&x
  foreach code 0 32 63
    let c = $code
    let x = (c - 2*floor(c/2))*$vddv
    alter vt0 dc = $&x
    let x = (floor(c/2) - 2*floor(c/4))*$vddv
    alter vt1 dc = $&x
    let x = (floor(c/4) - 2*floor(c/8))*$vddv
    alter vt2 dc = $&x
    let x = (floor(c/8) - 2*floor(c/16))*$vddv
    alter vt3 dc = $&x
    let x = (floor(c/16) - 2*floor(c/32))*$vddv
    alter vt4 dc = $&x
    let x = (floor(c/32) - 2*floor(c/64))*$vddv
    alter vt5 dc = $&x

    * the trip: a DC sweep of 2 mV steps over +-8 mV about (code - 32) x 0.6 mV, its zero interpolated
    let lo = ($code - 32)*0.6e-3 - 8e-3 - $vpre
    let hi = ($code - 32)*0.6e-3 + 8e-3 - $vpre
    dc vtr $&lo $&hi 2e-3
    let vo = v(xcp.pop) - v(xcp.pon)
    let tz = 1
    meas dc tz when vo=0
    let x = tz + $vpre
    set t = "$&x"
    alter vtr dc = $&tz

    * the transient, kept from 2 ns before the falling edge; after the first case it stops 1 ns past t_d. Steps
    * capped at 0.2 ns: on 0.5 ns ones ngspice sometimes stopped on its least time step
    tran 0.1n $tstop $tstart 0.2n
    let tf = -1
    let tr = -1
    let tk = -1
    let td = -1
    meas tran tf when v(clkp)=$vh fall=1
    meas tran tr when v(xcp.xpre.eqq)=$vh fall=1 from=$&tf
    meas tran tk when v(clkp)=$vh rise=1 from=$&tf
    meas tran td when v(xcp.clkd)=$vh rise=1 from=$&tr
    let g = (v(xcp.pop) - v(xcp.pon) - v(xcn.pop) + v(xcn.pon))/(2*$vstep)
    let x = td - 0.3n
    meas tran gtd find g at=$&x
    set case = cm{$cmi}_code{$code}
    let x = $t*1e3
    echo "trip_{$case}_mv = $&x"
    let x = tf*1e9
    echo "fall_{$case}_ns = $&x"
    let x = tr*1e9
    echo "release_{$case}_ns = $&x"
    let x = tk*1e9
    echo "rise_{$case}_ns = $&x"
    let x = td*1e9
    echo "td_{$case}_ns = $&x"
    echo "gain_td_{$case} = $&gtd"
    wrdata decision_{$case}.txt g
    if gtd < $gdmin
      set gdmin = "$&gtd"
    end
    let x = td + 1n
    set tstop = "$&x"
    destroy all
  end
end
echo "gain_decision_min = $gdmin"
.endc
.end
