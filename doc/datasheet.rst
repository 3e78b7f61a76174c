punch-buffer datasheet
======================

punch-buffer is a unity-gain buffer for the input of a 10-bit SAR ADC on the
SKY130 PDK. It drives the 4 pF sampling capacitor of the ADC from a
high-impedance sensor node, from which each wake draws at most 32 fC at the
sign-off corners, and up to 37.2 fC at sf, 1.62 V, -40 C. The buffer is
duty-cycled. Between conversions it draws no bias current and holds its
output at VPRE, and it needs no reference to wake. When you raise EN, it
settles to within 1 mV of its final value within 2 us, and at the sign-off
corners to within 0.22 mV, half an LSB of a 12-bit ADC, in the same time.

The first stage is a self-biased differential pair of low-threshold NMOS
devices whose tail gate is the gate node of the PMOS load mirror, so the stage
sets its own current. A PMOS common-source stage with a series RC Miller
network follows. Its sink M7 is biased from a half-size replica of the first
stage with both inputs at OUT, through an RC filter that keeps the replica's
noise off OUT. A one-shot start-up kick, the power-down switches and a
charge balance on IN complete the buffer.

Block diagram
-------------

::

      VDD ────┬─────────────┬──────────────────────────────┐
              │             │                              │
         M3 (diode) ═gate═ M4                        M6 (gate STG1)
              │             │                              │
      BIAS ●──┤     STG1 ●──┼──── Rz ──── Cc ──────────────● OUT ──► ADC 4 pF
              │             │                              │
  OUT ─► gate M1        gate M2 ◄─ IN                      │
              │             │                              │
              └──── CS ─────┘                              │
                    │                                      │
              M5 (gate BIAS)                        M7 (gate G7)
                    │ TAIL                                 │ SINK
              footer (EN)                           footer (EN)
                    │                                      │
      VSS ──────────┴──────────────────────────────────────┘

  replica (OUT on both inputs) ─ BIASR ── M8 ── G9 (M9 diode) ── Rf, Cf ── G7   bias of M7
  pb_kick:  KICK after EN rises, joins STG1 to BIAS and BIASR to STG1, tapered pull-down
            of BIAS and STG1, G7 lifted before M6 conducts, DONE at the end of the ramp
  pb_sleep: pull-ups on BIAS, BIASR and STG1, footers, OUT held at VPRE until DONE,
            charge balance on IN

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Netlist
     - Contents
   * - ``punch_buffer``
     - ``netlist/punch_buffer.spice``
     - top level, wiring only
   * - ``pb_core``
     - ``netlist/pb_core.spice``
     - pair, mirror, tail, output stage, bias replica, M7 mirror and its filter, Miller network
   * - ``pb_sleep``
     - ``netlist/pb_sleep.spice``
     - enable inverters, pull-ups, footers, output hold, charge balance on IN
   * - ``pb_kick``
     - ``netlist/pb_kick.spice``
     - one-shot KICK and DONE, STG1 and BIASR switches, BIAS and STG1 pull-down, G7 lift

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Note
   * - IN
     - input
     - 0.9 to 1.2 V
     - sensor node, see Sensor input
   * - OUT
     - output
     - 0.9 to 1.2 V
     - 4 pF ADC sampling capacitance, held at VPRE while EN is low
   * - EN
     - input
     - 0 or VDD
     - active high, CMOS levels, edges of a few ns; low for at least 20 ns, and up to 0.9 us for OUT to return to VPRE (see Precharge input)
   * - VPRE
     - input
     - 0.9 V
     - precharge level, see Precharge input
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     -

Operating conditions
--------------------

The buffer is specified for the conditions below. The tables give its
figures at the sign-off corners, which lie within them, and Crossings and
mismatch gives the figures that miss at other points within them. The
testbenches drive EN with 2 ns edges through 200 Ohm.

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Input IN
     - 0.9 to 1.2 V
   * - Load on OUT
     - 4 pF
   * - Precharge VPRE
     - 0.9 V, through up to 1 kOhm with 10 pF
   * - Time with EN low between conversions
     - at least 20 ns

