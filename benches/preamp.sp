preamp: DC operating points, trim, input capacitance, the equaliser's offset and .noise of sar_preamp with the latch as its load
* The preamp and the latch (held in reset, clk = 0) have separate supplies so that the preamp's
* power is its own. The inner wire loads are those of sar_comparator (5 fF on each output), and
* vcm comes from sar_vcm on the 50 ohm reference.
* Every DC figure is taken at the trip point (outp = outn), found by three Newton steps on the
* differential input, since that is where the comparator decides.
VDDP vddp 0 {vdd}
VDDL vddl 0 {vdd}
VREF vrefs 0 {vref}
Rref vrefs vref 50
Xvcm vref vcm 0 sar_vcm
Vip inp 0 dc 0.4 ac 1
Vin inn 0 dc 0.4
Vcal cal 0 0
Veq eq 0 dc 0 pulse(0 0 5n 50p 50p 10n 1)
Vclk clk 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Xpre inp inn vcm vref cal eq pop pon t5 t4 t3 t2 t1 t0 vddp 0 sar_preamp
Xlat pop pon clk outp outn vddl 0 sar_latch
Xw1 pop 0 cparasitic c=5f
Xw2 pon 0 cparasitic c=5f

.control
set noaskquit
op
let vddv = v(vddp)
set vddv = "$&vddv"

* ---------------------------------------------------------------------------------------
* gain, output common mode, Vsd of the pair and the tail's headroom at cm 0, 0.1, 0.2, 0.4 V,
* trim code 0 and 63; the gain's spread over common mode at each code
set gain_min = 1e3
set vocm_min = 1e3
set vocm_max = -1e3
set vsd_min = 1e3
set tailv_min = 1e3
foreach cmi 0 1 2 4
  let cmv = $cmi/10
  set cm = "$&cmv"
  foreach code 0 63
    let c = $code
    let b0 = c - 2*floor(c/2)
    let b1 = floor(c/2) - 2*floor(c/4)
    let b2 = floor(c/4) - 2*floor(c/8)
    let b3 = floor(c/8) - 2*floor(c/16)
    let b4 = floor(c/16) - 2*floor(c/32)
    let b5 = floor(c/32) - 2*floor(c/64)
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
    * trip point: three Newton steps on vid from (code - 32) x 0.6 mV, the slope taken at each step
    * (the gain at the trip), each step at most 5 mV so that a clipped start does not throw it off
    let tg = ($code - 32)*0.6e-3
    set t = "$&tg"
    foreach it 1 2 3
      let x = $cm + $t/2
      alter vip dc = $&x
      let x = $cm - $t/2
      alter vin dc = $&x
      op
      let d0 = v(pop) - v(pon)
      set d0 = "$&d0"
      let x = $cm + $t/2 + 0.25e-3
      alter vip dc = $&x
      let x = $cm - $t/2 - 0.25e-3
      alter vin dc = $&x
      op
      let g = (v(pop) - v(pon) - $d0)/0.5e-3
      set g = "$&g"
      let dt = 0 - $d0/$g
      let dt = dt - (dt gt 5e-3)*(dt - 5e-3) - (dt lt -5e-3)*(dt + 5e-3)
      let t = $t + dt
      set t = "$&t"
    end
    let x = $cm + $t/2
    alter vip dc = $&x
    let x = $cm - $t/2
    alter vin dc = $&x
    op
    let vo = (v(pop) + v(pon))/2
    let vo1 = (v(xpre.d1p) + v(xpre.d1n))/2
    let vsd = v(xpre.tail) - max(v(xpre.d1p), v(xpre.d1n))
    let tailv = $vddv - v(xpre.tail)
    let tmv = $t*1e3
    echo "  cm $cm code $code: trip $&tmv mV, gain $g, vocm $&vo (first stage $&vo1), vsd $&vsd, tail $&tailv"
    if $g < $gain_min
      set gain_min = "$g"
    end
    if vo < $vocm_min
      set vocm_min = "$&vo"
    end
    if vo > $vocm_max
      set vocm_max = "$&vo"
    end
    if vsd < $vsd_min
      set vsd_min = "$&vsd"
    end
    if tailv < $tailv_min
      set tailv_min = "$&tailv"
    end
    set trip_{$cmi}_{$code} = "$t"
    set gain_{$cmi}_{$code} = "$g"
  end
