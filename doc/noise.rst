Output noise estimate
=====================

This record was written by ``make noise`` on 2026-12-26 at commit 9ded9bb, from ``signoff sim signoff/punch_buffer.toml noise`` at each corner. It is generated, so edit ``meas/noise.py`` rather than this file.

The noise testbench holds the follower active with EN high, IN at 1.05 V behind the 10 kOhm source resistor and 4 pF on OUT, and runs a small-signal noise analysis at OUT from 1 Hz to 1 GHz. It simulates pb_core, pb_sleep and pb_kick from their extracted layouts. The output noise density is integrated over the whole sweep, which ends more than a hundred times above the closed-loop -3 dB frequency, and also up to that frequency alone. The -3 dB frequency is where the gain from the source to OUT, with the source resistor and the load, falls 3 dB below its low-frequency value. The ADC samples the whole band, so the first figure is the one that adds to its own noise.

These figures are an estimate. ngspice devices make no noise in a transient analysis, so the noise is not simulated through the wake-up, and the kit gives its poly resistors no 1/f noise. The ADC reference is not set by the buffer, so the figures are referred to the LSB of a 10-bit ADC on an assumed 1.8 V full scale, 1.76 mV, and of a 12-bit ADC, 0.44 mV.

.. list-table:: Output noise
   :header-rows: 1

   * - corner
     - -3 dB (MHz)
     - to -3 dB (uV rms)
     - whole sweep (uV rms)
     - whole sweep (10-bit LSB)
     - whole sweep (12-bit LSB)
     - 100 kHz (nV/rtHz)
     - poly resistors (uV rms)
     - source 10 kOhm (uV rms)
   * - tt
     - 1.522
     - 87.25
     - 123.51
     - 0.0703
     - 0.281
     - 65.3
     - 37.48
     - 19.44
   * - ss_cold
     - 0.964
     - 72.17
     - 101.70
     - 0.0579
     - 0.231
     - 63.3
     - 43.27
     - 11.95
   * - ff_hot
     - 1.648
     - 103.70
     - 149.01
     - 0.0848
     - 0.339
     - 75.9
     - 41.07
     - 23.01

The poly resistors of pb_core are Rz of the Miller network and the segments of Rf, the filter of G7 (``res_high_po_0p35``). Each is found in the extracted core by its model, whatever number extraction gives it, and the estimate is refused when one makes no noise. The source resistor belongs to the sensor, not the buffer, and is listed to show what the buffer adds to it.

The tables below split the whole-sweep noise of each corner by device. The devices of pb_core are named as in its netlist, matched to the extracted devices by their nets, and the dummies are the row-end devices, whose gates are tied to VSS. Sources below 0.01 uV rms are left out.

tt (tt, 1.8 V, 27 C)
--------------------

.. list-table::
   :header-rows: 1

   * - source
     - uV rms
     - share of power (%)
   * - M2
     - 58.14
     - 22.2
   * - M1
     - 57.89
     - 22.0
   * - M4
     - 45.68
     - 13.7
   * - M3
     - 43.97
     - 12.7
   * - M6
     - 31.43
     - 6.5
   * - M7
     - 30.64
     - 6.2
   * - Rz
     - 27.62
     - 5.0
   * - poly resistor
     - 25.33
     - 4.2
   * - source resistor
     - 19.44
     - 2.5
   * - MR3
     - 14.87
     - 1.5
   * - M9
     - 14.11
     - 1.3
   * - M8
     - 13.82
     - 1.3
   * - MR5
     - 9.76
     - 0.6
   * - MR1
     - 6.08
     - 0.2
   * - M5
     - 5.81
     - 0.2
   * - pb_sleep
     - 2.46
     - 0.0
   * - pb_kick
     - 1.95
     - 0.0
   * - MK8
     - 1.10
     - 0.0
   * - MK9
     - 0.09
     - 0.0
   * - testbench
     - 0.06
     - 0.0

ss_cold (ss, 1.62 V, -40 C, res high, cap high)
-----------------------------------------------

.. list-table::
   :header-rows: 1

   * - source
     - uV rms
     - share of power (%)
   * - M1
     - 41.56
     - 16.7
   * - M2
     - 41.19
     - 16.4
   * - poly resistor
     - 40.23
     - 15.7
   * - M7
     - 31.75
     - 9.7
   * - M9
     - 30.21
     - 8.8
   * - M4
     - 25.38
     - 6.2
   * - M3
     - 24.63
     - 5.9
   * - MR5
     - 23.08
     - 5.2
   * - M6
     - 21.82
     - 4.6
   * - M8
     - 20.37
     - 4.0
   * - Rz
     - 15.92
     - 2.5
   * - MR3
     - 15.43
     - 2.3
   * - source resistor
     - 11.95
     - 1.4
   * - M5
     - 7.00
     - 0.5
   * - MR1
     - 2.96
     - 0.1
   * - pb_sleep
     - 1.98
     - 0.0
   * - MK8
     - 1.43
     - 0.0
   * - pb_kick
     - 1.14
     - 0.0
   * - MK9
     - 0.10
     - 0.0
   * - testbench
     - 0.05
     - 0.0

ff_hot (ff, 1.98 V, 85 C, res low, cap low)
-------------------------------------------

.. list-table::
   :header-rows: 1

   * - source
     - uV rms
     - share of power (%)
   * - M2
     - 68.55
     - 21.2
   * - M1
     - 67.81
     - 20.7
   * - M4
     - 60.58
     - 16.5
   * - M3
     - 58.09
     - 15.2
   * - M6
     - 38.53
     - 6.7
   * - M7
     - 33.44
     - 5.0
   * - Rz
     - 31.69
     - 4.5
   * - poly resistor
     - 26.12
     - 3.1
   * - source resistor
     - 23.01
     - 2.4
   * - MR3
     - 18.69
     - 1.6
   * - M8
     - 16.28
     - 1.2
   * - M9
     - 14.81
     - 1.0
   * - MR1
     - 8.86
     - 0.4
   * - MR5
     - 8.74
     - 0.3
   * - M5
     - 5.59
     - 0.1
   * - pb_sleep
     - 2.72
     - 0.0
   * - pb_kick
     - 2.50
     - 0.0
   * - MK8
     - 1.39
     - 0.0
   * - MK9
     - 0.10
     - 0.0
   * - MS9
     - 0.08
     - 0.0
   * - testbench
     - 0.07
     - 0.0
   * - dummies
     - 0.05
     - 0.0
