Follower operating point
========================

This record was written by ``make op-follower`` on 2026-12-26 at commit 60f1c44.

The buffer follows IN at each input of the testbench with EN high. A row is marked when M1 or M2 has less than 5 Ut of drain-source voltage.

tt (tt, 1.8 V, 27 C)
--------------------

.. list-table::
   :header-rows: 1

   * - vin (V)
     - STG1 - BIAS (mV)
     - M1 Vds (Ut)
     - M2 Vds (Ut)
     - OUT - IN (mV)
     - supply (uA)
     - headroom
   * - 0.9
     - -0.23
     - 32.87
     - 32.86
     - -0.006
     - 61.54
     - ok
   * - 1.05
     - -0.96
     - 29.10
     - 29.07
     - -0.029
     - 84.10
     - ok
   * - 1.2
     - -1.97
     - 24.99
     - 24.92
     - -0.067
     - 101.21
     - ok

ss_cold (ss, 1.62 V, -40 C, res high, cap high)
-----------------------------------------------

.. list-table::
   :header-rows: 1

   * - vin (V)
     - STG1 - BIAS (mV)
     - M1 Vds (Ut)
     - M2 Vds (Ut)
     - OUT - IN (mV)
     - supply (uA)
     - headroom
   * - 0.9
     - -2.03
     - 23.84
     - 23.74
     - -0.034
     - 16.87
     - ok
   * - 1.05
     - -3.71
     - 17.50
     - 17.32
     - -0.066
     - 17.28
     - ok
   * - 1.2
     - -5.49
     - 11.12
     - 10.84
     - -0.144
     - 17.61
     - ok

ff_hot (ff, 1.98 V, 85 C, res low, cap low)
-------------------------------------------

.. list-table::
   :header-rows: 1

   * - vin (V)
     - STG1 - BIAS (mV)
     - M1 Vds (Ut)
     - M2 Vds (Ut)
     - OUT - IN (mV)
     - supply (uA)
     - headroom
   * - 0.9
     - 0.19
     - 37.77
     - 37.78
     - 0.008
     - 84.43
     - ok
   * - 1.05
     - -0.27
     - 35.13
     - 35.12
     - -0.009
     - 118.12
     - ok
   * - 1.2
     - -0.89
     - 32.36
     - 32.34
     - -0.038
     - 151.52
     - ok
