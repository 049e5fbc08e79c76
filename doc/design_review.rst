Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the
requirements and the plan. Each finding below gave a fix in the plan and a run
that covers it. A second round of cases, read from the plan and the requirements
without simulation, is in the second table. Where the covering run does not exist
yet, the table says so, and the item stands in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The replica only sets Rrep Crep. The X-node parasitic and the OTA's finite gain pull
       the filter's corner 5 to 7% low after calibration, and the replica cannot see it.
     - Blocks f3db
     - Rrep is 109 units where 100.5 would be ideal, a predistortion set on the tt filter bench.
       X parasitic held near 1 pF and OTA gain at 60 dB or more, so the pull changes little over corners.
     - ``filter`` prints f3db at the found code and at the best code nearby (``f3db_best_mhz``,
       ``best_code``) at every corner. ``make records`` cancels the X node's own 0.33 to
       0.35 pF at tt and ss_hot: it pulls the corner by 0.8 and 1.1%, so most of the
       predistortion covers the OTA (doc/records.md).
   * - R2
     - A search that keeps a bit while the replica is too small truncates, so the code errs by
       0 to +1 LSB, 7 to 8% in the worst case.
     - Blocks f3db
     - The replica bank is offset by half a unit so the search rounds. The sign of the offset
       was corrected in the second round (case S1).
     - ``tests/test_cal_sar.py`` runs ``tb/cal_sar_tb.sv``, which places the target 0.1 LSB
       either side of every code boundary and asserts the nearest code.
   * - R3
     - The integrator reset to its own offset and a comparator with two input pairs made the
       decision depend on the OTA offset twice and on the reference's common mode.
     - Blocks f3db
     - One comparator pair decides the sign of outp - outn. The banks are precharged plate to
       plate from vcm and the references (see S4), and vref is taken around vcmo.
     - ``make records`` calibrates at ss_cold 1.62 V and ff_cold 1.98 V with the reference
       common mode at 0.50, 0.55 and 0.60 V and vref at 0.2 and 0.4 V. The code moves by one
       at 0.60 V and 0.4 V at both corners (doc/records.md); the cause is listed with C3.
   * - R4
     - A Miller OTA at 0.9 GHz and 21 to 25 mS reaches only 36.6 to 37.9 dB at 50 MHz.
     - Blocks rej50
     - OTA floors at ss_hot of 1.2 GHz GBW and 25 mS output gm, with input and first-stage
       capacitances bounded.
     - ``benches/blocks/ota_ac.sp`` and ``ota_zx.sp`` at every corner, ``filter`` rej50_db
       with the drawn and extracted OTA, still missed at ss_hot and ss_cold (see failures).
   * - R5
     - With Cin alone as the dominant pole the gm-boost loop has 30 to 36 degrees of margin and
       Zin peaks at 53 to 107 ohm.
     - Blocks zin_peak, boost_pm
     - A 20 to 40 ohm damping resistor in series with Cin.
     - ``loops`` boost_pm_deg and ``zin`` zin_peak_ohm at every corner.
   * - R6
     - nfet_01v8 flicker noise in the buffer tails alone gives 27 to 44 nA.
     - Blocks noise
     - Tails and loads sized for flicker, lvt or long devices.
     - ``benches/blocks/cgbuf_noise.sp`` with per-device contributions, ``filter`` in_rms_na.
   * - R7
     - The bench's 2 kohm Norton resistor was noisy in .noise and added 9.9 nA at 85 C.
     - Wrong measurement
     - The resistor is noiseless in the noise run, so the figure is the IP's own.
     - ``filter`` prints in_rms_na (noiseless) and in_rms_mixer_na (noisy) at every corner.
   * - R8
     - Narrow Ri passed only because process and passives moved together. At the crossings Zt
       spans 3.3 to 3.6 dB.
     - Blocks zt at a crossing
     - Ri, R and Rrep from one head-dominated unit (W 1.41 um, L 0.55 um).
     - ``make crossings`` runs the filter bench at ss with low passives, -40 C, 1.62 V and at ff
       with high passives, 85 C, 1.98 V (doc/crossings.md).
   * - R9
     - With one supply the power figure counted one channel.
     - Wrong measurement
     - The channel has its own pin vddch and p_iq_mw = vdd (2 I(vddch) + I(vdd)).
     - ``chain`` prints i_vddch_ma, i_vdd_ma and p_iq_mw. ``tests/test_measure.py`` checks the
       arithmetic with unequal currents in both orders.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With half a unit more on the replica, the search ends on the largest code whose replica is
       still small, 0.5 to 1.5 LSB low.
     - Blocks f3db
     - The replica bank carries half a unit less than the filter's.
     - ``tb/cal_sar_tb.sv`` models the replica with the half unit less and checks the nearest code;
       with the sign reversed it reports 62 failures of 68 cases.
   * - S2
     - The OTA was sized for exactly 38 dB at 10.0 MHz, so a part calibrated 5.6% high misses
       rejection.
     - Blocks rej50
     - The OTA is sized for 38 dB at ss_hot with every filter capacitor scaled to 0.943.
     - ``benches/blocks/ota_zx.sp`` with the capacitor scale at 0.943. Rejection over the mismatch
       samples is printed by ``filter`` in every sample.
   * - S3
     - The search can finish before the bias has started and freeze a wrong code.
     - Blocks f3db at power-up
     - rst_n must be held low for at least 5 us after the supply reaches 90%.
     - ``chain`` and ``filter`` release rst_n exactly 5 us after the supply reaches 90%.
   * - S4
     - Storing the OTA offset on the integrating capacitors leaves a ramp error of Vos/vref,
       1.5% at 3 sigma, which was not budgeted.
     - Blocks f3db under mismatch
     - Each bank is precharged plate to plate to vref/2 from vcm and the references, and the
       OTA is held as a follower apart from the banks during reset, so the ramp starts from
       minus vref for any offset. The offset still tilts the slope by vos / vref (case P1).
     - ``filter`` f3db_mismatch samples.
   * - S5
     - Two 100 uA tones drive a 0.2 mA buffer branch to cut-off at the beat peaks.
     - Blocks im3
     - The buffer's main branch carries 0.3 mA a side.
     - ``make buffer-fit`` fits the buffer's transfer over +/-200 uA at every corner and the
       model bench prints im3_dbc (doc/model.md). The branch carries 266 to 397 uA except at
       ss_cold, where 182 uA clips at 186 uA of drive and IM3 is -40.7 dBc (see C6).

