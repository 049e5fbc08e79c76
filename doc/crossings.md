# Crossings

`make crossings` runs the filter, zin, loops, startup, bias, bank and ota_cm benches once at
three crossings of the specification's ranges, outside CI. The figures below are from that
run on commit 47fad7b, with the OTA drawn and extracted and every other block as its
schematic. A figure in bold misses its limit.

| bench | ff, 85 C, 1.62 V, typical passives | ss, -40 C, 1.62 V, low passives | ff, 85 C, 1.98 V, high passives |
|---|---|---|---|
| filter code | 13 | 28 | 4 |
| filter f3db_mhz | 9.69 | 9.74 | 10.01 |
| filter zt_dbohm | 65.91 | 64.53 | 67.16 |
| filter rej50_db, rej50_up_db | **37.90, 37.94** | 38.78, 38.91 | 39.81, 40.00 |
| filter in_rms_na | 29.17 | 25.66 | 26.70 |
| zin_lf_ohm, zin_peak_ohm | 11.8, 11.9 | 9.3, 11.7 | 11.9, 12.1 |
| ota_dm_pm_deg | 49.3 | **44.9** | 50.7 |
| ota_cm_pm_deg | 88.5 | 54.2 | 94.5 |
| rep_pm_deg | 86.0 | 90.9 | 58.2 |
| boost_pm_deg, buf_cm_pm_deg | 55.1, 95.4 | 50.7, 91.0 | 55.8, 90.3 |
| startup settle_us, 1 us and 100 us ramps | 0.41, 0 | 1.08, 1.08 | 0.23, 0 |
| bias gm_rs | 1.148 | 1.119 | 1.213 |
| bank ron_c_ns | 0.100 | 0.111 | 0.086 |
| ota_cm filter and replica error, mV | 0.11, 1.87 | 0.32, 1.89 | 8.77, 10.49 |

Every bench ran at every crossing. Two rows miss, and both stand in signoff/pending:

- At ff, 85 C, 1.62 V rejection at 50 MHz is 37.90 dB, where the schematic OTA gave 39.2 dB.
  The drawn OTA costs about 1.3 dB here, as at the slow corners, for the same cause.
- At ss, -40 C, 1.62 V with low passives the differential loop has 44.9 degrees at code 16, and
  44.2 to 44.3 degrees at the found code 28 and the codes beside it (review case P3). The
  schematic OTA gave 45.3 degrees.

The noise at ff, 85 C, 1.62 V (29.2 nA) and the transimpedance at ss, -40 C with low passives
(64.53 dBohm) sit close to their limits. At ff, 85 C, 1.62 V calibration found code 13 where
12 lands nearer 10 MHz (9.95 MHz), a rounding error of the kind that review cases C3 and P2
describe.

The sign-off judged the filter OTA's common-mode row at ff, 85 C, 1.62 V as not measured,
because 0.11 mV against a limit of 20 mV looked like a figure in another unit. The figure is
right, and signoff/potis.toml now says so for that bench (as_printed).

The run on commit 5c8b317, on the schematic with the OTA's estimated wire loads, met every row
at the three crossings. The earlier run on commit d64bd51, before the mends, failed at ff,
85 C, 1.62 V (f3db 4.67 MHz, rejection 18.9 dB, no loop crossing), left both OTA loops at
44.5 degrees at ss, -40 C with low passives, and gave 31.5 nA of noise at ff, 85 C, 1.98 V
with high passives.
