Sleep device currents
=====================

This record was written by ``make op-sleep`` on 2026-12-26 at commit 60f1c44.

The buffer is held in sleep with EN low until the supply current has settled. Every device that conducts more than 1 nA is listed, largest first, and the supply current is the total drawn from VDD.

tt (tt, 1.8 V, 27 C)
--------------------

The supply current is 0.213 nA.

.. list-table::
   :header-rows: 1

   * - device
     - id (nA)
     - vgs (V)
     - vds (V)
   * - no device above 1 nA
     -
     -
     -

ss_cold (ss, 1.62 V, -40 C, res high, cap high)
-----------------------------------------------

The supply current is 0.144 nA.

.. list-table::
   :header-rows: 1

   * - device
     - id (nA)
     - vgs (V)
     - vds (V)
   * - no device above 1 nA
     -
     -
     -

ff_hot (ff, 1.98 V, 85 C, res low, cap low)
-------------------------------------------

The supply current is 5.118 nA.

.. list-table::
   :header-rows: 1

   * - device
     - id (nA)
     - vgs (V)
     - vds (V)
   * - xsleep.xm23
     - 3.507
     - 0.804
     - 0.000
   * - xsleep.xm24
     - 3.505
     - 0.183
     - 0.986
   * - xsleep.xm25
     - 3.502
     - 0.000
     - 0.994