Review of the first build
-------------------------

The whole chain as it first ran was read from its netlists and benches, with single benches
run at added corners. Each finding was fixed at its cause.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At ff, 85 C, 1.62 V the OTA's outputs ended at 32 mV from any start: the CMFB sense
       device ran out of VDS into a standard-Vt diode as the lvt threshold fell hot.
     - Blocks every filter row at a fifth corner
     - Low-VGS lvt diode with cascodes from the CMFB's common source, and a slow path that
       holds the whole load current; the latch-up catch was removed.
     - Corner ``ff_hot``. ``ota_cm`` bench and the rows ``ota_cm`` and ``rep_cm`` (within
       20 mV of vcmo after a supply ramp and from both rails) at every corner; ``filter``
       and ``loops`` at ff_hot and at the crossings (doc/crossings.md).
   * - F2
     - The bias was a threshold-difference reference; its gm fell 21% at ss_hot and rose 32%
       at ff_cold, and every OTA and buffer current followed.
     - Blocks rej50
     - Constant-gm core of pfet_01v8_lvt on both sides, ratio 4, Rs of 34 filter resistor
       units; a start-up leg held on by a pull-up until the core draws current.
     - ``bias`` bench and the row ``bias_gm_rs`` (1.06 to 1.29) at every corner; ``startup``
       at every corner and crossing; ``filter`` rej50 at ss_hot, still missed (see failures).
   * - F3
     - Noise at tt was 30.4 nA, with the OTA's first-stage loads 21% of the power.
     - Blocks noise
     - OTA loads degenerated by 0.2 V; buffer Cin 5 pF with a 105 ohm damper and a stronger
       booster.
     - ``noise_shares`` bench (``make blocks``), tables in doc/noise.md; ``filter`` in_rms_na
       at every corner. Still missed at ff_hot, where the T-network is 40% of the power.
   * - F4
     - At ss_cold the C1 and Cf switches had Ron C of 0.27 to 0.36 ns against 0.2 ns, and Cf's
       switches lost gate drive to the signal swing.
     - Margin on f3db, rej50, IM3
     - nfet_01v8_lvt switches of 2.5, 4, 16 and 4 um a unit, gates fed through 50 kohm.
     - ``bank`` bench and the row ``bank_ron_c`` (at most 0.2 ns, Cf also 0.2 V above its
       level) at every corner and crossing.
   * - F5
     - Zin is half the differential impedance; read differentially it is twice that.
     - None, a convention
     - The rows keep the thesis's per-side reading (chapter III, section 3.2); both are
       printed and the README says which the rows judge.
     - ``zin`` prints zin_lf_ohm and zin_peak_ohm, and zin_diff_lf_ohm and zin_diff_peak_ohm.

