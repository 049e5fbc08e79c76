# Filter model

The model (potis/model.py) is the differential half circuit of one channel, written as three
node equations and solved at every frequency. It takes its parameters from block runs at the
same corner. The model bench (potis/model_bench.py) runs the model's own search on the replica
bank and Rrep, and compares the model's corner with the transistor filter's by AC at that code
and at the codes beside it. The worst of the three is f3db_err_pct.

## Equations

Per side, in differential mode, X carries the buffer's output current G(s) i, Ri to the virtual
ground, C1 to the OTA input a, Cf to the OTA output o and the node's own capacitance Cx. The
T-network joins o to a through R, its midpoint m and R, with C2 from m to ground. The OTA gives
o = -A(s) a.

    X:  G(s) i = vx (1/Ri + s Cx + Yb(s)) + s C1 (vx - va) + s Cf (vx - vo)
    a:  0 = s C1 (va - vx) + (va - vm)/R + s Ca va
    m:  0 = (vm - vo)/R + (vm - va)/R + s Cm vm
    Zt = 2 vx / i

- A(s) = A0 / ((1 + s A0/wGBW)(1 + s/w2)), fitted to the OTA's gain in its Zx load from 1 to
  100 MHz.
- G(s) = beta / (1 + s/wb) x Zmix / (Zmix + 2 Zin), with Zmix the mixer's 2 kohm || 2 pF and
  Zin = Rin + s Lin per side. Yb = gb + s Cb is the buffer's output admittance.
- Each bank is C = Cfix + the steps of the bits that are set, read at code 0 and at each bit.
- Cx holds the X wire load, C1's and Cf's top-plate parasitics and Cb. Ca holds the OTA's input
  capacitance, its wire load and C1's bottom-plate parasitic. Cm holds the midpoint's wire load
  and C2's top-plate parasitic.
- Ri = 2.5 units and R = 4 units of the filter resistor, whose value comes from its own run.

With an ideal OTA and no parasitic these equations give the third-order Butterworth, so f3db
equals f0 and the rejection at 50 MHz from a 10 MHz corner is 41.94 dB. The tests check this.

Noise adds four sources in power at the output and refers the sum to the input through |Zt|:
4kT/Ri into each X, 4kT/R across each T-network resistor, the OTA's differential input noise
voltage in series with its input, and the buffer's differential output noise current at X.

IM3 comes from two coherent records of 2^17 points at 2.048 GHz (64 us, bins of 15.625 kHz).
Two 100 uA-peak tones at 30 and 51 MHz and then one 100 uA-peak tone at 9 MHz pass the
change of the input share with frequency, the fitted static transfer of the buffer, and the
filter from the buffer's output to the output voltage. IM3 is the 9 MHz product of the first
record against the 9 MHz tone of the second.

The calibration residual takes 1000 draws with seed 1. Each draw perturbs every unit capacitor
of the six filter banks and the two replica banks on its own, with a relative sigma of
sw_mm_cmim / sqrt(Wc Lc) from the SKY130 combined device models (sw_mm_cmim = 0.47% um,
Wc = W + 0.15 um). The search runs on the model's replica, 109 units of Rrep against the mean of
its two banks, and a bit stays when Rrep Crep is under the 400 ns window. The filter's f3db is
then taken at the found code with the mean of each bank's two halves. residual_pct is three
sigma of f3db over the draws in % of 10 MHz. The ngspice library's own model of the capacitor
gives 2.8% um, six times more, and the bench prints that residual too.

## Block runs

Each model bench run simulates these decks at its corner, with the bias cell feeding the block
as in the chip and the drawn OTA extracted:

| deck | set-up | figures for the model |
|---|---|---|
| passives | one resistor unit at 0.1 V; each bank cell at 10 MHz, top and bottom plate driven in turn at their DC levels, at code 0, each bit and the found code | unit resistance, Cfix, the five steps, plate parasitics |
| buffer | potis_cgbuf with its outputs shorted differentially by a 0 V source, a noiseless Ri pair for its common mode, the mixer's 2 kohm and 2 pF | main branch current, Zin, beta and its pole, Yb, the DC transfer over +/-200 uA, the output noise current |
| ota_zx | potis_zx at the model's own code, X held by the Ri pair at the buffer's level and driven by a current, ammeters in the OTA's input pins | A(s) in its own load, the OTA's input capacitance |
| ota_noise | potis_ota open loop with 1 Gohm DC feedback into noiseless loads of 2R | differential input noise density |
| wire loads | read from potis_channel.spice (cwxp) and potis_zx.spice (cwaip, cwmp) | Cx, Ca and Cm wire parts |
| transistors | AC of the channel at the model's own code and the codes beside it, the code lines held by the bench | f3db, Zt and rejection on transistors |

The buffer's transfer is taken from the Norton current with the mixer's 2 kohm in place, so
that a clip shows as current lost into that resistor. The fit is the lowest polynomial order
from 3 to 11 whose worst error stays under 1e-4 of 200 uA, which puts the fit's own error near
-80 dBc.

A run takes about 35 seconds on one core at tt (`signoff sim signoff/potis.toml model --corner tt`
on commit 263a678 with this bench). It calibrated the transistor filter before, which took 4 to 6
minutes, and the transistor calibration itself is judged by the filter bench.

## Results at the corners

From `signoff sim signoff/potis.toml model --corner CORNER --samples 0 --out RUN` on commit
6416140, one run per corner, extracted OTA, other blocks as schematics. The transistor noise is
the filter bench's in_rms_na from the README's CI run.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| code (transistors) | 13 | 5 | 6 | 26 | 25 |
| f3db, model (MHz) | 10.053 | 9.870 | 9.894 | 9.970 | 9.870 |
| f3db, transistors (MHz) | 10.042 | 9.854 | 9.887 | 9.953 | 9.836 |
| f3db_err_pct (limit 3) | 0.113 | 0.157 | 0.065 | 0.169 | 0.338 |
| Zt, model / transistors (dBohm) | 65.96 / 65.96 | 67.05 / 67.04 | 66.85 / 66.84 | 64.68 / 64.67 | 64.52 / 64.52 |
| rejection at 50 MHz, model / transistors (dB) | 38.89 / 38.79 | 36.22 / 36.04 | 36.80 / 36.66 | 42.17 / 42.19 | 38.65 / 38.39 |
| in_rms_na, model / transistors | 25.75 / 25.88 | 27.63 / 27.8 | 22.54 / 22.65 | 24.03 / 24.12 | 30.85 / 31.12 |
| im3_dbc (stretch, limit -60) | -72.7 | -67.1 | **-40.7** | -76.7 | -76.2 |
| residual_pct (3 sigma) | 0.013 | 0.014 | 0.014 | 0.011 | 0.011 |
| residual, library matching (3 sigma, %) | 0.077 | 0.085 | 0.085 | 0.066 | 0.064 |
| code of the model's own search | 12 | 4 | 5 | 24 | 23 |
| OTA A0 (dB), GBW (MHz), second pole (MHz) | 35.4, 950, 81 | 35.1, 727, 69 | 37.5, 800, 68 | 35.5, 1347, 98 | 29.8, 789, 85 |
| OTA input capacitance (fF) | 395 | 394 | 336 | 399 | 447 |
| resistor unit (ohm) | 404.6 | 461.2 | 448.3 | 347.9 | 357.7 |
| buffer Zin (ohm), Cb (fF), gb (uS) | 6.7, 266, 11.3 | 9.2, 291, 12.6 | 9.4, 270, 8.2 | 5.6, 247, 11.1 | 7.2, 450, 58.8 |
| C2 bank Cfix (pF), LSB (fF) | 6.09, 244 | 6.83, 277 | 6.83, 277 | 5.38, 213 | 5.38, 213 |

model_f3db is met at all five corners. The model's Zt agrees within 0.01 dB, its rejection
within 0.25 dB and its noise within 1%.

