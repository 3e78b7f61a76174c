Design failures
===============
Each entry is a failure met while the buffer was designed, with its cause and
the fix that is now in the netlists or testbenches.

DC gain of 63 to 64 dB at the first sizes
  With the PMOS devices at L = 0.3 um their gm/gds was about 47, which held
  both stages below 33 dB. The mirror and M6 are now 0.5 um long (gm/gds
  about 150), and the headroom this costs is paid back by a long, narrow
  input pair (W/L below 1), which raises its Vgs and lowers the common
  source.

Pair headroom of 3.7 Ut at ss_cold with IN at 1.2 V
  M7 sized at 5.5 times M5 sank more than M6 delivers with STG1 equal to
  BIAS, because M5 runs in triode, so STG1 sat 30 mV below BIAS. M7 is now
  sized for STG1 equal to BIAS at that corner, and M2 keeps 6.2 Ut.

Phase margin of 18 to 43 degrees at ff_hot
  A wide mirror with W6/W4 = 11 made M6 2,816 um wide and C1 above 2.5 pF.
  Rz sized at 1.5/gm6 for ss_cold also put gm1 Rz above 1 at ff_hot, so the
  loop gain flattened above 1/(Rz Cc) and crossed near the Rz C1 pole.
  W6/W4 is now about 10, gm1 is kept low by the long pair, and Cc is 2.8 pF.

Slow 1 mV tail after 300 mV steps
  BIAS moves while the output slews and BIAS7 lags behind it, so Rf fed
  current into BIAS and unbalanced the mirror until Cf settled, with a time
  constant near 1.2 us. Rf was raised to 1.4 MOhm and Cf cut to 1.1 pF at
  the same corner frequency.

Offset sigma of 3.1 mV with two pair units a side
  The pair runs at a gm/Id of about 6.7 at tt, so the mirror mismatch
  dominates the input-referred offset. With three units a side the offset
  row reads 2.6 mV over its 30 samples (sign-off run on commit f730ba8).

Sleep current of 312 nA at ff_hot
  The logic pfets of pb_sleep and pb_kick were drawn at L = 0.15 um, which
  leaks about 57 nA per um of width at ff, 1.98 V and 85 C. Every pfet that
  is off in sleep is now 0.25 um long (4.5 pA per um), and the whole buffer
  draws 0.74 nA there.

Wake-up of 3.2 us at tt
  The first BIAS pull-down in pb_kick was too weak to discharge about 8 pF
  on Cf, STG1 and Cc within KICK. A stronger pull-down was fitted.

OUT driven to 1.44 V at ss_cold
  The stronger, timed pull-down dragged BIAS and STG1 below their operating
  points, and M6 then drove OUT past the weak nfet hold gate. The pull-down
  is now stopped by a replica of M3 and M5 near the loop's own operating
  point, and the hold gate has a W = 40 um pfet beside its nfet.

Slow KICK switches at ss_cold
  Plain nfet_01v8 and pfet_01v8 switches are 100 kOhm or more at the 0.67 V
  bias of ss_cold. The switches that join STG1 and BIAS7 to BIAS use
  nfet_01v8_lvt devices beside their pfets.

Wake-up of 2 to 3 us at ss_cold
  BIAS7 was left 20 to 25 mV off its operating value at the end of KICK and
  then relaxed through Rf and Cf, with a time constant of about 1.3 us. The
  replica width of the BIAS pull-down was tuned so that BIAS7 lands on its
  operating value, and KICK was lengthened to about 210 ns at tt.

Wrong loop gain from the double-injection probe
  The current-injection ratio was first formed with the injected current on
  the wrong side, which read 62.5 dB on an ideal loop of 58.1 dB. The
  formula was checked against an ideal two-stage loop with a known return
  ratio, where it now agrees to 1e-13.

Two operating points reported by the bias-loop run
  The first run read the supply current at the last time step after each
  forced start and found 275 uA against 46 uA at tt, with every node
  voltage the same. Trapezoidal integration was ringing in the supply
  current after the forced start. The run now uses gear integration and
  averages the last 2 us, and all four starts agree.

M7 surge at the end of KICK with the replica bias
  The SINK footer still closed only as KICK ended, so the current of M8
  had no path and lifted G7 to VDD during KICK. M7 then sank hundreds of
  uA at the release and OUT fell to 0.75 V. The footer now closes with EN.

M7 surge at the enable edge
  M9 first returned to SINK, like M7. With the footer open in sleep, G7
  and SINK floated up together and G7 sat near 1.2 V at ss_cold, so M7
  pulled OUT down as soon as the footer closed. M9 now returns to VSS,
  which drains G7 in sleep. The footer drop that M7 sees and M9 does not
  moves STG1 by less than 1 mV.

STG1 20 mV below BIAS with the sink mirror scaled by width
  M9 was first M7 scaled to W = 0.52 um. At that width the threshold of
  nfet_01v8_lvt is higher than at 5.17 um, so M7 sank about 40% more than
  the ratio and STG1 sat 20 mV below BIAS at ss_cold. M7 is now ten units
  of M9's width, and the replica tail is one of the two units of M5.