end
echo "gain_min = $gain_min"
echo "vocm_min_v = $vocm_min"
echo "vocm_max_v = $vocm_max"
echo "vsd_margin_v = $vsd_min"
echo "tail_headroom_v = $tailv_min"
compose ga values $gain_0_0 $gain_1_0 $gain_2_0 $gain_4_0
compose gb values $gain_0_63 $gain_1_63 $gain_2_63 $gain_4_63
let gc = max((vecmax(ga) - vecmin(ga))/vecmax(ga), (vecmax(gb) - vecmin(gb))/vecmax(gb))*100
echo "gain_cm_change_pct = $&gc"
* the trimmed part of the offset (a full end code) against the common mode 0.4 -> 0 V
let s1 = abs($trip_0_0 - $trip_4_0)*1e3
let s2 = abs($trip_0_63 - $trip_4_63)*1e3
let sh = max(s1, s2)
echo "trim_cm_shift_mv = $&sh"

* ---------------------------------------------------------------------------------------
* trim step, range and mid-code carry at cm 0.4 V (codes 31 and 32 added), then the half step
foreach code 31 32
  let c = $code
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b5 = floor(c/32) - 2*floor(c/64)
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
  foreach calv 0 1
    let x = $calv*$vddv
    alter vcal dc = $&x
    let tg = ($code - 32)*0.6e-3
    set t = "$&tg"
    foreach it 1 2 3
      let x = 0.4 + $t/2
      alter vip dc = $&x
      let x = 0.4 - $t/2
      alter vin dc = $&x
      op
      let d0 = v(pop) - v(pon)
      set d0 = "$&d0"
      let x = 0.4 + $t/2 + 0.25e-3
      alter vip dc = $&x
      let x = 0.4 - $t/2 - 0.25e-3
      alter vin dc = $&x
      op
      let g = (v(pop) - v(pon) - $d0)/0.5e-3
      set g = "$&g"
      let dt = 0 - $d0/$g
      let dt = dt - (dt gt 5e-3)*(dt - 5e-3) - (dt lt -5e-3)*(dt + 5e-3)
      let t = $t + dt
      set t = "$&t"
    end
    set trip_c{$calv}_{$code} = "$t"
    set gain_c{$calv}_{$code} = "$g"
  end
end
alter vcal dc = 0
let step = ($trip_4_63 - $trip_4_0)/63
let stepmv = step*1e3
echo "trim_step_mv = $&stepmv"
let rlo = ($trip_c0_32 - $trip_4_0)*1e3
let rhi = ($trip_4_63 - $trip_c0_32)*1e3
let rng = min(rlo, rhi)
echo "trim_range_mv = $&rng"
let carry = abs(($trip_c0_32 - $trip_c0_31)/step - 1)
echo "carry_err_step = $&carry"
let half = ($trip_c0_32 - $trip_c1_32)/step
echo "cal_half_step = $&half"
let vos = -$trip_c0_32*1e3
echo "offset_code32_mv = $&vos"

* ---------------------------------------------------------------------------------------
* power at cm 0.4 V, code 32, balanced
alter vip dc = 0.4
alter vin dc = 0.4
op
let pw = -i(vddp)*$vddv*1e6
echo "power_uw = $&pw"

* ---------------------------------------------------------------------------------------
* input capacitance of inp at 1 MHz (cm 0.4 V, code 32, cal = 0): balanced, inp side fully on
* (vid = -0.4 V) and fully off (vid = +0.4 V), as the conversion leaves the two sides
set cmax = 0
set cmin = 1e3
foreach vid 0 -0.4 0.4
  let x = 0.4 + $vid/2
  alter vip dc = $&x
  let x = 0.4 - $vid/2
  alter vin dc = $&x
  ac lin 1 1e6 1e6
  let cin = mag(imag(i(vip)))/(2*pi*1e6)*1e15
  echo "  cin at vid $vid: $&cin fF"
  if cin > $cmax
    set cmax = "$&cin"
  end
  if cin < $cmin
    set cmin = "$&cin"
  end
  if $vid = 0
    set cin0 = "$&cin"
  end
  if $vid < 0
    set cin_on = "$&cin"
  end
  if $vid > 0
    set cin_off = "$&cin"
  end
end
echo "cin_ff = $cmax"
let dc = abs($cin_on - $cin_off)
echo "cin_delta_ff = $&dc"
echo "cin_balanced_ff = $cin0"

* ---------------------------------------------------------------------------------------
* cal switch on-resistance at vcm (the drop across the switch itself), then R x 4.8 pF
alter vcal dc = $vddv
alter vip dc = 0.41
alter vin dc = 0.4
op
let ron = (v(inp) - v(vcm))/abs(i(vip))/1e3
echo "ron_cal_kohm = $&ron"
let tau = ron*1e3*4.8e-12*1e9
echo "tau_cal_ns = $&tau"
alter vcal dc = 0

