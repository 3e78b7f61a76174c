Follower operating point
========================

This record was written by ``make op-follower`` on 2026-12-25 at commit ce1d113.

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
     - -8.22
     - 27.69
     - 27.37
     - -0.163
     - 82.41
     - ok
   * - 1.05
     - 2.95
     - 23.08
     - 23.19
     - 0.063
     - 82.43
     - ok
   * - 1.2
     - 5.27
     - 18.23
     - 18.44
     - 0.121
     - 82.78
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
     - -3.61
     - 19.22
     - 19.04
     - -0.048
     - 12.54
     - ok
   * - 1.05
     - -4.33
     - 12.86
     - 12.64
     - -0.063
     - 12.64
     - ok
   * - 1.2
     - -5.31
     - 6.49
     - 6.22
     - -0.212
     - 12.74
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
     - -32.36
     - 33.29
     - 32.24
     - -0.816
     - 171.87
     - ok
   * - 1.05
     - -13.82
     - 29.89
     - 29.44
     - -0.390
     - 172.94
     - ok
   * - 1.2
     - -1.37
     - 26.36
     - 26.32
     - -0.042
     - 174.71
     - ok