CMRR of 46.0 dB at ss_cold with IN at 1.2 V
  With M8 an exact tenth of M6, STG1 sat 7 mV below BIAS there, because
  M6 runs at a lower drain voltage than M4, and the near-triode pair lost
  the gain that holds the common mode off STG1. M8 is now 0.09 of M6,
  which puts STG1 within 2 mV of BIAS at ss_cold (CMRR 57 dB) and a few
  mV above it at tt and ff_hot. With the wider mirror that followed, M8
  is 224 um against 2,560 um of M6 (0.0875), in whole finger pairs.

Replica joined to BIAS during KICK
  Joined to BIAS and STG1, BIASR had to settle with the main stage's
  load. Without the BIAS pull-down G7 left KICK up to 0.5 V low at the
  cold corners, and 5 to 16 mV off with it. The replica now starts by
  itself and G7 leaves KICK within 0.5 mV of its final value (4 mV at ss
  with low passives). The pull-down still brings BIAS and STG1 near their
  operating points within KICK.

KICK reset fault not seen by function_typical
  With M7 biased from the replica, the buffer settles within 2 us even
  without any KICK, so the missing timing reset no longer moves the
  output error at the sampling instant. The missing KICK lets OUT fall to
  0.25 to 0.55 V after the enable edge. The convert testbench now reports
  the lowest output, and the output_dip row catches the fault.

Pair headroom of 3.1 Ut at sf, 1.62 V, -40 C with IN at 1.2 V
  At sf the fast lvt tail and pair hold BIAS 40 mV below its ss_cold level,
  so M2 had 62 mV of drain-source voltage and the loop gain fell to 43 dB.
  The mirror is now 320 um a side, which lowers Vsg3 by about 30 mV per
  doubling at -40 C, and the pair is four units of 1.2/10 a side, whose
  higher Vgs gives 6.8 Ut there. With the replica bias of M7 the CMRR there
  is now 88 dB.

Loop gain of 55.5 dB at sf, 1.62 V, -40 C with IN at 1.2 V (unmet)
  The pair runs in moderate inversion (gm/Id about 12) and is in triode at
  136 mV of drain-source voltage, where its gm/gds is 8 and the first stage
  gives only 17 dB. A long lvt pair needs about 0.16 V for a gm/gds of 50,
  and a narrower pair raises its Vdsat as much as its Vgs, so only a lower
  Vsg3 buys the margin. With pfet_01v8 at L = 0.5 um that needs a mirror
  about eight times the first cut's width, and a shorter PMOS costs more
  gain in both stages than it wins. The attempts below are ac and
  follower operating-point runs at sf_cold (``signoff sim`` on the
  crossing configuration). The first six used the first cut's M7 bias
  through Rf and Cf, the last the replica bias and the extracted core.

  .. list-table::
     :header-rows: 1

     * - Pair a side
       - Mirror a side
       - M5
       - M2 Vds (Ut)
       - Loop gain (dB)
       - CMRR (dB)
       - Outcome
     * - 3 x 2.4/6.67
       - 5 x 32/0.5
       - 1.4/2
       - 3.1
       - 43.4
       - 33.8
       - first cut
     * - 4 x 1.2/10
       - 5 x 64/0.5
       - 1.4/4
       - 6.6
       - 58.6
       - 59
       - wake-up at ss_cold 2.3 to 4.2 us
     * - 6 x 0.42/19
       - 5 x 32/0.5
       - 1.4/2
       - 10.6
       - 53.2
       - not read
       - gain at tt and ff_hot near 67 dB, CMRR at tt 46.5 dB
     * - 4 x 1.5/8
       - 5 x 64/0.5
       - 1.4/2
       - 5.5
       - 54.0
       - 36.9
       - no gain
     * - 4 x 1.2/10
       - 5 x 64/0.5
       - 1.1/2
       - 6.6
       - 57.5
       - 39.0
       - wake-up at ss_cold 2.3 us
     * - 4 x 1.2/10
       - 10 x 64/0.5, M6 5,120 um
       - weaker
       - not read
       - 67.2
       - not read
       - phase margin down by 48 degrees, f_u 0.46 MHz at ss_cold
     * - 4 x 1.2/10
       - 5 x 64/0.5
       - 2 x 0.7/2
       - 6.8
       - 55.5
       - 88.4
       - kept, extracted core

Wake-up of 2.3 to 4.2 us at ss_cold with a longer tail
  M5 was lengthened to 1.4/4 to cut the tail current, which left the
  replica in pb_kick (XM19, XM20) stopping BIAS 35 to 55 mV above the loop
  level. BIAS7 then relaxed through Rf and Cf for several microseconds. M5
  is kept at 1.4/2, now as two units of 0.7/2.

