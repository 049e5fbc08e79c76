# Design failures

Each note gives what failed, its cause and the fix.

## Comparator decided by its previous result

The first StrongARM drove a NOR SR latch straight from its output nodes. At ff_cold it
repeated its last decision for inputs of 1 mV of either sign. The latch's input
capacitance depends on the state it holds, so the two output nodes were loaded
unequally. Small inverters now buffer both outputs into a NAND latch, and the loads are
equal whatever the latch holds.

## Comparator wrong at coarse time steps

With a 0.5 ns maximum step and ngspice's default truncation tolerance, the comparator
returned wrong decisions at tt, ss_hot and ff_cold for 1 mV inputs. The regeneration
takes well under a nanosecond and the default tolerance stepped over it. A 0.05 ns step
or trtol=1 both give the right decisions at every corner, and the project sets trtol=1
for every simulation.

## Replica integrator loop near 10 degrees

With the filter's OTA, the replica's loop had 3 to 16 degrees of phase margin. In the filter
the network gives the loop a phase lead between 5 and 80 MHz. In the replica the bank ties
output to input with a flat feedback factor, so the OTA's second pole sets the margin. A
6.5 pF load on each output made it worse (-21 degrees at tt), and so did four resistor units
between each output and its bank (3 degrees). A 20 pF shunt on each input lowered the
feedback factor and gave 16 to 18 degrees. The replica now has its own copy of the OTA,
ota_rep, with a 5 pF Miller capacitor instead of 0.17 pF, and
the loops bench gives it 111 to 119 degrees at the four corners without the shunt. The copy let
the filter's OTA keep a small Miller capacitor, which is worth about 1 dB of rejection at
ss_hot.

## Replica shunt broke a mismatch sample

With the 20 pF input shunt kept beside the replica's own OTA copy, mismatch sample 13 at tt
calibrated to code 24, a corner of 7.8 MHz, where the other samples found 12 to 15. During
reset the replica's common mode drifts down from vcm, to 0.24 V in that sample, and the shunt
charged to that level shared its charge with the banks when integration began. The shunt
was taken out, because the copy no longer needs it, and the same sample then found code 13.
The drift of the common mode in reset is still there and is open.

## Loop bench drove the mixer source

The first loop runs gave margins near 0 and node swings of hundreds of volts. The deck
reused the filter bench's mixer source, which carries an AC magnitude of 1 A, so every
injection run was swamped by the input signal. The loop decks now set the mixer's AC
magnitude to zero.

## Replica switches wired gate to drain

The first replica held its OTA saturated, because its NMOS switches were written with the
kit device's pins in the order drain, source, gate. Every switch line was rewritten in the
order drain, gate, source, body.

## Co-simulated search skipped clock cycles

In two mismatch samples the search finished early, once in 27 cycles with code 0, once with
its last strobe seven periods after the one before. The comparator had decided slowly, and
its output crossed the band between the bridge's two thresholds, where the bridge hands
d_cosim an unknown state. The search then saw extra clock edges. The bridge into the logic
now has one threshold at half the supply, so it never passes an unknown. The second of the
two samples, run again with that bridge, strobes every eight periods and finishes in 42
cycles; the first came from an earlier circuit and was not run again. The filter bench fails a calibration whose strobes are not eight clock
periods apart.

## OTA starved at ss_cold

In the channel at ss_cold, the first two OTAs sat with inputs and outputs near vss and the
filter gave 10 to 13 dB of rejection. The power-down pass switch between the bias diode and
ibp was a lone pfet_01v8, and at ss_cold its 0.8 V of gate drive left it nearly off, so the
bias cell could not draw its current. The block benches missed it, because their ideal
current sink pulled ibp to about -4 V. An NMOS across the PMOS now makes it a transmission
gate.

## OTA attempts for rejection at 50 MHz

Three attempts are recorded for the OTA against the rejection row, each run through the
filter bench after calibration at ss_hot.

| attempt | change | rej50 at ss_hot |
|---|---|---|
| 1 | telescopic first stage, class-AB output with a coupled PMOS, 0.37 pF Miller capacitor | 33.4 dB |
| 2 | CMFB injected into the load nodes, output current set by a replica of the output device | 33.4 dB |
| 3 | input cascodes removed, more output current, pass switch fixed, Miller capacitor 0.17 pF with the replica's own OTA copy | 37.4 dB |

