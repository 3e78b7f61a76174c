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
     - A KICK of about 200 ns joins STG1 to BIAS and holds OUT at VPRE,
       while M7 is biased from a replica of the first stage that starts by
       itself, so M6, M7 and Cc start near their operating values.
     - wake_time and function at every corner, the minimum of OUT printed
       by the wake testbench, and the 0.9 V conversion as the zero-step
       case.
   * - 5
     - M7's gate on BIAS feeds part of the differential signal to OUT with
       the wrong sign, and Rz sized at tt puts the zero in the right
       half-plane at ss_cold. The phase margin is about 43 degrees there.
     - serious
     - M7 is biased from a replica of the first stage whose inputs are
       both at IN, so its gate carries no differential signal. Rz is at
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
     - The pair has 48 um2 and the mirror 160 um2 a side.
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
       first stage with both inputs at IN. The replica starts by itself and
       settles with its own node time constant, so M7's gate keeps no slow
       memory. Rf, Cf and BIAS7 are gone.
     - wake_time at four corners, wake_time_mismatch (10 samples at
       ss_cold_low), the G7 error at 2 us printed by the wake testbench,
       and the crossing record with 20 samples at two slow corners.
   * - 13
     - At IN = 1.2 V and 1.62 V, -40 C the pair had 6.2 Ut of drain-source
       voltage at ss and about 3 Ut at sf, where the loop gain fell to 43 dB
       and CMRR to 34 dB.
     - serious
     - The pair is four units of 1.2/10 a side and the mirror 320 um a
       side, which gives 6.8 Ut at sf. The replica bias raised CMRR there
       to 65 dB on the schematic and 88 dB on the extracted core. The loop gain at sf, 1.62 V, -40 C and 1.2 V is still
       about 55 dB, because the pair is in moderate inversion and needs
       more drain-source voltage than the PMOS threshold leaves. It is
       listed as unmet.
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
     - wake_time_high_input at every corner.
   * - 19
     - Three pair units a side have no common centroid in rows.
     - moderate
     - Four units a side, ABBA over BAAB, with a dummy at each row end.
     - The layout script and the offset row on the extracted core.
