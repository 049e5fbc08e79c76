# OTA layout

The filter OTA (potis_ota) is drawn by one Magic script from the kit's device generators.
The cell is 166.8 x 204.2 um (34,053 um2), against 353 x 247 um (87,130 um2) for the first
drawing. Every device size sits in one table at the top of the script, and the placement is
worked out from the generators' geometry, so a size change is one edit.

## Floorplan

The two halves of the OTA are mirror images about the vertical axis of the cell. A right-half
device is drawn from its twin's place and flipped, and its pins and wires are mirrored with it.
Rows run from the bottom up:

| row | each half, outer edge inwards | centre |
|---|---|---|
| 1 | M12, M22, R10, M9 (M13, M23, R9, M8) | MB5, MB9, MB21, RD first part |
| 2 | C3, R3, C1 (C4, R4, C2) | C8 |
| 3 | M14a, M14b, R5, C5, R1 (M15a, M15b, R6, C6, R2) | R11 |
| 4 | RD, M24, M11, M18, M6, M5, pair lower row | |
| 5 | MB23, M16, M1, pair upper row | |
| 6 | bias and CMFB mirror devices | R8, C7, MB16, R7, RD last part |

Each half keeps its gain node (ap or an), its Miller R and C, its coupling capacitor with the
bias resistor and its output devices within its own side of the axis. The unpaired bias and
CMFB devices that share a size are placed as mirrored pairs as well, and the rest stay in the
centre.

The input pair M2/M3 is a 2x2 common centroid (M2a M3a over M3b M2b) inside one n-tap ring,
with a dummy device at each end of both rows inside that ring. Its devices are generated with
no ring of their own, and the shared ring is drawn on the centre lines that their own rings
would have had.

## Routing

Every pin rises on metal3 into the channel above its row, where each net has a metal4 track.
Tracks are packed into slots from the bottom of the channel up in this order: outputs, the
supplies, the pair's gate and tail lines, other quiet nets, and the Miller-side nets (ap, zp,
hp, sp and their twins). The supplies always run the full width of the cell, so a supply track
lies between the outputs and the Miller-side nets in every channel. A net and its twin share
one slot, each over its own half. Only at the input pair, where the common centroid needs it,
do ap and an cross the axis.

Nets with pins in more than one row are joined by metal5 spines. The supplies have one at
each edge of the cell. A half's spine sits at the centre of a named device (ap at M9, outp at
M14a, hp at M14b, zp at R3), mirrored for its twin, and other spines keep two pitches clear of
these so that both halves have the same neighbours. There is no shared corridor.

MOS drain strips carry li only, up to their own mcon and via1 at the drain end of the strip.
The generator's full metal1 covered every strip from end to end, and the facing metal1 of the
drain and source strips gave 35 fF from each gain node to the tail, now 23 fF. Source strips
keep the generator's metal1, so no li resistance appears in series with a source.

Note that Magic takes a via4 area as its metal4 enclosure: a 1.2 um via4 square gives one
0.8 um cut, while a 0.8 um square gives none.

## Extracted capacitance

The OTA's schematic carries no wire loads of its own, because every bench of the filter
simulates this extraction in its place, so the table compares each node with the first drawing
rather than with a schematic load. The wire loads of the Zx level (20 fF on each OTA input and
40 fF on each output) stand for the wiring from the cell's pins to the banks, outside the cell.

Wiring capacitance in fF from the netlist that `signoff run signoff/ota.toml` extracts (Magic,
capacitance only), summed over every capacitor between the two nets. The old figures are the
first drawing (commit b075454), the new ones this drawing (commit b5db5c3).

| net | to vss, old | to vss, new | to vdd, old | to vdd, new | all wiring, old | all wiring, new |
|---|---|---|---|---|---|---|
| ap | 70.1 | 55.8 | 7.4 | 8.8 | 276.8 | 252.8 |
| an | 84.5 | 58.6 | 15.6 | 8.2 | 303.2 | 255.6 |
| zp | 6.4 | 7.0 | 0.0 | 0.2 | 26.3 | 21.3 |
| zn | 9.9 | 7.0 | 0.2 | 0.2 | 25.5 | 21.3 |
| hp | 16.8 | 18.3 | 11.6 | 12.0 | 146.9 | 156.7 |
| hn | 38.4 | 17.6 | 11.3 | 12.0 | 150.7 | 144.7 |
| outp | 64.1 | 47.4 | 35.1 | 26.1 | 173.9 | 107.6 |
| outn | 82.3 | 47.4 | 44.2 | 26.1 | 186.4 | 107.6 |
| inp | 4.3 | 3.0 | 6.6 | 8.6 | 35.5 | 41.4 |
| inn | 4.7 | 3.7 | 6.5 | 9.2 | 38.3 | 41.9 |
| tail | 25.6 | 5.2 | 91.2 | 56.7 | 301.6 | 182.2 |
| sp | 28.1 | 9.3 | 0.0 | 0.0 | 61.0 | 30.1 |
| sn | 31.2 | 8.6 | 0.0 | 0.0 | 59.3 | 29.5 |