* ---------------------------------------------------------------------------------------
* trip at cm 0 V, code 32, for the equaliser runs (code 32 is still set from the carry check)
set t = 0
foreach it 1 2 3
  let x = $t/2
  alter vip dc = $&x
  let x = 0 - $t/2
  alter vin dc = $&x
  op
  let d0 = v(pop) - v(pon)
  set d0 = "$&d0"
  let x = $t/2 + 0.25e-3
  alter vip dc = $&x
  let x = 0 - $t/2 - 0.25e-3
  alter vin dc = $&x
  op
  let g = (v(pop) - v(pon) - $d0)/0.5e-3
  set g = "$&g"
  let dt = 0 - $d0/$g
  let dt = dt - (dt gt 5e-3)*(dt - 5e-3) - (dt lt -5e-3)*(dt + 5e-3)
  let t = $t + dt
  set t = "$&t"
end
set trip_0_32 = "$t"
set gain_0_32 = "$g"
set trip_4_32 = "$trip_c0_32"
set gain_4_32 = "$gain_c0_32"

* ---------------------------------------------------------------------------------------
* equaliser's own offset: a falling clock edge at 5 ns, eq high for the next 10 ns, the input at the trip
* throughout (code 32). What is left at the rising edge 35.7 ns after the falling one, referred to the input
* through the DC gain, is what the release's charge does to the trip. The gain at the latch's edge with the
* real equaliser and latch clock comes from benches/decision.sp.
set eqshift_max = 0
foreach cmi 4 0
  let cmv = $cmi/10
  set cm = "$&cmv"
  if $cmi = 4
    set tr = "$trip_4_32"
    set gdc = "$gain_4_32"
  else
    set tr = "$trip_0_32"
    set gdc = "$gain_0_32"
  end
  let x = $cm + $tr/2
  alter vip dc = $&x
  let x = $cm - $tr/2
  alter vin dc = $&x
  alter @veq[pulse] = [ 0 $vddv 5n 50p 50p 10n 1 ]
  tran 0.1n 40.7n 0 0.2n
  let vd = v(pop) - v(pon)
  let vend = vd[length(vd) - 1]
  let sh = 0 - vend/$gdc*1e3
  echo "  cm $cm: release offset $&sh mV"
  if abs(sh) > $eqshift_max
    let x = abs(sh)
    set eqshift_max = "$&x"
  end
  destroy all
end
echo "eq_offset_shift_mv = $eqshift_max"
alter @veq[pulse] = [ 0 0 5n 50p 50p 10n 1 ]

* ---------------------------------------------------------------------------------------
* noise at cm 0.4 and 0 V and trim codes 0, 32 and 63, each at its own trip. Each spectrum (input-referred and
* output density from 100 Hz to 10 GHz) goes to noise_cmC_codeK.txt, from which the preamp command bench takes
* the white density and the flicker for the noise at the latch's edge; the DC gain there goes with it. At the end
* codes the units sit on one side, so the noise of their gate line reaches the difference.
foreach cmi 4 0
  let cmv = $cmi/10
  set cm = "$&cmv"
  foreach code 0 32 63
    let c = $code
    let b0 = c - 2*floor(c/2)
    let b1 = floor(c/2) - 2*floor(c/4)
    let b2 = floor(c/4) - 2*floor(c/8)
    let b3 = floor(c/8) - 2*floor(c/16)
    let b4 = floor(c/16) - 2*floor(c/32)
    let b5 = floor(c/32) - 2*floor(c/64)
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
    if $cmi = 4
      if $code = 0
        set tr = "$trip_4_0"
      end
      if $code = 32
        set tr = "$trip_4_32"
      end
      if $code = 63
        set tr = "$trip_4_63"
      end
    else
      if $code = 0
        set tr = "$trip_0_0"
      end
      if $code = 32
        set tr = "$trip_0_32"
      end
      if $code = 63
        set tr = "$trip_0_63"
      end
    end
    let x = $cm + $tr/2 + 0.25e-3
    alter vip dc = $&x
    let x = $cm - $tr/2 - 0.25e-3
    alter vin dc = $&x
    op
    let d1 = v(pop) - v(pon)
    set d1 = "$&d1"
    let x = $cm + $tr/2 - 0.25e-3
    alter vip dc = $&x
    let x = $cm - $tr/2 + 0.25e-3
    alter vin dc = $&x
    op
    let g = ($d1 - (v(pop) - v(pon)))/1e-3
    echo "noise_gain_cm{$cmi}_code{$code} = $&g"
    let x = $cm + $tr/2
    alter vip dc = $&x
    let x = $cm - $tr/2
    alter vin dc = $&x
    op
    destroy all
    noise v(pop,pon) vip dec 10 100 10e9
    setplot noise1
    wrdata noise_cm{$cmi}_code{$code}.txt inoise_spectrum onoise_spectrum
    destroy all
  end
end
.endc
.end
