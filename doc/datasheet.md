# POTIS datasheet

POTIS is the baseband filter of one I/Q receive channel pair in SKY130. It takes the
differential current of a passive current-mode mixer at a low input impedance, turns it into
a differential voltage with 66 dBohm of transimpedance, and gives a third-order Butterworth
lowpass response at 10 MHz. A replica integrator, a StrongARM comparator and a
successive-approximation search set the corner at every power-up from a 10 MHz clock.

The filter is minimally invasive. A synthesized impedance Zx hangs off each filter node X:
it is open in band and shorts X to ground out of band, so blockers never reach the OTA as a
voltage. Zx is an OTA with C1 from X to its input, a T-network R - C2 - R from its output
back to that input and Cf from its output back to X, after "Design and Applications of
Minimally Invasive All-Pole Analog Filters", chapter III, section 3.3.4.

```
             vddch                                  bias (constant gm, start-up, CM references)
              |                                         |  currents and vcm to every block
 mixer  ->  cgbuf  --outp/outn = X-->  Ri | Ri  (midpoint senses CM for cgbuf)
 inp/inn    (CG, gm boost,             Zx: ota + R T-network + banks C1, C2, Cf
            output CMFB)                     ^ code[4:0]
                                             |
 vref, clk, rst_n -> replica (ota + Rrep + bank) -> comp (StrongARM) -> cal_sar -> code, done
```

One channel is built at transistor level. A chip places the macro twice (I and Q) and shares
the bias and calibration: the Q channel is the same channel on its own vddch, with its bias
lines taken from this macro's Q outputs, and the code lines drive both channels' banks.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | bias, calibration and logic |
| vddch | supply | same as vdd | the channel (buffer and filter OTA); the Q channel has its own |
| vss | ground | 0 V | |
| inp, inn | input | 0.48 to 0.58 V over the five corners (0.53 V at tt), set by the buffer | mixer current, flowing into inp and out of inn |
| outp, outn | output | common mode 0.6 vdd (0.95 to 1.20 V) | the filter nodes X, differential output |
| vrefp, vrefn | input | 0.4 V apart around 0.306 vdd, through at most 50 ohm | calibration reference |
| clk | input | 0 to vdd, 10 MHz | calibration clock |
| rst_n | input | 0 to vdd | low holds the search in reset |
| done | output | 0 to vdd | high once the search has set the code |
| code4 to code0 | output | 0 to vdd | the bank code, kit inverters driving both channels' banks |

The outputs are the filter nodes themselves. Every capacitor that the next stage puts on
outp or outn adds to the X node's own capacitance and pulls the corner down, which the
calibration does not see (see Load on the outputs below). The input and output levels are
operating points at the code found at each of the five corners, with the logic as after done
and 2 kohm and 2 pF across the inputs, on commit e20ab8f (the filter bench's AC deck with an
operating point added, run outside the benches). The inputs sit lowest at ff_hot (0.48 V) and
highest at ss_cold (0.58 V).

## Operating conditions

| item | range |
|---|---|
| supply vdd, vddch | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| process | SKY130 tt, ss and ff, with typical, high and low passives |
| mixer source | differential Norton source, 2 kohm and 2 pF across inp and inn in every bench |
| input current | the buffer stays linear to 200 uA of combined peak at every corner but ss_cold, where it clips at 186 uA (doc/model.md) |
| clock | 10 MHz, edges of 1 ns, during calibration |

## Start-up and reset

1. Ramp the supply. The bias starts by itself within the settling times in the results table
   (startup row, counted from the supply reaching 90%).
2. Hold rst_n low for at least 5 us after the supply reaches 90%, so that the bias has settled
   before the search begins. Every bench releases rst_n at that minimum.
3. Run clk at 10 MHz. The search wakes the replica, spends eight cycles a bit and raises done
   59 cycles after rst_n rises, against the specification's 64.
4. After done the replica is powered down and the comparator's clock is stopped inside the
   macro. The code holds until rst_n falls again. The bench clock may keep running.
5. To calibrate again, pull rst_n low for at least one clock period with the supply up and
   clk running. No longer low time is needed, because the search wakes the replica from
   power-down after rst_n rises.

As the replica powers down at done its outputs rise to vdd for about 0.3 us, vcmo dips by 8 to
12 mV and the filter's output common mode rises by 50 to 80 mV, recovering within about
0.5 us (seen in the review runs of the later changes, doc/design_review.rst). The signal path
should be used from 1 us after done.

