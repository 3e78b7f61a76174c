Output noise estimate
=====================

This record was written by ``make noise`` on 2026-12-25 at commit 26a545c, from ``signoff sim signoff/punch_buffer.toml noise`` at each corner. It is generated, so edit ``meas/noise.py`` rather than this file.

The noise testbench holds the follower active with EN high, IN at 1.05 V behind the 10 kOhm source resistor and 4 pF on OUT, and runs a small-signal noise analysis at OUT from 1 Hz to 1 GHz. pb_core is simulated from its extracted layout, and pb_sleep and pb_kick from their netlists. The output noise density is integrated over the whole sweep, which ends more than a hundred times above the closed-loop -3 dB frequency, and also up to that frequency alone. The -3 dB frequency is where the gain from the source to OUT, with the source resistor and the load, falls 3 dB below its low-frequency value. The ADC samples the whole band, so the first figure is the one that adds to its own noise.

These figures are an estimate. ngspice devices make no noise in a transient analysis, so the noise is not simulated through the wake-up, and the kit gives its poly resistors no 1/f noise. The ADC reference is not set by the buffer, so the figures are referred to the LSB of a 10-bit ADC on an assumed 1.8 V full scale, 1.76 mV.

.. list-table:: Output noise
   :header-rows: 1

   * - corner
     - -3 dB (MHz)
     - to -3 dB (uV rms)
     - whole sweep (uV rms)
     - whole sweep (LSB)
     - 100 kHz (nV/rtHz)
     - Rz (uV rms)
     - source 10 kOhm (uV rms)
   * - tt
     - 2.059
     - 87.02
     - 187.45
     - 0.1066
     - 60.6
     - 36.29
     - 21.02
   * - ss_cold
     - 1.251
     - 90.29
     - 153.85
     - 0.0875
     - 60.8
     - 19.82
     - 13.49
   * - ff_hot
     - 2.348
     - 107.07
     - 221.82
     - 0.1262
     - 71.5
     - 41.45
     - 24.54

Rz is the poly resistor of the Miller network (``res_high_po_0p35``). It is found in the extracted core by its model, whatever number extraction gives it, and the estimate is refused when it makes no noise. The source resistor belongs to the sensor, not the buffer, and is listed to show what the buffer adds to it.

The tables below split the whole-sweep noise of each corner by device. The devices of pb_core are named as in its netlist, matched to the extracted devices by their nets, and the dummies are the row-end devices that LVS drops. Sources below 0.01 uV rms are left out.

tt (tt, 1.8 V, 27 C)
--------------------

.. list-table::
   :header-rows: 1

   * - source
     - uV rms
     - share of power (%)
   * - M9
     - 84.07
     - 20.1
   * - M8
     - 83.56
     - 19.9
   * - MR3
     - 58.45
     - 9.7
   * - M1
     - 54.72
     - 8.5
   * - M2
     - 53.52
     - 8.2
   * - M4
     - 52.39
     - 7.8
   * - M3
     - 50.36
     - 7.2
   * - MR5
     - 37.99
     - 4.1
   * - Rz
     - 36.29
     - 3.7
   * - M6
     - 36.14
     - 3.7
   * - M7
     - 35.94
     - 3.7
   * - MR1
     - 25.03
     - 1.8
   * - source resistor
     - 21.02
     - 1.3
   * - M5
     - 8.87
     - 0.2
   * - pb_sleep
     - 3.19
     - 0.0
   * - pb_kick
     - 0.96
     - 0.0
   * - dummies
     - 0.06
     - 0.0

ss_cold (ss, 1.62 V, -40 C, res high, cap high)
-----------------------------------------------

.. list-table::
   :header-rows: 1

   * - source
     - uV rms
     - share of power (%)
   * - M9
     - 94.13
     - 37.4
   * - M8
     - 62.52
     - 16.5
   * - MR5
     - 48.08
     - 9.8
   * - M1
     - 42.82
     - 7.7
   * - M2
     - 41.00
     - 7.1
   * - M7
     - 35.04
     - 5.2
   * - MR3
     - 32.18
     - 4.4
   * - M4
     - 26.80
     - 3.0
   * - M3
     - 26.33
     - 2.9
   * - M6
     - 23.64
     - 2.4
   * - Rz
     - 19.82
     - 1.7
   * - source resistor
     - 13.49
     - 0.8
   * - MR1
     - 13.14
     - 0.7
   * - M5
     - 8.50
     - 0.3
   * - pb_sleep
     - 2.34
     - 0.0
   * - pb_kick
     - 0.33
     - 0.0
   * - dummies
     - 0.03
     - 0.0

ff_hot (ff, 1.98 V, 85 C, res low, cap low)
-------------------------------------------

.. list-table::
   :header-rows: 1

   * - source
     - uV rms
     - share of power (%)
   * - M8
     - 98.86
     - 19.9
   * - M9
     - 88.69
     - 16.0
   * - MR3
     - 73.88
     - 11.1
   * - M4
     - 70.95
     - 10.2
   * - M3
     - 67.94
     - 9.4
   * - M1
     - 63.92
     - 8.3
   * - M2
     - 63.78
     - 8.3
   * - M6
     - 44.23
     - 4.0
   * - Rz
     - 41.45
     - 3.5
   * - M7
     - 39.02
     - 3.1
   * - MR1
     - 35.40
     - 2.5
   * - MR5
     - 33.65
     - 2.3
   * - source resistor
     - 24.54
     - 1.2
   * - M5
     - 8.83
     - 0.2
   * - pb_sleep
     - 3.67
     - 0.0
   * - pb_kick
     - 1.26
     - 0.0
   * - dummies
     - 0.07
     - 0.0
