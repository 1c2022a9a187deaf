# Crossings of the supply and temperature ranges

The locked corners pair the slow transistors with low supply and cold, and the fast ones with high
supply and heat. The crossings below pair them the other way, and set the MIM capacitors and
resistors against the MOS corner. Each block's short testbench is run once at each crossing and held
to its own rows, with the same limits as in the sign-off. The whole-circuit testbenches (tone and
multitone) are not run here.

These are runs of the schematic, with the half-delay cell (H1 to H3) from its extracted layout, of
commit 3cbc69f, made on 2026-12-24 with signoff 1.6c. They are outside CI, and `make crossings`
repeats them (about 23 minutes with 2 testbenches at a time). Figures and results are the sign-off's
own, read from each run's table. The calibration testbench runs two mismatch samples for the bias
trim row, the fewest the sign-off takes, and nominal devices for its other rows. The noise row is
set at typical only in the specification, so at the crossings it is shown for information.

| Crossing | MOS | Supply, V | Temperature, C | Resistors | MIM capacitors |
|---|---|---|---|---|---|
| slow | ss | 1.08 | -40 | wcs | wcs |
| fast_1p08v_125c | ff | 1.08 | 125 | bcs | bcs |
| slow_1p08v_125c | ss | 1.08 | 125 | wcs | wcs |
| fast_1p32v_m40c | ff | 1.32 | -40 | bcs | bcs |
| slow_mos_bcs_passives | ss | 1.08 | -40 | bcs | bcs |
| fast_mos_wcs_passives | ff | 1.32 | 125 | wcs | wcs |

## Misses

6 of 114 rows are missed.

- hd_linear_settle at fast_1p08v_125c: 0.011286 %, limit at most 0.01
- noise at fast_1p08v_125c: 402.26 uVrms, limit at most 400
- cmp_attach at slow_1p08v_125c: 0.7 %, limit at most 0.5
- hd_slew at fast_1p32v_m40c: 35.265 %, limit at most 35
- cmp_attach at fast_1p32v_m40c: 0.6 %, limit at most 0.5
- dac_span at fast_mos_wcs_passives: 0 LSB, limit at least 1

## Results

### slow

MOS ss at 1.08 V and -40 C, resistors and MIM capacitors wcs.

| Row | Figure | Limit | Worst | Unit | Result |
|---|---|---|---|---|---|
| hd_linear_settle | `settle.tail_pct` | at most 0.01 | 0.00040476 | % | met |
| hd_slew | `settle.slew_pct` | at most 35 | 34.181 | % | met |
| hd_cm_swing | `settle.cm_shift_mv` | at most 5 | 2.5562 | mV | met |
| hd_small_linear_settle | `hd_settle_small.tail_pct` | at most 0.01 | 0 | % | met |
| hd_small_slew | `hd_settle_small.slew_pct` | at most 35 | 29.683 | % | met |
| stability_dm | `stability.pm_deg` | at least 45 | 91.612 | deg | met |
| stability_cm | `stability.cm_pm_deg` | at least 45 | 101.73 | deg | met |
| clock_gap | `clockgen.gap_ns` | at least 2 | 6.541 | ns | met |
| clock_early | `clockgen.early_ns` | at least 1 | 3.2127 | ns | met |
| cmp_attach | `cal_cmp.attach_shift_pct` | at most 0.5 | 0.2 | % | met |
| ramp_leak | `cal_leak.leak_pa` | at most 40 | 0.075616 | pA | met |
| bias_trim | `cal.bias_err_pct` | at most 6 | 0.57951 | % | met on 2 mismatch samples |
| dac_span | `cal.code_margin_lsb` | at least 1 | 9 | LSB | met |
| cal_time | `cal.cycles` | at most 100 | 17.36 | cycles | met |
| ramp_charge | `cal.charge_worst_pct` | at most 0.3 | 0.11653 | % | met |
| startup | `startup.settle_us` | at most 100 | 10.099 | us | met |
| startup_lines | `startup.lines_us` | at most 200 | 29.208 | us | met |
| startup_supply | `startup.supply_ua` | at least 2 | 3.0559 | uA | met |
| noise | `noise.out_uvrms` | at most 400 | 276.14 | uVrms | met |

### fast_1p08v_125c

MOS ff at 1.08 V and 125 C, resistors and MIM capacitors bcs.