A Miller capacitor of 0.13 pF gave 38.0 dB but left the filter's differential loop at 42
to 45 degrees. GBW and output transconductance follow the constant-gm bias, which is 18%
low at ss_hot, and the OTA has 2.4 mA at tt of a power budget that leaves little more.

## Buffer locked up at ss_cold

pfet_01v8 has a threshold near 1 V at ss_cold. The buffer's PMOS reference collapsed into
its NMOS sink, X fell to 0.15 V and the booster turned off. Every PMOS of the buffer is
pfet_01v8_lvt. The booster's output also reached 1.5 V at ss_cold, through body effect on
M1, which left the booster gain at 3. M1's body is now tied to its source and the booster
runs in weak inversion.

## Bias start-up leg turned itself off

The first start-up leg sensed the core through a mirror and an inverter. During a 1 us
ramp its sense node rose through leakage and turned the injector off before the core could
hold itself, so the core stayed at zero current. The next leg was one device driven from
the core's own gate voltages, which could not latch off (see the next note for why it went).

## Start-up injector on at high supply

The one-device injector saw vdd - VSG - VGS of the core, which grows with supply, and it
carried 0.19 uA at ff, 85 C, 1.98 V. In the constant-gm cell a long, always-on pull-up holds
the injector's gate high until the core's own current, through a half unit on the NMOS
reference, pulls it down. With the core running that gate sits at 17 mV and the injector has
a negative VGS, and no state has both the core and the injector off.

## Constant-gm core stuck with its mirror in triode

A first constant-gm core of W 4 L 2 devices on a single 2.8 kohm resistor settled near 70 uA
with its NMOS mirror in triode instead of at the constant-gm point. The designed current
1/(2 beta Rs^2) was more than the mirror could carry in saturation. The core now uses W 16 L 2
pfet_01v8_lvt devices on 34 filter resistor units, about 10 uA a side.

## Bias current spread costs rejection when cold

With gm held constant, the bias currents run from 12.5 uA at ss_cold to 29.6 uA at ff_hot
against 20.8 uA at tt. At ss_cold the OTA's output devices, which are not the core's device
type, lost transconductance with the current, and rejection there fell from 40.3 to 38.7 dB.
It still holds, and the OTA is sized against this spread.

## OTA outputs latched at vdd

The T-network feeds the output common mode back to the input pair. With the outputs at vdd
the pair turns off and nothing pulls the gain nodes up, which is a second stable state. A
skewed inverter on the CM sense node with PMOS pull-ups broke it in the first OTA. The CMFB
of the next note holds the whole load current, so no start stays at a rail, and the catch
was taken out (the ota_cm bench starts the outputs at both rails).

## Bank switches too slow at low supply

With nfet_01v8 switches and only vdd on their gates, the C1 and Cf switches had their sources
at 0.5 to 0.7 V against thresholds near 0.9 V, and Ron C reached 0.47 ns at ss_cold (2.1 ns
for Cf at vcmo + 0.2 V) against 0.2 ns. Every switch is now nfet_01v8_lvt, 2.5, 4, 16 and 4 um
a unit for C1, C2, Cf and the replica, and the bank bench reads 0.176 ns at worst. The worst
corner for these switches is ss_hot, not ss_cold, because mobility falls hot. The first lvt
sizing, chosen at ss_cold, read 0.21 ns there.

## Wide Cf switches loaded the OTA output

The gate capacitance of the wider Cf switches sat on the OTA outputs while the code line
held the gates, and the filter's differential loop fell from 47.4 to 43.5 degrees at tt.
Each gate is now fed from its code line through 50 kohm of res_high_po, so above a few MHz
the gate follows the channel. Values from 3 to 200 kohm were tried; lower values cost
rejection and 200 kohm cost phase margin.

## Buffer noise through its input capacitor

The boosters' voltage noise reaches the signal through the admittance of the input node,
and with 20 pF of Cin the boosters were 7.4% of the noise power each at ss_hot. Cin is now
5 pF with a 105 ohm damper, and the booster carries 0.12 mA at a wider M3, paid for by
leaner references and CMFB. Below about 2.5 MHz the booster's noise is referred through the
mixer's 2 kohm, so only booster current lowers it further. A load of L 1 under more
degeneration, degeneration of M8 and degeneration of M6 each cost zt, saturation at ff_hot
or booster headroom at ss_cold, and were taken out.

## OTA common mode lost hot at low supply

