# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI, with
`make crossings` on commit ddaf07a (2026-12-26; the working tree differed from it only in documents and the plot
script), schematic blocks with the DAC array extracted from its layout, no mismatch. The corners are those of
`benches/crossings.toml`: ff at 1.08 V and 85 C, ss at 1.32 V and -40 C, ff at 1.32 V and -40 C (where the
equaliser's pulse is shortest), ss transistors with bcs passives at 1.08 V and -40 C, ff transistors with wcs
passives at 1.32 V and 85 C, and sf and fs transistors at 1.2 V at -40 C and 85 C. Passives follow the transistors
where the corner does not cross them. The benches are preamp (with the noise at the latch's edge, an estimate from
the noise equation of `doc/sar_comparator.md`), comparator (with the memory check at vdd 1.32 V and the clock low
for 45 % and 55 % of the period, and the settling margin before the read at 55 %), eqpulse, clkdelay, bootstrap,
dacdrv, cp and startup; the whole-ADC dc deck ran once at ff, 1.08 V, 85 C.

Every bench gave its figures at every crossing. On commit 8999196 the preamp's decision deck had stopped on
ngspice's least time step at ss, 1.32 V, -40 C; the bench now runs such a deck again with a tighter step cap
(`doc/failures.md`, "Decision deck"), and in this run it ran through.

What the comparator's timing needs holds at every crossing:

- noise at the latch's edge, worst of common mode 0.4 and 0 V and trim codes 0, 32 and 63: 141.8 to 231.3 uV
  against 250 uV, the most at ff, 1.08 V, 85 C (an estimate);
- the preamp's gain at the latch's edge: 16.5 at the least (ff, 1.08 V, 85 C), against 8;
- the decision settled before the controller's read, with the clock low for 55 % of the period: 7.6 to 12.7 ns
  against 5 ns (table below);
- the memory check at vdd 1.32 V with the clock low for 45 % and for 55 % of the period: right in all 18 runs;
- the latch clock's delay: 18.7 to 23.6 ns on the rising edge (15 to 25 ns), at most 0.21 ns on the falling edge.

The rows that miss there are known:

- bootstrap_stress misses everywhere, as at the three sign-off corners (`signoff/pending`).
- The power rows are budgets at tt and read over them at the fast, high-supply crossings: preamp_power 71.1 to
  94.1 uW at five crossings against 70 uW (the bias current is a voltage across an rppd resistor, 3.2 uA at ff_hot
  against 2.6 uA at tt, `doc/sar_comparator.md`), and at ff, 1.32 V, -40 C and ff, wcs, 1.32 V, 85 C latch_power
  16.8 and 21.5 uW against 15, eqpulse_power 5.2 and 11.0 against 5, clkdelay_power 6.2 and 7.2 against 5.
- bootstrap_leak_overrange is a reported row with the condition stated in the datasheet.

## The whole ADC at ff, 1.08 V, 85 C

The eight DC inputs from -0.75 to +0.75 V converted to codes 25, 164, 303, 442, 581, 720, 859 and 998: code error
7 LSB, line error 0.0003 LSB, gain error +1.35 %, the model's codes on the same inputs equal (0 LSB), analog power
87.2 uW, least top-plate voltage -0.045 V. Every row of the dc bench is met there.

## Block rows at the crossings

Each row's figure at each crossing, written by `make crossings` (build/crossings/table.md) from the values that
the run left:

| row | ff_1v08_hot | ss_1v32_cold | ff_1v32_cold | ss_bcs_1v08_cold | ff_wcs_1v32_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| ready | 53.27 | 53.27 | 53.26 | 53.27 | 53.26 | 53.27 | 53.27 | 53.27 | 53.27 |
| cp_ratio_p | 1.317 | 1.159 | 1.309 | 1.327 | 1.154 | 1.245 | 1.222 | 1.237 | 1.223 |
| cp_ratio_n | 1.321 | 1.114 | 1.295 | 1.281 | 1.146 | 1.197 | 1.2 | 1.192 | 1.205 |
| bootstrap_ron | 715.6 | 453.5 | 418.2 | 869.6 | 479.5 | 580.8 | 645.5 | 508.3 | 579.7 |
| bootstrap_track | 35.16 | 27.81 | 20.01 | 42.97 | 27.63 | 30.61 | 35.34 | 28.01 | 33.39 |
| bootstrap_droop | 0.1538 | 0.01031 | 0.009826 | 0.007468 | 0.1313 | 0.01065 | 0.01957 | 0.00926 | 0.07077 |
| bootstrap_stress | 1.023 | 1.023 | 1.025 | 1.037 | 1.019 | 1.026 | 1.023 | 1.025 | 1.021 |
| bootstrap_leak | 2.425 | 0.09114 | 0.08784 | 0.05951 | 2.501 | 0.07511 | 0.2553 | 0.07566 | 1.162 |
| bootstrap_leak_overrange | 12.73 | 0.1046 | 0.1855 | 0.06527 | 12.74 | 0.08896 | 1.049 | 0.1094 | 6.115 |
| bootstrap_power | 0.3028 | 0.4312 | 0.4044 | 0.2546 | 0.5083 | 0.3353 | 0.3532 | 0.3438 | 0.3527 |
| dacdrv_settle | 11.32 | 8.464 | 6.063 | 11.06 | 8.698 | 7.971 | 10.77 | 6.918 | 11.01 |
| dacdrv_power | 1.943 | 2.236 | 1.923 | 1.804 | 2.437 | 2.026 | 2.069 | 2.02 | 2.056 |
| dacdrv_top_undershoot | -0.001488 | -0.02831 | -0.006964 | -0.0003636 | -0.005607 | -0.004054 | -0.002365 | -0.003959 | -0.002355 |
| preamp_gain | 16.78 | 36.91 | 32.53 | 27.81 | 22.3 | 30.93 | 18.7 | 34.61 | 21.27 |
| preamp_gain_decision | 16.48 | 36.23 | 32.23 | 27.37 | 21.83 | 30.53 | 18.3 | 34.07 | 20.66 |
| preamp_eq_offset | 0.0002049 | 1.673e-05 | 8.94e-05 | 0.001546 | 0.0005229 | 2.104e-05 | 0.0001275 | 2.812e-05 | 0.0009244 |
| preamp_out_cm_low | 0.2116 | 0.2651 | 0.256 | 0.2302 | 0.2385 | 0.2419 | 0.2278 | 0.2489 | 0.2345 |
| preamp_out_cm_high | 0.2116 | 0.2652 | 0.2561 | 0.2304 | 0.2385 | 0.242 | 0.2278 | 0.2491 | 0.2345 |
| preamp_pair_vsd | 0.2542 | 0.3693 | 0.2897 | 0.3992 | 0.2293 | 0.3146 | 0.2662 | 0.3582 | 0.3151 |
| preamp_gain_cm_change | 5.701 | 5.061 | 7.316 | 2.768 | 9.526 | 5.771 | 5.895 | 4.873 | 4.535 |
| preamp_tail_headroom | 0.3005 | 0.3914 | 0.4698 | 0.152 | 0.5427 | 0.3418 | 0.4019 | 0.2888 | 0.3448 |
| trim_step | 0.6328 | 0.6396 | 0.6863 | 0.591 | 0.666 | 0.6466 | 0.6384 | 0.6387 | 0.6276 |
| trim_range | 19.61 | 19.82 | 21.27 | 18.32 | 20.64 | 20.04 | 19.79 | 19.8 | 19.46 |
| trim_carry | 0.00345 | 0.004817 | 0.004936 | 0.002857 | 0.005561 | 0.00588 | 0.003368 | 0.00617 | 0.003869 |
| cal_half_step | 0.4996 | 0.4977 | 0.4989 | 0.4983 | 0.4978 | 0.4987 | 0.4984 | 0.4969 | 0.4979 |
| preamp_cin | 12.04 | 13.41 | 14.09 | 12.72 | 12.72 | 13.51 | 12.06 | 13.48 | 12.04 |
| preamp_cin_change | 4.799 | 4.393 | 4.595 | 4.336 | 4.779 | 4.523 | 4.707 | 4.472 | 4.652 |
| cal_settling | 24.71 | 15.2 | 10.28 | 86.25 | 10.91 | 24.7 | 21.61 | 18.21 | 16.9 |
| noise | 231.3 | 141.8 | 147.2 | 155.1 | 202.8 | 147.3 | 217 | 145.7 | 210.9 |
| latch_undecided | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| preamp_power | 63.77 | 71.82 | 94.07 | 57.06 | 77.46 | 64.8 | 65.24 | 71.1 | 71.14 |
| decision_time | 1.224 | 0.932 | 0.7128 | 1.591 | 0.8869 | 0.9848 | 1.164 | 1.007 | 1.193 |
| offset_vs_cm | 0.01325 | 0.001798 | 0.002386 | 0.002365 | 0.001842 | 0.001793 | 0.02093 | 0.01372 | 0.01323 |
| dac_step_correct | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| dac_step_margin | 15.05 | 11.5 | 16.26 | 14.09 | 11.21 | 11.98 | 11.23 | 15.14 | 14.46 |
| latch_power | 10.59 | 12.1 | 16.79 | 7.019 | 21.52 | 10.81 | 11.81 | 10.4 | 11.32 |
| comparator_memory | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| comparator_memory_bias | -0.001337 | 0.006938 | 0.005983 | -0.001331 | 0.002078 | 0.0023 | -0.00134 | 0.003138 | -0.001334 |
| eq_after_dac | 9.892 | 8.697 | 5.33 | 10.33 | 10.77 | 7.593 | 11.92 | 8.575 | 12.92 |
| eqpulse_power | 4.313 | 3.667 | 5.245 | 1.698 | 10.96 | 3.022 | 4.857 | 2.998 | 4.825 |
| clkdelay_rise | 19.38 | 23.24 | 18.68 | 19.99 | 23.56 | 22.65 | 23.21 | 19.56 | 20.06 |
| clkdelay_fall | 0.1371 | 0.1333 | 0.0925 | 0.2129 | 0.0988 | 0.1323 | 0.1368 | 0.1392 | 0.144 |
| clkdelay_power | 3.7 | 4.432 | 6.216 | 2.558 | 7.167 | 3.856 | 4.291 | 3.79 | 4.166 |

The rows run at a condition of their own at each crossing, which the generated table leaves out, from the same
run's values (build/crossings/blocks/spec/values.csv):

| row | ff_1v08_hot | ss_1v32_cold | ff_1v32_cold | ss_bcs_1v08_cold | ff_wcs_1v32_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| settle_margin (ns), clock low 55 % | 11.47 | 7.92 | 12.69 | 10.51 | 7.63 | 8.40 | 7.66 | 11.56 | 10.88 |
| preamp_gain_low_supply (V/V), vdd 1.08 V | 16.8 | 31.9 | 28.7 | 27.8 | 18.9 | 28.6 | 16.7 | 32.1 | 19.1 |
| comparator_memory_high_supply, vdd 1.32 V, clock low 45 % and 55 % | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