Review of the changes
---------------------

The changes made after the plan's review were reviewed once by a reader who had no part in
them: the replica's own OTA copy with its 5 pF Miller capacitor and the filter OTA's 0.17 pF,
the single-threshold bridge into the logic, the constant-gm bias, the lvt bank switches with
gate resistors, the leaner buffer, and the OTA's new CMFB. Single benches were run at the
corners named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - Power at tt read 12.05 mW for I and Q: the constant-gm bias gives 20.8 uA at tt where
       the mirrors were sized for 20 uA.
     - Blocks power
     - The OTA's bias branches were trimmed; 11.80 mW on the chain bench with the drawn OTA.
     - ``chain`` p_iq_mw at tt; ``power_split`` (``make blocks``) gives each block's current.
   * - C2
     - With the new CMFB the CM margin read 414 to 434 degrees: the break at the CMFB gate left
       the T-network's CM path closed, and the return ratio had a right-half-plane pole.
     - Wrong measurement
     - The CM loop is broken at the output devices' drains; the margin measure fails on a
       phase outside (-360, 0] degrees.
     - ``loops`` ota_cm_pm_deg; ``tests/test_measure.py`` (a loop with a right-half-plane pole)
       and ``tests/test_benches.py`` (the drain break).
   * - C3
     - The ramp still moves at 1 mV/ns when the comparator strobes, and its aperture delay
       depends on the replica's common mode: at tt one build found code 14 where 13 was
       nearer, about 0.2 LSB from a boundary.
     - Margin on f3db and f3db_mismatch
     - Not fixed yet. The strobe line already reaches the analog core, so a switch in each
       Rrep path opened by it can hold the ramp with no change to the search; not built,
       listed in ``signoff/pending``.
     - ``filter`` prints f3db at the found code and the nearest code (best_code).
   * - C4
     - The noise miss moved to ff_hot (31.1 nA), where the T-network carries 40% of the power.
     - Blocks noise
     - Not fixed; the T-network's share falls only with another a1. Listed in pending.
     - ``filter`` in_rms_na at ff_hot; ``noise_shares``.
   * - C5
     - Thin margins: zt 64.52 dBohm at ff_hot, rej50 38.3 dB at ss_cold, the differential
       loop 45.3 degrees at ss, -40 C, low passives.
     - Margin
     - Rechecked after the OTA's final sizing; extraction lowers them further.
     - ``filter`` and ``loops`` at every corner and the crossings.
   * - C6
     - At ss_cold the buffer's main branch carries 182 uA, and two 100 uA-peak tones cut it off
       at their peaks (IM3 -48.9 dBc on transistors at code 16).
     - None for a binding row (IM3 is a stretch row of the model)
     - Not fixed; it conflicts with the power limit. The model's buffer fit shows it.
     - ``model`` im3_dbc at every corner (-40.7 dBc at ss_cold, -67 to -77 dBc elsewhere);
       ``make buffer-fit`` (doc/model.md).
   * - C7
     - The Q channel's bias loads are standard-Vt diodes where the channel's references are lvt.
     - None (the current error is small)
     - The Q loads are now the I channel's own reference devices (an nfet_01v8_lvt diode over
       its degeneration resistor, and a pfet_01v8_lvt diode). Their nodes sit within 0.5 mV of
       the I channel's references at tt in an operating-point run.
     - ``power_split`` i_q_bias_loads_ma.
   * - C8
     - The README's table named a run that predates ff_hot and the current circuit.
     - Wrong record
     - The table is written again from the last run by tools/results_table.py.
     - README.

