# Crossings of the supply and temperature ranges

The locked corners pair the slow transistors with low supply and cold, and the fast ones with high
supply and heat. The crossings below pair them the other way, and set the MIM capacitors and
resistors against the MOS corner. Each block's short testbench is run once at each crossing and held
to its own rows, with the same limits as in the sign-off. The whole-circuit testbenches (tone and
multitone) are not run here.

These are schematic runs of commit 17ae754, made on 2026-12-24 with signoff 1.6c, with clockgen and
startup rerun at 3e6062e on 2026-12-24, with clockgen rerun at 2ed35b0 on 2026-12-24. They are
outside CI, and `make crossings` repeats them (about 19 minutes with 2 testbenches at a time).
Figures and results are the sign-off's own, read from each run's table. The calibration testbench
runs two mismatch samples for the bias trim row, the fewest the sign-off takes, and nominal devices
for its other rows. The noise row is set at typical only in the specification, so at the crossings
it is shown for information.

| Crossing | MOS | Supply, V | Temperature, C | Resistors | MIM capacitors |
|---|---|---|---|---|---|
| slow | ss | 1.08 | -40 | wcs | wcs |
| fast_1p08v_125c | ff | 1.08 | 125 | bcs | bcs |
| slow_1p08v_125c | ss | 1.08 | 125 | wcs | wcs |
| fast_1p32v_m40c | ff | 1.32 | -40 | bcs | bcs |
| slow_mos_bcs_passives | ss | 1.08 | -40 | bcs | bcs |
| fast_mos_wcs_passives | ff | 1.32 | 125 | wcs | wcs |

## Misses

12 of 114 rows are missed.

- hd_cm_swing at slow: 5.304 mV, limit at most 5
- ramp_charge at fast_1p08v_125c: 0.79755 %, limit at most 0.3
- noise at fast_1p08v_125c: 405.91 uVrms, limit at most 400
- cmp_attach at slow_1p08v_125c: 0.7 %, limit at most 0.5
- ramp_charge at slow_1p08v_125c: 0.72187 %, limit at most 0.3
- cmp_attach at fast_1p32v_m40c: 0.6 %, limit at most 0.5
- ramp_charge at fast_1p32v_m40c: 0.32139 %, limit at most 0.3
- startup_lines at fast_1p32v_m40c: 209.03 us, limit at most 200
- hd_cm_swing at slow_mos_bcs_passives: 6.582 mV, limit at most 5
- ramp_charge at slow_mos_bcs_passives: 0.32825 %, limit at most 0.3
- dac_span at fast_mos_wcs_passives: 0 LSB, limit at least 1
- ramp_charge at fast_mos_wcs_passives: 1.4396 %, limit at most 0.3

## Results

### slow

MOS ss at 1.08 V and -40 C, resistors and MIM capacitors wcs.

| Row | Figure | Limit | Worst | Unit | Result |
|---|---|---|---|---|---|
| hd_linear_settle | `settle.tail_pct` | at most 0.01 | 2.381e-05 | % | met |
| hd_slew | `settle.slew_pct` | at most 35 | 33.446 | % | met |
| hd_cm_swing | `settle.cm_shift_mv` | at most 5 | 5.304 | mV | **missed** |
| hd_small_linear_settle | `hd_settle_small.tail_pct` | at most 0.01 | 0 | % | met |
| hd_small_slew | `hd_settle_small.slew_pct` | at most 35 | 29.5 | % | met |
| stability_dm | `stability.pm_deg` | at least 45 | 91.632 | deg | met |
| stability_cm | `stability.cm_pm_deg` | at least 45 | 101.82 | deg | met |
| clock_gap | `clockgen.gap_ns` | at least 2 | 6.541 | ns | met |
| clock_early | `clockgen.early_ns` | at least 1 | 3.2127 | ns | met |
| cmp_attach | `cal_cmp.attach_shift_pct` | at most 0.5 | 0.2 | % | met |
| ramp_leak | `cal_leak.leak_pa` | at most 40 | 0.098623 | pA | met |
| bias_trim | `cal.bias_err_pct` | at most 6 | 2.7954 | % | met on 2 mismatch samples |
| dac_span | `cal.code_margin_lsb` | at least 1 | 9 | LSB | met |
| cal_time | `cal.cycles` | at most 100 | 17.36 | cycles | met |
| ramp_charge | `cal.charge_worst_pct` | at most 0.3 | 0.16933 | % | met |
| startup | `startup.settle_us` | at most 100 | 10.186 | us | met |
| startup_lines | `startup.lines_us` | at most 200 | 24.976 | us | met |
| startup_supply | `startup.supply_ua` | at least 2 | 2.8319 | uA | met |
| noise | `noise.out_uvrms` | at most 400 | 276.92 | uVrms | met |

### fast_1p08v_125c

MOS ff at 1.08 V and 125 C, resistors and MIM capacitors bcs.

