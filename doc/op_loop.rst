Bias loop operating points
==========================

This record was written by ``make op-loop`` on 2026-12-25 at commit ce1d113.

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
     - 2.284
     - 2.284
     - 0.000
   * - 1.4
     - 12.385
     - 12.385
     - 0.000
   * - 1.62
     - 41.409
     - 41.409
     - 0.000
   * - 1.8
     - 82.430
     - 82.430
     - 0.000
   * - 1.98
     - 138.980
     - 138.980
     - 0.000

.. list-table:: Forced starts
   :header-rows: 1

   * - BIAS start (V)
     - OUT start (V)
     - supply (uA)
     - OUT (V)
   * - 0
     - 0
     - 82.427
     - 1.0501
   * - 0
     - 1.8
     - 82.426
     - 1.0501
   * - 1.6
     - 0
     - 82.432
     - 1.0501
   * - 1.6
     - 1.8
     - 82.432
     - 1.0501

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
     - 0.099
     - 0.099
     - 0.000
   * - 1.4
     - 1.555
     - 1.555
     - 0.000
   * - 1.62
     - 12.635
     - 12.635
     - 0.000
   * - 1.8
     - 40.212
     - 40.212
     - 0.000
   * - 1.98
     - 90.864
     - 90.864
     - 0.000

.. list-table:: Forced starts
   :header-rows: 1

   * - BIAS start (V)
     - OUT start (V)
     - supply (uA)
     - OUT (V)
   * - 0
     - 0
     - 12.631
     - 1.0499
   * - 0
     - 1.62
     - 12.634
     - 1.0499
   * - 1.42
     - 0
     - 12.642
     - 1.0499
   * - 1.42
     - 1.62
     - 12.641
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
     - 10.843
     - 10.843
     - 0.000
   * - 1.4
     - 32.026
     - 32.026
     - 0.000
   * - 1.62
     - 71.978
     - 71.978
     - 0.000
   * - 1.8
     - 117.368
     - 117.368
     - 0.000
   * - 1.98
     - 172.945
     - 172.945
     - 0.000

.. list-table:: Forced starts
   :header-rows: 1

   * - BIAS start (V)
     - OUT start (V)
     - supply (uA)
     - OUT (V)
   * - 0
     - 0
     - 172.944
     - 1.0496
   * - 0
     - 1.98
     - 172.944
     - 1.0496
   * - 1.78
     - 0
     - 172.945
     - 1.0496
   * - 1.78
     - 1.98
     - 172.945
     - 1.0496

Verdict: one operating point.