Wake-up of 1.01 to 1.06 us at the slow cold corners against the 1 us stretch row (unmet)
  The wider mirror and M6 lowered f_u at ss_cold to 0.73 MHz, and the
  wake-up there is now KICK (270 ns) and about five time constants of
  settling. A shorter KICK, with XR1 as res_high_po_0p35 of 300, 240 and
  180 um, gave 1.000, 1.052 and 1.120 us at ss_cold and made ss_cold_nom
  slower (1.14 to 1.18 us), because the replica and G7 were released
  before they had started. A smaller Miller capacitor of 2.6 pF gave
  0.978 us, and 2.4 pF 0.943 us, but the phase margin at ss, 1.62 V,
  -40 C with low passives fell to 54.1 and 52.0 degrees. Cc stays at
  2.8 pF and KICK at its first length (schematic runs of the wake and ac
  testbenches). On the extracted core the stretch row reads 1.009 us at
  ss_cold, 1.020 us at ss_cold_nom and 1.057 us at ss_cold_low.

Model wake-up 9 % early at tt and 53 % late at ff_hot with a linear output stage
  The first model had M6 as a soft-clipped line of slope gm6 = I7/(1.3 Ut),
  Cc fixed at 2.8 pF, and gm1, C1, C_out and Rz fitted to the loop gain
  alone. The loop gain cannot tell gm6 from C1, so the fit ran to its
  bounds, and M6 cut its KICK excess of 50 to 115 uA too slowly. OUT
  overshot to 1.07 V at tt (transistors 1.02 V) and 1.14 V at ff_hot. M6
  is now an EKV curve whose slope is measured by a 1 uA load step on OUT,
  Rz and Cc are simulated from the kit devices of the netlist under test,
  and the fit takes STG1 and OUT from the loop run (model testbench,
  ``signoff sim`` at tt and ff_hot).

Model overshoot after KICK at tt with the small-signal fit alone
  With the stages fitted (f_u 1.76 against 1.75 MHz, phase margin 78.0
  against 79.7 degrees) the model still overshot to 1.07 V at tt and woke
  14 % early. In the transistors KICK ends with BIAS up to 30 mV below its
  level, after a pulse of the pb_kick pull-down, so M4 feeds STG1 a
  current of 18 to 30 uA that decays in about 12 ns, and the opening hold
  switch leaves charge on OUT. The model now carries both, fitted to STG1
  and OUT over a tenth of a unity-gain period after KICK in the enable
  run. The tt agreement is then 0.1 %.

