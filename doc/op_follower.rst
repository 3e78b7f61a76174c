Follower operating point
========================

This record was written by ``make op-follower`` on 2026-12-25 at commit 86a20ec.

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
     - 6.90
     - 32.45
     - 32.71
     - 0.182
     - 53.42
     - ok
   * - 1.05
     - 6.21
     - 28.62
     - 28.86
     - 0.185
     - 72.45
     - ok
   * - 1.2
     - 5.19
     - 24.44
     - 24.64
     - 0.170
     - 86.38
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
     - 4.01
     - 23.07
     - 23.27
     - 0.065
     - 13.18
     - ok
   * - 1.05
     - 2.30
     - 16.75
     - 16.86
     - 0.039
     - 13.52
     - ok
   * - 1.2
     - 0.49
     - 10.37
     - 10.40
     - 0.013
     - 13.80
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
     - 7.63
     - 37.63
     - 37.87
     - 0.255
     - 71.96
     - ok
   * - 1.05
     - 7.33
     - 34.98
     - 35.21
     - 0.280
     - 100.83
     - ok
   * - 1.2
     - 6.79
     - 32.20
     - 32.42
     - 0.289
     - 129.42
     - ok
