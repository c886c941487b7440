capdac_weights: each bit's weight and the top-plate parasitic of the array alone
* Both top plates float (1 Tohm to 0.4 V for the operating point). The p bottom plates step from 0 to vref one
* bit at a time (bit 7 at 100 ns .. the last unit at 900 ns), then the n side from 1100 ns. Each step moves the
* top plate by vref x Cbit / (Ctot + Cp), so the sum of the steps gives Cp / Ctot, and each step over the mean
* unit step gives the bit's weight in units.

* supplies
Vref vref 0 {vref}
Vmid mid 0 0.4
Rtp topp mid 1T
Rtn topn mid 1T

* stimulus
Vbp7 bp7 0 PWL(0 0 100n 0 101n {vref})
Vbp6 bp6 0 PWL(0 0 200n 0 201n {vref})
Vbp5 bp5 0 PWL(0 0 300n 0 301n {vref})
Vbp4 bp4 0 PWL(0 0 400n 0 401n {vref})
Vbp3 bp3 0 PWL(0 0 500n 0 501n {vref})
Vbp2 bp2 0 PWL(0 0 600n 0 601n {vref})
Vbp1 bp1 0 PWL(0 0 700n 0 701n {vref})
Vbp0 bp0 0 PWL(0 0 800n 0 801n {vref})
Vbpu bpu 0 PWL(0 0 900n 0 901n {vref})
Vbn7 bn7 0 PWL(0 0 1100n 0 1101n {vref})
Vbn6 bn6 0 PWL(0 0 1200n 0 1201n {vref})
Vbn5 bn5 0 PWL(0 0 1300n 0 1301n {vref})
Vbn4 bn4 0 PWL(0 0 1400n 0 1401n {vref})
Vbn3 bn3 0 PWL(0 0 1500n 0 1501n {vref})
Vbn2 bn2 0 PWL(0 0 1600n 0 1601n {vref})
Vbn1 bn1 0 PWL(0 0 1700n 0 1701n {vref})
Vbn0 bn0 0 PWL(0 0 1800n 0 1801n {vref})
Vbnu bnu 0 PWL(0 0 1900n 0 1901n {vref})

* device
Xdut topp topn bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpu bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnu 0 sar_capdac

* analysis
.control
save topp topn vref
tran 1n 2000n
meas tran vrefv find v(vref) at=50n
let worst = 0
let cpmax = 0
let j = 0
foreach side p n
  let t0 = 100n + j*1000n
  let steps = vector(9)
  let i = 0
  foreach b 7 6 5 4 3 2 1 0 u
    let ta = t0 + i*100n - 5n
    let tb = t0 + i*100n + 50n
    meas tran va find v(top{$side}) at=$&ta
    meas tran vb find v(top{$side}) at=$&tb
    let steps[i] = vb - va
    let i = i + 1
  end
  let total = 9 * mean(steps)
  let ideal = vector(9)
  let ideal[0] = 128
  let ideal[1] = 64
  let ideal[2] = 32
  let ideal[3] = 16
  let ideal[4] = 8
  let ideal[5] = 4
  let ideal[6] = 2
  let ideal[7] = 1
  let ideal[8] = 1
  let weights = 256 * steps / total
  let errors = abs(weights - ideal)
  let i = 0
  foreach b 7 6 5 4 3 2 1 0 u
    let w = weights[i]
    echo "weight_{$side}{$b}_units = $&w"
    let i = i + 1
  end
  let err = vecmax(errors)
  let cp = (vrefv / total - 1) * 100
  echo "weight_err_{$side}_units = $&err"
  echo "cp_array_{$side}_pct = $&cp"
  if err > worst
    let worst = err
  end
  if cp > cpmax
    let cpmax = cp
  end
  let j = j + 1
end
echo "weight_err_units = $&worst"
echo "cp_array_pct = $&cpmax"
.endc
.end