Model agreement of 41 % at ff_hot
  At ff_hot the transistors bounce to 1.071 V after KICK, come back to
  2.8 mV below the input and settle 116 ns after KICK (0.289 us from the
  enable edge). The model bounced within 3 mV of them, but came back to
  7.6 mV below and entered the 1 mV band about 120 ns later. STG1 in the
  transistors follows OUT about twice as fast as the model's Rz Cc path
  allowed, which the loop fit below three times f_u did not see. The
  attempts, all with the release state fitted (model testbench at ff_hot):
  the charge of the opening hold switch, 46.3 %; a pair current that grows
  faster than linear for a positive error, fitted to the 300 mV rising
  step (3.63 against 3.69 V/us), 41.0 %; a direct STG1 to OUT capacitance
  of 0.89 pF from M6's overlap and the extracted wiring, 46.6 %. A wider
  release fit would reach into the wake-up that the row compares, so the
  fit stops at a tenth of a unity-gain period.

  Cause: the model had no pole in the first stage. 20 ns after a 10 mV
  step behind 10 kOhm on the awake follower, OUT had moved 0.26 mV in the
  transistors and 0.94 mV in the model (hand runs at ff_hot), and above 3 f_u the transistors' STG1 lagged the model's by 17 degrees at
  10 MHz and 57 degrees at 20 MHz. With the pair current passed through one
  pole (the mirror node BIAS, which is also the tail's gate) and the pair's
  gate capacitance on both inputs, the loop fit holds to 40 MHz: at ff_hot
  the pole is 14.5 ns, the gate 0.27 pF, and C1 falls from 8.4 to 3.0 pF.
  Fitted to f_u/1000 to 20 f_u, this gave 18.4 % at ff_hot, the model now
  early. With M4's release current tied to that same pole, instead of a
  decay of its own, it gave 15.3 % at ff_hot and 1.3 % at tt, but 21.4 % at
  ss_cold, where the transistors overshoot by 1.8 mV and leave the 1 mV band
  again (about 1.0 us) while the model overshot by 0.8 mV and woke at
  0.79 us. The model's phase margin there was 67.3 against 65.7 degrees.

  Two more causes were found at the slow corners. The 1 uA one-sided load
  step read M6's gm 5 % high at ss_cold, where M6 carries 9.3 uA and its
  current is exponential; a central difference of 0.5 uA each way now reads
  0.196 mS against 0.206 mS. And at ss_cold the transistors' OUT lagged the
  fitted model's by 2 degrees at f_u and 7 degrees at 5 f_u, as a
  capacitance from STG1 to OUT does when gm6 is small (M6's gate-drain
  capacitance gives a zero at gm6/Cgd). The fit now carries ``c_gd``: 1.1 to
  1.2 pF at the cold corners, 0.27 pF at tt and 0.12 pF at ff_hot, more than
  M6's overlap alone at the cold corners, so it also stands for what the
  three-node model lumps there. The loop fit error at ss_cold fell from
  0.042 to 0.0096, the phase margins agree within 0.7 degrees, and the row
  is met: 2.5 % at tt, 1.8 % at ss_cold, 9.0 % at ff_hot and 3.1 % at
  ss_cold_low (``signoff sim`` of the model testbench at each corner before
  the commit, and the same figures in the sign-off run on commit c431d05).
  The release fit at ff_hot stays poor, 5.5 mV rms over its 50 ns window:
  after KICK the model's OUT reaches 1.06 V 3.4 ns before the transistors'
  and peaks 1.1 mV above theirs (enable runs of the model testbench in that
  sign-off run).


G7 618 mV below its level at the end of KICK at ss_cold_low
  Sleep pulls BIASR to VDD, and KICK brought down BIAS and STG1 but not
  the replica. BIASR came down only through the replica pair's own current,
  in about 150 ns, and G7 then charged through M8, so at the release M7 was
  off while M6 conducted. With no input step OUT swung up to 160 mV at
  ff_hot, and the wake-up took 1.32 us at ss_cold_low with IN at 0.9 V.
  KICK now joins BIASR to BIAS through a small switch pair (XM17, XM18),
  so the replica rides the kick. Without those switches OUT still leaves
  the band by 97 mV at ss_cold_low with IN at 0.9 V, which the planted
  fault ``kick_no_replica`` shows.

Pull-down acting through the whole of KICK at tt and ff_hot
  With BIASR joined, BIAS ended KICK 45 to 73 mV below its level at tt and
  ff_hot and G7 up to 330 mV above its own (hand runs of the wake
  conditions, schematic core). The copy that stops the pull-down (XM19 of
  48 um against XM20 of 0.42/6) balanced below the loop's level at those
  corners, because the real tail runs in triode and carries less than its
  saturated copy. The pull-down and the loop took turns for the whole of
  KICK. Widening XM19 to 96, 192 and 384 um left BIAS -31, -9 and +2 mV off
  at ff_hot. The copy is now XM19 of 96 um against XM20 of 0.42/20, which
  balances 15 to 70 mV above the loop's level at every corner and input, so
  the pull-down acts once and the loop makes the last approach.

OUT jumping 17 to 25 mV at the release with no input step
  M8 was a tenth of M6 less 12.5 %, so M7 sank less than M6 at STG1 = BIAS
  and STG1 sat 4 to 7 mV above BIAS when settled. KICK releases STG1 at
  BIAS, so M6 then drove about 15 % too much. M8 is now an exact tenth of M6
  (four fingers of 64 um), and the excursion with IN at 0.9 V fell from 25
  to 7 mV at ff_hot and from 18 to 4 mV at tt (hand runs, schematic core).

BIASR moved 7 mV by the charge of its KICK switches
  The BIASR switches were first drawn as wide as the STG1 switches (16 um).
  Their channel charge at the KICK edge landed on BIASR's 2.5 pF, and G7
  amplifies a BIASR error about five times at ff_hot. They are now 1 um wide,
  which still brings BIASR down with BIAS.

Charge of 0.2 pC drawn from IN at every wake
  When the TAIL footer closes, the channel charge of the IN-gated devices
  comes from the sensor: about 110 fC for M2 at 48 um2 and as much for the
  replica pair. The replica pair is now gated from INM, which OUT drives,
  and the pair units are 0.6/5 instead of 1.2/10, at the same W/L, so the
  pair's drain headroom is kept. Worst charge per window and node error on
  the sensor testbench (schematic hand runs):

  .. list-table::
     :header-rows: 1

     * - Pair unit (W/L um), replica gate
       - Charge, tt / ss_cold / ff_hot / ss_cold_low (fC)
       - Node error (mV)
       - Offset sigma (mV)
       - Result
     * - 1.2/10, IN
       - 224 at tt
       - 2.58
       - 2.11
       - both rows missed
     * - 1.2/10, INM
       - 116 at tt
       - 1.26
       - 2.11
       - both rows missed
     * - 0.6/5, INM
       - 28.9 / 26.1 / 30.6 / 26.1
       - 0.37
       - 2.91
       - kept
     * - 0.54/4.5, INM
       - 23.2 / 20.9 / 24.6 / 20.9
       - 0.30
       - 3.12
       - met, less offset margin
     * - 0.48/4, INM
       - 18.1 / 16.3 / 19.2 / 16.3
       - 0.23
       - 3.40
       - met, less offset margin
     * - 0.42/3.5, INM
       - 13.6 at tt
       - 0.15
       - 3.76
       - offset too close to 4 mV

  The offset column is a hand run of 30 samples. The sign-off offset row
  reads 3.09 mV with the kept sizes.

Overshoot of 24 to 28 mV after a 300 mV step at ss_cold_low
  With the replica on INM, the 48 um2 pair and Cc at 2.8 pF, OUT overshot
  its final value by 24 to 28 mV after the step from VPRE to 1.2 V at
  ss_cold_low (hand runs, schematic core), above the 20 mV excursion limit.
  Cc of 3.1 and 3.3 pF gave 17.0 and 13.7 mV. With the smaller pair the
  phase margin there rose to 63.5 degrees at 2.8 pF and the overshoot fell
  to 12.4 mV, so Cc is back at 2.8 pF, where the wake-up is also shorter.

OUT lifted 90 mV above VPRE during KICK at ss_cold_low
  The pull-down takes BIAS and the joined STG1 about 120 mV below the loop's
  level before its copy, about 20 ns late at ss_cold, stops it. M6 then
  conducts far above its bias, and the hold gate and VPRE's 1 kOhm let OUT
  rise about 90 mV. With the 1.5 pF timer, KICK lasted only 245 ns at
  ss_cold_low (low passives), and OUT was still 7 mV above VPRE at the
  release. The replica, which follows OUT, was 9.7 mV low, G7 21 mV high,
  and the excursion 18.8 mV on the extracted core. Attempts (hand runs of
  the wake conditions on the extracted core unless marked):

  .. list-table::
     :header-rows: 1

     * - Change
       - Excursion at ss_cold_low (mV)
       - Other effect
     * - XM19 of 144 um
       - 18.3
       -
     * - XM19 of 192 um
       - 18.3
       -
     * - hold gate devices of 80 um
       - 12.7
       - 7 to 10 mV at tt and ff_hot from the larger release charge
     * - pull-down XM25 at L = 1 um, timer 1.24 pF (schematic core)
       - 36.4
       - the slower pull-down leaves BIAS 24 mV low
     * - timer 1.24 pF (schematic core)
       - 15.4
       - wake-up at most 0.98 us, BIASR 9 mV low
     * - timer 1.9 pF
       - 7.1 with IN at 0.9 V, 11.8 at 1.2 V
       - kept, wake-up up to 1.30 us at ss_cold
     * - timer 2.45 pF
       - 4.0 with IN at 0.9 V, 12.0 at 1.2 V
       - VPRE charge 3.5 pC at ff_hot, wake-up 1.43 us

  The timer capacitor is now 1.9 pF, and KICK lasts about 315 ns at
  ss_cold_low and 415 ns at tt.

BIASR and G7 at the release, a few millivolts only where KICK is long (unmet target)
  With IN at 0.9 V, BIASR ends KICK within 0.5 mV of its level at tt and
  ff_hot and G7 within 3 mV, but at ss_cold_low BIASR is 5 mV low and G7
  12 mV high, and over 30 mismatch samples BIASR is 2.2 to 7.8 mV low and
  G7 6 to 17 mV high (wake testbench, ``signoff sim`` on commit 6b20c5b).
  The joined node carries M6's 10 pF gate at 1.5 uA a branch, so its time
  constant at the slow cold corner is about 100 ns, and G7 moves about
  2.5 times BIASR. The three timer sizes above are the attempts: 1.5 pF
  gave G7 +21 mV at ss_cold_low, 1.9 pF +12 mV, and 2.45 pF +5 mV at the
  cost of VPRE's charge and the wake-up. With IN at 1.05 and 1.2 V the
  figures include the common-mode shift that the replica, gated from OUT,
  makes as OUT slews, up to 23 mV on BIASR at ff_hot.

Wake-up of 1.0 to 1.3 us at the slow cold corners against the 1 us stretch row (unmet)
  The longer KICK that the release needs costs the stretch row. The
  worst wake-up was 0.98 us with the 1.24 pF timer (schematic core, but
  excursion 15.4 mV and BIASR 9 mV low at ss_cold_low), 1.19 us with
  1.5 pF and 1.30 us with 1.9 pF (extracted core, ss_cold with IN at
  1.2 V). The replica, now gated from OUT, also moves M7's bias while OUT
  slews, which adds a slow part to the settling: 0.91 us at tt with IN at
  1.05 V against 0.53 us before.

Model agreement of 36 % at tt, and no fit at the slow cold corners, after the replica moved to INM
  With the replica gated from INM, M7's bias follows OUT, a second path from
  the input error into OUT's current that the model did not have. The loop
  fit error rose from 0.01 to 0.51 at tt (f_u 1.61 against 1.15 MHz), the
  wake-up error read 35.9 % at tt and 21.5 % at ff_hot, and at ss_cold and
  ss_cold_low the stage fit ended at the lower bound of ``c_gd`` (model
  testbench on the circuit of commit dbebcbf). The model now carries
  BIASR and G7 as two first-order states with ``tau_replica``, whose target
  is the sink ramp during KICK and afterwards the replica's level at OUT's
  common mode, ``g_replica`` and ``sink_curvature``. The loop deck reads M7's
  current through an ammeter, so ``g_replica`` and ``tau_replica`` are
  measured rather than fitted; fitted inside the loop fit, ``g_replica``
  ran to its lower bound at the cold corners, where it is under 1 uS.
  Attempts on that circuit (model testbench, one corner at a time): the
  sink ramp scaling the whole sink current, 15.1 % at ss_cold and 47.2 % at
  ss_cold_low, where ``tau_sink`` read 907 ns from the dip of the sink
  after KICK; slope windows that start 10 ns after each input edge, to skip
  the edge's coupling spike, 15.9 % at ss_cold; the ramp read and applied
  only within KICK, 10.2 % at ss_cold; slopes matched on a 150 mV step, the
  wake-up's own swing, 9.8 %; then a secant step for ``v_rise``, 8.5 %.

  On the final circuit (smaller pair, 1.9 pF timer) two more failures came
  up. At ss_cold_low M6 and M7 balance so well at the end of KICK that the
  hold switch carries 0.05 uA, and its conductance could not be read there,
  so it is now read where the switch carries most current during KICK. At
  ss_cold the stage fit put all of OUT's extra load into ``c_out`` and ended
  at the floor of ``c_gd``; a stray capacitance may now vanish at its floor,
  while any other bound still fails the fit. The model then woke 26.3 % late
  at ss_cold: its overshoot after the step was 1.2 mV against the
  transistors' 0.9 mV, just over the 1 mV band, because a fit band up to
  20 f_u left its phase margin at 68.9 against 70.6 degrees. With the band
  to 5 f_u the margins agree within 0.4 degrees at every corner and the row
  reads 1.6 % at tt, 8.1 % at ss_cold, 2.5 % at ff_hot and 1.7 % at
  ss_cold_low (``signoff sim`` of the model testbench at each corner). With
  that band ``c_gd`` fits to 0.15 to 0.24 pF at every corner, so the floor
  allowance is not used in the sign-off run on commit 1e763ba.

CMRR of 34.9 dB and loop gain of 65.95 dB at 1.62 V with IN at 1.2 V (unmet crossing)
  With M8 an exact tenth of M6, STG1 settles at BIAS instead of 4 to 7 mV
  above it, so M2 loses that much drain-source voltage where the pair is
  already near triode. At sf, 1.62 V, -40 C with IN at 1.2 V the CMRR fell
  from 88 to 34.9 dB, the loop gain from 55.5 to 55.2 dB, and at ff, 1.62 V,
  85 C the loop gain from 66.20 to 65.95 dB (crossing records at commits
  1fcfd77 and a6eeb31). The error of the three conversions at sf, -40 C
  rose from 0.07 to 0.75 mV against 3 mV. Attempts (ac testbench at sf,
  -40 C, schematic core): M8 at 0.0875 of M6, 65.1 dB, but the zero-step
  excursion at ff_hot returns to 25 mV; M8 at 0.094 of M6, 39.7 dB with
  the excursion at 16.8 mV; a quarter-size replica gated from IN, 30.8 dB
  with 38 fC drawn from IN. M8 stays at a tenth of M6, and the miss is
  listed in ``signoff/pending``.

KICK 32 % longer on the first drawing of pb_kick
  With the first floorplan of pb_kick, the extracted KICK lasted 677 ns at
  ss_cold against 513 ns on the schematic, and the wake-up of the extracted
  macro rose to 1.58 us with IN at 1.2 V. The resistor segments and the
  MIM extract exactly as drawn; deleting every wiring capacitor of the
  extracted block gave 513 ns again. The end-of-ramp detector's first
  inverter (L = 1 um, W = 0.42 and 0.84 um) is weak where its input ramps
  slowly, and its output TIMEB ran to a trunk across the block: 34 fF on
  TIMEB and 12 fF from TIME to TIMEB. Magic also gives the MIM's top plate
  100 fF of fringe to VSS, 5 % of the timing capacitor. The detector now
  sits at the end of the lower band next to the trunks, which brings KICK
  to 374 ns at ss_cold_low (315 ns on the schematic), 456 ns at tt and
  595 ns at ss_cold. The timer is not retuned.

Output excursion of 12.4 mV with the hold gate's LVT device in narrow fingers
  XM15, the nfet_01v8_lvt half of the hold gate, first drawn as 16 fingers
  of 2.5 um, raised the excursion at ss_cold_low with IN at 0.9 V from
  7.0 to 12.4 mV. With every wiring capacitor deleted it still read
  12.1 mV, so the cause is the device: the narrow LVT fingers shift the
  threshold and so the charge that the gate returns to OUT against the
  pfet's at the release. XM15 is eight fingers of 5 um, which gives
  7.3 mV.

Short gates failing DRC in the finger rows
  At L = 0.15 and 0.25 um the poly is narrower than its contact, and single
  heads or npc squares at the finger pitch stand closer than their spacing,
  so every short gate of pb_sleep and pb_kick failed DRC. The finger rows
  now widen such gates into one poly head for each run of a net and cover
  each gate zone in one piece of npc. Two gate nets side by side in one zone
  need L of at least 0.25 um, so pb_kick draws its L = 0.15 um devices as
  rows of one gate each.

Model fit failing at ss_cold and ss_cold_low on the drawn blocks
  With pb_sleep and pb_kick extracted, the model testbench stopped at
  ss_cold_low, and after the first fix at ss_cold, with "signal ends below"
  while it read M7's current ramp during KICK. The ammeter between pb_core's
  SINK port and pb_sleep's footer now sits between two extracted wiring
  capacitances, and trapezoidal integration made its current alternate by
  about 30 % from one step to the next. KICK's falling edge also starts
  10 to 15 ns before it crosses half VDD and couples into the SINK wire.
  The enable run of the model testbench is now integrated with Gear, and
  M7's current at the end of KICK is read 10 ns before the crossing. The
  model's wake-up then differs from the transistors' by 2.2, 11.4, 3.4 and
  1.6 % at tt, ss_cold, ff_hot and ss_cold_low (``signoff sim`` of the
  model testbench at each corner), against 1.6, 8.1, 2.5 and 1.7 % with
  pb_sleep and pb_kick from their netlists (sign-off run on commit
  1e763ba).

Noise run stopped by a dummy with every terminal on TAIL
  With pb_core extracted, ``make noise`` stopped at ss_cold because ngspice
  gave a non-finite flicker noise for the dummy at the end of MR5's row,
  whose gate and both strips sat on TAIL. The estimate still refuses a
  non-finite figure. Every NMOS row of pb_core now ties its dummies' gates
  and outer strips in li to the substrate tap below, so each dummy is off
  with its inner strip on the row-end net, and the netlist lists the
  dummies that LVS keeps. The noise testbench then read 150.2 uV at ss_cold
  on the extracted core of the third cut (``signoff sim`` on commit
  c600802).

OUT 134 to 169 mV above VPRE while KICK lasted at the slow cold corners
  The BIAS pull-down of pb_kick was fully on until its detector switched it
  off, which came too late at ss_cold: BIAS and the joined STG1 passed the
  loop's level while G7 was still near VSS, and M6 drove OUT up through the
  hold. The pull-down now mirrors the current by which the copy's tail
  exceeds its load, so its drive tapers to zero at the stop, and it is
  split between BIAS and STG1 in proportion to their capacitance. A
  follower fed from the same difference lifts G7 while M6 is still off.
  The stop alone left OUT 14 to 20 mV above VPRE at ss_cold and
  ss_cold_low. OUT's height above VPRE until KICK ends is now the
  kick_rise row.

VPRE charge of 4.26 pC at fs, 1.98 V, 85 C with high passives
  During KICK the replica, gated from OUT at VPRE while the pair runs at
  IN, drew less than its share, so BIASR sat 7 mV above BIAS, M7 sank
  7.5 uA less than M6 sourced, and VPRE took the difference for the whole
  KICK. BIASR is now joined to STG1 through 8 um switches, so that M8
  copies M6 during KICK. The crossing read 1.85 pC with pb_kick and
  pb_sleep from their netlists.

HOLD pulsed to 0.01 to 0.39 V at every EN rise
  pb_sleep's inverted enable fell before KICK rose, so ACT, formed as EN
  and not KICK, pulsed for about 1 ns. ACT is now also gated by DONE, the
  end of KICK's ramp, which stays low from the EN edge until the timer
  runs out. The hold_drive row holds HOLD's lowest level until KICK ends.

Output noise of 213 uV at ff_hot, half of it from the replica path
  M9's current noise reached M7 multiplied by the mirror ratio of ten, and
  nothing filtered G7. G7 is now fed from the diode node G9 through three
  40 um poly segments and a 0.7 pF MIM, about 0.1 us, and a switch on KICK
  bypasses the filter while KICK lasts. The mirror ratio is five, Rz is
  one 2 um segment and Cc is 16 % larger. A larger Cf on less resistance
  lowers Rf's own noise, but 1.07 pF left G7 26 mV short at the release at
  ss_cold_low against 19 mV with 0.7 pF (schematic). The noise row reads
  149.0 uV at ff_hot on the extracted blocks (sign-off run on commit
  6098a2c).

VPRE charge of 4.27 pC at ss_cold with Cc of 3.6 pF
  Once KICK no longer lets M6 push OUT up, VPRE supplies the whole charge
  with which Cc follows STG1 down from VDD, about Cc times 1.1 V at
  ss_cold. With Cc at 3.6 pF the extracted blocks read 4.27 pC against
  the 4 pC row (``signoff sim`` of the wake testbench on commit
  febc33a). Cc is now 3.3 pF, which reads 3.77 pC and leaves
  the noise at 149.0 uV against 150 uV (sign-off run on commit 6098a2c).
  The two rows now bound Cc from both sides.

Output excursion of 23 to 41 mV at ss_cold_low once the new KICK was extracted
  On the extracted blocks BIAS was still 16 mV above its level at the end
  of KICK at ss_cold_low, and G7, which follows BIASR through the replica
  and the filter, was 67 to 80 mV low, so M7 sank too little after the
  release. Over the ten mismatch samples the excursion reached 41 mV.
  The attempts, each on the wake testbench with every block extracted
  (``signoff sim`` on the working tree between commits febc33a and
  fd71863, which holds the last):

  .. list-table::
     :header-rows: 1

     * - Change
       - ss_cold_low, IN 0.9 V
       - Other corner
     * - Copy XM19 of M3 at 72 um instead of 96 um, a closer stop
       - G7 -68 mV, excursion 24.0 mV
       - ff_hot: excursion 16.2 mV, rise in KICK 15.1 mV
     * - Pull-down mirror XM24 at 12 um instead of 8 um
       - G7 -0.8 mV, excursion 9.7 mV
       - ff_hot: rise in KICK 20.8 mV with IN at 1.2 V
     * - XM24 at 10 um
       - G7 -31 mV, excursion 16.3 mV; 40.9 mV over the mismatch samples
       - ff_hot: rise in KICK 15.9 mV
     * - XM24 at 10 um, timer capacitor 36.5 um square instead of 34.5 um
       - G7 -15.8 mV, excursion 9.6 mV; 21.7 mV over the mismatch samples
       - ss_cold: wake-up to 0.22 mV 1.88 us
     * - XM24 at 11 um, timer capacitor 36.5 um square
       - excursion 19.1 mV over the mismatch samples
       - ff_hot: rise in KICK 16.9 mV

  The last is the circuit. A timer capacitor of 37.5 um square moved the
  timer resistor's end onto the capacitor's plate connection in the
  drawing, which LVS caught, and was not pursued.

Charge balance on IN with one group of devices
  The charge that M2 takes at the wake comes at the edge, as the footer
  closes, but the part it returns while OUT slews to IN grows as IN -
  VPRE, and charge that comes late weighs more at the sampling instant.
  One device on IN, sized against M2, left 0.275 mV at ss_cold with IN at
  1.2 V. pb_sleep now has two groups: one whose channel collapses as TAIL
  falls, and one that forms as the hold opens, at a threshold below VPRE.
  An nfet_01v8 of 0.42/20 has no valid model at ss, -40 C, so that
  device is an nfet_01v8_lvt. The sensor error is 0.14 mV or less at every
  corner and input.

Two lvt rows side by side in pb_sleep failing DRC
  The lvt implant of neighbouring rows stood 0.34 um apart against
  0.38 um. Two lvt rows now stand 0.8 um apart, and two L = 0.15 um gates
  of different nets are drawn in rows of their own.

Model fit failing at tt once G7 was filtered
  The replica path turned through a third pole, the filter's, which the
  model's two equal poles could not follow, and the loop fit stopped with
  the pair pole and the gate capacitance at their bounds. The model now
  has the filter: M7's gate follows the diode node through a pole fitted
  from the replica path, bypassed while KICK lasts. The replica path is
  fitted in magnitude and phase down to a tenth of its DC value.

Model 154 ns early at ss_cold in the third cut
  The transistors entered the 1 mV band at 1.112 us, overshot to +1.19 mV
  and left it for the last time at 1.356 us, while the model overshot
  0.53 mV and stayed in the band from 1.202 us. At 0.9 us after the edge
  the transistors were 28 mV short of their final value and the model
  33 mV, so the transistors ended the slew faster and carried more of it
  into the overshoot: the model's linear tail was the more damped of the
  two, and the row read the difference only because one overshoot crossed
  the band edge. With the clean KICK the transistors overshoot 0.04 mV at
  ss_cold and the model 0.31 mV, both far inside the band, and the model
  testbench prints both overshoots.

Loop gain of 64.8 dB at ff, 1.62 V, -40 C
  With IN at 1.2 V the ac testbench reads 64.8 dB against 66 dB at ff,
  1.62 V, -40 C, with low and with nominal passives and every block
  extracted (signoff sim on commit 5c4056c). The cause is the one of the
  sf, -40 C miss above: at 1.62 V and 1.2 V the input pair is pushed toward
  triode. No further change was tried, and the miss is listed in
  ``signoff/pending``.

Wake-up to 0.22 mV over 2 us at 85 C with high passives
  On the macro extracted flat with IN at 1.05 V the wake-up to 0.22 mV reads
  2.01 to 2.25 us at ss, tt, fs and at ff with 1.62 V (signoff sim on commit
  5c4056c). The KICK timer is a poly resistor on a MIM capacitor, and there
  KICK lasts 0.82 to 0.93 us, against 0.62 us at tt. OUT then takes 1.16 to
  1.36 us from the end of KICK to 0.22 mV, against about 0.95 us at tt
  (sign-off run on commit ce6990c), and high capacitors also enlarge the
  Miller capacitor, which lowers the unity-gain frequency. The wake-up to
  1 mV holds, at 1.93 us at most. No change was tried, and the miss is
  listed in ``signoff/pending``.

Sensor error of 0.255 mV on the drawn macro
  The sensor rows run on the three blocks joined without their wiring,
  where the error at ss_cold with IN at 0.9 V reads 0.151 mV. On the macro
  extracted flat it reads 0.255 mV against the 0.22 mV of the 12-bit mode
  (signoff sim on commit 5c4056c). The two views differ only by the wires
  between the blocks, which add capacitance from IN to OUT (14.5 fF), STG1,
  KICK and the switching nets of pb_sleep. No change was tried, and the miss
  is listed in ``signoff/pending``.
