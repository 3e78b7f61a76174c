Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and were given only the requirements and the plan. They worked concrete cases
by hand and with single-device operating points, and reported only faults
that they could show with a failing case. A second reading of the plan added
the three cases at the end of the table. Each fix below is in the netlists or
the testbenches, and no limit was eased. Where a later change replaced a fix,
the table gives the circuit as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In sleep, BIAS pulled to VSS and STG1 pulled to VDD let M3 and M4
       conduct between the two pull devices, and M1 added a second path
       through M2. At ff_hot this drew 3.6 to 234 uA against 200 nA, and
       the sagging STG1 turned M6 on against the output hold.
     - serious
     - BIAS and STG1 are both pulled to VDD in sleep, so M3, M4 and M6
       have no gate drive, and nfet_01v8 footers open the sources of M5 and
       M7. No header switch is used.
     - sleep_current at ff_hot, the sleep testbench at every corner, and
       the sleep operating-point run, which lists every device current
       above 1 nA.
   * - 2
     - With IN on the diode side (M1) and OUT on M2, a rise of OUT lowers
       STG1 and raises it further through M6, so the follower latches at a
       rail.
     - serious
     - IN drives M2, whose drain is STG1, and OUT drives M1.
     - function_typical, and the sign of the loop gain at DC in the ac
       testbench.
   * - 3
     - M6 drawn longer than the mirror needs 106 to 158 mV more gate drive,
       so STG1 sits 0.09 to 0.35 V below BIAS. That costs 2.7 to 10 mV of
       systematic offset at tt and, at ss_cold with IN at 1.2 V, leaves the
       pair with 41 to 74 mV of drain-source voltage.
     - serious
     - M6 has the mirror's length (0.5 um), and W6/W4 sets the output
       current. The pair is 10 um long and M7 2 um, and the pair's low
       W/L raises its Vgs to pay for the longer PMOS devices.
     - The follower operating-point run (STG1 - BIAS, pair Vds in Ut,
       OUT - IN), dc_gain, function at ss_cold and ff_hot, cmrr at 1.2 V.
   * - 4
     - After EN rises, M7 sinks current at once while STG1 must fall from
       VDD before M6 conducts, and Cc holds its voltage the wrong way. OUT
       dips far below VPRE, and at the ss_cold tail current the wake-up
       takes 1.2 to 2.6 us.
     - serious
     - A KICK of about 415 ns at tt joins STG1 and the replica node BIASR
       to BIAS and holds OUT at VPRE, so M6, M7 and Cc start near their
       operating values.
     - wake_time and function at every corner, the minimum of OUT printed
       by the wake testbench, and the wake testbench with IN at 0.9 V,
       which is the zero-step case (row 20).
   * - 5
     - M7's gate on BIAS feeds part of the differential signal to OUT with
       the wrong sign, and Rz sized at tt puts the zero in the right
       half-plane at ss_cold. The phase margin is about 43 degrees there.
     - serious
     - M7 is biased from a replica of the first stage whose inputs are
       both at one node (IN at first, INM now, row 21), so its gate carries
       no differential signal. Rz is at
       least 1.5/gm6 at ss_cold, and the pole of Rz with C1 is checked at
       ff_hot.
     - phase_margin at every corner and common mode.
   * - 6
     - During a slow supply ramp with EN tied high there is no EN edge, so
       the kick never fires.
     - moderate
     - The loop is shown to have one operating point with EN high, from a
       supply sweep and from forced starting states. The kick serves the
       EN edge only.
     - startup at 1 us and 1 ms ramps at every corner, and the bias-loop
       operating-point run.
   * - 7
     - With the first sizes (16 um2 a side) the offset sigma is 3.0 mV, and
       a 30-sample estimate can read 3.8 mV.
     - moderate
     - The pair went to 48 um2 a side. The third cut took it back to
       12 um2 for the sensor's charge (row 21), and the offset row reads
       3.85 mV over its 30 samples.
     - offset_sigma with 30 samples.
   * - 8
     - At the start of KICK, BIAS7 is still near VDD, so M7 briefly sinks
       hundreds of uA that only the output hold and the VPRE driver can
       supply. A weak hold lets OUT dip.
     - moderate
     - M7's gate is the diode M9 of the replica mirror, which drains it to
       VSS in sleep, so it starts low and the SINK footer can close with
       EN. The hold gate (W = 40 um nfet_01v8_lvt and pfet_01v8) carries
       the difference of M6 and M7 during KICK.
     - The minimum of OUT printed by the wake testbench at every corner.
   * - 9
     - Wake-up, DC gain, phase margin and offset are bound to the extracted
       core, but the plan judged only DC gain on it. Layout capacitance at
       STG1, BIAS and OUT could cost phase margin and wake-up time with
       every schematic row still met.
     - serious
     - The configuration of the whole buffer gives pb_core its layout, so
       every row runs with the extracted pb_core and the schematic
       pb_sleep and pb_kick, at the same limits.
     - Every row of the whole buffer, on the extracted core.
   * - 10
     - A loop-gain probe at the OUT pin sits between the closed follower
       and its load and breaks no loop. It reads the ratio of load to
       output impedance, about 180 dB at 1 Hz, whatever the amplifier gain.
     - serious
     - The ac testbench wires the three leaf blocks itself and places the
       probe between OUT, with its 4 pF, and the INM input of pb_core.
     - dc_gain and phase_margin, measured by double injection at that
       break.
   * - 11
     - A short sleep leaves the KICK timing capacitor charged, so the next
       wake-up has a short KICK or none.
     - serious
     - The timing capacitor is discharged through a switch as soon as EN
       falls. The pin table gives the shortest EN-low time, and the convert
       testbench sleeps for exactly that time between conversions.
     - function_typical and function. Without the reset the buffer still
       settles in time, but OUT falls to 0.25 to 0.55 V after the enable
       edge, which the output_dip row catches.