| Row | Figure | Limit | Worst | Unit | Result |
|---|---|---|---|---|---|
| hd_linear_settle | `settle.tail_pct` | at most 0.01 | 0.011286 | % | **missed** |
| hd_slew | `settle.slew_pct` | at most 35 | 34.125 | % | met |
| hd_cm_swing | `settle.cm_shift_mv` | at most 5 | 1.0058 | mV | met |
| hd_small_linear_settle | `hd_settle_small.tail_pct` | at most 0.01 | 0.0018333 | % | met |
| hd_small_slew | `hd_settle_small.slew_pct` | at most 35 | 29.487 | % | met |
| stability_dm | `stability.pm_deg` | at least 45 | 88.593 | deg | met |
| stability_cm | `stability.cm_pm_deg` | at least 45 | 102.1 | deg | met |
| clock_gap | `clockgen.gap_ns` | at least 2 | 3.108 | ns | met |
| clock_early | `clockgen.early_ns` | at least 1 | 1.5637 | ns | met |
| cmp_attach | `cal_cmp.attach_shift_pct` | at most 0.5 | 0.1 | % | met |
| ramp_leak | `cal_leak.leak_pa` | at most 40 | 3.5911 | pA | met |
| bias_trim | `cal.bias_err_pct` | at most 6 | 1.2519 | % | met on 2 mismatch samples |
| dac_span | `cal.code_margin_lsb` | at least 1 | 8 | LSB | met |
| cal_time | `cal.cycles` | at most 100 | 17.36 | cycles | met |
| ramp_charge | `cal.charge_worst_pct` | at most 0.3 | 0.036135 | % | met |
| startup | `startup.settle_us` | at most 100 | 16.215 | us | met |
| startup_lines | `startup.lines_us` | at most 200 | 47.965 | us | met |
| startup_supply | `startup.supply_ua` | at least 2 | 5.1875 | uA | met |
| noise | `noise.out_uvrms` | at most 400 | 402.26 | uVrms | **missed** |

### slow_1p08v_125c

MOS ss at 1.08 V and 125 C, resistors and MIM capacitors wcs.

| Row | Figure | Limit | Worst | Unit | Result |
|---|---|---|---|---|---|
| hd_linear_settle | `settle.tail_pct` | at most 0.01 | 0.0054286 | % | met |
| hd_slew | `settle.slew_pct` | at most 35 | 33.636 | % | met |
| hd_cm_swing | `settle.cm_shift_mv` | at most 5 | 2.0527 | mV | met |
| hd_small_linear_settle | `hd_settle_small.tail_pct` | at most 0.01 | 0.00016667 | % | met |
| hd_small_slew | `hd_settle_small.slew_pct` | at most 35 | 28.871 | % | met |
| stability_dm | `stability.pm_deg` | at least 45 | 89.46 | deg | met |
| stability_cm | `stability.cm_pm_deg` | at least 45 | 97.702 | deg | met |
| clock_gap | `clockgen.gap_ns` | at least 2 | 6.335 | ns | met |
| clock_early | `clockgen.early_ns` | at least 1 | 3.0448 | ns | met |
| cmp_attach | `cal_cmp.attach_shift_pct` | at most 0.5 | 0.7 | % | **missed** |
| ramp_leak | `cal_leak.leak_pa` | at most 40 | 0.24268 | pA | met |
| bias_trim | `cal.bias_err_pct` | at most 6 | 1.2781 | % | met on 2 mismatch samples |
| dac_span | `cal.code_margin_lsb` | at least 1 | 9 | LSB | met |
| cal_time | `cal.cycles` | at most 100 | 17.36 | cycles | met |
| ramp_charge | `cal.charge_worst_pct` | at most 0.3 | 0.099244 | % | met |
| startup | `startup.settle_us` | at most 100 | 12.177 | us | met |
| startup_lines | `startup.lines_us` | at most 200 | 45.023 | us | met |
| startup_supply | `startup.supply_ua` | at least 2 | 3.9085 | uA | met |
| noise | `noise.out_uvrms` | at most 400 | 369.25 | uVrms | met |

### fast_1p32v_m40c

MOS ff at 1.32 V and -40 C, resistors and MIM capacitors bcs.

| Row | Figure | Limit | Worst | Unit | Result |
|---|---|---|---|---|---|
| hd_linear_settle | `settle.tail_pct` | at most 0.01 | 0.00069048 | % | met |
| hd_slew | `settle.slew_pct` | at most 35 | 35.265 | % | **missed** |
| hd_cm_swing | `settle.cm_shift_mv` | at most 5 | 0.34318 | mV | met |
| hd_small_linear_settle | `hd_settle_small.tail_pct` | at most 0.01 | 0 | % | met |
| hd_small_slew | `hd_settle_small.slew_pct` | at most 35 | 30.224 | % | met |
| stability_dm | `stability.pm_deg` | at least 45 | 88.119 | deg | met |
| stability_cm | `stability.cm_pm_deg` | at least 45 | 99.073 | deg | met |
| clock_gap | `clockgen.gap_ns` | at least 2 | 2.0875 | ns | met |
| clock_early | `clockgen.early_ns` | at least 1 | 1.048 | ns | met |
| cmp_attach | `cal_cmp.attach_shift_pct` | at most 0.5 | 0.6 | % | **missed** |
| ramp_leak | `cal_leak.leak_pa` | at most 40 | 1.8881 | pA | met |
| bias_trim | `cal.bias_err_pct` | at most 6 | 2.2829 | % | met on 2 mismatch samples |
| dac_span | `cal.code_margin_lsb` | at least 1 | 10 | LSB | met |
| cal_time | `cal.cycles` | at most 100 | 17.36 | cycles | met |
| ramp_charge | `cal.charge_worst_pct` | at most 0.3 | 0.18907 | % | met |
| startup | `startup.settle_us` | at most 100 | 17.351 | us | met |
| startup_lines | `startup.lines_us` | at most 200 | 26.081 | us | met |
| startup_supply | `startup.supply_ua` | at least 2 | 3.9092 | uA | met |
| noise | `noise.out_uvrms` | at most 400 | 293.1 | uVrms | met |

