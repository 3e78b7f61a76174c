punch-buffer datasheet
======================

punch-buffer is a unity-gain buffer for the input of a 10-bit SAR ADC on the
SKY130 PDK. It drives the 4 pF sampling capacitor of the ADC from a sensor node
of up to 10 kOhm. The buffer is duty-cycled. Between conversions it draws no
bias current and holds its output at VPRE, and it needs no reference to wake.
When you raise EN, it settles to within 1 mV of its input within 2 us.

The first stage is a self-biased differential pair of low-threshold NMOS
devices whose tail gate is the gate node of the PMOS load mirror, so the stage
sets its own current. A PMOS common-source stage with a series RC Miller
network follows. Its sink M7 is biased from a half-size replica of the first
stage with both inputs at OUT. A one-shot start-up kick and the power-down
switches complete the buffer.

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

  replica (OUT on both inputs) ─ BIASR ── M8 ── G7 ── M9 (diode)    bias of M7
  pb_kick:  KICK after EN rises, joins STG1 to BIAS, brief pull-down on BIAS
  pb_sleep: pull-ups on BIAS, BIASR and STG1, footers, OUT held at VPRE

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
     - pair, mirror, tail, output stage, bias replica and M7 mirror, Miller network
   * - ``pb_sleep``
     - ``netlist/pb_sleep.spice``
     - enable inverters, pull-ups, footers, output hold
   * - ``pb_kick``
     - ``netlist/pb_kick.spice``
     - one-shot KICK, STG1 to BIAS switch, BIAS pull-down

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
     - sensor node, source impedance up to 10 kOhm
   * - OUT
     - output
     - 0.9 to 1.2 V
     - 4 pF ADC sampling capacitance, held at VPRE while EN is low
   * - EN
     - input
     - 0 or VDD
     - active high, CMOS levels, edges of a few ns
   * - VPRE
     - input
     - 0.9 V
     - precharge level, driven by the system
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     -

Operating conditions
--------------------

Every figure in this datasheet holds under the conditions below. The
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
     - 0.9 to 1.2 V, behind up to 10 kOhm
   * - Load on OUT
     - 4 pF
   * - Precharge VPRE
     - 0.9 V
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
asserts KICK for about 210 ns at tt, which joins STG1 to BIAS so that the
self-biased loop starts, and pulls BIAS down while it sits above the level of
a copy of the bias loop. The hold on OUT stays closed until KICK ends. The
follower then slews from VPRE to IN and settles. Sample OUT 2 us after the EN edge, as the
convert testbench does.

Lower EN to put the buffer to sleep. KICK ends at once, OUT is held at VPRE
again, and no bias current flows. The supply current in sleep is 1.4 nA at
ff_hot against a limit of 200 nA (``signoff run signoff/punch_buffer.toml`` at
commit 2d91343, like every figure of this section and the next).

EN must stay low for at least 20 ns between conversions. The KICK timing
capacitor is emptied while EN is low, and a shorter low time gives the next
wake-up a short KICK. The convert testbench sleeps for exactly 20 ns between
its three conversions.

The hold switch is weak at the slow cold corners, so OUT does not reach VPRE
within the shortest sleep. After the 20 ns sleep that follows the 1.2 V
conversion of the convert testbench at ss_cold_low, OUT was still at 1.058 V
when EN rose (that testbench run by hand at commit 045641b, with a write of OUT
added). The next wake-up starts from there, and the conversion error rows are
met at every corner.

While awake, the buffer draws 73 uA at tt with IN at 1.05 V. The current rises
with the input, and the crossing record below reads up to 129.8 uA at ff_hot
with IN at 1.2 V. Only the tt figure is bound by the specification.

Wake-up behaviour
-----------------