Review of the first cut
-----------------------

The first cut was run outside its three corners, and a further reading of the
plan worked from the netlists, the kit's extraction files and single-resistor
runs. The cases below were found that way and fixed in the second cut.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The wake-up was fitted to one passive corner. At ss, 1.62 V, -40 C
       with nominal passives BIAS7 left KICK 16 mV low and relaxed through
       Rf and Cf, so the wake-up read 1.49 us, and one of 24 mismatch
       samples read 2.1 us.
     - serious
     - M7 is biased by a diode mirror from a half-size replica of the
       first stage with both inputs at one node (INM since row 21). The
       replica settles with its own node time constant, so M7's gate keeps
       no slow memory. Rf, Cf and BIAS7 are gone.
     - wake_time at four corners, wake_time_mismatch (10 samples at
       ss_cold_low), the G7 error at 2 us printed by the wake testbench,
       and the crossing record with 20 samples at two slow corners.
   * - 13
     - At IN = 1.2 V and 1.62 V, -40 C the pair had 6.2 Ut of drain-source
       voltage at ss and about 3 Ut at sf, where the loop gain fell to 43 dB
       and CMRR to 34 dB.
     - serious
     - The pair is four units a side at W/L = 0.12 (0.6/5 since the third
       cut) and the mirror 320 um a side, which gives 7.1 Ut at sf. The
       loop gain at sf, 1.62 V, -40 C and 1.2 V is still about 55 dB,
       because the pair is in moderate inversion and needs more
       drain-source voltage than the PMOS threshold leaves. The replica
       bias had raised the CMRR there to 88 dB on the extracted core, but
       with M8 an exact tenth of M6 (row 20) STG1 settles at BIAS and the
       CMRR reads 34.9 dB. Both are listed as unmet.
     - The follower operating-point run and the ac testbench at every
       common mode in the crossing record, and signoff/pending.
   * - 14
     - CMRR at ss_cold and 1.2 V read 47.98 dB with no equation to say
       which device sets it.
     - moderate
     - The CMRR is derived with the triode tail, the loop's own feedback
       and the replica-fed sink, and compared with the ac testbench.
     - ``make cmrr`` and its record, within 0.2 dB of the ac testbench.
   * - 15
     - At the start of KICK OUT dips to 0.83 V at ss_cold while STG1 falls
       and Cc couples it through the hold gate.
     - minor
     - Not changed. It recovers long before KICK ends, and the dip is
       bounded by the output_dip row.
     - out_min_v in the wake and convert testbenches, and output_dip.
   * - 16
     - A mismatch wake-up set at the locked ss_cold would pass the first
       cut, because that corner was where it was fitted.
     - serious
     - The mismatch row runs at a fourth corner of the whole buffer, ss at
       1.62 V and -40 C with the passives that give the slowest wake-up in
       the crossing record. That was nominal for the first cut and is low
       (ss_cold_low) for the second.
     - wake_time_mismatch, and ``make corners``.
   * - 17
     - At W = 0.35 um the extractor writes the width-specific
       res_high_po_0p35, which reads 12 to 17% above the generic model.
     - serious
     - One segment was drawn and extracted first, and the schematic uses
       the name and length that came out (res_high_po_0p35, L = 6 um,
       7.25 kOhm at tt). The sign-off LVS accepts either name, so only
       that extraction shows the difference.
     - LVS of pb_core and every row on the extracted core.
   * - 18
     - M7's gate error is made during the slew too, and a 300 mV step
       slews about five times longer than the wake testbench's 150 mV.
     - moderate
     - The replica has no differential input, so the slew does not reach
       M7's gate.
     - wake_time at 0.9, 1.05 and 1.2 V at every corner.
   * - 19
     - Three pair units a side have no common centroid in rows.
     - moderate
     - Four units a side, ABBA over BAAB, with a dummy at each row end.
     - The layout script and the offset row on the extracted core.