The sign-off corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high
resistors and capacitors), ff_hot (1.98 V, 85 C, low resistors and capacitors)
and ss_cold_low (ss, 1.62 V, -40 C, low resistors and capacitors), where the
mismatch wake-up runs.

Operation
---------

Raise EN to wake the buffer. The inverters of pb_sleep release the pull-ups on
BIAS, BIASR and STG1 and close the footers of the tail and of M7. pb_kick then
asserts KICK for about 624 ns at tt (507 ns at ss_cold_low, 806 ns at
ss_cold, with the drawn block). KICK joins STG1 to BIAS and the replica node
BIASR to STG1, so the self-biased loop, the gate of M6 and the bias of M7
start together. It pulls BIAS and STG1 down with a current that tapers to
zero as a copy of the bias loop balances, so the pull-down stops short of the
loop's own level and the loop makes the last approach. A follower lifts G7
while M6 is still off, and the filter of G7 is bypassed, so M7 sinks what M6
sources. The hold on OUT stays closed until KICK ends and the timing ramp
has set DONE, so OUT stays within 17 mV of VPRE while KICK lasts. The
follower then slews from VPRE to IN and settles. Sample OUT 2 us after the
EN edge, as the convert testbench does.

Lower EN to put the buffer to sleep. KICK ends at once, OUT is held at VPRE
again, and no bias current flows. The supply current in sleep is
5.4 nA at ff_hot against a limit of 200 nA.

EN must stay low for at least 20 ns between conversions. The KICK timing
capacitor is emptied while EN is low, and a shorter low time gives the next
wake-up a short KICK. The convert testbench sleeps for exactly 20 ns between
its three conversions. OUT does not return to VPRE within so short a sleep
(see Precharge input), so the next wake-up starts above VPRE, and the
conversion error rows are still met at every corner.

While awake, the buffer draws 84 uA at tt with IN at 1.05 V. The current
rises with the input, to 152 uA at ff_hot with IN at 1.2 V. Only the tt
figure is bound by the specification.

Unless another run is named, the figures of this section and the next come
from ``signoff run signoff/punch_buffer.toml`` at commit ce6990c, in the run of
``.ci/run`` on a fresh clone, with every block simulated from its own
extracted layout.

Sensor input
------------

Each wake draws the channel charge of the input device M2 from IN as the
tail footer closes, and returns it as the footer opens. The replica pair is
gated from INM, which OUT drives, so only M2 draws from the sensor. pb_sleep
balances that charge with two groups of long lvt devices whose gates are on
IN: the channel of one collapses as TAIL falls, so it returns M2's charge
within nanoseconds, and the channel of the other forms as the hold opens,
at a threshold below VPRE, in step with the charge that M2 gives back while
OUT slews to IN. The sensor testbench feeds IN from 0.9, 1.05 and 1.2 V
through 100 kOhm with 10 pF on the node and runs five conversions of 2 us
awake and 2 us asleep. Each charge figure is the largest magnitude of the
running integral of the pin current over its window.

.. list-table::
   :header-rows: 1

   * - Corner
     - IN (V)
     - Charge per wake, worst (fC)
     - Charge per sleep entry, worst (fC)
     - Node error at the sampling instant (mV)
   * - tt
     - 0.9
     - 15.2
     - 19.3
     - 0.132
   * - tt
     - 1.05
     - 19.0
     - 16.8
     - 0.112
   * - tt
     - 1.2
     - 22.8
     - 21.4
     - 0.094
   * - ss_cold
     - 0.9
     - 17.6
     - 17.4
     - 0.151
   * - ss_cold
     - 1.05
     - 24.0
     - 12.6
     - 0.002
   * - ss_cold
     - 1.2
     - 31.4
     - 22.3
     - 0.042
   * - ff_hot
     - 0.9
     - 17.7
     - 18.0
     - 0.106
   * - ff_hot
     - 1.05
     - 19.7
     - 16.7
     - 0.102
   * - ff_hot
     - 1.2
     - 22.6
     - 21.7
     - 0.108
   * - ss_cold_low
     - 0.9
     - 17.8
     - 17.3
     - 0.080
   * - ss_cold_low
     - 1.05
     - 24.1
     - 12.6
     - 0.071
   * - ss_cold_low
     - 1.2
     - 31.5
     - 22.4
     - 0.124