The corner follows the resistors' temperature coefficient after calibration, which the design
review estimated at about 6% from -40 C to 85 C (not simulated here), so a chip should
calibrate again after a large temperature change. The recal bench pulls rst_n low for one
clock period 3 us after done and calibrates again. The second search found the same code as
the first at all five corners, and so did lows of 0.5 and 1.2 us at ss_cold and 0.7 us at
ss_hot (`signoff sim signoff/potis.toml recal` on commit 48df49d).

## Calibration

The filter banks are C(code) = 0.62 Cnom + code x 0.025 Cnom, so the code spans 0.62 to
1.395 of the nominal value. The replica integrates vrefp - vrefn through Rrep into a copy of
the C2 bank for four clock periods (400 ns), and the comparator decides whether its ramp has
crossed zero by then. Power-down leaves the replica OTA's CMFB slow path (R11 with C8) and
its output-stage gate bias (R1 and R2 with C1 and C2) far from their levels, and through
400 kohm and 200 kohm they would take about 2 us to return. After rst_n rises, two cycles
synchronize the release and 17 more hold the replica in reset. A wake line from the search
shorts those resistors from the fall of rst_n until 10 cycles before the first integration,
so the common mode settles with them open. Each bit then takes eight cycles:

| cycles | replica | purpose |
|---|---|---|
| 2 | reset | OTA held as a follower; each bank holds a reference on its top plate and the OTA input on its bottom plate, so the offset is stored |
| 4 | integrate | the ramp starts from -vref whatever the OTA offset and crosses zero near Rrep Crep; the offset still tilts its slope by vos / vref |
| 1 | compare | the StrongARM strobes at the end of the window |
| 1 | decide | the bit stays when the ramp had crossed, because the replica was still too small |

The replica bank carries half a unit less than the filter's C2 bank, so the search rounds to
the nearest code. Rrep is 109 units where 100.5 would set Rrep C2 to exactly 400 ns. The
difference is a predistortion for the pull of the OTA's finite gain and of the X node's own
capacitance, which the replica cannot see, set on the tt filter bench. The reference's common
mode may sit from 0.50 to 0.60 V and its span from 0.2 to 0.4 V. Over that range the found
code moved by one only with 0.4 V at 0.60 V (doc/records.md).

## Results

The transistor figures are from the filter, zin, chain, loops and startup benches with the
OTA drawn and extracted (capacitance only) and every other block as its schematic with
estimated wire loads. The model rows compare the Python model against the same transistors.

<!-- results: generated by tools/results_table.py, do not edit by hand -->

