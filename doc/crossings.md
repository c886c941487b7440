# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, outside CI, with
the two commands of `make crossings` on 2026-12-25 (commit 1ff3de3, schematic blocks with the DAC array extracted from its
layout, no mismatch). The corners are those of `benches/crossings.toml`: ff at 1.08 V and 85 C, ss at 1.32 V and
-40 C, ss transistors with bcs passives at 1.08 V and -40 C, ff transistors with wcs passives at 1.32 V and 85 C, and
sf and fs transistors at 1.2 V at -40 C and 85 C. Passives follow the transistors where the corner does not cross
them. The benches are preamp, comparator, bootstrap, dacdrv, cp and startup; the whole-ADC dc deck ran once at ff,
1.08 V, 85 C.

Every bench finished at every crossing, the start-up run at ss, 1.32 V, -40 C included (it stopped with "timestep
too small" in the first circuit). One row misses, and one missed until it was mended:

- bootstrap_stress misses everywhere, as at the three sign-off corners (three attempts are recorded in
  `doc/sar_bootstrap.md`; the row stands in `signoff/pending`).
- preamp_gain read 7.44 at ff, 1.08 V, 85 C with the first sizes of the two-stage preamplifier. The bias current
  is 17 % lower there, so the second stage's resistor voltage and its gain fell with it. The second stage's sinks
  now carry more of its current (doc/sar_comparator.md), the gain reads 8.38 there, and the case is kept as the
  row preamp_gain_low_supply (ff_hot at vdd 1.08 V) of `signoff/hibiscus.toml`.

## The whole ADC at ff, 1.08 V, 85 C

The eight DC inputs from -0.75 to +0.75 V converted to codes 25, 164, 303, 442, 581, 720, 859 and 998: code error
7 LSB, line error 0.0003 LSB, analog power 59.7 uW, least top-plate voltage -0.045 V. Every row of the dc bench is
met there.

## Block rows at the crossings

The figures of the block benches, each the bench's own figure at that corner (startup, offset and ready with
no mismatch):

| row | unit | ff_1v08_hot | ss_1v32_cold | ss_bcs_1v08_cold | ff_wcs_1v32_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| ready | cycles | 53.27 | 53.27 | 53.27 | 53.26 | 53.27 | 53.27 | 53.27 | 53.27 |
| cp_ratio_p | % | 1.298 | 1.146 | 1.311 | 1.138 | 1.215 | 1.204 | 1.216 | 1.204 |
| cp_ratio_n | % | 1.309 | 1.103 | 1.268 | 1.137 | 1.184 | 1.19 | 1.181 | 1.195 |
| bootstrap_ron | ohm | 715.7 | 453.6 | 874.5 | 479.6 | 580.8 | 645.5 | 508.3 | 579.7 |
| bootstrap_track | ns | 35.21 | 27.63 | 42.75 | 27.74 | 30.62 | 35.65 | 28.14 | 33.34 |
| bootstrap_droop | LSB | 0.148 | 0.004362 | 0.003613 | 0.1246 | 0.003077 | 0.01057 | 0.003485 | 0.06355 |
| bootstrap_stress | V/V | 1.023 | 1.023 | 1.037 | 1.019 | 1.026 | 1.023 | 1.025 | 1.021 |
| bootstrap_leak | nA | 2.348 | 0.07889 | 0.04919 | 2.378 | 0.07518 | 0.1165 | 0.07631 | 1.065 |
| bootstrap_power | uW | 0.3028 | 0.4311 | 0.2547 | 0.5083 | 0.3354 | 0.3533 | 0.344 | 0.3527 |
| dacdrv_settle | ns | 11.32 | 8.464 | 11.06 | 8.698 | 7.971 | 10.77 | 6.918 | 11.01 |
| dacdrv_power | uW | 1.943 | 2.236 | 1.804 | 2.437 | 2.026 | 2.069 | 2.02 | 2.056 |
| dacdrv_top_undershoot | V | -0.001488 | -0.02831 | -0.0003636 | -0.005607 | -0.004054 | -0.002365 | -0.003959 | -0.002355 |
| preamp_gain | V/V | 8.376 | 17.71 | 12.88 | 11.01 | 14.73 | 9.153 | 16.58 | 10.29 |
| preamp_gain_low_supply | V/V | 8.376 | 14.93 | 12.88 | 9.447 | 13.47 | 8.287 | 15.2 | 9.332 |
| preamp_out_cm_low | V | 0.215 | 0.262 | 0.2254 | 0.2444 | 0.2386 | 0.2285 | 0.2489 | 0.2384 |
| preamp_out_cm_high | V | 0.215 | 0.262 | 0.2255 | 0.2444 | 0.2387 | 0.2285 | 0.249 | 0.2384 |
| preamp_pair_vsd | V | 0.24 | 0.3768 | 0.4031 | 0.2132 | 0.3207 | 0.2567 | 0.3589 | 0.2993 |
| preamp_gain_cm_change | % | 4.93 | 2.958 | 1.471 | 7.263 | 3.435 | 4.508 | 2.805 | 3.594 |
| preamp_tail_headroom | V | 0.3091 | 0.4 | 0.1605 | 0.5513 | 0.3505 | 0.4104 | 0.2975 | 0.3535 |
| trim_step | mV | 0.6304 | 0.4685 | 0.4577 | 0.6366 | 0.4726 | 0.6106 | 0.4898 | 0.6317 |
| trim_range | mV | 19.54 | 14.52 | 14.2 | 19.73 | 14.65 | 18.93 | 15.18 | 19.58 |
| trim_carry | steps | 0.003665 | 0.004906 | 0.03006 | 0.006306 | 0.005877 | 0.00372 | 0.003171 | 0.005557 |
| cal_half_step | steps | 0.4989 | 0.4957 | 0.503 | 0.4983 | 0.4955 | 0.4995 | 0.4995 | 0.496 |
| preamp_cin | fF | 10.18 | 10.74 | 10.4 | 10.44 | 10.91 | 10.07 | 10.87 | 10.02 |
| preamp_cin_change | fF | 4.851 | 4.449 | 4.435 | 4.833 | 4.608 | 4.796 | 4.479 | 4.677 |
| cal_settling | ns | 24.71 | 15.2 | 86.26 | 10.91 | 24.7 | 21.61 | 18.21 | 16.9 |
| noise | uV rms | 179.3 | 105 | 116.4 | 155.1 | 111.6 | 172.2 | 107.9 | 165.9 |
| preamp_power | uW | 45.78 | 51.2 | 40.98 | 55.44 | 46.2 | 46.86 | 50.7 | 51.09 |
| decision_time | ns | 1.308 | 1.005 | 1.692 | 0.9641 | 1.054 | 1.243 | 1.084 | 1.278 |
| offset_vs_cm | mV | 0.0008614 | 0.001193 | 0.0008215 | 0.001126 | 0.00117 | 0.00225 | 0.00111 | 0.001169 |
| dac_step_correct | 1 = correct | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| dac_step_margin | ns | 34.32 | 34.57 | 33.95 | 34.59 | 34.52 | 34.33 | 34.58 | 34.4 |
| latch_power | uW | 3.148 | 4.031 | 2.869 | 4.787 | 3.516 | 3.62 | 3.445 | 3.587 |