Checked and found fine in the same review: no second stable state of the new CMFB from any
node forced to 0.02 or 1.6 V at ff_hot and ss_cold; the start-up leg off once running; the
bias outputs' headroom at ss_cold; lvt switch leakage hot (a 3.6 kHz corner on C2's bit 4);
gate settling through 50 kohm (19.5 ns for Cf's bit 4) and the gate resistors' noise (0.13%
of the power); the replica loop at 106 to 121 degrees; the single-threshold bridge, whose
search reads the latched comparator 200 ns after the strobe. Not checked: comparator offset
and kickback under mismatch, charge injection from code changes, the chain on a 100 us ramp.

Review of the later changes
---------------------------

Three changes made after that review were reviewed once more by a reader who had no part in
them: the replica's reset and precharge with its bottom plates held on the OTA inputs, the
drawn OTA's own loop bench, and the Q channel's bias loads as the I channel's reference
devices. Single benches and decks of the reader's own were run at the corners named, and the
offset estimate in P1 was worked by hand from the kit's mismatch parameters.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - Reset cancels the OTA offset only at the start of the ramp. The resistors end on the
       offset-shifted inputs, so the slope is (vref - vos) / (Rrep C) and the crossing moves
       by vos / vref: at tt, code 16, 422.84 ns at 0 mV, 417.43 ns at +5 mV and 428.45 ns at
       -5 mV of added offset. With a pair offset sigma of 1.5 to 2.1 mV (by hand) this is
       1.6% of f3db at 3 sigma, a line that the error budget does not have.
     - Margin on f3db_mismatch
     - Not fixed. Storing the offset on series capacitors at the OTA inputs, or a replica pair
       sized for well under 1 mV sigma, would remove it. The 20 mismatch samples still hold
       (9.55 to 10.28 MHz). Listed in ``signoff/pending``.
     - A deck with an offset source in series with the replica OTA's input, at tt.
   * - P2
     - The ramp current flows through two switch drops: each bank's bottom plate reaches the
       OTA input through a switch pair, one of which is always on (4.6 to 10.7 mV), and the
       comparator reads the OTA outputs ahead of the output transmission gates (2.1 to
       5.7 mV). The replica crosses 2.2% (ff_cold) to 4.6% (ff_hot) early against its own
       Rrep C, so after the predistortion the spread over corners is -0.7 to +1.7% against
       the 1% budget line. ff_hot found code 25 (9.84 MHz) where 24 gives 10.04 MHz.
     - Margin on f3db
     - Not fixed. Wiring the bottom plates straight to the OTA inputs cut the early crossing
       to 1.0 to 2.1% in the reader's copy of the replica; the predistortion must then be
       set again at tt. Listed in ``signoff/pending``.
     - Replica decks at codes 16 and 24 at tt, ss_hot, ss_cold, ff_cold and ff_hot.
   * - P3
     - The drawn OTA's bench and the loops bench judge the differential loop at code 16.
       The margin falls about 0.07 degrees a code. At ss, -40 C, 1.62 V with low passives,
       where calibration finds code 28, the extracted OTA reads 45.0 degrees at code 16 and
       44.2 to 44.3 degrees at codes 26 to 28.
     - Blocks ota_dm_pm at a crossing
     - Not fixed. The row should be judged at the found code and at code 31, and the OTA
       needs about a degree more at high codes. Listed in ``signoff/pending``.
     - The drawn OTA's bench rerun at several codes at ss_hot, ff_cold, ff_hot and at the
       crossing.
   * - P4
     - The Q loads' OTA reference diode sits on vdd, so its current is counted in I(vdd)
       while 2 I(vddch) already holds the I channel's own reference current: the power
       figure counts about 20 uA twice.
     - Wrong measurement, conservative
     - None. It overstates p_iq_mw by about 0.04 mW at tt (0.3%).
     - Worked by hand from the chain bench and the power split.

Checked and found fine in the same review: the charge on every plate at the end of reset
(within 0.02 mV of the references, 1.0 mV on one bit at ss_cold); switch charge injection
(about 1 ns of crossing); the kick of the virtual ground as integration starts; the first
integrate cycle after reset; vcmo across code changes (0.496 to 0.500 V at ss_cold, 0.606 to
0.611 V at ff_cold); the replica's common mode at the strobe (-0.5 and +6.1 mV from vcmo); the
drawn OTA bench's network and loading against the filter, and its break against the loops
bench; the Q loads' DC at ss_cold. Seen, with no row affected: at done the powered-down
replica's outputs rise to vdd for about 0.3 us, vcmo dips 8 to 12 mV and the filter's output
common mode rises 50 to 80 mV, recovering within about 0.5 us. Not checked: mismatch samples,
comparator offset and kickback, the Q loads at other corners, and the margin at code 31.

Review of the whole build
-------------------------

The build with every block of the specification and the OTA drawn (commit 3028b0d) was read
from its netlists, its layout and an extraction, with single benches at the five corners and at
corners and samples that CI does not cover. Most of its findings are still open, and each
stands in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - id
     - failing case
     - severity
     - fix or status
     - test or run
   * - G1
     - The drawn OTA loses 1.5 dB of open-loop gain at 50 MHz at ss_hot against its
       schematic (28.27 against 29.78 dB), because its Miller-side nets share one corridor
       with the outputs and carry about 190 fF to ground.
     - Blocks rej50
     - Partly fixed. The OTA is redrawn compact (34,053 um2) with per-half tracks, metal5
       spines and a supply track between the outputs and the Miller-side nets. It reads 28.70
       dB, still 1.08 dB under the schematic, because much of the coupling left belongs to the
       devices (doc/ota_layout.md).
     - ``ota_ac`` in ``sweeps/ota_blocks.toml`` at ss_hot, extracted and ``--schematic``;
       rej50 in the filter bench.
   * - G2
     - The response rises again above 100 MHz, to 19.6 to 23.2 dB below in band over the
       five corners. A shunt capacitor at X made it worse (``doc/failures.md``).
     - Far blockers
     - Open. The cause is the OTA's output impedance and the buffer's current gain (H2), not a
       resonance of X. No fix is built.
     - ``rej_stop`` row on the filter bench's rej_stop_db.
   * - G3
     - The calibrated corner's error terms add past 6% under mismatch at ff_hot and at the
       crossing ff, 85 C, 1.62 V.
     - Blocks f3db under mismatch
     - Open, with calibration_aperture, replica_offset_slope and replica_switch_drops.
     - None yet beyond f3db_mismatch at tt.
   * - G4
     - Noise under mismatch reaches 34.0 nA at tt and 46.1 nA at ff_hot. The bias core's
       noise turns differential in the buffer's tails and their degeneration resistors.
     - Blocks noise
     - Open. The bias gate lines are not yet filtered.
     - Filter bench with 20 samples at tt; listed as bias_noise_mismatch.
   * - G5
     - The corner carries the OTA's pull, which the replica does not see; at a skew corner
       hot at low supply calibration landed at 9.07 MHz.
     - Blocks f3db beyond the five corners
     - Open.
     - The skew corners sf and fs in ``make crossings``, not run yet.
   * - G6
     - The OTA is below the plan's floors at ss_hot: 37.1 dB DC gain, 779 MHz gain x f at
       10 MHz, 16.7 mS output gm.
     - Margin on rej50
     - Open.
     - ``ota_ac`` at ss_hot.
   * - G7
     - zt sits 0.02 dB inside its window at ff_hot.
     - Margin on zt
     - Open.
     - zt row at five corners.
   * - G8
     - The calibration_aperture reason said that holding the ramp needs a new line from the
       search; the strobe line already reaches the core.
     - Honesty of the list
     - Fixed in ``signoff/pending`` and the notes.
     - Reading the pending list against ``spice/potis.spice``.

Review of the stop-band row and the OTA's output impedance
-----------------------------------------------------------

The build of commit b075454 was read with what-if AC runs at ss_hot and tt that replace one
element at a time in a scratch copy, and with the model swept over the OTA's fitted figures and
a1. The table gives each finding with what the design does about it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - id
     - failing case
     - severity
     - fix or status
     - test or run
   * - H1
     - Rejection at 50 MHz is Ri over the OTA's closed-loop output impedance in Zx, not a
       matter of the X node. An ideal unity buffer behind the OTA gives 44.6 dB at ss_hot where
       the OTA gives 37.7 dB.
     - Blocks rej50
     - The filter bench prints the impedance (``ota_zout50_ohm``, 13.0 ohm at ss_hot with the
       extracted OTA). Met at four corners with the compact layout and the slow-corner bias;
       ss_hot stays at 36.33 dB and pending.
     - ``filter`` at five corners; rej50 row.
   * - H2
     - The stop band's peak is the OTA's inductive output impedance reached through Cf, times
       the buffer's current gain into X, which peaks at 1.64 near 500 MHz at tt.
     - Far blockers
     - Both are printed (``ota_zout_peak_ohm``, ``buffer_gain_peak``). The fix is not built and
       rej_stop stands pending.
     - ``filter`` at five corners; rej_stop row.
   * - H3
     - The rej_stop reason and the failure notes called the peak a resonance of the X node.
     - Honesty of the list
     - Both rewritten from H2.
     - Reading ``signoff/pending`` and ``doc/failures.md`` against the filter bench's figures.
   * - H4
     - The failure notes called the layout the first cause of the rejection miss.
     - Honesty of the notes
     - Restated with H1 first and the layout second.
     - ``doc/failures.md`` against ``ota_ac`` and ``ota_zout50_ohm``.
   * - H5
     - The OTA's floors named the wrong figures. DC gain above 40 dB does not move rejection,
       which follows the loaded GBW and second pole.
     - Plan
     - The OTA is judged by the model bench's rejection and the loops bench's margin at ss_hot
       (doc/levers.md).
     - ``model`` and ``loops`` at ss_hot.
   * - H6
     - a1 trades noise against rejection (0.9 dB of rejection for about 2.2 nA at ff_hot).
     - Plan
     - Not taken. Rejection has no margin at ss_hot, so a1 stays at 0.62.
     - Noise and rej50 rows.
   * - H7
     - The levers on the output impedance within 12 mW sum to 38.4 to 38.6 dB at ss_hot only
       with the 1.5 dB of a compact layout.
     - rej50 at the edge
     - Priced again with our own runs (doc/levers.md). Every lever that adds no current trades
       margin at about 0.085 dB a degree, and the margin at ss_hot is 45.1 degrees. The
       layout gave 0.43 dB of the 1.5. Nine attempts are recorded in ``doc/failures.md``.
     - The lever table's runs; rej50 at five corners.
   * - H8
     - The constant-gm bias starves the OTA at the slow corners (1.92 mA a channel at ss_hot,
       1.39 at ss_cold, against 2.34 at tt).
     - rej50 at the slow corners
     - The OTAs take the larger of the core current and a VGS/R reference, which lifts ss_cold
       1.29 times (39.18 dB there). No such reference rises at ss_hot, where the current is
       unchanged.
     - ``power_split`` in ``sweeps/blocks.toml`` and ``bias`` at five corners; rej50 at ss_hot
       and ss_cold.

Findings between reviews
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - id
     - failing case
     - severity
     - fix or status
     - test or run
   * - J1
     - Re-calibrating with rst_n low one clock period found code 3 for 7 (ss_cold), 8 for 5
       (ss_hot).
     - Blocks f3db
     - The replica waits 17 reset cycles, its slow RC nodes shorted for the first 8.
     - ``recal`` bench at five corners.
   * - J2
     - The pin table put inp at 0.53 V or more (0.48 V at ff_hot), and noise was said to miss
       only at ff_hot.
     - Honesty of the datasheet
     - Both restated.
     - Operating points and ``filter`` runs at two hot crossings.