Figures from `signoff run signoff/potis.toml in the clean-clone CI run of commit c63e853 on 2026-12-25`, with the OTA drawn and extracted and the other blocks as schematics. A figure in bold misses its limit; a stretch row gates nothing. The startup row gives the 1 us ramp, then the 100 us ramp.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | samples |
|---|---|---|---|---|---|---|---|
| f3db | >= 9.4 <= 10.6 MHz | 10.05 | 9.862 | 9.64 | 10.14 | 9.847 |  |
| f3db_mismatch | >= 9.4 <= 10.6 MHz |  |  |  |  |  | 9.502 to 10.45 (20) |
| zt | >= 64.5 <= 67.5 dBohm | 65.96 | 67.04 | 66.84 | 64.67 | 64.52 |  |
| rej50 | >= 38 dB | 39.02 | **36.33** | 39.18 | 42.1 | 38.54 |  |
| rej50_stretch (stretch) | >= 41 dB | **39.02** | **36.33** | **39.18** | 42.1 | **38.54** |  |
| noise | <= 30 nA | 25.88 | 27.8 | 22.78 | 23.76 | **31.12** |  |
| cal_cycles | <= 64 cycles | 59 | 59 | 59 | 59 | 59 |  |
| zin_lf | <= 20 ohm | 9.124 | 11.94 | 12.05 | 8.064 | 10.08 |  |
| zin_peak | <= 60 ohm | 10.49 | 17.55 | 19.66 | 8.064 | 10.08 |  |
| chain_typ | >= 64.5 <= 67.5 dBohm | 65.95 |  |  |  |  |  |
| chain | >= 64.5 <= 67.5 dBohm | 65.95 | 67.03 | 66.83 | 64.67 | 64.51 |  |
| power | <= 12 mW | 11.66 |  |  |  |  |  |
| ota_dm_pm | >= 45 deg | 45.49 | 45.12 | 45.3 | 48.03 | 46.95 |  |
| ota_cm_pm | >= 45 deg | 83.91 | 83.32 | 80.51 | 85.82 | 95.16 |  |
| rep_pm | >= 45 deg | 69.32 | 85.38 | 86.39 | 50.93 | 89.18 |  |
| buf_cm_pm | >= 45 deg | 90.81 | 92.56 | 91.9 | 89.02 | 100.2 |  |
| boost_pm | >= 45 deg | 52.17 | 54.81 | 54.52 | 51.31 | 53.25 |  |
| startup | <= 5 us | 0.4365, 0 | 0.7002, 0 | 1.097, 1.66 | 0.2801, 0.7769 | 0.4193, 0 |  |
| model_f3db | <= 3 % | 0.3338 | 0.5587 | 0.4968 | 0.0783 | 0.1503 |  |
| im3 (stretch) | <= -60 dBc | -72.71 | -67.08 | **-40.74** | -76.67 | -76.22 |  |
| logic_bench | <= 0 count | 0 |  |  |  |  |  |
| logic_reset | <= 0 count | 0 |  |  |  |  |  |
| slack_slow | >= 0 ns | 0.579 |  |  |  |  |  |
| slack_fast | >= 0 ns | 0.1092 |  |  |  |  |  |
| route | <= 0 count | 0 |  |  |  |  |  |
| antenna | <= 0 count | 0 |  |  |  |  |  |
| rej50_mismatch | >= 38 dB |  |  |  |  |  | 38.3 to 39.47 (20) |
| rej50_code_up | >= 38 dB | 39.19 | **36.5** | 39.44 | 42.35 | 38.55 |  |
| rej_stop | >= 30 dB | **21.61** | **21.62** | **27.1** | **23.67** | **19.96** |  |
| bias_gm_rs | >= 1.06 <= 1.29  | 1.176 | 1.157 | 1.161 | 1.197 | 1.129 |  |
| ota_cm | <= 20 mV | 6.444 | 5.707 | 1.895 | 6.308 | 0.1245 |  |
| rep_cm | <= 20 mV | 4.2 | 1.147 | 0.4784 | 6.276 | 1.265 |  |
| bank_ron_c | <= 0.2 ns | 0.08535 | 0.1756 | 0.1417 | 0.04731 | 0.08835 |  |
| recal_code | <= 0 codes |  |  | 0 |  |  |  |

<!-- end of results -->

That run ended SIGNOFF OPEN, with every miss on the pending list. With the replica's wake
switches in the netlist, six of the 20 samples at tt find the other of codes 13 and 14 than in
earlier runs, while the corner at each code is unchanged, so the replica and the comparator
draw their mismatch differently. Sample 10 calibrates to code 14 and 9.50 MHz, with the fourth
bit's ramp 0.23 mV from zero at the strobe. Its deck rerun with the search's earlier timing and
no wake finds the same code and the same decisions.

## Power

Supply current by block at tt, from the power-split bench (`signoff sim sweeps/blocks.toml
power_split --corner tt` on commit ad3e0a4, extracted OTA, code 16, calibration idle):

| block | supply | current |
|---|---|---|
| buffer (potis_cgbuf) | vddch | 0.891 mA |
| OTA (potis_ota) | vddch | 2.338 mA |
| bias (potis_bias) | vdd | 0.073 mA |
| Q channel's bias loads | vdd | 0.020 mA |
| replica, powered down | vdd | 0.03 uA |
| comparator, clock stopped | vdd | under 1 nA |

I and Q together draw vdd (2 I(vddch) + I(vdd)) = 11.79 mW there. The power row is judged
on the chain bench, with a tone and a blocker present, which reads a little higher.

## Model figures

The model bench builds the filter model from its own block runs at each corner and compares it
with the calibrated transistor filter (doc/model.md). Its rows are in the results table above
(model_f3db and the stretch row im3). The calibration residual, the spread of the corner over
1000 draws of the kit's MIM matching after the search, is printed by the same bench as
residual_pct.

<!-- model: generated by tools/results_table.py, do not edit by hand -->