At ff, 85 C, 1.62 V the OTA's outputs ended at 32 mV from any start. The CMFB sense device
drained into a standard-Vt diode, and as the lvt threshold fell hot its VDS went to 0.02 V,
so the loop had about 20 uA of authority over 0.3 mA loads. The sense device now drains into
a low-VGS lvt diode with cascodes from the CMFB pair's common source, so every mirror of the
loop sees the same drain voltage. A slow path (a pole near 0.2 MHz) supplies the whole current
of a degenerated load unit that the first-stage loads mirror, which gives the loop 40 to 57 dB
of DC gain and the whole load current as its range, and the fast path into the gain nodes sets
the crossing. The ota_cm bench reads under 11 mV of error at every corner and crossing.

## CMFB slow path peaking and sign

With the slow path's RC at 2 MHz beside the load node's pole, the CM closed loop peaked 4 dB
near 14 MHz; the RC now sits at 0.2 MHz. A first slow path sank current from the load
reference and latched the outputs low; it now sources through a PMOS mirror. Unequal drain
voltages and half-width fingers in the mirrors gave 13 to 21 mV of CM error, mended with the
cascodes and 4 um fingers throughout.

## Replica banks pulled vcmo at each code change

The replica's banks were precharged with their bottom plates on vcmo, and each code change in
reset dumped bank charge into that high-impedance reference. vcmo fell by 100 mV and every OTA
followed, which was the replica's drift in reset. The bottom plates now stay on the OTA inputs
in reset, which also auto-zeroes the offset; vcmo stays within 0.553 to 0.555 V through a tt
calibration.

## OTA CM margin read across a right-half-plane pole

With the new CMFB the loops bench, which broke the CM loop at the CMFB sense gate, read 414
to 434 degrees. The output common mode also closes a loop through the T-network and the input
pair, which stayed closed at that break, and the return ratio there had a right-half-plane
pole. The CM loop is now broken at the output devices' drains, which every CM path passes, and
the margin measure fails on a phase outside (-360, 0] degrees at the crossing.

## Rejection at ss_hot, three more attempts

After the constant-gm bias and the new CMFB, rejection at ss_hot is 37.6 dB. GBW over w0 falls
as 1/(Rs Cc) at high passives, while the differential margin is tightest at low passives.

| attempt | change | rej50 at ss_hot | cost |
|---|---|---|---|
| 4 | Miller capacitor 8 x 8 um (about 0.135 pF) | 37.86 dB | DM margin 40.6 degrees |
| 5 | output stage current +21% | 38.2 dB | about 1.2 mW more for I and Q, over the power limit |
| 6 | cascode (indirect) compensation at equal Cc | 38.7 dB | DM margin 24 to 28 degrees, loads out of saturation at ff_hot |

These attempts read as if meeting 38 dB needed about 25% more output current, and a later
note blamed the layout first. Neither is the cause. Out of band the blocker current flows from X
through Cf into the OTA's output, so rejection is Ri over the OTA's closed-loop output
impedance in Zx. On the OTA's schematic at ss_hot that impedance is 11.4 ohm at 50 MHz (the
filter bench's ota_zout50_ohm at code 5, commit b58f434), and in the design review's what-if
run on commit b075454 an ideal unity buffer between the OTA and the network gave 44.6 dB where
the OTA gave 37.7 dB. The schematic misses alone. The drawn
OTA's wiring costs about 1.5 dB more (ota_ac at ss_hot, 28.27 dB extracted against 29.78 dB on
the schematic, commit 263a678), so the layout is the second cause.

## Rejection at ss_hot, attempts 7 to 9

Three more attempts, with rejection from the model bench's transistor sweep or the filter bench
and the differential margin from the loops bench (doc/levers.md has every lever priced).

| attempt | change | rej50 at ss_hot | cost |
|---|---|---|---|
| 7 | 100 fF from each input to the opposite PMOS output gate, Miller capacitor 4 x 4 um (OTA schematic) | 38.94 dB | margin 34.9 degrees at ss_hot, 37.9 at ff_hot |
| 8 | the OTA redrawn compact, 34,053 um2 with per-half tracks and metal5 spines | 36.14 dB extracted, from 35.86 | margin at ss_hot 45.20 degrees, from 45.28 |
| 9 | the OTAs' bias taken as the larger of the constant-gm current and a VGS/R reference | 36.33 dB extracted (39.18 at ss_cold, from 36.66) | none at tt; the reference does not rise at ss_hot |

