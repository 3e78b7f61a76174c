Bias loop operating points
==========================

This record was written by ``make op-loop`` on 2026-12-25 at commit 86a20ec.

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
     - 2.962
     - 2.962
     - 0.000
   * - 1.4
     - 15.139
     - 15.139
     - 0.000
   * - 1.62
     - 46.278
     - 46.278
     - 0.000
   * - 1.8
     - 72.453
     - 72.453
     - 0.000
   * - 1.98
     - 90.820
     - 90.820
     - 0.000

.. list-table:: Forced starts
   :header-rows: 1

   * - BIAS start (V)
     - OUT start (V)
     - supply (uA)
     - OUT (V)
   * - 0
     - 0
     - 72.453
     - 1.0502
   * - 0
     - 1.8
     - 72.453
     - 1.0502
   * - 1.6
     - 0
     - 72.453
     - 1.0502
   * - 1.6
     - 1.8
     - 72.453
     - 1.0502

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
     - 0.110
     - 0.110
     - 0.000
   * - 1.4
     - 1.703
     - 1.703
     - 0.000
   * - 1.62
     - 13.521
     - 13.521
     - 0.000
   * - 1.8
     - 40.533
     - 40.533
     - 0.000
   * - 1.98
     - 73.735
     - 73.735
     - 0.000

.. list-table:: Forced starts
   :header-rows: 1

   * - BIAS start (V)
     - OUT start (V)
     - supply (uA)
     - OUT (V)
   * - 0
     - 0
     - 13.521
     - 1.0500
   * - 0
     - 1.62
     - 13.521
     - 1.0500
   * - 1.42
     - 0
     - 13.521
     - 1.0500
   * - 1.42
     - 1.62
     - 13.521
     - 1.0500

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
     - 14.894
     - 14.894
     - 0.000
   * - 1.4
     - 40.544
     - 40.544
     - 0.000
   * - 1.62
     - 70.792
     - 70.792
     - 0.000
   * - 1.8
     - 87.946
     - 87.946
     - 0.000
   * - 1.98
     - 100.834
     - 100.834
     - 0.000

.. list-table:: Forced starts
   :header-rows: 1

   * - BIAS start (V)
     - OUT start (V)
     - supply (uA)
     - OUT (V)
   * - 0
     - 0
     - 100.834
     - 1.0503
   * - 0
     - 1.98
     - 100.834
     - 1.0503
   * - 1.78
     - 0
     - 100.834
     - 1.0503
   * - 1.78
     - 1.98
     - 100.834
     - 1.0503

Verdict: one operating point.