Note that the OTA's fitted gain in its Zx load (A0) is 30 to 37 dB, well under the plan's
60 dB. The predistortion of Rrep absorbs the pull this gives, and the model needs the second
pole to reach the rejection. Between 0.1 and 1 MHz the gain has a pole-zero doublet, which the
fit band leaves out.

## Buffer fit

From `make buffer-fit` on commit 6416140 (`signoff sim sweeps/buffer_fit.toml buffer_fit
--corner CORNER --samples 0`). The coefficients are in uA for the normalised input
x = i / 200 uA, odd terms only, since the even ones stay under 6e-5 uA. IM3 is that of the fit,
and the sweep's own IM3 is taken through the sweep interpolated.

| corner | main branch (uA) | least over the sweep (uA) | order | worst error (% of 200 uA) | b1, b3, b5 (uA) | IM3 of fit / sweep (dBc) | clip (uA) |
|---|---|---|---|---|---|---|---|
| tt | 301.1 | 102.7 | 3 | 0.005 | 198.65, -0.243 | -72.7 / -72.3 | none within 200 |
| ss_hot | 265.8 | 68.2 | 5 | 0.002 | 198.08, -0.231, -0.217 | -67.1 / -66.3 | none within 200 |
| ss_cold | 182.2 | 0.0 | 11 | 0.48 | 198.47, -12.6, 108.6 | **-40.7 / -40.8** | +/-186 |
| ff_cold | 328.3 | 129.6 | 3 | 0.003 | 198.88, -0.155 | -76.7 / -76.4 | none within 200 |
| ff_hot | 396.7 | 199.0 | 3 | 0.002 | 198.05, -0.162 | -76.2 / -75.7 | none within 200 |

At ss_cold, order 11 is the highest tried, and b7 to b11 are -382, 562 and -293 uA.

Where the buffer conducts, its transfer is linear by KCL, and the cubic term comes from Zin. Zin
rises as the main branch loses current, so a larger share of the signal flows into the mixer's
2 kohm on that half cycle. At ss_cold the main branch carries only 182 uA. Two 100 uA-peak
tones reach 200 uA, M1 of one half cuts off at 186 uA of Norton current (the rest already flows
into the 2 kohm), and the peaks are clipped. IM3 is then -40.7 dBc against the stretch row's
-60 dBc. Meeting it at ss_cold needs a main branch well above the 200 uA peak there (ss_hot,
with 266 uA, reaches -67 dBc), or a bias that does not fall at the cold slow corner. The stretch row gates nothing, and this miss is listed
here and in the model bench's run at ss_cold.

The fit is static. At 30 and 51 MHz the mixer's 2 pF lowers its impedance to 1.6 and 1.2 kohm,
so the share that Zin modulates is larger than at DC, and the IM3 at those tones may be worse
than the static figure. No transient two-tone run on transistors checks this.

## Limits of the model

- The model's replica is an ideal RC against the 400 ns window. Its search lands 1 code below
  the transistors at tt, ss_hot and ss_cold and 2 codes below at ff_cold and ff_hot. Switch
  charge, the replica OTA and the time the ramp runs on while the comparator decides are all
  outside the model, and no run has separated them. f3db_err_pct is always taken at the
  transistors' code, and the residual is a spread, which an offset of a code hardly changes.
- The model assumes the two halves equal. In the residual run the mismatch of the halves
  enters as their mean, which holds to first order.
- The model builds Ri and R from the unit count of the design equations. A slip in those
  arrays is therefore a disagreement between model and transistors. The planted fault
  t_network_short_by_a_unit (three units in the T-network's R) moves f3db_err_pct to 13.0% at
  tt and 14.5% at ss_hot (`signoff sim signoff/potis.toml model --corner tt,ss_hot` on a
  patched copy of commit 263a678 with the AC comparison).
- The model bench and its planted fault cost about 6 CPU-minutes of a CI run, now that neither
  calibrates the transistor filter.
