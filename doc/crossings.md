# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI, with
`make crossings` on commit 4c74071 (2026-12-25, schematic blocks with the DAC array extracted from its layout, no
mismatch). The corners are those of `benches/crossings.toml`: ff at 1.08 V and 85 C, ss at 1.32 V and -40 C, ss
transistors with bcs passives at 1.08 V and -40 C, ff transistors with wcs passives at 1.32 V and 85 C, and sf and
fs transistors at 1.2 V at -40 C and 85 C. Passives follow the transistors where the corner does not cross them.
The benches are preamp (with the latch's noise), comparator, eqpulse, bootstrap, dacdrv, cp and startup; the
whole-ADC dc deck ran once at ff, 1.08 V, 85 C.

Every bench finished at every crossing. One row missed there and was mended, and the others that miss are
known:

- comparator_memory read 0 at ss, 1.32 V, -40 C: the equaliser's pulse ended too early for the preamplifier's
  recovery there (doc/failures.md). With the pulse generator's MIM grown from a 6.2u to a 7u square the check is
  right at every cold crossing (table below), and the case is kept as the row comparator_memory_high_supply.
- bootstrap_stress misses everywhere, as at the three sign-off corners (`signoff/pending`).
- bootstrap_leak_overrange is a reported row with the condition stated in the datasheet.
- preamp_power and eqpulse_power exceed their budgets at the fast, high-supply crossings; both are budgets at tt.
- The comparator's noise reads 246.5 uV at ff, 1.08 V, 85 C, inside the 250 uV of the row's corners but with
  little margin; the preamplifier's own noise is the larger part there.

## The whole ADC at ff, 1.08 V, 85 C

The eight DC inputs from -0.75 to +0.75 V converted to codes 25, 164, 303, 442, 581, 720, 859 and 998: code error
7 LSB, line error 0.0003 LSB, analog power 81.7 uW, least top-plate voltage -0.045 V. Every row of the dc bench is
met there.

## Block rows at the crossings

Each row's figure at each crossing, written by `make crossings` (build/crossings/table.md) from the values that
the run left, with the pulse generator's 6.2u MIM:

| row | ff_1v08_hot | ss_1v32_cold | ss_bcs_1v08_cold | ff_wcs_1v32_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| ready | 53.27 | 53.27 | 53.27 | 53.26 | 53.27 | 53.27 | 53.27 | 53.27 |
| cp_ratio_p | 1.304 | 1.146 | 1.311 | 1.142 | 1.227 | 1.21 | 1.226 | 1.211 |
| cp_ratio_n | 1.308 | 1.102 | 1.268 | 1.135 | 1.184 | 1.189 | 1.179 | 1.194 |
| bootstrap_ron | 715.6 | 453.6 | 873.8 | 479.6 | 580.9 | 645.6 | 508.2 | 579.7 |
| bootstrap_track | 35.18 | 27.53 | 43 | 27.5 | 30.89 | 35.58 | 28.17 | 33.52 |
| bootstrap_droop | 0.1579 | 0.01653 | 0.01225 | 0.1361 | 0.0162 | 0.02378 | 0.0148 | 0.07345 |
| bootstrap_stress | 1.023 | 1.023 | 1.037 | 1.019 | 1.026 | 1.023 | 1.025 | 1.021 |
| bootstrap_leak | 2.457 | 0.166 | 0.08725 | 2.547 | 0.1403 | 0.2874 | 0.1074 | 1.178 |
| bootstrap_leak_overrange | 12.74 | 0.181 | 0.0844 | 12.75 | 0.161 | 1.063 | 0.1108 | 6.124 |
| bootstrap_power | 0.3027 | 0.4314 | 0.2546 | 0.5083 | 0.3353 | 0.3531 | 0.344 | 0.3527 |
| dacdrv_settle | 11.32 | 8.464 | 11.06 | 8.698 | 7.971 | 10.77 | 6.918 | 11.01 |
| dacdrv_power | 1.943 | 2.236 | 1.804 | 2.437 | 2.026 | 2.069 | 2.02 | 2.056 |
| dacdrv_top_undershoot | -0.001488 | -0.02831 | -0.0003636 | -0.005607 | -0.004054 | -0.002365 | -0.003959 | -0.002355 |
| preamp_gain | 14.06 | 31.31 | 23.3 | 18.84 | 26.22 | 15.81 | 29.34 | 17.86 |
| preamp_gain_decision | 13.51 | 28.96 | 22.06 | 17.52 | 24.87 | 14.91 | 27.8 | 16.86 |
| preamp_eq_offset | 0.000722 | 0.0004487 | 0.0002868 | 0.0005048 | 0.0005446 | 6.24e-05 | 0.000578 | 0.0008359 |
| preamp_out_cm_low | 0.215 | 0.2616 | 0.225 | 0.2445 | 0.2383 | 0.2285 | 0.2487 | 0.2385 |
| preamp_out_cm_high | 0.2151 | 0.2617 | 0.2253 | 0.2445 | 0.2384 | 0.2285 | 0.2488 | 0.2385 |
| preamp_pair_vsd | 0.2446 | 0.3603 | 0.3921 | 0.2197 | 0.3051 | 0.2568 | 0.3489 | 0.3056 |
| preamp_gain_cm_change | 5.394 | 4.618 | 2.379 | 9.204 | 5.358 | 5.534 | 4.446 | 4.131 |
| preamp_tail_headroom | 0.3092 | 0.4001 | 0.1605 | 0.5514 | 0.3506 | 0.4105 | 0.2976 | 0.3535 |
| trim_step | 0.6411 | 0.631 | 0.5471 | 0.6712 | 0.6405 | 0.6441 | 0.6302 | 0.6315 |
| trim_range | 19.87 | 19.56 | 17.02 | 20.81 | 19.85 | 19.96 | 19.53 | 19.58 |
| trim_carry | 0.004315 | 0.005759 | 0.1127 | 0.007049 | 0.006082 | 0.003932 | 0.004849 | 0.004589 |
| cal_half_step | 0.4965 | 0.4997 | 0.5322 | 0.4996 | 0.4983 | 0.4976 | 0.4991 | 0.4976 |
| preamp_cin | 11.19 | 12.42 | 11.83 | 11.75 | 12.54 | 11.2 | 12.51 | 11.17 |
| preamp_cin_change | 4.792 | 4.361 | 4.313 | 4.78 | 4.491 | 4.708 | 4.425 | 4.635 |
| cal_settling | 24.71 | 15.2 | 86.25 | 10.91 | 24.7 | 21.61 | 18.21 | 16.9 |
| noise | 246.5 | 152.5 | 164.1 | 212.2 | 158.5 | 232.1 | 156.7 | 227.9 |
| latch_undecided | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| preamp_power | 62.52 | 70.16 | 55.87 | 75.9 | 63.31 | 63.94 | 69.51 | 69.75 |
| decision_time | 1.27 | 0.9681 | 1.644 | 0.9265 | 1.021 | 1.214 | 1.04 | 1.243 |
| offset_vs_cm | 0.004543 | 0.001618 | 0.001609 | 0.004991 | 0.001714 | 0.001633 | 0.001709 | 0.003037 |
| dac_step_correct | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| dac_step_margin | 34.37 | 34.63 | 34.02 | 34.69 | 34.56 | 34.39 | 34.63 | 34.46 |
| latch_power | 6.489 | 7.262 | 4.298 | 13.33 | 6.287 | 7.235 | 6.112 | 6.934 |
| comparator_memory | 1 | 0 | 1 | 1 | 1 | 1 | 1 | 1 |
| comparator_memory_bias | 0.01169 | 0.2558 | 0.06223 | 0.1486 | 0.1637 | 0.02635 | 0.1311 | 0.01817 |
| comparator_gain_edge | 13.21 | 28.13 | 20.79 | 17.31 | 24.85 | 13.94 | 27.53 | 15.32 |
| eq_after_dac | 6.21 | 5.781 | 6.659 | 7.355 | 4.905 | 7.93 | 5.77 | 8.729 |
| eqpulse_power | 3.697 | 3.199 | 1.556 | 9.167 | 2.619 | 4.186 | 2.619 | 4.188 |

## The memory check after the MIM change

`signoff sim benches/crossings.toml comparator eqpulse --corner ss_1v32_cold,ss_cold,sf_cold,fs_cold`, with the 7u
MIM, schematic, 2026-12-25:

| row | ss_1v32_cold | ss_cold | sf_cold | fs_cold |
|---|---|---|---|---|
| decision_time | 0.9729 | 1.692 | 1.024 | 1.046 |
| comparator_memory | 1 | 1 | 1 | 1 |
| comparator_memory_bias | 0.1053 | 0.04299 | 0.06348 | 0.04852 |
| comparator_gain_edge | 27 | 16.14 | 24.13 | 26.6 |
| eq_after_dac | 8.697 | 13.7 | 7.593 | 8.575 |
