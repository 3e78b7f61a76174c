CMRR of the self-biased stage
=============================

The first stage sets its own tail current, so its common-mode gain is not that
of a pair on a current source. A common-mode step vc on both gates lifts the
common source CS, and the tail M5, which runs in triode, passes more current
through its drain conductance gds5. That current flows through the diode M3, so
BIAS falls, and BIAS is the gate of M5. The loop's own feedback takes back part
of the change. With one side of the pair (gm1, gmb1, gds1), the diode
conductance gp = gm3 + gds3 and gs1 = gm1 + gmb1 + gds1, one branch changes by

.. math::

   i_1 = \frac{g_{m1} v_c}{1 + g_{s1} F / g_{ds5} + g_{ds1} / g_p},
   \qquad F = 2 + \frac{g_{m5}}{g_p},
   \qquad v_{cs} = \frac{F i_1}{g_{ds5}}

where the 2 is the plain pair on a triode tail and gm5/gp is the self-bias
loop, and BIAS moves by -i1/gp. STG1 follows from the other half, M2 and M4:

.. math::

   v_{stg1} = \frac{g_{m4} i_1 / g_p - (g_{m2} v_c - g_{s2} v_{cs})}{g_{ds2} + g_{ds4}}

In a perfectly matched stage this is exactly the move of BIAS. The numerator is
the difference of two nearly equal currents, so the small systematic
imbalance of the two halves (their drains sit a few mV apart) is divided by
gds2 + gds4 and decides what STG1 does.

The second stage turns STG1 into a current gm6 v_stg1, but the sink M7 is fed
by the replica of the first stage, whose input is IN too. The replica's one
branch carries its whole tail, so its loop factor is F_R = 1 + gm5R/gpR and

.. math::

   i_R = \frac{g_{m1R} v_c}{1 + g_{s1R} F_R / g_{ds5R} + g_{ds1R} / g_{pR}}

BIASR moves by -iR/gpR, M8 passes gm8 iR/gpR into the diode M9, and M7 sinks
gm7/(gm9 + gds9 + gds8) of it. The output moves by

.. math::

   v_o = \frac{-g_{m6} v_{stg1} - g_{m7} g_{m8} i_R / (g_{pR} (g_{m9} + g_{ds9} + g_{ds8}))}
              {g_{ds6} + g_{ds7}}

so a common-mode step that only moves BIAS and BIASR together is cancelled at
the output, and what is left is the imbalance of the first stage. The
differential gain is A = gm2/(gds2 + gds4) times gm6/(gds6 + gds7), and
CMRR = A vc / abs(vo). The footers degenerate M5, M5R and M7, and are folded
into their gm and gds. The TAIL footer carries two branches of the main stage
and one of the replica, so M5 sees 2/3 of its conductance and M5R 1/3.

Equation against the ac testbench
---------------------------------

This record was written by ``make cmrr`` on 2026-12-25 at commit 4860e97, from the follower operating points and the ac testbench on the schematic. The difference is the equation less the simulation.

.. list-table::
   :header-rows: 1

   * - corner
     - vcm (V)
     - F
     - A eq. (dB)
     - A sim. (dB)
     - CMRR eq. (dB)
     - CMRR sim. (dB)
     - difference (dB)
   * - tt
     - 0.9
     - 2.25
     - 71.8
     - 71.7
     - 69.4
     - 69.3
     - 0.2
   * - tt
     - 1.05
     - 2.30
     - 70.6
     - 70.6
     - 72.1
     - 71.9
     - 0.2
   * - tt
     - 1.2
     - 2.36
     - 69.4
     - 69.4
     - 74.6
     - 74.5
     - 0.1
   * - ss_cold
     - 0.9
     - 3.11
     - 74.7
     - 74.7
     - 96.2
     - 96.2
     - -0.1
   * - ss_cold
     - 1.05
     - 3.12
     - 74.0
     - 73.9
     - 90.3
     - 90.2
     - 0.1
   * - ss_cold
     - 1.2
     - 3.11
     - 69.7
     - 69.6
     - 79.4
     - 79.4
     - 0.0
   * - ff_hot
     - 0.9
     - 2.12
     - 69.9
     - 69.8
     - 65.4
     - 65.2
     - 0.2
   * - ff_hot
     - 1.05
     - 2.14
     - 68.6
     - 68.6
     - 66.5
     - 66.3
     - 0.1
   * - ff_hot
     - 1.2
     - 2.15
     - 67.5
     - 67.5
     - 67.6
     - 67.4
     - 0.2
   * - ss_cold_low
     - 0.9
     - 3.11
     - 74.7
     - 74.7
     - 96.2
     - 96.2
     - -0.1
   * - ss_cold_low
     - 1.05
     - 3.12
     - 74.0
     - 73.9
     - 90.3
     - 90.2
     - 0.1
   * - ss_cold_low
     - 1.2
     - 3.11
     - 69.7
     - 69.6
     - 79.4
     - 79.4
     - 0.0
   * - sf_cold
     - 0.9
     - 3.05
     - 73.8
     - 73.8
     - 90.9
     - 90.9
     - 0.0
   * - sf_cold
     - 1.05
     - 3.05
     - 71.9
     - 71.9
     - 78.9
     - 78.9
     - 0.0
   * - sf_cold
     - 1.2
     - 3.05
     - 54.6
     - 54.6
     - 65.1
     - 65.1
     - 0.0
   * - fs_cold
     - 0.9
     - 2.93
     - 73.7
     - 73.7
     - 92.2
     - 92.0
     - 0.1
   * - fs_cold
     - 1.05
     - 2.96
     - 73.1
     - 73.1
     - 92.9
     - 92.9
     - 0.0
   * - fs_cold
     - 1.2
     - 2.96
     - 71.1
     - 71.1
     - 84.1
     - 84.1
     - 0.0

