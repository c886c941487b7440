trim_temp: the comparator trimmed at one end of the temperature range and read at the other
* The comparator on vcm from sar_vcm, its inputs driven about vcm by the bench (no array: at DC the plates add
* nothing). At the first temperature the bench searches the trim word as the controller does, with cal = 1 and
* both inputs at vcm, one decision a bit (the runs are noise-free, so no vote). At the second it reads the trip
* with cal = 0 by bisection over +-2 mV, twice the row's limit, so that a trip past the limit still reads past it
* (7 decisions, 31 uV). Both ways: -40 C to 85 C, then 85 C to -40 C.
* Each decision is a short transient from the operating point: clk low (reset), then high, outp read 31.5 ns later
* (as a 55 % low phase would read it), since the latch decides only after sar_clkdelay's delay.
.include ../analog/sar_comparator.spice

* supplies
VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
Rref vrefs vref 50
Xvcm vref vcm 0 sar_vcm
Xwvc vcm 0 cparasitic c=40f

* clock and reset
Vck ckraw 0 pulse(0 {vdd} 5n 1n 1n 100n 200n)
Rck ckraw ckin 50
Xckb clk ckin vdd 0 sg13g2_buf_4

* stimulus
Vvd vd 0 0
Bip inp 0 V = v(vcm) + 0.5*v(vd)
Bin inn 0 V = v(vcm) - 0.5*v(vd)
Vcal cal 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* device
Xcmp inp inn vcm vref cal clk outp outn t5 t4 t3 t2 t1 t0 vdd 0 sar_comparator
Xlp outp 0 cparasitic c=10f
Xln outn 0 cparasitic c=10f

* analysis
.control
set noaskquit
set tcold = -40
set thot = 85
op
let vddv = v(vdd)
set vddv = "$&vddv"
let half = vddv/2
set half = "$&half"
save v(outp)

* way 0: trimmed at -40 C, read at 85 C; way 1 the other way round
foreach way 0 1
  if $way = 0
    option temp = $tcold
  else
    option temp = $thot
  end

* trim search at the first temperature
  alter vcal dc = $vddv
  alter vvd dc = 0
  set code = 0
  foreach w 32 16 8 4 2 1
    let c = $code + $w
    set try = "$&c"
    let r = c
    foreach b 0 1 2 3 4 5
      let x = (r - 2*floor(r/2))*$vddv
      alter vt$b dc = $&x
      let r = floor(r/2)
    end
    tran 0.2n 37n 0 0.5n
    meas tran dec find v(outp) at=37n
    if dec > $half
      set code = "$try"
    end
    destroy all
  end

* the trip at the other temperature with that word
  let r = $code
  foreach b 0 1 2 3 4 5
    let x = (r - 2*floor(r/2))*$vddv
    alter vt$b dc = $&x
    let r = floor(r/2)
  end
  alter vcal dc = 0
  if $way = 0
    option temp = $thot
  else
    option temp = $tcold
  end
  set lo = -2e-3
  set hi = 2e-3
  foreach step 1 2 3 4 5 6 7
    let mid = ($lo + $hi)/2
    alter vvd dc = $&mid
    tran 0.2n 37n 0 0.5n
    meas tran dec find v(outp) at=37n
    if dec > $half
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
    destroy all
  end

* figures
  let trip = ($lo + $hi)/2*1e3
  echo "trim_code_{$way} = $code"
  echo "residual_{$way}_mv = $&trip"
end
.endc
.end