The figures of this table come from the three blocks, each extracted alone
and joined by the top-level netlist without the wires between them. On the
drawn macro, extracted flat with those wires, the wiring adds capacitance
from IN to OUT, STG1, KICK and the switching nets of pb_sleep (14.5 fF to OUT
at tt), and the node error with IN at 0.9 V reads 0.255 mV at ss_cold,
0.193 mV at ss_cold_low, 0.142 mV at tt and 0.112 mV at ff_hot (sensor
testbench, ``signoff sim`` at commit 5c4056c). The sensor error thus fails
the 0.22 mV of the 12-bit mode at ss_cold on the macro, and meets 0.5 mV. The
charge per wake on the macro is at most 31.8 fC, at ss_cold_low with IN at
1.2 V.

The limits are 50 fC and 0.5 mV, and 0.22 mV in the 12-bit mode. For a node
of resistance R and capacitance C whose time constant is long beside the
nanoseconds that the charge takes, a charge Q drawn at the edge and never
returned pulls the node down by Q/C and it recovers with RC, so its error at
the sampling instant is at most about (Q/C) exp(-2 us/RC). With Q = 32 fC,
the largest running charge above, this bound gives the table below, which you
can use to judge a sensor. The balance returns most of the charge within the
window, so the testbench reads 0.15 mV behind 100 kOhm with 10 pF where the
bound gives 0.43 mV. At sf, 1.62 V, -40 C with IN at 1.2 V the crossing
record reads 37.2 fC, and the bounds there are 16 % higher.

.. list-table::
   :header-rows: 1

   * - Source
     - RC
     - Bound at the sampling instant (mV)
   * - 10 kOhm, 10 pF
     - 0.1 us
     - below 0.001
   * - 100 kOhm, 10 pF
     - 1 us
     - 0.43
   * - 100 kOhm, 100 pF
     - 10 us
     - 0.26
   * - 1 MOhm, 20 pF
     - 20 us
     - 1.45
   * - 1 MOhm, 100 pF
     - 100 us
     - 0.31

Precharge input
---------------