Attempt 7 moves rejection only by spending margin, like every lever that adds no current. The
compact layout recovered 0.43 dB of the 1.51 dB that the first drawing lost at 50 MHz, because
much of what is left belongs to the devices (C3 alone gives 8.3 fF from zp to outp) and the
same couplings hold up the margin. Its first version read 44.88 degrees at ss_hot and failed the
ota_dm_pm row. Drain strips on li alone, with the pair's gate and tail lines moved away from the
gain nodes, took ap to tail from 35 to 23 fF and gave 45.20 degrees. In attempt 9 the reference
first lifted the current at ss_cold 1.62 times, and the margin there fell to 41.96 degrees
extracted. It is now set 22% under the core at tt and lifts ss_cold 1.29 times, at 45.30 degrees
(loops and filter benches in the clean-clone CI run of commit 6d04b4f).
The row stays unmet at ss_hot with 36.33 dB, and closing it needs about 30% more OTA current
there, which no VGS/R reference on the kit's resistors gives.

## Second bias reference locked with its injector on

The first start-up of the VGS/R reference pulled its mirror gate down. It locked with the
injector held on and drew 69 uA at tt. The injector now feeds the reference's drain node, as
the core's does, and turns off once a half-size copy of the reference device conducts. With
W 8 L 2 mirrors the loop also rang, and its copy read 2% high at tt. L 4 mirrors fixed both.

## Calibration two codes low in one mismatch sample

With the compact OTA and the new bias the mismatch draw changed, and sample 17 at tt found code
12 where code 14 gives the corner nearest 10 MHz, so f3db read 10.72 MHz against the 10.6 MHz
limit (clean-clone CI run of commit 7542e7b, 9.56 to 10.72 MHz over the 20 samples). The
comparator's input pair, W 8 L 0.5, had an offset sigma near 2.5 mV, about 0.6% of the corner
against a 1 mV/ns ramp. It is now W 16 L 1, and the same sample finds code 13 for 10.45 MHz
(filter bench, samples 1 to 17 at tt). The larger pair slows the decision at ss_cold from 13.8
to 29.6 ns (comparator block bench), inside the 50 ns half period. The sample's own spread
between the replica and the filter is still about a code, which the calibration's open items
carry.

## Layout nets open through via4

In the compact OTA most nets were open in LVS. Magic takes a via4 area as its metal4 enclosure,
so a 0.8 um square made no cut. Every via4 is now drawn as a 1.2 um square, which gives one
0.8 um cut.

## Noise at ff_hot

Three attempts on the noise row are recorded, each run through the filter bench.

| attempt | change | result |
|---|---|---|
| 1 | OTA first-stage loads degenerated by 0.2 V, load cascode removed | OTA share 31% to 15% at tt; 25.9 nA at tt |
| 2 | buffer Cin 5 pF with a 105 ohm damper, booster at 0.12 mA | buffer share 34% to 27% at ss_hot |
| 3 | more degeneration of the buffer's load M5, its CM load M8 and booster load M6 | each cost zt at ff_hot, saturation or booster headroom, and was taken out |

With the drawn OTA the noise is 25.9 nA at tt, 29.7 nA at ss_hot and 31.1 nA at ff_hot. At
ff_hot (1.62 V, low passives) the T-network's resistors carry about 40% of the noise power and
the buffer 31%, and the OTA's share could fall to zero without meeting 30 nA there. The
T-network's share falls only with another a1, which changes R, C1 and Cf together. The row
stays unmet.

## Buffer clips at ss_cold

At ss_cold the buffer's main branch carries 182 uA a side. Two 100 uA-peak tones reach 200 uA
at their common peaks, M1 of one half cuts off at 186 uA of Norton current, and the model's
IM3 is -40.7 dBc against the stretch row's -60 dBc. The other corners carry 266 to 397 uA and
give -67 to -77 dBc. The branch current falls with the bias at the slow cold corner, and more
current there costs power that the 12 mW limit does not hold. Not fixed, and the stretch row
gates nothing (doc/model.md).

## First IM3 fit missed the clip

The first fit of the buffer's transfer was taken against the current entering the buffer.
That current never exceeds about 182 uA at ss_cold, because the excess flows into the mixer's
2 kohm, so the polynomial extrapolated smoothly and gave -69 dBc. The fit is now taken against
the Norton current with the 2 kohm in place, and gives -40.7 dBc, which matches the IM3 of the
interpolated sweep itself.

## Found code moves with the reference