A review of the second cut, with the core extracted, measured the wake-up
with IN at 0.9 V and the charge drawn from IN and from VPRE behind real
source impedances. A second reading of the requirements that it set gave
rows 25 to 29.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - KICK brought BIAS and STG1 to their levels but not BIASR and G7,
       which sleep pulls to VDD and VSS. At the release G7 was 618 mV low
       at ss_cold_low, so M7 was off while M6 conducted. With IN equal to
       VPRE, OUT swung about 160 mV at ff_hot and the wake-up took 1.32 us
       at ss_cold_low. The 0.9 V conversion of the convert testbench is
       not a zero step, because it follows a 20 ns sleep from 1.2 V.
     - serious
     - KICK joins BIASR to BIAS, its pull-down stops short of the loop's
       level at every corner, M8 is an exact tenth of M6 so that STG1 is
       released at its level, and KICK lasts about 415 ns at tt.
     - the locked wake rows at 0.9, 1.05 and 1.2 V, wake_excursion at
       every corner and input, the BIASR and G7 errors at the release
       printed by the wake testbench, and the planted fault
       ``kick_no_replica``.
   * - 21
     - Every wake drew 0.10 to 0.23 pC from IN, the channel charge of M2
       and the replica pair when the TAIL footer closes. Behind 100 kOhm
       with 10 pF, OUT was 1.5 to 3.2 mV low at the sampling instant.
     - serious
     - The replica pair is gated from INM, which OUT drives, and the pair
       units are 0.6/5 at the same W/L, so M2 alone draws 23 to 33 fC.
       Offset pays: 3.1 mV sigma against 2.7 mV.
     - input_charge and sensor_error on the sensor testbench, offset_sigma,
       and the follower operating-point run.
   * - 22
     - The hold gate passed M6's current into VPRE during KICK, up to 20 pC
       a wake at ff_hot, and every testbench drove VPRE from an ideal
       source.
     - serious
     - Every testbench drives VPRE through 1 kOhm with 10 pF. M7 sinks
       M6's current during KICK, because its bias rides the kick.
     - vpre_charge on the wake testbench at every corner and input, and
       the VPRE testbench.
   * - 23
     - The README said that every layout row has a dummy at each end, but
       the row of M5, MR5, M7 and M9 has none.
     - minor
     - The README now says how that row is drawn.
     - the layout script read against the README, and LVS.
   * - 24
     - The locked wake and gain rows read only 1.05 V, while the sensor
       range is 0.9 to 1.2 V.
     - moderate
     - The locked rows now run at 0.9, 1.05 and 1.2 V.
     - wake_time, dc_gain and both stretch rows.
   * - 25
     - The Miller capacitor sets a floor under VPRE's charge: KICK pulls
       STG1 from VDD to BIAS while OUT is held, so Cc (VDD - BIAS) comes
       from VPRE.
     - serious
     - The VPRE row is 4 pC, and the dip of OUT while KICK lasts stays
       under output_dip. Keeping Cc's charge across sleep is the way below
       1 pC and is not built.
     - vpre_charge and output_dip.
   * - 26
     - The macro joins INM to OUT and is extracted flat, while the ac and
       model testbenches need the leaves.
     - serious
     - The configuration of the whole buffer keeps the leaves listed, and
       the macro gets its own configuration with the locked wake row.
     - the macro's configuration, whose wake row runs on the whole buffer
       extracted flat, and the planted missing wire between pb_kick and
       pb_sleep, which LVS of the macro catches.
   * - 27
     - At sleep entry (4 pF + Cc)(OUT - VPRE) + Cc (VDD - BIAS) goes back
       into VPRE, and behind 1 kOhm with 10 pF OUT cannot return to VPRE
       within the 20 ns minimum EN-low time.
     - serious
     - The excursion row applies after a sleep long enough for OUT to rest
       at VPRE, and the datasheet gives the sleep that OUT needs.
     - the function rows (20 ns sleeps), and the VPRE testbench.
   * - 28
     - Most of the IN charge is steady channel charge, and holding CS in
       sleep would make the pair conduct against the power-down row.
     - serious
     - The replica is gated from INM and the pair is smaller; CS is not
       held.
     - input_charge, offset_sigma and sleep_current.
   * - 29
     - A signed net charge lets a row pass on its sign, or on charge drawn
       and returned.
     - serious
     - Every charge figure is the largest magnitude of the running
       integral over its window.
     - the wake, sensor and VPRE testbenches.