| Row | Figure | Limit | Worst | Unit | Result |
|---|---|---|---|---|---|
| hd_linear_settle | `settle.tail_pct` | at most 0.01 | 0.0039048 | % | met |
| hd_slew | `settle.slew_pct` | at most 35 | 32.644 | % | met |
| hd_cm_swing | `settle.cm_shift_mv` | at most 5 | 1.6901 | mV | met |
| hd_small_linear_settle | `hd_settle_small.tail_pct` | at most 0.01 | 0.0014048 | % | met |
| hd_small_slew | `hd_settle_small.slew_pct` | at most 35 | 28.867 | % | met |
| stability_dm | `stability.pm_deg` | at least 45 | 88.632 | deg | met |
| stability_cm | `stability.cm_pm_deg` | at least 45 | 101.89 | deg | met |
| clock_gap | `clockgen.gap_ns` | at least 2 | 3.108 | ns | met |
| clock_early | `clockgen.early_ns` | at least 1 | 1.5637 | ns | met |
| cmp_attach | `cal_cmp.attach_shift_pct` | at most 0.5 | 0.1 | % | met |
| ramp_leak | `cal_leak.leak_pa` | at most 40 | 4.7332 | pA | met |
| bias_trim | `cal.bias_err_pct` | at most 6 | 3.1856 | % | met on 2 mismatch samples |
| dac_span | `cal.code_margin_lsb` | at least 1 | 8 | LSB | met |
| cal_time | `cal.cycles` | at most 100 | 17.36 | cycles | met |
| ramp_charge | `cal.charge_worst_pct` | at most 0.3 | 0.79755 | % | **missed** |
| startup | `startup.settle_us` | at most 100 | 16.084 | us | met |
| startup_lines | `startup.lines_us` | at most 200 | 38.411 | us | met |
| startup_supply | `startup.supply_ua` | at least 2 | 5.1948 | uA | met |
| noise | `noise.out_uvrms` | at most 400 | 405.91 | uVrms | **missed** |

### slow_1p08v_125c

MOS ss at 1.08 V and 125 C, resistors and MIM capacitors wcs.

| Row | Figure | Limit | Worst | Unit | Result |
|---|---|---|---|---|---|
| hd_linear_settle | `settle.tail_pct` | at most 0.01 | 0.0019524 | % | met |
| hd_slew | `settle.slew_pct` | at most 35 | 32.966 | % | met |
| hd_cm_swing | `settle.cm_shift_mv` | at most 5 | 4.2776 | mV | met |
| hd_small_linear_settle | `hd_settle_small.tail_pct` | at most 0.01 | 9.5238e-05 | % | met |
| hd_small_slew | `hd_settle_small.slew_pct` | at most 35 | 29.082 | % | met |
| stability_dm | `stability.pm_deg` | at least 45 | 89.463 | deg | met |
| stability_cm | `stability.cm_pm_deg` | at least 45 | 97.705 | deg | met |
| clock_gap | `clockgen.gap_ns` | at least 2 | 6.335 | ns | met |
| clock_early | `clockgen.early_ns` | at least 1 | 3.0448 | ns | met |
| cmp_attach | `cal_cmp.attach_shift_pct` | at most 0.5 | 0.7 | % | **missed** |
| ramp_leak | `cal_leak.leak_pa` | at most 40 | 0.32141 | pA | met |
| bias_trim | `cal.bias_err_pct` | at most 6 | 0.69276 | % | met on 2 mismatch samples |
| dac_span | `cal.code_margin_lsb` | at least 1 | 9 | LSB | met |
| cal_time | `cal.cycles` | at most 100 | 17.36 | cycles | met |
| ramp_charge | `cal.charge_worst_pct` | at most 0.3 | 0.72187 | % | **missed** |
| startup | `startup.settle_us` | at most 100 | 12.262 | us | met |
| startup_lines | `startup.lines_us` | at most 200 | 38.13 | us | met |
| startup_supply | `startup.supply_ua` | at least 2 | 3.8052 | uA | met |
| noise | `noise.out_uvrms` | at most 400 | 370.51 | uVrms | met |

### fast_1p32v_m40c

MOS ff at 1.32 V and -40 C, resistors and MIM capacitors bcs.

| Row | Figure | Limit | Worst | Unit | Result |
|---|---|---|---|---|---|
| hd_linear_settle | `settle.tail_pct` | at most 0.01 | 2.381e-05 | % | met |
| hd_slew | `settle.slew_pct` | at most 35 | 33.855 | % | met |
| hd_cm_swing | `settle.cm_shift_mv` | at most 5 | 2.8139 | mV | met |
| hd_small_linear_settle | `hd_settle_small.tail_pct` | at most 0.01 | 0 | % | met |
| hd_small_slew | `hd_settle_small.slew_pct` | at most 35 | 29.948 | % | met |
| stability_dm | `stability.pm_deg` | at least 45 | 88.119 | deg | met |
| stability_cm | `stability.cm_pm_deg` | at least 45 | 99.075 | deg | met |
| clock_gap | `clockgen.gap_ns` | at least 2 | 2.0875 | ns | met |
| clock_early | `clockgen.early_ns` | at least 1 | 1.048 | ns | met |
| cmp_attach | `cal_cmp.attach_shift_pct` | at most 0.5 | 0.6 | % | **missed** |
| ramp_leak | `cal_leak.leak_pa` | at most 40 | 2.4797 | pA | met |
| bias_trim | `cal.bias_err_pct` | at most 6 | 3.6885 | % | met on 2 mismatch samples |
| dac_span | `cal.code_margin_lsb` | at least 1 | 10 | LSB | met |
| cal_time | `cal.cycles` | at most 100 | 17.36 | cycles | met |
| ramp_charge | `cal.charge_worst_pct` | at most 0.3 | 0.32139 | % | **missed** |
| startup | `startup.settle_us` | at most 100 | 17.456 | us | met |
| startup_lines | `startup.lines_us` | at most 200 | 209.03 | us | **missed** |
| startup_supply | `startup.supply_ua` | at least 2 | 3.8623 | uA | met |
| noise | `noise.out_uvrms` | at most 400 | 294.08 | uVrms | met |