With the reference pair at 0.60 V common mode and 0.4 V span, calibration found code 7 where
every other reference case found 6 at ss_cold, and 25 where the others found 26 at ff_cold
(doc/records.md). The ramp still moves at 1 mV/ns at the strobe and the comparator's
aperture follows its input common mode (review case C3), and at 1.62 V the wider reference also
leaves the precharge switches less gate drive. Not fixed. Holding the ramp at the strobe
needs no new line from the search, because the strobe line already reaches the analog core; a
switch in each Rrep path opened by it is not built yet.

## Stop band peak near 600 MHz

Above the OTA's crossing Zx no longer shorts X, and at tt at code 13 the transimpedance rises
from 27.2 dBohm at 50 MHz to 44.9 dBohm near 630 MHz, 21.1 dB below in band (an AC run of the
channel with the extracted OTA on commit 263a678). A shunt capacitor at each X node, which the
synthesis can absorb by moving C1 and Cf (a1 + a2 = (2 - w0 Ri Cx) a1 a2 at fixed R), was tried
as an ideal 1.6, 3.2 and 4.8 pF in the same run. The least rejection fell to 19.6, 19.1 and
19.4 dB and the peak moved down to 600, 560 and 530 MHz.

The peak is not a resonance of the X node. In the design review's what-if runs on commit
b075454, cancelling X's own capacitance moved the figure by 0.12 dB and left the peak where it
was, and the impedance of Zx rises steadily with frequency. X sees the OTA's closed-loop output impedance through Cf, which is inductive above
the OTA's crossing with a rising resistance (92.7 ohm at 1 GHz at tt, 119.6 ohm at 750 MHz at
ss_hot, the filter bench's ota_zout_peak_ohm with the extracted OTA on commit b58f434), times the buffer's current
gain into X, which peaks at 1.64 near 516 MHz at tt (buffer_gain_peak, same run) where the mixer's 2 pF
meets the buffer's inductive input. A shunt capacitor at X only tunes the buffer's peak lower.
Not fixed: the cure is a lower OTA output impedance above 100 MHz and a buffer whose current gain
stays near 1 above 300 MHz, and the rej_stop row stands unmet.

## Re-calibration after a short reset found a wrong code

A second calibration after done, with rst_n low for one clock period, found code 3 where the
first had found 7 at ss_cold, and 8 where it had found 5 at ss_hot (the recal bench on the
circuits of commit 15d5ead). With rst_n low for 0.7, 1.2 and 2.0 us ss_cold found 8, 16 and
7, and with 0.7 and 1.2 us ss_hot found 16 and 5. Done still came after 42 cycles, so nothing
flagged the error.

The cause is the replica's wake from power-down. In power-down M21 pulls ncm to ground and C8
discharges through R11, so at power-up M6 has no gate drive and the first-stage loads carry
no current. The first stage sat at its upper rail and the outputs at ground until C8 had
recharged through 400 kohm, about 1.8 us at ss_cold. The rise of ap also kicks hp and hn to
2.2 V through C1 and C2, and they return through 200 kohm. The search began to integrate
0.5 us after rst_n fell.

Four attempts, each a whole-macro transient of a scratch copy of the cells at ss_cold and
ss_hot:

- Transmission gates across R1 and R2 while the replica is in reset. ss_cold still found 3
  and ss_hot 8, because the outputs stayed at ground until C8 had charged.
- R11 shorted as well, in every reset phase. ss_hot found its code, but ss_cold decided its
  first bit wrong, and with the slow path shorted the common-mode loop rang for 1.5 us.
- C8 precharged from a diode copy of M6 while the replica wakes. The fixed level held the
  loop open, the outputs sat at a rail until the precharge was released, and they then
  needed about 1 us.
- Both shorts held by a wake line for 0.7 us from the fall of rst_n, then 1.0 us of reset.
  The loop was still ringing when the shorts opened, and the first ramp came out 280 mV off.

The fix is a wake line from the search (rep_wake) that closes MW3 across R11 and MW4 to MW7
across R1 and R2 from the fall of rst_n until 10 cycles before the first integration. After
rst_n rises the search holds the replica in reset for 17 cycles, so done comes after 59
cycles. The recal bench on commit 48df49d then finds the first code again at all five
corners. In its decks rerun with the replica's outputs saved, each bit's ramp at the strobe
lands within 1.4 mV of the first search's (0.1 mV from the third bit on), except the first
bit at ff_hot, which is 5 mV (half a code) off where that bit has 9 codes of margin.