Drawing of the whole buffer
---------------------------

Drawing pb_sleep and pb_kick, and placing the three blocks into the macro,
was checked by extracting each block and the macro and rerunning the wake
testbench at every corner. These cases were found that way.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - On the first drawing of pb_kick, KICK lasted 677 ns at ss_cold
       against 513 ns on the schematic. The weak first inverter of the
       end-of-ramp detector drove 34 fF of wire, and the MIM's top plate
       adds 100 fF of fringe to the timing node.
     - moderate
     - The detector sits next to the trunks. KICK is 9 to 19 % longer than
       on the schematic, and the timer is not retuned.
     - the wake rows on the extracted blocks, and macro_wake_time on the
       extracted macro.
   * - 31
     - The LVT half of the hold gate in 2.5 um fingers raised the output
       excursion at ss_cold_low from 7.0 to 12.4 mV.
     - minor
     - It is drawn in 5 um fingers.
     - wake_excursion.
   * - 32
     - The two kick faults edited the netlist alone, which the drawn block
       no longer follows.
     - moderate
     - Each fault takes its device out of the layout script as well, and
       LVS matches with each of them.
     - the faults check of the whole buffer.
   * - 33
     - With the blocks extracted, the largest output excursion after KICK
       under mismatch rose above 20 mV: 20.8 mV over the ten samples of the
       sign-off run at ss_cold_low with IN at 0.9 V, and 22.2 mV over the 20
       samples of the crossing record, against 19.8 mV before the drawing.
       The wake_excursion row holds the nominal runs only, where the worst
       figure is 13.5 mV.
     - moderate
     - None yet. The figure is stated in the datasheet beside the row.
     - the mismatch samples of the wake testbench, read from their logs.

Review of the third cut
-----------------------

