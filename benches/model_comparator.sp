model_comparator: the preamp's trips, gains and noise for the real-number model
* The trip (outp = outn) comes from a DC sweep of the differential input at input common mode 0.4, 0.2, 0.1, 0.05
* and 0 V with cal = 0, and at vcm with cal = 1, for trim code 0 and each trim bit alone: 42 sweeps, each crossing
* interpolated between points 2 mV apart (within 1 uV of a Newton search on the same circuit). .noise gives the
* output noise over the gain at each common mode, an estimate from .noise. The latch, held in reset, is the load.
VDDP vddp 0 {vdd}
VDDL vddl 0 {vdd}
VREF vrefs 0 {vref}
Rref vrefs vref 50
Xvcm vref vcm 0 sar_vcm
Xwvc vcm 0 cparasitic c=40f

* inp swept, inn its mirror about the common mode cmr
Vcmr cmr 0 0.4
Vip inp 0 dc 0.4 ac 1
Ein inn 0 poly(2) cmr 0 inp 0 0 2 -1
Vcal cal 0 0
Vck0 ck0 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Xpre inp inn vcm cal pop pon t5 t4 t3 t2 t1 t0 vddp 0 sar_preamp
Xw1 pop 0 cparasitic c=5f
Xw2 pon 0 cparasitic c=5f
Xlat pop pon ck0 lrp lrn vddl 0 sar_latch


.control
set noaskquit
op
let x = v(vddp)
set vddv = "$&x"
let x = v(vcm)
set vcmv = "$&x"
echo "vcm_v = $vcmv"

* groups 0-4 at cm 0.4, 0.2, 0.1, 0.05, 0 V with cal = 0, group 5 at vcm with cal = 1; in each, trim code 0 and
* each bit alone. Control-language vectors live in the plot of the last analysis, so state is kept in variables.
foreach grp 0 1 2 3 4 5
  set cm = $vcmv
  set calv = $vddv
  if $grp = 0
    set cm = 0.4
    set calv = 0
  end
  if $grp = 1
    set cm = 0.2
    set calv = 0
  end
  if $grp = 2
    set cm = 0.1
    set calv = 0
  end
  if $grp = 3
    set cm = 0.05
    set calv = 0
  end
  if $grp = 4
    set cm = 0
    set calv = 0
  end
  alter vcal dc = $calv
  alter vcmr dc = $cm
  foreach c 0 1 2 4 8 16 32
    let x = $c
    let b0 = x - 2*floor(x/2)
    let b1 = floor(x/2) - 2*floor(x/4)
    let b2 = floor(x/4) - 2*floor(x/8)
    let b3 = floor(x/8) - 2*floor(x/16)
    let b4 = floor(x/16) - 2*floor(x/32)
    let b5 = floor(x/32) - 2*floor(x/64)
    let x = b0*$vddv
    alter vt0 dc = $&x
    let x = b1*$vddv
    alter vt1 dc = $&x
    let x = b2*$vddv
    alter vt2 dc = $&x
    let x = b3*$vddv
    alter vt3 dc = $&x
    let x = b4*$vddv
    alter vt4 dc = $&x
    let x = b5*$vddv
    alter vt5 dc = $&x
    let lo = $cm - 0.02
    let hi = $cm + 0.02
    dc vip $&lo $&hi 1m
    let vo = v(pop) - v(pon)
    if vecmax(vo)*vecmin(vo) >= 0
      echo "error: no trip within +-40 mV at group $grp code $c"
      quit 1
    end
    meas dc vx when vo=0
    let t = 2*(vx - $cm)
    echo "trip_{$grp}_{$c} = $&t"
    destroy all
  end
end
alter vcal dc = 0

* noise at each cm with trim code 32, balanced: the output noise to 10 GHz over the gain. The latch, held in reset,
* is the preamp's load.
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = $vddv
foreach grp 0 1 2 3 4
  if $grp = 0
    set cm = 0.4
  end
  if $grp = 1
    set cm = 0.2
  end
  if $grp = 2
    set cm = 0.1
  end
  if $grp = 3
    set cm = 0.05
  end
  if $grp = 4
    set cm = 0
  end
  alter vcmr dc = $cm
  let x = $cm + 0.25e-3
  alter vip dc = $&x
  op
  let d1 = v(pop) - v(pon)
  set d1 = "$&d1"
  alter vip dc = $cm
  op
  let g = ($d1 - (v(pop) - v(pon)))/0.5e-3
  set g = "$&g"
  let x = (v(pop) + v(pon))/2
  echo "out_cm_{$grp} = $&x"
  if $grp = 0
    set lcm = "$&x"
  end
  echo "gain_{$grp} = $g"
  noise v(pop,pon) vip dec 10 1e3 10e9
  let npre = onoise_total/$g
  echo "noise_{$grp} = $&npre"
  destroy all
end

.endc
.end
