Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and were given only the requirements and the plan. They worked concrete cases
by hand and with single-device operating points, and reported only faults
that they could show with a failing case. A second reading of the plan added
the three cases at the end of the table. Each fix below is in the netlists or
the testbenches, and no limit was eased.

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
       current. The pair is 6.67 um long and M7 2 um, and the pair's low
       W/L raises its Vgs to pay for the longer PMOS devices.
     - The follower operating-point run (STG1 - BIAS, pair Vds in Ut,
       OUT - IN), dc_gain, function at ss_cold and ff_hot, cmrr at 1.2 V.
   * - 4
     - After EN rises, M7 sinks current at once while STG1 must fall from
       VDD before M6 conducts, and Cc holds its voltage the wrong way. OUT
       dips far below VPRE, and at the ss_cold tail current the wake-up
       takes 1.2 to 2.6 us.
     - serious
     - A KICK of about 200 ns joins STG1 and BIAS7 to BIAS and holds OUT at
       VPRE, so M6, M7 and Cc start near their operating values.
     - wake_time and function at every corner, the minimum of OUT printed
       by the wake testbench, and the 0.9 V conversion as the zero-step
       case.
   * - 5
     - M7's gate on BIAS feeds part of the differential signal to OUT with
       the wrong sign, and Rz sized at tt puts the zero in the right
       half-plane at ss_cold. The phase margin is about 43 degrees there.
     - serious
     - BIAS reaches M7 through the Rf Cf low-pass. Rz is at least
       1.5/gm6 at ss_cold, and the pole of Rz with C1 is checked at ff_hot.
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
     - The pair has 48 um2 and the mirror 80 um2 a side.
     - offset_sigma with 30 samples.
   * - 8
     - At the start of KICK, BIAS7 is still near VDD, so M7 briefly sinks
       hundreds of uA that only the output hold and the VPRE driver can
       supply. A weak hold lets OUT dip.
     - moderate
     - The SINK footer closes only when KICK ends, so M7 draws no surge
       from OUT. The hold gate (W = 40 um nfet_01v8_lvt and pfet_01v8)
       carries M6's current during KICK.
     - The minimum of OUT printed by the wake testbench at every corner.
   * - 9
     - Wake-up, DC gain, phase margin and offset are bound to the extracted
       core, but the plan judged only DC gain on it. Layout capacitance at
       STG1, BIAS and OUT could cost phase margin and wake-up time with
       every schematic row still met.
     - serious
     - The configuration of the drawn core will run the wake, ac and offset
       testbenches on the whole buffer with the extracted pb_core and the
       schematic pb_sleep and pb_kick, at the same limits.
     - Not built yet: listed in signoff/pending with the drawn core.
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
       wake-up has a short KICK or none, and BIAS7 recovers only through
       its filter.
     - serious
     - The timing capacitor is discharged through a switch as soon as EN
       falls. The pin table gives the shortest EN-low time, and the convert
       testbench sleeps for exactly that time between conversions.
     - function_typical and function.