The drawn and extracted third cut was read by a reviewer who had no part
in it, from the netlists, testbenches, layout scripts and records and from
a complete sign-off run, with short runs on copies of the sign-off decks.
The same reading measured the wake-up to 0.22 mV, the noise and the static
error against the 12-bit mode, and a reading of the revised plan added the
last two cases. Cases 34 to 39 are the wake, 40 and 41 the 12-bit figures.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - OUT was not held at VPRE while KICK lasted at the slow cold
       corners. The BIAS pull-down stayed on past the loop's level, the
       joined STG1 went 117 mV below its level while G7 was still at
       0.07 V, and M6 drove OUT 134 to 142 mV above VPRE at ss_cold and
       up to 169 mV at ss_cold_low under mismatch. No row saw it.
     - moderate
     - The pull-down's drive tapers to zero at the stop of the copy, it
       is shared between BIAS and STG1, and a follower lifts G7 before M6
       conducts.
     - kick_rise at every corner and input, kick_rise_mismatch at
       ss_cold_low, and the planted fault kick_pull_overdriven.
   * - 35
     - VPRE's charge read 4.26 pC at fs, 1.98 V, 85 C with high passives
       and IN at 1.2 V, because the replica, gated from OUT at VPRE,
       fought the join of BIASR and BIAS, and M7 sank 7.5 uA less than M6
       sourced for the whole KICK.
     - moderate
     - BIASR is joined to STG1 while KICK lasts, so M8 copies M6.
     - vpre_charge at every corner and input, and the crossings fs_hot_high
       and ff_hot_high in the crossing record.
   * - 36
     - The model row at ss_cold rested on the 1 mV band edge: the
       transistors overshot 1.19 mV after the release and the model
       0.53 mV, so a 0.2 mV change swung the row by about 20 %.
     - moderate
     - The transistors now overshoot 0.04 mV at ss_cold. The model
       testbench prints both overshoots, and the model carries the G7
       filter's state from KICK into the release.
     - model_agreement, with transistor_overshoot_mv and
       model_overshoot_mv beside it.
   * - 37
     - The sensor rows held only at 1.05 V. At 1.2 V the IN charge read
       39.5 fC at ff_hot, and the datasheet's sensor table rested on the
       1.05 V figure.
     - moderate
     - The sensor testbench takes the source level as a parameter, and
       both rows run at 0.9, 1.05 and 1.2 V. A charge balance on IN in
       pb_sleep returns M2's channel charge.
     - input_charge, sensor_error and sensor_error_fine at three inputs.
   * - 38
     - HOLD dropped to 0.01 to 0.39 V for about 1 ns at every EN rise,
       because pb_sleep's inverted enable fell before KICK rose.
     - minor
     - ACT is also gated by DONE, which stays low from the EN edge until
       KICK's ramp ends.
     - hold_drive at every corner.
   * - 39
     - OUT's excursion after KICK reached 20.3 to 22.2 mV under mismatch
       at ss_cold_low, and no row held the samples.
     - moderate
     - The fixes of 34 and 35, a pull-down 5.5 times the copy's
       difference and a 12 % longer KICK.
     - wake_excursion_mismatch, ten samples at ss_cold_low.
   * - 40
     - The output noise, 182 to 213 uV, missed the 150 uV of the 12-bit
       mode, and half of its power came from the replica path. Of the
       rest, a larger pair at the same W/L does not lower it, and Cc, the
       pair's W/L and the mirror's gm/Id each cost a row.
     - serious
     - G7 is filtered from the diode node at about 0.1 us and bypassed
       while KICK lasts, the sink mirror ratio is five, Rz is shorter and
       Cc is 16 % larger. Cc is bounded by the VPRE charge row from
       above.
     - output_noise at every corner, and the noise record.
   * - 41
     - The 12-bit static terms added up to more than one LSB when each
       took a full 0.22 mV.
     - moderate
     - The untrimmed spread of OUT - IN over 0.9 to 1.2 V is held to
       0.11 mV, half the static budget, and the trim takes the rest.
     - static_spread at every corner.
