# OTA levers on rejection at 50 MHz

Out of band the blocker current flows from X through Cf into the OTA's output, so rejection
at 50 MHz is Ri over the OTA's closed-loop output impedance in Zx. With Miller compensation
that impedance behaves as jw (Cc + Ca) / (gm1 gm2 beta), where Ca is the capacitance of the
gain node (ap, an), gm1 and gm2 are the first and output stages' transconductances and beta is
the feedback factor through Cf and C1, close to 0.9. Every term that lowers it also raises the
loop's crossing, and the differential loop's phase margin (the locked ota_dm_pm row, at least
45 degrees at code 16) binds first. This note prices each lever at ss_hot, where the row misses.

## How the levers were run

Each change was applied to a copy of the cells' netlists of commit b075454 and run on the OTA's
schematic at ss_hot:
- rejection is the model bench's rej50_transistors_db, the transistor filter swept by AC at
  the model's own code (code 4, a corner near 10.2 MHz), `signoff sim CONFIG model --corner
  ss_hot --samples 0 --schematic`;
- the margin is the loops bench's ota_dm_pm_deg at code 16, `signoff sim CONFIG loops --corner
  ss_hot --samples 0 --schematic`.

The design review (case H7) priced the same levers on the OTA's schematic with rejection interpolated to
a 10.00 MHz corner (base 37.64 dB, 48.7 degrees), so its figures sit about 0.1 dB and 1.6 degrees
above ours for the same circuit. Both are given where both exist.

## Priced levers

| lever | rejection (dB) | margin (deg) | added power, I and Q at tt | review's figures |
|---|---|---|---|---|
| none (base) | 37.53 | 47.06 | 0 | 37.64 dB, 48.7 deg |
| Miller capacitor 8 x 8 um (21% less) | 37.95 | 42.08 | 0 | 20% less: 38.07 dB, 43.8 deg |
| Miller capacitor 6 x 6 um | 38.69 | 32.76 | 0 | |
| nulling resistor 0.7 / 1.0 / 3 / 5 um (1.5 um built) | 37.50 / 37.51 / 37.57 / 37.64 | 46.13 / 46.67 / 44.95 / 39.36 | 0 | |
| output devices and their current +16% | 37.92 | 47.17 | about 0.9 mW | 38.07 dB, 48.8 deg, 0.92 mW |
| NMOS output device 30% narrower | 37.60 | 47.34 | 0 | |
| PMOS output device and its replica 30% narrower | 37.44 | 47.63 | 0 | |
| PMOS output gate not driven (C1, C2 removed) | 35.93 | 51.19 | 0 | |
| whole OTA current +22% | 38.78 | 44.35 | 1.85 mW at tt, none if held at ss_hot alone | |
| the same with a 9.5 x 9.5 um Miller capacitor | 38.57 | 46.61 | as above | |
| the same with a 10 x 10 um Miller capacitor | 38.36 | 48.79 | as above | |
| the same, 9.5 um Miller, input pair W 180 / 300 um | 38.33 / 38.69 | 49.36 / 44.66 | as above | |
| the same, 9.5 um Miller, input pair L 0.5 um | 38.47 | 40.18 | as above | |
| first stage +50% (tail, loads) | 38.64 | 41.01 | about 1.1 mW | |
| first stage +50% with a Miller capacitor 49% larger | 37.86 | 48.71 | about 1.1 mW | |
| 100 fF from each input to the opposite PMOS gate | 37.38 | not run | 0 | |
| the same with a 4 x 4 um Miller capacitor | 38.94 | 34.91 | 0 | |
| NMOS loads driven from the inputs through 3 pF | 38.23 | 35.98, CM loop lost | 0 | |
| ideal -50 fF on ap and an | 37.77 | 47.88 | 0 | |
| ideal -100 fF on ap and an | 38.03 | 48.88 | 0 | |
| ideal -100 fF on hp and hn | 38.06 | 48.68 | 0 | |
| ideal -300 fF on the outputs | 37.61 | 49.04 | 0 | |
| feed-forward transconductance 1 / 2 mS a side | not run | not run | 0.48 / 0.96 mW | 37.72 / 37.80 dB, 52.2 / 55.5 deg |

At ss_cold (base 38.19 dB, 51.28 degrees) the whole OTA current +60% gave 40.87 dB and 43.30
degrees, and +60% with a 9.5 um Miller capacitor 40.75 dB and 44.97 degrees.

Every lever that costs no current trades margin for rejection at about 0.085 dB a degree: the
Miller capacitor, the input pair's width and the gain node's load all fall on that line, and the
nulling resistor is at its best as built. Capacitive feed-forward into the PMOS gates and driven
loads fell below it. Only current moves off the line. Holding the whole OTA's current 22% higher
at ss_hot buys 1.25 dB for 2.7 degrees, which is 1.5 dB at equal margin, and the first stage or
the output stage alone buy about half as much for the same current. The design review's
feed-forward transconductance buys margin at 3.4 degrees a mS, and at 0.48 mW a mS it does not
fit the 0.2 mW that the power row leaves at tt.

## What was built

- The OTA was redrawn compact (doc/ota_layout.md). Its gain at 50 MHz at ss_hot rose from
  28.27 to 28.70 dB extracted, against 29.78 dB on the schematic.
- The OTAs' bias is the larger of the constant-gm current and a threshold-referenced VGS/R
  current, set 22% under the core at tt. It lifts the OTA's current only at ss_cold, to 1.29
  times the constant-gm value there, because at 1.62 times the margin at ss_cold fell to
  41.96 degrees extracted. No VGS/R reference on the kit's resistors rises at ss_hot: the sizes
  tried gave 0.84 to 0.95 of their tt current there, where the core gives 0.89, so the
  constant-gm current holds at ss_hot.
- Sizes in the OTA were left as they were, because every lever above that does not add current
  would take the margin at ss_hot below 45 degrees.

The filter bench with the extracted OTA in the clean-clone CI run of commit 6d04b4f, against
the clean-clone CI run of commit 13a58af:

| corner | rej50 before (dB) | rej50 now (dB) | rej50_up now (dB) | ota_zout50_ohm | ota_dm_pm now (deg) |
|---|---|---|---|---|---|
| tt | 38.79 | 39.02 | 39.19 | 8.22 | 45.49 |
| ss_hot | 36.04 | 36.33 | 36.50 | 13.03 | 45.12 |
| ss_cold | 36.66 | 39.18 | 39.44 | 7.86 | 45.30 |
| ff_cold | 42.19 | 42.10 | 42.35 | 4.41 | 48.03 |
| ff_hot | 38.39 | 38.54 | 38.55 | 9.77 | 46.95 |

The margins come from the loops bench in the same run. Rejection at ss_hot stays 1.7 dB short.
Closing it within the margin needs about 30% more OTA current at ss_hot, from a reference that
rises there, or power freed elsewhere at tt.