At tt, OUT enters the 1 mV band 0.53 us after the EN edge for a 1.05 V input.
The slowest sign-off corner is ss_cold_low, at 1.06 us for 1.05 V and 1.29 us
for 1.2 V, and up to 1.20 us over ten mismatch samples. The hold cannot keep
OUT at VPRE while KICK starts the loop, and OUT dips to 0.83 V at ss_cold and
ss_cold_low, so the ADC input must accept that level while it is not
sampling. The error of OUT at the sampling instant, 2 us after each of three
edges, is at most 0.30 mV.

Sign-off results
----------------

.. include:: datasheet_tables.rst

Every locked row is met, the model row too (see Behavioural model), and both
stretch rows are missed. The wake-up reads 1.06 us at ss_cold_low against
1 us, and PSRR+ at 100 kHz reads 25.7 dB at ss_cold against 30 dB.

Figures
-------

.. include:: datasheet_figures.rst

Crossings and mismatch
----------------------

``make corners`` ran the wake, ac, sleep, convert and follower operating-point
testbenches at sixteen corners, with 20 mismatch samples of the wake-up at
ss_cold and ss_cold_low, at commit 1fcfd77. The whole record is in
``doc/crossings.rst``, and the table below gives its extremes.

.. list-table:: Extremes over sixteen corners, ``make corners`` at commit 1fcfd77
   :header-rows: 1

   * - Figure
     - Extreme
     - Where
   * - Wake-up, no mismatch
     - 1.294 us
     - ss_cold_low, IN at 1.2 V
   * - Wake-up, 20 mismatch samples
     - 1.349 us
     - ss_cold_low, IN at 1.2 V
   * - Phase margin
     - 57.6 deg
     - ss_cold_low, vcm 0.9 V
   * - DC loop gain
     - 55.5 dB
     - sf_cold, vcm 1.2 V
   * - CMRR at DC
     - 65.1 dB
     - ff_hot and ff_hot_high, vcm 0.9 V
   * - PSRR+ at 100 kHz
     - 22.4 dB
     - ss_hot, vcm 0.9 V
   * - Power-down current
     - 1.45 nA
     - sf_hot
   * - Error at the sampling instant
     - 0.299 mV
     - ff_hot_high

Note that the loop gain falls to 55.5 dB at sf (1.62 V, -40 C) with IN at
1.2 V, because the input pair is pushed toward triode. The locked gain row is
read at 1.05 V and is met at every corner, and the miss is listed in
``signoff/pending``. Every other crossing point holds the gain and CMRR
limits.

``make cmrr`` compares an equation for the CMRR of the self-biased stage with
the ac testbench at six corners, at commit 4860e97 (``doc/cmrr.rst``). The
equation and the simulation agree within 0.2 dB at every corner and common
mode.

Noise
-----

``make noise`` runs a small-signal noise analysis of the active follower at tt,
ss_cold and ff_hot, and ``doc/noise.rst`` holds the record of commit 26a545c.
The output noise is integrated from 1 Hz to 1 GHz, more than a hundred times
the closed-loop -3 dB frequency, because the ADC samples the whole band. The
figures are referred to the LSB of a 10-bit ADC on an assumed 1.8 V full
scale (1.76 mV), since the buffer does not set the ADC reference.

.. list-table:: Output noise estimate, ``make noise`` at commit 26a545c
   :header-rows: 1

   * - Corner
     - -3 dB (MHz)
     - 1 Hz to -3 dB (uV rms)
     - 1 Hz to 1 GHz (uV rms)
     - 1 Hz to 1 GHz (LSB)
     - Rz (uV rms)
     - Source 10 kOhm (uV rms)
   * - tt
     - 2.06
     - 87.0
     - 187
     - 0.107
     - 36.3
     - 21.0
   * - ss_cold
     - 1.25
     - 90.3
     - 154
     - 0.088
     - 19.8
     - 13.5
   * - ff_hot
     - 2.35
     - 107
     - 222
     - 0.126
     - 41.5
     - 24.5

The noise is below 0.13 LSB at every corner. The sink mirror M8 and M9
contributes about 40 % of the noise power at tt, because the gate of M7 is not
filtered and their noise modulates the output sink directly. The poly resistor
Rz adds 20 to 41 uV rms. This is an estimate only, because ngspice devices make no noise in a
transient analysis and the noise of the wake-up itself is not simulated.