| coupling | old | new |
|---|---|---|
| ap to outp | 12.5 | 6.1 |
| an to outn | 14.7 | 6.1 |
| hp to outp | 15.8 | 7.2 |
| hn to outn | 10.6 | 7.2 |
| zp to outp | 11.5 | 9.5 |
| zn to outn | 11.5 | 9.5 |
| ap to hp | 84.7 | 95.0 |
| an to hn | 84.9 | 95.1 |
| ap to tail | 31.7 | 23.5 |
| an to tail | 32.2 | 23.2 |
| ap to inp | 11.4 | 9.3 |
| an to inn | 10.5 | 9.4 |
| outp to outn | 5.5 | 0.0 |
| outp to cms | 23.6 | 10.0 |
| outn to cms | 10.8 | 10.0 |

The two halves agree within 8% on ap, zp, hp, outp and sp against their twins, to ground and
to each other (hp against hn in all wiring is the largest difference, 156.7 against 144.7 fF).
Only inp and inn differ more to vss (3.0 against 3.7 fF), with equal totals. The Miller-side coupling to
the outputs fell from 40 to 23 fF a side. Much of what is left belongs to the devices
themselves. Drawn alone with one channel, C3 gives 8.3 fF from zp to outp, M12 gives 3.8 fF from
ap to outp and M14a 2.9 fF from hp to outp (one of two), so about 6 fF a side is wiring.

## Figures

| figure | first drawing | this drawing | schematic |
|---|---|---|---|
| ota_gain_db | 37.06 | 37.12 | 37.09 |
| ota_gbw_mhz | 779.4 | 801.8 | 838.8 |
| ota_cin_pf | 0.315 | 0.322 | 0.270 |
| ota_g50_db | 28.27 | 28.70 | 29.78 |
| rej50_transistors_db | 35.86 | 36.14 | 37.53 |
| ota_dm_pm (deg) | 45.28 | 45.20 | 47.10 |

All figures are at ss_hot, each drawing extracted, and the first drawing's were run again on
commit b075454. The OTA rows come from `signoff sim sweeps/ota_blocks.toml ota_ac --corner
ss_hot --samples 0`, rejection from `signoff sim signoff/potis.toml model --corner ss_hot
--samples 0` and phase margin from `signoff sim signoff/ota.toml ota_loops --corner ss_hot
--samples 0`, each with `--schematic` for the last column. `signoff run signoff/ota.toml` on
this drawing ends SIGNOFF PASS with DRC clean, LVS matched and the planted fault caught. Its phase margins are 45.60
(tt), 45.20 (ss_hot), 49.14 (ss_cold), 48.13 (ff_cold) and 47.01 degrees (ff_hot).

The extracted OTA is still 1.08 dB short of the schematic at 50 MHz. We found the cost of each
part of the wiring by deleting its capacitors from the extracted netlist of a run and
rerunning that deck by hand, on the drawing one step before this one (commit 9b66017, 28.64 dB).
The three Miller-side couplings to each output cost 0.62 dB together, about 0.025 dB for each
fF, and removing every capacitor on ap and an other than the coupling to hp gains 0.56 dB. The
same couplings that cost gain hold up the phase margin. With them removed from the loop deck
the margin at ss_hot falls by 1.8 degrees, while the load on ap and an costs 2.4 degrees.
Smaller Miller capacitors or a stronger output stage are the remaining levers, and both are
schematic changes.

## C1 and C2 bottom plates

With the bottom plates of C1 and C2 moved from ap and an to hp and hn, ap to vss fell from
55.3 to 38.9 fF and hp to vss rose from 18.3 to 35.1 fF. ota_g50_db at ss_hot read 28.64 dB
either way (28.638 flipped, 28.640 as drawn) and the phase margin at ss_hot 44.89 against
44.88 degrees, because the bottom plate's load on the PMOS gate costs as much as it saves on
the gain node. We kept the bottom plates on ap and an, and the schematic is unchanged.

## Room for changes

The placement follows the table, so a change of size needs no new floorplan. The lever runs
(doc/levers.md) left every size of the OTA as it was, so none was drawn.
