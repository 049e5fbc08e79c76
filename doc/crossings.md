# Crossings

`make crossings` runs the filter, zin, loops, startup, bias, bank and ota_cm benches once at
three crossings of the specification's ranges, outside CI. The figures below are from that
run on commit 5c8b317, on the schematic with the OTA's estimated wire loads (the drawn OTA
was merged after it). Every bench ran and every figure meets the specification's limit or
the project's own row.

| bench | ff, 85 C, 1.62 V, typical passives | ss, -40 C, 1.62 V, low passives | ff, 85 C, 1.98 V, high passives |
|---|---|---|---|
| filter code | 13 | 28 | 4 |
| filter f3db_mhz | 9.72 | 9.77 | 10.03 |
| filter zt_dbohm | 65.92 | 64.53 | 67.16 |
| filter rej50_db, rej50_up_db | 39.16, 39.17 | 40.31, 40.45 | 41.13, 41.33 |
| filter in_rms_na | 29.14 | 25.63 | 26.67 |
| zin_lf_ohm, zin_peak_ohm | 11.8, 11.9 | 9.3, 11.7 | 11.9, 12.1 |
| ota_dm_pm_deg | 50.3 | 45.3 | 50.8 |
| ota_cm_pm_deg | 101.7 | 69.9 | 106.4 |
| rep_pm_deg | 93.2 | 97.0 | 71.5 |
| boost_pm_deg, buf_cm_pm_deg | 55.1, 95.3 | 50.8, 90.9 | 55.8, 90.2 |
| startup settle_us, 1 us and 100 us ramps | 0.41, 0 | 1.08, 1.08 | 0.23, 0 |
| bias gm_rs | 1.148 | 1.119 | 1.213 |
| bank ron_c_ns | 0.100 | 0.111 | 0.086 |
| ota_cm filter and replica error, mV | 1.9, 1.9 | 1.8, 1.9 | 10.5, 10.5 |

The case at ff, 85 C, 1.62 V, where the first OTA lost its common mode, now calibrates and
filters normally. Two figures sit close to their limits: the differential loop at ss, -40 C
with low passives keeps 45.3 degrees, and the noise at ff, 85 C, 1.62 V is 29.1 nA. At ss,
-40 C with low passives calibration found code 28 where 27 lands nearer 10 MHz (9.96 MHz),
a rounding error of the kind that the review of the changes describes (case C3).

The earlier run on commit d64bd51, before the mends, failed at ff, 85 C, 1.62 V (f3db 4.67 MHz,
rejection 18.9 dB, no loop crossing), left both OTA loops at 44.5 degrees at ss, -40 C with
low passives, and gave 31.5 nA of noise at ff, 85 C, 1.98 V with high passives.