VPRE is the level at which OUT rests while the buffer sleeps. Every
testbench drives it at 0.9 V through 1 kOhm with 10 pF to ground. While KICK
lasts, STG1 falls from VDD to BIAS with OUT held, so the Miller capacitor
recharges through the hold gate and OUT dips (0.846 V at ss_cold, held above
0.75 V by the output_dip row). M7 sinks what M6 sources meanwhile, so VPRE
supplies that recharge, about Cc times the fall of STG1, and little else. At
sleep entry OUT and Cc give their charge back. The VPRE testbench runs one
conversion at 1.2 V, the input that returns the most charge, and reads the
drive that VPRE needs (``signoff sim signoff/punch_buffer.toml vpre`` at
commit 60f1c44, every block extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Charge per wake (pC)
     - Charge per sleep entry (pC)
     - Peak current (uA)
     - OUT within 1 mV of VPRE after EN falls (ns)
   * - tt
     - 2.49
     - 7.32
     - 604
     - 390
   * - ss_cold
     - 3.66
     - 7.07
     - 245
     - 853
   * - ff_hot
     - 1.62
     - 6.52
     - 914
     - 296
   * - ss_cold_low
     - 2.98
     - 6.08
     - 244
     - 739

The peak current flows at sleep entry, when the hold gate joins OUT at 1.2 V
to VPRE, and most of it comes from the 10 pF beside the pin. The wake testbench
holds the charge per wake to 4 pC at every corner and input, and reads at
most 3.77 pC, at ss_cold, where STG1 falls furthest. Drive VPRE from a source
of 1 kOhm or less with at least 10 pF at the pin, and allow OUT about 0.9 us
of sleep to return to VPRE if the next wake-up must start from it. The
function rows are met with sleeps of 20 ns, and the excursion row below is
judged after a long sleep.

Wake-up behaviour
-----------------

At tt, OUT enters the 1 mV band 0.86 us after the EN edge with IN at 0.9 V
and 1.34 us with IN at 1.05 V, and the 0.22 mV band 0.90 and 1.57 us after
it. The slowest sign-off point is ss_cold with IN at 0.9 V, at 1.53 us to
1 mV and 1.88 us to 0.22 mV, because KICK lasts 0.81 us there. Over the ten
mismatch samples at ss_cold_low the wake-up reads up to 1.42 us to 1 mV and
1.81 us to 0.22 mV. While KICK lasts, OUT stays within 16.9 mV above VPRE
(ff_hot, IN at 1.2 V), and within 14.6 mV over the mismatch samples. After a
sleep long enough for OUT to rest at VPRE, OUT stays within 15.2 mV of the
band from VPRE to its final value from the end of KICK on, and within
19.1 mV over the ten mismatch samples at ss_cold_low with IN at 0.9 V,
against 20 mV. The gate of the output hold stays within 0.04 V of VDD until
KICK ends, so the hold does not glitch at the EN edge. The error of OUT at
the sampling instant, 2 us after each of three edges, is at most 0.10 mV.

At the end of KICK with IN at 0.9 V, BIASR and the filtered G7 are within
3 mV of their settled values at tt, ss_cold and ff_hot. At ss_cold_low,
where KICK is shortest, G7 ends 9.8 mV low, and over the mismatch samples
BIASR ends -5.1 to +7.8 mV and G7 -51 to +1 mV off, which is listed in
``signoff/pending``. With IN at 1.05 and 1.2 V the replica follows OUT as it
slews, so the release figures of the wake testbench also carry that
common-mode shift.

Sign-off results
----------------

.. include:: datasheet_tables.rst

Every locked row is met at every sign-off corner, the model row too (see
Behavioural model), and both stretch rows are missed. The wake-up reads
1.53 us at ss_cold with IN at 0.9 V against 1 us, and PSRR+ at 100 kHz reads
22.7 dB at ss_cold with the common mode at 0.9 V against 30 dB. The offset
sigma reads 3.14 mV over its 30 samples against 4 mV. The input pair was made
four times smaller for the sensor's sake, and the mirror, at a gm/Id about
four times the pair's, sets most of the offset. The rows of the 12-bit mode
are in their own table, and the mode itself is described below.

12-bit mode
-----------

The same buffer serves a 12-bit ADC, whose LSB is 0.44 mV on a 1.8 V full
scale, once its offset is trimmed. The trim is not built yet, and the rows
below are those that do not depend on it. They hold at every sign-off
corner with every block extracted and the blocks joined without the wires
between them. On the drawn macro, extracted flat with those wires, the
sensor error fails 0.22 mV at ss_cold with IN at 0.9 V, where it reads
0.255 mV (see Sensor input).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Where
   * - Wake-up to within 0.22 mV (half an LSB)
     - 2 us
     - 1.88 us; 1.81 us over the mismatch samples
     - ss_cold, IN at 0.9 V; ss_cold_low
   * - Output noise estimate, 1 Hz to 1 GHz
     - 150 uV (0.34 LSB)
     - 149.0 uV
     - ff_hot
   * - Sensor node error behind 100 kOhm with 10 pF
     - 0.22 mV
     - 0.151 mV
     - ss_cold, IN at 0.9 V
   * - Spread of the untrimmed OUT - IN over 0.9 to 1.2 V
     - 0.11 mV
     - 0.108 mV
     - ss_cold and ss_cold_low

At the sampling instant the static terms and the settling add up to at most
one LSB: the untrimmed spread takes 0.11 mV, the trim's residual and its
tracking over the input range will take the other 0.11 mV of the static
budget, and settling takes 0.22 mV. Noise and the error behind a
high-impedance sensor are stated beside that budget, because they depend on
averaging and on the source. The untrimmed offset, 3.14 mV sigma over the 30
samples of the sign-off run, is about 7 LSB, which the trim must cover.

Figures
-------

.. include:: datasheet_figures.rst

Crossings and mismatch
----------------------

``make corners`` ran the wake, ac, sleep, convert, sensor, static, noise and
follower operating-point testbenches at the four sign-off corners and
thirteen crossings, with 20 mismatch samples of the wake-up at ss_cold and
ss_cold_low and 300 offset samples at tt, at commit fd71863 with every block
extracted. The whole record is in ``doc/crossings.rst``, and the table below
gives its extremes.

.. list-table:: Extremes over the seventeen corners, ``make corners`` at commit fd71863
   :header-rows: 1

   * - Figure
     - Extreme
     - Where
   * - Wake-up, no mismatch
     - 1.857 us
     - fs_hot_high, IN at 1.2 V
   * - Wake-up to 0.22 mV, no mismatch
     - 2.167 us
     - fs_hot_high, IN at 1.05 V
   * - Wake-up, 20 mismatch samples
     - 1.769 us
     - ss_cold, IN at 1.2 V
   * - Rise of OUT above VPRE during KICK
     - 22.9 mV
     - ss_hot, IN at 1.2 V
   * - Excursion of OUT after KICK
     - 15.2 mV
     - ff_hot, IN at 0.9 V
   * - Excursion of OUT after KICK, 20 mismatch samples
     - 22.5 mV
     - ss_cold_low, IN at 0.9 V
   * - VPRE charge per wake
     - 3.77 pC
     - ss_cold, IN at 0.9 V
   * - IN charge
     - 37.2 fC
     - sf_cold, IN at 1.2 V
   * - Sensor node error
     - 0.356 mV
     - fs_cold, IN at 0.9 V
   * - Phase margin
     - 64.2 deg
     - ss_cold_low, vcm 1.05 V
   * - DC loop gain
     - 54.7 dB
     - sf_cold, vcm 1.2 V
   * - CMRR at DC
     - 34.3 dB
     - sf_cold, vcm 1.2 V
   * - PSRR+ at 100 kHz
     - 20.5 dB
     - ss_hot, vcm 0.9 V
   * - Static spread of OUT - IN
     - 0.771 mV
     - sf_cold
   * - Output noise estimate
     - 149.0 uV
     - ff_hot
   * - Power-down current
     - 6.65 nA
     - fs_hot
   * - Error at the sampling instant
     - 0.772 mV
     - sf_cold
   * - Input offset, 300 samples at tt
     - sigma 3.23 mV, -9.9 to +8.5 mV
     - tt, IN at 1.05 V

The VPRE charge per wake stays within 4 pC at every crossing, high passives
at 1.98 V and 85 C included, so allow 4 pC in the precharge driver's budget.

Note that at 1.62 V with IN at 1.2 V the input pair is pushed toward triode.
The loop gain falls to 54.7 dB at sf, -40 C and to 65.96 dB at ff, 85 C, the
CMRR to 34.3 dB and the static spread to 0.77 mV at sf, -40 C, so the error
of a conversion at 1.2 V rises to 0.77 mV there. The loop gain also fails
66 dB at ff, 1.62 V, -40 C with IN at 1.2 V, where the ac testbench reads
64.8 dB with every block extracted (``signoff sim`` at commit 5c4056c). The
locked gain and CMRR rows are met at every sign-off corner and common mode.
The sensor error also misses 0.22 mV at fs crossings and at ff, 85 C with
high passives, up to 0.36 mV, and OUT rises 22.9 mV during KICK at ss, 85 C.

The wake-up to 0.22 mV fails 2 us at 85 C with high passives at ss, tt and fs,
and at ff with 1.62 V. On the macro extracted flat with IN at 1.05 V it reads
2.21 us at ss, 1.62 V, 2.15 us at ss, 1.98 V, 2.25 us at fs, 1.62 V, 2.18 us
at fs, 1.98 V, 2.07 to 2.10 us at tt, 2.01 us at ff, 1.62 V and 1.97 us at ff,
1.98 V (wake testbench, ``signoff sim`` at commit 5c4056c). The wake-up to
1 mV holds at all of these points, at 1.93 us at most. These misses are listed
in ``signoff/pending``.

``make cmrr`` compares an equation for the CMRR of the self-biased stage with
the ac testbench at six corners, run on commit 5867961 with every block
extracted (``doc/cmrr.rst``). The equation reads the small-signal values of the
extracted devices, matched to the netlist's by their nets. It agrees with the
simulation within 0.8 dB at every corner and common mode, and within 0.2 dB at
the sf, -40 C point with IN at 1.2 V, where the CMRR is lowest (34.3 dB).

Noise
-----

``make noise`` runs a small-signal noise analysis of the active follower at tt,
ss_cold and ff_hot, and ``doc/noise.rst`` holds the record of commit 9ded9bb,
with every block simulated from its own extracted layout. The output noise
is integrated from 1 Hz to 1 GHz, more than a hundred times the closed-loop
-3 dB frequency, because the ADC samples the whole band. The figures are
referred to the LSB of a 10-bit and of a 12-bit ADC on an assumed 1.8 V full
scale (1.76 and 0.44 mV), since the buffer does not set the ADC reference.

.. list-table:: Output noise estimate, ``make noise`` at commit 9ded9bb
   :header-rows: 1

   * - Corner
     - -3 dB (MHz)
     - 1 Hz to -3 dB (uV rms)
     - 1 Hz to 1 GHz (uV rms)
     - 1 Hz to 1 GHz (12-bit LSB)
     - Rz and Rf (uV rms)
     - Source 10 kOhm (uV rms)
   * - tt
     - 1.52
     - 87.3
     - 124
     - 0.28
     - 37.5
     - 19.4
   * - ss_cold
     - 0.96
     - 72.2
     - 102
     - 0.23
     - 43.3
     - 12.0
   * - ff_hot
     - 1.65
     - 104
     - 149
     - 0.34
     - 41.1
     - 23.0

The noise is at most 0.34 of a 12-bit LSB, against the 150 uV of the output
noise row, which holds at ss_cold_low too (117 uV). Most of it is the
thermal noise of the first stage, set by kT/Cc and the ratio of the
mirror's gm to the pair's: M1 to M4 give 74 % of the power at ff_hot. The
replica path, which gave half of the power before G7 was filtered, now gives
8 % at ff_hot with the filter's own resistor, and M6, M7 and Rz 16 %. This is an estimate only,
because ngspice devices make no noise in a transient analysis and the noise
of the wake-up itself is not simulated.

Layout
------

The buffer is one macro of 317.26 x 168.99 um (``make layout``), with pb_core
at the top and pb_kick and pb_sleep below it, joined by straight wires in a
channel between them. ``layout/punch_buffer.py`` places the three blocks, which
``layout/pb_core.py``, ``layout/pb_sleep.py`` and ``layout/pb_kick.py`` draw,
and writes ``build/layout/punch_buffer.gds`` and its LEF,
``build/layout/punch_buffer.lef``. The LEF is CLASS BLOCK, with obstructions
over li1 to metal 3 across the whole macro and over every piece of metal 4
that is not a pin. The pin table under Sign-off results is read from it. You
connect to the pins on metal 4 at the sides of the macro. The N-wells and the
substrate are tied inside.

``signoff run signoff/pb_macro.toml`` passes DRC in KLayout's deck and Magic's
and LVS for the macro and each block, the LEF check, and the wake row on the
whole buffer extracted flat. ``signoff run signoff/pb_core.toml`` holds the
core's own gain row.

.. figure:: punch_buffer_layout.png
   :alt: punch_buffer macro layout

   The macro, from ``make layout-png``.

.. figure:: pb_core_layout.png
   :alt: pb_core layout

   The drawn pb_core, from ``make layout-png``.

The input pair is a common-centroid array of four units of 0.6/5 a side in two
rows, with the replica pair in a third row. Every NMOS row, the short rows of
M5, MR5, M7 and M9 included, has a dummy at each end, tied off to the
substrate tap below. The filter resistor Rf (three straight res_high_po_0p35
segments of 40 um), Rz, the filter MIM Cf and the two MIM capacitors of Cc
are placed at the right, with the top plates on G7 and ZERO. The KICK timer
of pb_kick is ten straight res_high_po_0p35 segments of 40 um joined in
metal 1 under its 2.6 pF MIM, and the hold gate of pb_sleep ends beside the
OUT and VPRE trunks, with the charge balance on IN in the logic band.

Behavioural model
-----------------

``model/punch_buffer.va`` is an event-free, continuous-time Verilog-A model of
the whole buffer with the pins IN, OUT, EN, VPRE, VDD and VSS. ``make model``
compiles it with OpenVAF into ``build/model/punch_buffer.osdi``, and a deck
loads it with ``pre_osdi``. It uses no ``cross``, ``timer``, ``transition``,
``idtmod`` or ``absdelay``. KICK is the output of an RC-like timer state that
charges while EN is high and empties in 3 ns when EN falls, and it ends where
that state passes half its range.

The model is written as the circuit works:

- The tail bias is a first-order state that KICK holds at ``tail_kick`` of its
  value and that settles with ``tau_tail`` after KICK.
- M7's current follows three first-order states: BIASR and the sink mirror's
  diode G9, each with the time constant ``tau_replica``, and the filtered gate
  G7 with ``tau_filter``, which KICK bypasses. During KICK, while BIASR is joined to STG1,
  their target ramps through half of ``i_sink_kick`` ``t_sink`` after EN, with
  a tanh edge of ``tau_sink``. After KICK the target is the replica's level at
  OUT, because the replica pair is gated from INM: ``i_sink`` at 1.05 V, with
  the slope ``g_replica`` and the curvature ``sink_curvature`` over OUT's
  level. The replica thus gives the loop a second path from the input error
  into OUT's current.
- The pair current into STG1 is a tanh of the input error, limited by
  ``i_slew_fall`` for a negative error. For a positive error it may grow
  faster than ``gm1`` times the error, up to ``i_slew_rise``, as the starved
  BIAS diode raises the self-biased tail (``v_rise`` sets how much). It
  reaches STG1 through one pole, ``tau_pair``: that of the mirror node BIAS,
  which is also the tail's gate. Both inputs carry the pair's gate
  capacitance ``c_gate``.
- STG1 carries ``c1`` and ``g1``, and the Miller network ``rz`` and ``cc``
  joins it to OUT, beside ``c_gd``, M6's gate-drain capacitance and what
  else the fit lumps there. The output stage is M6 as an EKV curve of STG1
  through ``i_sink`` at balance, so it sources without limit, while M7 sinks
  no more than its bias. OUT carries ``c_out`` and ``g2``.
- During KICK and sleep, STG1 is held at the level where M6 gives
  ``i6_kick``, and OUT at VPRE through ``g_hold``, so Cc starts the wake-up with
  the charge that the transistors leave on it. As KICK ends, M4 feeds STG1
  ``i_mirror``, decaying with the mirror pole ``tau_pair``, and the opening
  hold switch leaves ``q_release`` on OUT.
- The static offset and gain error of the follower sit at the input, and the
  supply draws ``i_bias`` with the tail and ``i_sleep`` in sleep.

The ``model`` testbench fits these parameters at each corner from short runs of
the transistors (every block simulated from its own extracted layout):

.. list-table::
   :header-rows: 1

   * - Run
     - Parameters
   * - Miller devices of the netlist under test, simulated alone
     - ``rz``, ``cc``
   * - static follower at 0.9, 1.05 and 1.2 V, load steps of 0.5 uA each way on OUT, and sleep
     - ``v_offset``, ``gain_error``, ``i_sink``, ``sink_curvature``, ``i_bias``, M6's slope, ``i_sleep``
   * - enable transient with ammeters in the tail, sink, hold and KICK switch
     - ``t_kick``, ``i_sink_kick``, ``t_sink``, ``tau_sink``, ``tail_kick``, ``tau_tail``, ``i6_kick``, ``g_hold``
   * - loop gain with an ammeter in M7's return: M7's current against INM, split from its drain part by the two injections
     - ``g_replica``, and ``tau_replica`` and ``tau_filter``, fitted in magnitude and phase down to a tenth of its DC value
   * - loop gain, with STG1 and OUT against the input error, from f_u/1000 to 5 f_u, the replica path included
     - ``gm1``, ``tau_pair``, ``c_gate``, ``c1``, ``c_gd``, ``c_out``, ``g1``, ``g2``
   * - 150 mV rising and falling steps of the awake follower, between 0.9 and 1.05 V, from 10 ns after each edge
     - ``v_rise``, ``i_slew_fall``
   * - the model against STG1 and OUT of the enable transient, over a tenth of a unity-gain period after KICK
     - ``i_mirror``, ``q_release``

Then it runs the transistors and the model in the conditions of the wake
testbench and prints the difference of their wake-up times in percent, with
every fitted parameter. ``t_sink_off`` is not fitted and stays at 50 ns, so
the model's recovery from sleeps shorter than about 200 ns is not checked
against the transistors. The model carries no mismatch and no noise.

The sign-off run on commit ce6990c, with every block extracted, gives these
figures. The overshoot is OUT's greatest distance past its final value after
the release.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (us)
     - Model (us)
     - Error (%)
     - Overshoot, transistors and model (mV)
   * - tt
     - 1.340
     - 1.346
     - 0.5
     - 0.02, 0.00
   * - ss_cold
     - 1.442
     - 1.507
     - 4.5
     - 0.04, 0.26
   * - ff_hot
     - 1.149
     - 1.164
     - 1.2
     - 0.03, 0.00
   * - ss_cold_low
     - 1.272
     - 1.357
     - 6.7
     - 4.54, 3.40

The agreement row holds at every corner, and no corner's figure rests on
an overshoot that crosses the 1 mV band edge, as it did at ss_cold before
(the transistors overshot 1.19 mV there and the model 0.53 mV). The replica
path is fitted with two poles of 2.6 to 11 ns and the filter's pole of 62 to
124 ns over the sign-off corners. While KICK lasts the model's OUT rises a little above VPRE
where the transistors' dips as Cc recharges: the model fits the state at the
end of KICK, not OUT during it, and the kick_rise row is judged on the
transistors alone.

``make conversions`` runs the fitted model through 1000 duty-cycled
conversions at each corner, with inputs drawn from 0.9 to 1.2 V and sleeps
from 20 ns to 10 us, and records them in ``doc/conversions.rst``. The worst
error at the sampling instant is 0.16 mV at tt, 0.02 mV at ss_cold, 0.14 mV
at ff_hot and 0.15 mV at ss_cold_low, against 3 mV, and it is almost all the
static error of the follower (record at commit 0b0733b).

Not covered
-----------

The following are not covered by this datasheet:

- The rows of the whole buffer run on the three blocks extracted one by one
  and joined by the top-level netlist, and only the wake row runs on the
  macro extracted flat with the wires between the blocks. On the macro the
  sensor error fails 0.22 mV at ss_cold with IN at 0.9 V (see Sensor input).
  Wire resistance is not extracted.
- The noise estimate is small-signal at the active operating point, and the
  kit gives the poly resistors no 1/f noise.
- The wake-up misses the 1 us stretch target at the slow cold corners, and
  PSRR+ at 100 kHz misses its 30 dB stretch target at every sign-off corner.
- At 1.62 V with IN at 1.2 V the loop gain falls below 66 dB at sf, -40 C,
  at ff, -40 C and at ff, 85 C, and the CMRR below 46 dB at sf, -40 C. The
  wake-up to 0.22 mV fails 2 us at 85 C with high passives, and the sensor
  error and OUT's rise during KICK miss at other crossings (see Crossings and
  mismatch).
- At ss_cold_low, where KICK is shortest, G7 ends KICK up to 51 mV off its
  level over the mismatch samples, and OUT's excursion after KICK comes
  within 1 mV of its 20 mV row there.
- The offset trim of the 12-bit mode, and the 12-bit rows that depend on it
  (trimmed offset, the trimmed conversions and the trim's drift), are not
  built yet.
- Keeping the Miller capacitor's charge across sleep, which would take the
  charge per wake from VPRE below 1 pC and free Cc from the VPRE row, is not
  built.
