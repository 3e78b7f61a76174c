Output noise estimate
=====================

This record was written by ``make noise`` on 2026-12-25 at commit 1e763ba, from ``signoff sim signoff/punch_buffer.toml noise`` at each corner. It is generated, so edit ``meas/noise.py`` rather than this file.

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
     - 1.505
     - 88.36
     - 181.80
     - 0.1034
     - 65.4
     - 35.71
     - 20.44
   * - ss_cold
     - 1.086
     - 81.12
     - 149.73
     - 0.0852
     - 63.0
     - 20.33
     - 12.67
   * - ff_hot
     - 1.657
     - 105.46
     - 213.35
     - 0.1214
     - 76.0
     - 40.74
     - 23.99

Rz is the poly resistor of the Miller network (``res_high_po_0p35``). It is found in the extracted core by its model, whatever number extraction gives it, and the estimate is refused when it makes no noise. The source resistor belongs to the sensor, not the buffer, and is listed to show what the buffer adds to it.

The tables below split the whole-sweep noise of each corner by device. The devices of pb_core are named as in its netlist, matched to the extracted devices by their nets, and the dummies are the row-end devices that LVS drops. Sources below 0.01 uV rms are left out.

tt (tt, 1.8 V, 27 C)
--------------------

.. list-table::
   :header-rows: 1

   * - source
     - uV rms
     - share of power (%)
   * - M8
     - 78.97
     - 18.9
   * - M9
     - 77.74
     - 18.3
   * - M2
     - 59.79
     - 10.8
   * - M1
     - 59.47
     - 10.7
   * - MR3
     - 56.67
     - 9.7
   * - M4
     - 48.28
     - 7.1
   * - M3
     - 45.72
     - 6.3
   * - M6
     - 36.40
     - 4.0
   * - Rz
     - 35.71
     - 3.9
   * - M7
     - 35.42
     - 3.8
   * - MR5
     - 34.54
     - 3.6
   * - MR1
     - 21.93
     - 1.5
   * - source resistor
     - 20.44
     - 1.3
   * - M5
     - 7.36
     - 0.2
   * - pb_sleep
     - 3.06
     - 0.0
   * - pb_kick
     - 1.63
     - 0.0
   * - dummies
     - 0.03
     - 0.0

ss_cold (ss, 1.62 V, -40 C, res high, cap high)
-----------------------------------------------

.. list-table::
   :header-rows: 1

   * - source
     - uV rms
     - share of power (%)
   * - M9
     - 88.93
     - 35.3
   * - M8
     - 60.59
     - 16.4
   * - MR5
     - 47.61
     - 10.1
   * - M1
     - 43.52
     - 8.4
   * - M2
     - 43.04
     - 8.3
   * - M7
     - 34.06
     - 5.2
   * - MR3
     - 32.29
     - 4.7
   * - M4
     - 26.74
     - 3.2
   * - M3
     - 25.96
     - 3.0
   * - M6
     - 23.49
     - 2.5
   * - Rz
     - 20.33
     - 1.8
   * - source resistor
     - 12.67
     - 0.7
   * - M5
     - 7.42
     - 0.2
   * - MR1
     - 6.15
     - 0.2
   * - pb_sleep
     - 2.33
     - 0.0
   * - pb_kick
     - 0.57
     - 0.0
   * - dummies
     - 0.02
     - 0.0

ff_hot (ff, 1.98 V, 85 C, res low, cap low)
-------------------------------------------

.. list-table::
   :header-rows: 1

   * - source
     - uV rms
     - share of power (%)
   * - M8
     - 93.14
     - 19.1
   * - M9
     - 81.70
     - 14.7
   * - MR3
     - 70.97
     - 11.1
   * - M2
     - 70.11
     - 10.8
   * - M1
     - 69.05
     - 10.5
   * - M4
     - 63.42
     - 8.8
   * - M3
     - 59.75
     - 7.8
   * - M6
     - 44.86
     - 4.4
   * - Rz
     - 40.74
     - 3.6
   * - M7
     - 38.85
     - 3.3
   * - MR1
     - 32.78
     - 2.4
   * - MR5
     - 30.66
     - 2.1
   * - source resistor
     - 23.99
     - 1.3
   * - M5
     - 7.02
     - 0.1
   * - pb_sleep
     - 3.54
     - 0.0
   * - pb_kick
     - 2.17
     - 0.0
   * - dummies
     - 0.03
     - 0.0