Figures from the model bench in `signoff run signoff/potis.toml in the clean-clone CI run of commit c63e853 on 2026-12-25`.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| the model's own code | 12 | 4 | 5 | 24 | 23 |
| f3db, model (MHz) | 10.333 | 10.247 | 10.316 | 10.340 | 10.256 |
| f3db, transistors (MHz) | 10.298 | 10.190 | 10.265 | 10.341 | 10.240 |
| f3db_err_pct | 0.334 | 0.559 | 0.497 | 0.078 | 0.150 |
| im3_dbc | -72.7 | -67.1 | -40.7 | -76.7 | -76.2 |
| residual_pct, 3 sigma | 0.013 | 0.014 | 0.014 | 0.011 | 0.011 |
| noise, model (nA) | 25.25 | 26.94 | 21.67 | 23.34 | 29.92 |
| buffer main branch (uA) | 301 | 266 | 182 | 328 | 397 |

<!-- end of model -->

## Curves

Every curve is drawn by tools/plot_datasheet.py from the run named in its title.

![Calibrated transimpedance at each corner](response.png)

![Input impedance, one side and differential](zin.png)

![Input-referred noise density](noise_density.png)

![Calibrated code and corner over corners and mismatch](codes.png)

![Loop gains at ss_hot](loops.png)

![Bias start-up](startup.png)

![potis_ota layout](potis_ota_layout.png)

The layout picture is drawn by `make layout-png` with KLayout from the GDS that
layout/potis_ota.tcl writes.

## Layout

Only the OTA with its CMFB is drawn, by layout/potis_ota.tcl from the kit's device generators,
in one cell potis_ota of 34053 um2. The two halves are mirror images about one axis, each with
its own load, tail half, Miller capacitor, nulling resistor, coupling capacitor and output
devices, and the input pair is a 2x2 common centroid with dummies inside one ring. The OTA
layout note gives its floorplan and extracted capacitance. Its extraction (capacitance only) is what every filter
bench simulates. signoff/ota.toml checks its DRC and LVS and its differential loop in the
filter's Zx network at every corner. Every other block is simulated from its schematic with
estimated wire loads.

## Load on the outputs

The X nodes carry about 0.33 pF each of their own (the buffer's drains, Ri and wiring). In the
X-capacitance record (doc/records.md) cancelling it raises the calibrated corner by 0.8% at tt
and 1.1% at ss_hot, so every picofarad that the next stage adds lowers the corner by about
2.5 to 3.2%. The predistortion in Rrep is set for the macro's own node. A load of more than
about 0.5 pF a side should be compensated in Rrep or budgeted against the 6% window.

## Limitations

These stand in the project's list of open items, each with its reason:

- Rejection at 50 MHz misses 38 dB at ss_hot (36.33 dB in the clean-clone CI run of commit
  6d04b4f), also with the bank one code high.
  Rejection is Ri over the OTA's closed-loop output impedance in Zx, and at ss_hot the OTA's
  differential margin leaves nothing to trade for it (doc/levers.md). At the other four
  corners it holds 38.5 dB or more.
- Noise misses 30 nA at ff_hot, where the T-network resistors carry 40% of the noise power.
  It also misses 30 nA hot with fast transistors at 1.98 V, and hot with slow transistors and
  low passives.
- Above about 100 MHz the transimpedance rises again, to 20.0 to 27.1 dB below in band over
  the five corners (same run), because X sees the OTA's inductive output impedance through Cf and the
  buffer's current gain peaks near 0.3 to 0.7 GHz against the mixer's capacitance. Blockers
  there are rejected far less than at 50 MHz, and a chip should filter them before the mixer
  or after the outputs.
- The comparator's aperture moves the found code by one near a code boundary, and with the
  reference at 0.60 V and 0.4 V span (doc/records.md). One code keeps the corner in its window.
- Under mismatch the noise spreads from 26.6 to 34.0 nA over the 20 samples at tt, and an
  earlier draw reached 43.7 nA in one sample. The bias core's noise turns differential in the
  buffer's tails and their degeneration resistors, whose bias lines are not yet filtered. The
  noise row judges the nominal run.
- The differential loop of the OTA has 44.2 to 44.9 degrees at ss, -40 C, 1.62 V with low
  passives at high codes (doc/crossings.md).
- The replica's ramp carries the OTA's offset in its slope and two switch drops, which add
  about 1.6% at 3 sigma and 1.7% over corners to the corner's error (review cases P1 and P2).