Small-signal values
-------------------

Each group sums its parallel units (uS).

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - conditions
   * - tt
     - tt, 1.8 V, 27 C, nominal passives
   * - ss_cold
     - ss, 1.62 V, -40 C, res high, cap high
   * - ff_hot
     - ff, 1.98 V, 85 C, res low, cap low
   * - ss_cold_low
     - ss, 1.62 V, -40 C, res low, cap low
   * - sf_cold
     - sf, 1.62 V, -40 C, nominal passives
   * - fs_cold
     - fs, 1.62 V, -40 C, nominal passives

.. list-table::
   :header-rows: 1

   * - corner
     - vcm (V)
     - M1 gm/gds
     - M2 gm/gds
     - M3 gm/gds
     - M4 gm/gds
     - M5 gm/gds
     - M6 gm/gds
     - M7 gm/gds
     - M8 gm/gds
     - M9 gm/gds
     - M1R gm/gds
     - M3R gm/gds
     - M5R gm/gds
     - FT gm/gds
     - FS gm/gds
   * - tt
     - 0.9
     - 31.29/0.215
     - 31.27/0.214
     - 88.82/0.610
     - 88.74/0.612
     - 22.54/60.699
     - 638.01/4.242
     - 194.47/2.011
     - 63.47/0.410
     - 19.46/0.210
     - 31.27/0.215
     - 88.76/0.610
     - 11.26/30.358
     - 8.16/6307.580
     - 15.47/31793.300
   * - tt
     - 1.05
     - 36.53/0.270
     - 36.51/0.269
     - 119.07/0.817
     - 118.98/0.819
     - 36.29/41.972
     - 848.08/6.049
     - 227.13/2.349
     - 84.36/0.559
     - 22.68/0.255
     - 36.52/0.269
     - 119.01/0.817
     - 18.14/20.995
     - 11.14/6296.430
     - 20.97/31767.500
   * - tt
     - 1.2
     - 39.86/0.339
     - 39.85/0.337
     - 141.18/0.967
     - 141.10/0.968
     - 52.49/22.120
     - 1002.34/7.805
     - 248.53/2.534
     - 99.50/0.670
     - 24.75/0.285
     - 39.85/0.339
     - 141.13/0.967
     - 26.24/11.069
     - 13.32/6288.290
     - 25.01/31748.600
   * - ss_cold
     - 0.9
     - 17.11/0.119
     - 17.10/0.119
     - 25.66/0.156
     - 25.65/0.156
     - 28.81/0.742
     - 184.20/1.213
     - 103.70/0.887
     - 18.01/0.109
     - 10.25/0.092
     - 17.11/0.119
     - 25.66/0.156
     - 14.40/0.371
     - 3.24/6340.480
     - 7.22/32828.800
   * - ss_cold
     - 1.05
     - 17.37/0.137
     - 17.36/0.136
     - 26.07/0.159
     - 26.06/0.159
     - 29.49/0.382
     - 189.59/1.356
     - 105.63/0.886
     - 18.29/0.111
     - 10.35/0.092
     - 17.37/0.137
     - 26.06/0.159
     - 14.74/0.191
     - 3.30/6340.320
     - 7.45/32828.000
   * - ss_cold
     - 1.2
     - 17.42/0.297
     - 17.43/0.295
     - 26.35/0.160
     - 26.35/0.160
     - 29.78/0.327
     - 194.16/1.565
     - 107.26/0.886
     - 18.49/0.112
     - 10.42/0.093
     - 17.42/0.297
     - 26.35/0.160
     - 14.89/0.163
     - 3.33/6340.200
     - 7.64/32827.400
   * - ff_hot
     - 0.9
     - 32.13/0.216
     - 32.12/0.216
     - 110.79/0.857
     - 110.68/0.860
     - 13.92/103.114
     - 822.32/5.439
     - 211.57/2.474
     - 81.76/0.533
     - 21.20/0.263
     - 32.12/0.216
     - 110.69/0.856
     - 6.96/51.565
     - 6.22/6249.280
     - 8.73/27914.000
   * - ff_hot
     - 1.05
     - 37.91/0.269
     - 37.90/0.268
     - 152.11/1.179
     - 151.97/1.183
     - 21.49/91.502
     - 1114.96/7.838
     - 250.66/2.950
     - 110.97/0.747
     - 25.08/0.329
     - 37.90/0.268
     - 152.00/1.179
     - 10.74/45.760
     - 8.81/6236.020
     - 12.22/27884.500
   * - ff_hot
     - 1.2
     - 42.83/0.323
     - 42.82/0.322
     - 192.87/1.496
     - 192.71/1.500
     - 30.43/79.231
     - 1399.64/10.568
     - 284.42/3.323
     - 139.38/0.966
     - 28.42/0.388
     - 42.82/0.323
     - 192.75/1.495
     - 15.21/39.625
     - 11.41/6222.780
     - 15.68/27855.400
   * - ss_cold_low
     - 0.9
     - 17.11/0.119
     - 17.10/0.119
     - 25.66/0.156
     - 25.65/0.156
     - 28.81/0.742
     - 184.20/1.213
     - 103.70/0.887
     - 18.01/0.109
     - 10.25/0.092
     - 17.11/0.119
     - 25.66/0.156
     - 14.40/0.371
     - 3.24/6340.480
     - 7.22/32828.800
   * - ss_cold_low
     - 1.05
     - 17.37/0.137
     - 17.36/0.136
     - 26.07/0.159
     - 26.06/0.159
     - 29.49/0.382
     - 189.59/1.356
     - 105.63/0.886
     - 18.29/0.111
     - 10.35/0.092
     - 17.37/0.137
     - 26.06/0.159
     - 14.74/0.191
     - 3.30/6340.320
     - 7.45/32828.000
   * - ss_cold_low
     - 1.2
     - 17.42/0.297
     - 17.43/0.295
     - 26.35/0.160
     - 26.35/0.160
     - 29.78/0.327
     - 194.16/1.565
     - 107.26/0.886
     - 18.49/0.112
     - 10.42/0.093
     - 17.42/0.297
     - 26.35/0.160
     - 14.89/0.163
     - 3.33/6340.200
     - 7.64/32827.400
   * - sf_cold
     - 0.9
     - 20.26/0.150
     - 20.26/0.149
     - 32.41/0.204
     - 32.40/0.205
     - 34.46/0.767
     - 233.59/1.615
     - 125.96/1.123
     - 22.76/0.143
     - 12.41/0.118
     - 20.26/0.150
     - 32.41/0.204
     - 17.23/0.384
     - 3.66/7499.430
     - 7.05/41550.000
   * - sf_cold
     - 1.05
     - 20.49/0.224
     - 20.49/0.222
     - 32.88/0.207
     - 32.87/0.207
     - 35.14/0.455
     - 240.16/1.800
     - 128.16/1.120
     - 23.08/0.145
     - 12.51/0.119
     - 20.49/0.224
     - 32.88/0.207
     - 17.57/0.228
     - 3.72/7499.240
     - 7.26/41549.000
   * - sf_cold
     - 1.2
     - 18.99/2.492
     - 18.98/2.505
     - 33.22/0.210
     - 33.22/0.210
     - 35.46/0.396
     - 245.87/2.073
     - 130.07/1.118
     - 23.32/0.147
     - 12.59/0.120
     - 18.99/2.493
     - 33.22/0.210
     - 17.73/0.198
     - 3.76/7499.110
     - 7.44/41548.200
   * - fs_cold
     - 0.9
     - 22.29/0.152
     - 22.28/0.152
     - 38.48/0.249
     - 38.46/0.249
     - 36.29/2.505
     - 274.39/1.895
     - 137.40/1.244
     - 27.05/0.175
     - 13.63/0.128
     - 22.28/0.152
     - 38.47/0.249
     - 18.15/1.254
     - 4.84/6710.900
     - 9.09/37243.800
   * - fs_cold
     - 1.05
     - 22.74/0.168
     - 22.73/0.168
     - 39.49/0.256
     - 39.47/0.256
     - 38.54/0.656
     - 285.03/2.135
     - 140.54/1.246
     - 27.75/0.179
     - 13.83/0.130
     - 22.74/0.168
     - 39.48/0.256
     - 19.27/0.328
     - 4.97/6710.490
     - 9.46/37242.300
   * - fs_cold
     - 1.2
     - 22.92/0.245
     - 22.92/0.243
     - 39.96/0.259
     - 39.95/0.259
     - 39.06/0.482
     - 292.02/2.460
     - 142.61/1.244
     - 28.07/0.181
     - 13.92/0.131
     - 22.92/0.245
     - 39.96/0.259
     - 19.53/0.241
     - 5.04/6710.300
     - 9.70/37241.300