### slow_mos_bcs_passives

MOS ss at 1.08 V and -40 C, resistors and MIM capacitors bcs.

| Row | Figure | Limit | Worst | Unit | Result |
|---|---|---|---|---|---|
| hd_linear_settle | `settle.tail_pct` | at most 0.01 | 0.00054762 | % | met |
| hd_slew | `settle.slew_pct` | at most 35 | 34.602 | % | met |
| hd_cm_swing | `settle.cm_shift_mv` | at most 5 | 2.9347 | mV | met |
| hd_small_linear_settle | `hd_settle_small.tail_pct` | at most 0.01 | 0 | % | met |
| hd_small_slew | `hd_settle_small.slew_pct` | at most 35 | 29.948 | % | met |
| stability_dm | `stability.pm_deg` | at least 45 | 90.196 | deg | met |
| stability_cm | `stability.cm_pm_deg` | at least 45 | 103.07 | deg | met |
| clock_gap | `clockgen.gap_ns` | at least 2 | 5.4471 | ns | met |
| clock_early | `clockgen.early_ns` | at least 1 | 2.771 | ns | met |
| cmp_attach | `cal_cmp.attach_shift_pct` | at most 0.5 | 0.1 | % | met |
| ramp_leak | `cal_leak.leak_pa` | at most 40 | 0.075629 | pA | met |
| bias_trim | `cal.bias_err_pct` | at most 6 | 1.4129 | % | met on 2 mismatch samples |
| dac_span | `cal.code_margin_lsb` | at least 1 | 2 | LSB | met |
| cal_time | `cal.cycles` | at most 100 | 17.36 | cycles | met |
| ramp_charge | `cal.charge_worst_pct` | at most 0.3 | 0.20963 | % | met |
| startup | `startup.settle_us` | at most 100 | 9.3024 | us | met |
| startup_lines | `startup.lines_us` | at most 200 | 23.891 | us | met |
| startup_supply | `startup.supply_ua` | at least 2 | 3.4929 | uA | met |
| noise | `noise.out_uvrms` | at most 400 | 301.61 | uVrms | met |

### fast_mos_wcs_passives

MOS ff at 1.32 V and 125 C, resistors and MIM capacitors wcs.

| Row | Figure | Limit | Worst | Unit | Result |
|---|---|---|---|---|---|
| hd_linear_settle | `settle.tail_pct` | at most 0.01 | 0.0062381 | % | met |
| hd_slew | `settle.slew_pct` | at most 35 | 33.57 | % | met |
| hd_cm_swing | `settle.cm_shift_mv` | at most 5 | 0.52262 | mV | met |
| hd_small_linear_settle | `hd_settle_small.tail_pct` | at most 0.01 | 0.0002619 | % | met |
| hd_small_slew | `hd_settle_small.slew_pct` | at most 35 | 29.002 | % | met |
| stability_dm | `stability.pm_deg` | at least 45 | 88.795 | deg | met |
| stability_cm | `stability.cm_pm_deg` | at least 45 | 99.327 | deg | met |
| clock_gap | `clockgen.gap_ns` | at least 2 | 2.774 | ns | met |
| clock_early | `clockgen.early_ns` | at least 1 | 1.326 | ns | met |
| cmp_attach | `cal_cmp.attach_shift_pct` | at most 0.5 | 0.3 | % | met |
| ramp_leak | `cal_leak.leak_pa` | at most 40 | 6.333 | pA | met |
| bias_trim | `cal.bias_err_pct` | at most 6 | 4.6255 | % | met on 2 mismatch samples |
| dac_span | `cal.code_margin_lsb` | at least 1 | 0 | LSB | **missed** |
| cal_time | `cal.cycles` | at most 100 | 17.36 | cycles | met |
| ramp_charge | `cal.charge_worst_pct` | at most 0.3 | 0.15449 | % | met |
| startup | `startup.settle_us` | at most 100 | 25.229 | us | met |
| startup_lines | `startup.lines_us` | at most 200 | 51.419 | us | met |
| startup_supply | `startup.supply_ua` | at least 2 | 4.7995 | uA | met |
| noise | `noise.out_uvrms` | at most 400 | 369.26 | uVrms | met |
