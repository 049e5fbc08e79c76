# Records

Runs that the design review asks for and that are too long or too narrow for CI. Each is a
make target, and each result below, failures too, names the run that made it. The buffer's
fit for the model is recorded in doc/model.md.

## X node's own capacitance (R1)

`make records` runs `signoff sim sweeps/records.toml no_parasitic` at tt and ss_hot
(potis.parasitic_bench). The bench calibrates on transistors, reads the capacitance of each X
node to AC ground from a differential current driven into X with the Zx network taken out,
then sweeps the filter at the found code as drawn and with a negative capacitor of that value
on each X node. Run on commit fe71e2f, extracted OTA:

| corner | code | Cx per side | f3db as drawn | f3db with Cx cancelled | pull of Cx | rej50 as drawn | rej50 cancelled |
|---|---|---|---|---|---|---|---|
| tt | 13 | 0.326 pF | 10.042 MHz | 10.123 MHz | -0.80% | 38.79 dB | 38.80 dB |
| ss_hot | 5 | 0.351 pF | 9.854 MHz | 9.966 MHz | -1.12% | 36.04 dB | 36.05 dB |

The X node carries about a third of a picofarad (the buffer's drains, Ri and the wiring),
far less than its budget of 1.0 pF, and it pulls the corner down by only 0.8 to 1.1%. Its
spread between the two corners is 0.3%, inside the 1% that the error budget gives the X
node and the OTA's pull together. Most of the 8.5% predistortion in Rrep (109 units where 100.5 are ideal) therefore
covers the OTA's finite gain and bandwidth, which the model bench measures in its Zx load
(doc/model.md). Rejection at 50 MHz does not depend on Cx.

A load on outp and outn adds to Cx. From these two runs each picofarad there lowers the
calibrated corner by about 2.5 to 3.2%, and the calibration cannot see it.

## Reference common mode and span (R3)

`make records` also runs `signoff sim sweeps/records.toml reference` at ss_cold (1.62 V) and
ff_cold (1.98 V) (potis.reference_bench). The bench calibrates six times on transistors with
the reference pair's common mode at 0.50, 0.55 and 0.60 V and its span vrefp - vrefn at 0.2
and 0.4 V, and prints each found code. Run on commit fe71e2f, extracted OTA:

| corner | 0.50 V, 0.2 V | 0.50 V, 0.4 V | 0.55 V, 0.2 V | 0.55 V, 0.4 V | 0.60 V, 0.2 V | 0.60 V, 0.4 V |
|---|---|---|---|---|---|---|
| ss_cold | 6 | 6 | 6 | 6 | 6 | **7** |
| ff_cold | 26 | 26 | 26 | 26 | 26 | **25** |

Every calibration finished in 42 cycles. The code holds in ten of the twelve cases and moves by
one code in the two with the widest reference at the highest common mode, in opposite
directions at the two corners, so the review's aim that the code does not move is not met.
The move is within one code, which the rows' window absorbs: scaled from the banks' step it
would put the corner near 9.6 MHz at ss_cold and 10.15 MHz at ff_cold, against 9.4 to
10.6 MHz. These two corner figures are estimates from the code step, not simulated.

The ramp still moves at about 1 mV/ns when the comparator strobes, and the comparator's
aperture depends on its input common mode, which follows the reference (review case C3). A
wider reference at a higher common mode also leaves the precharge switches less gate drive
at 1.62 V. Which of the two moves the code has not been separated. The fix, holding the ramp
at the strobe, needs no change to the search: the strobe line already reaches the analog core
and rises at the end of the window, so a switch in each Rrep path opened by it would freeze
the ramp. It is not built, and it stands in signoff/pending as calibration_aperture.
