Bias loop operating points
==========================

This record was written by ``make op-loop`` on 2026-12-26 at commit 60f1c44.

The supply is swept up and then down with EN high, and the buffer is then released from four forced starts of BIAS and OUT at the corner supply. The buffer has one operating point when the four starts end within 1 % or 0.1 uA (whichever is larger) of each other in supply current and within 1 mV in OUT, and the two sweeps agree within the same current tolerance at every supply.

tt (tt, 1.8 V, 27 C)
--------------------

.. list-table:: Supply sweeps
   :header-rows: 1

   * - VDD (V)
     - up (uA)
     - down (uA)
     - up - down (uA)
   * - 1.2
     - 4.353
     - 4.353
     - 0.000
   * - 1.4
     - 18.880
     - 18.880
     - 0.000
   * - 1.62
     - 55.149
     - 55.149
     - 0.000
   * - 1.8
     - 84.105
     - 84.105
     - 0.000
   * - 1.98
     - 104.237
     - 104.237
     - 0.000

.. list-table:: Forced starts
   :header-rows: 1

   * - BIAS start (V)
     - OUT start (V)
     - supply (uA)
     - OUT (V)
   * - 0
     - 0
     - 84.105
     - 1.0500
   * - 0
     - 1.8
     - 84.105
     - 1.0500
   * - 1.6
     - 0
     - 84.105
     - 1.0500
   * - 1.6
     - 1.8
     - 84.105
     - 1.0500

Verdict: one operating point.

ss_cold (ss, 1.62 V, -40 C, res high, cap high)
-----------------------------------------------

.. list-table:: Supply sweeps
   :header-rows: 1

   * - VDD (V)
     - up (uA)
     - down (uA)
     - up - down (uA)
   * - 1.2
     - 1.014
     - 1.014
     - 0.000
   * - 1.4
     - 3.175
     - 3.175
     - 0.000
   * - 1.62
     - 17.285
     - 17.285
     - 0.000
   * - 1.8
     - 48.783
     - 48.783
     - 0.000
   * - 1.98
     - 84.320
     - 84.320
     - 0.000

.. list-table:: Forced starts
   :header-rows: 1

   * - BIAS start (V)
     - OUT start (V)
     - supply (uA)
     - OUT (V)
   * - 0
     - 0
     - 17.285
     - 1.0499
   * - 0
     - 1.62
     - 17.285
     - 1.0499
   * - 1.42
     - 0
     - 17.285
     - 1.0499
   * - 1.42
     - 1.62
     - 17.285
     - 1.0499

Verdict: one operating point.

ff_hot (ff, 1.98 V, 85 C, res low, cap low)
-------------------------------------------

.. list-table:: Supply sweeps
   :header-rows: 1

   * - VDD (V)
     - up (uA)
     - down (uA)
     - up - down (uA)
   * - 1.2
     - 18.355
     - 18.355
     - 0.000
   * - 1.4
     - 48.552
     - 48.552
     - 0.000
   * - 1.62
     - 83.438
     - 83.438
     - 0.000
   * - 1.8
     - 103.208
     - 103.208
     - 0.000
   * - 1.98
     - 118.118
     - 118.118
     - 0.000

.. list-table:: Forced starts
   :header-rows: 1

   * - BIAS start (V)
     - OUT start (V)
     - supply (uA)
     - OUT (V)
   * - 0
     - 0
     - 118.118
     - 1.0500
   * - 0
     - 1.98
     - 118.118
     - 1.0500
   * - 1.78
     - 0
     - 118.118
     - 1.0500
   * - 1.78
     - 1.98
     - 118.118
     - 1.0500

Verdict: one operating point.