Layout
------

pb_core is drawn by ``layout/pb_core.py`` (``make layout``). Its bounding box
measures 187.37 x 60.545 um, 11,344 um2, in the GDS that the sign-off runs at
commit 2d91343 read.
``signoff run signoff/pb_core.toml`` passes DRC in KLayout's deck and Magic's,
LVS and the extracted gain row.

.. figure:: pb_core_layout.png
   :alt: pb_core layout

   The drawn pb_core, from ``make layout-png`` at commit 86a20ec.

The input pair is a common-centroid array of four units a side in two rows,
with the replica pair in a third row. Rz and the two MIM capacitors of Cc are
placed at the right, with the top plates on ZERO.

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
- M7's current follows two first-order states, BIASR and G7, each with the
  time constant ``tau_replica``. During KICK, while BIASR is joined to BIAS,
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
the transistors (pb_core extracted, pb_sleep and pb_kick from their netlists):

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
     - ``g_replica``, and ``tau_replica`` where its phase passes -90 degrees
   * - loop gain, with STG1 and OUT against the input error, from f_u/1000 to 20 f_u, the replica path included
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

``signoff sim signoff/punch_buffer.toml model --corner C`` on the circuit of
commit 124e102 gives these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (us)
     - Model (us)
     - Error (%)
     - f_u, transistors and model (MHz)
     - Phase margin, transistors and model (deg)
   * - tt
     - 0.907
     - 0.893
     - 1.5
     - 1.61, 1.69
     - 94.3, 93.8
   * - ss_cold
     - 1.068
     - 1.160
     - 8.5
     - 0.64, 0.64
     - 71.9, 71.4
   * - ff_hot
     - 0.795
     - 0.802
     - 0.9
     - 1.92, 2.01
     - 98.0, 98.3
   * - ss_cold_low
     - 1.035
     - 1.052
     - 1.6
     - 0.77, 0.77
     - 65.0, 64.3

The agreement row holds at every corner. The replica carries 83 uS from INM
to M7's current at tt and 141 uS at ff_hot, through two poles of 12 to 13 ns.
At the cold corners it carries 0.9 uS and hardly counts. Without the replica
path the loop fit ends at a bound at the cold corners and misses f_u by 30%
at tt. The loop fit leaves 0.05 rms at tt and ff_hot, where the model's f_u reads 5%
high, and 0.02 at the cold corners. The model wakes late at ss_cold, by 92
ns. There the transistors' tail current stays 10 to 40% above its static
value for a microsecond after KICK, which the model's tail state, back at its
static value 1 ns after KICK, leaves out. At tt the 150 mV rising step of
the model is 3% steeper than the transistors' even with a linear pair, so
the expansion voltage ends at the top of its range (10 V).

``make conversions`` runs the fitted model through 1000 duty-cycled
conversions at each corner, with inputs drawn from 0.9 to 1.2 V and sleeps
from 20 ns to 10 us, and records them in ``doc/conversions.rst``. The worst
error at the sampling instant is 0.19 mV at tt, 0.07 mV at ss_cold, 0.30 mV at
ff_hot and 0.13 mV at ss_cold_low, against 3 mV. It is mostly the static
error that the transistors show in their own three conversions; at
ss_cold_low a settling remainder of up to 59 uV adds to it, in the worst
conversion after 628 ns of sleep (record at commit 46c5f60).

Not covered
-----------

The following are not covered by this datasheet:

- pb_sleep and pb_kick are not drawn. They are simulated from their netlists,
  with estimated wire loads, and the buffer has no layout as a whole.
- The noise estimate is small-signal at the active operating point, and the
  kit gives the poly resistors no 1/f noise.
- The wake-up misses the 1 us stretch target at the slow cold corners, and
  PSRR+ at 100 kHz misses its 30 dB stretch target at every sign-off corner.