### slow_mos_bcs_passives

MOS ss at 1.08 V and -40 C, resistors and MIM capacitors bcs.

| Row | Figure | Limit | Worst | Unit | Result |
|---|---|---|---|---|---|
| hd_linear_settle | `settle.tail_pct` | at most 0.01 | 2.381e-05 | % | met |
| hd_slew | `settle.slew_pct` | at most 35 | 33.642 | % | met |
| hd_cm_swing | `settle.cm_shift_mv` | at most 5 | 6.582 | mV | **missed** |
| hd_small_linear_settle | `hd_settle_small.tail_pct` | at most 0.01 | 0 | % | met |
| hd_small_slew | `hd_settle_small.slew_pct` | at most 35 | 29.748 | % | met |
| stability_dm | `stability.pm_deg` | at least 45 | 90.211 | deg | met |
| stability_cm | `stability.cm_pm_deg` | at least 45 | 103.16 | deg | met |
| clock_gap | `clockgen.gap_ns` | at least 2 | 5.4471 | ns | met |
| clock_early | `clockgen.early_ns` | at least 1 | 2.771 | ns | met |
| cmp_attach | `cal_cmp.attach_shift_pct` | at most 0.5 | 0.1 | % | met |
| ramp_leak | `cal_leak.leak_pa` | at most 40 | 0.098629 | pA | met |
| bias_trim | `cal.bias_err_pct` | at most 6 | 2.0227 | % | met on 2 mismatch samples |
| dac_span | `cal.code_margin_lsb` | at least 1 | 2 | LSB | met |
| cal_time | `cal.cycles` | at most 100 | 17.36 | cycles | met |
| ramp_charge | `cal.charge_worst_pct` | at most 0.3 | 0.32825 | % | **missed** |
| startup | `startup.settle_us` | at most 100 | 9.0688 | us | met |
| startup_lines | `startup.lines_us` | at most 200 | 19.365 | us | met |
| startup_supply | `startup.supply_ua` | at least 2 | 3.203 | uA | met |
| noise | `noise.out_uvrms` | at most 400 | 302.76 | uVrms | met |

### fast_mos_wcs_passives

MOS ff at 1.32 V and 125 C, resistors and MIM capacitors wcs.

| Row | Figure | Limit | Worst | Unit | Result |
|---|---|---|---|---|---|
| hd_linear_settle | `settle.tail_pct` | at most 0.01 | 0.0016905 | % | met |
| hd_slew | `settle.slew_pct` | at most 35 | 32.49 | % | met |
| hd_cm_swing | `settle.cm_shift_mv` | at most 5 | 1.8196 | mV | met |
| hd_small_linear_settle | `hd_settle_small.tail_pct` | at most 0.01 | 0.00028571 | % | met |
| hd_small_slew | `hd_settle_small.slew_pct` | at most 35 | 28.635 | % | met |
| stability_dm | `stability.pm_deg` | at least 45 | 88.823 | deg | met |
| stability_cm | `stability.cm_pm_deg` | at least 45 | 99.209 | deg | met |
| clock_gap | `clockgen.gap_ns` | at least 2 | 2.774 | ns | met |
| clock_early | `clockgen.early_ns` | at least 1 | 1.326 | ns | met |
| cmp_attach | `cal_cmp.attach_shift_pct` | at most 0.5 | 0.3 | % | met |
| ramp_leak | `cal_leak.leak_pa` | at most 40 | 8.3155 | pA | met |
| bias_trim | `cal.bias_err_pct` | at most 6 | 2.7913 | % | met on 2 mismatch samples |
| dac_span | `cal.code_margin_lsb` | at least 1 | 0 | LSB | **missed** |
| cal_time | `cal.cycles` | at most 100 | 17.36 | cycles | met |
| ramp_charge | `cal.charge_worst_pct` | at most 0.3 | 1.4396 | % | **missed** |
| startup | `startup.settle_us` | at most 100 | 24.748 | us | met |
| startup_lines | `startup.lines_us` | at most 200 | 28.988 | us | met |
| startup_supply | `startup.supply_ua` | at least 2 | 4.8257 | uA | met |
| noise | `noise.out_uvrms` | at most 400 | 372.76 | uVrms | met |
