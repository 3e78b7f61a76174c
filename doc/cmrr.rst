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

This record was written by ``make cmrr`` on 2026-12-25 at commit 18c973a, from the follower operating points and the ac testbench, which simulated pb_core, pb_sleep and pb_kick from their extracted layouts. The difference is the equation less the simulation.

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
     - 2.24
     - 71.6
     - 71.6
     - 76.7
     - 76.4
     - 0.3
   * - tt
     - 1.05
     - 2.29
     - 70.4
     - 70.4
     - 79.8
     - 79.4
     - 0.4
   * - tt
     - 1.2
     - 2.35
     - 69.1
     - 69.1
     - 89.1
     - 88.2
     - 0.9
   * - ss_cold
     - 0.9
     - 3.08
     - 74.5
     - 74.5
     - 114.9
     - 115.5
     - -0.6
   * - ss_cold
     - 1.05
     - 3.10
     - 73.7
     - 73.7
     - 87.6
     - 87.5
     - 0.0
   * - ss_cold
     - 1.2
     - 3.10
     - 69.8
     - 69.8
     - 61.0
     - 61.0
     - 0.0
   * - ff_hot
     - 0.9
     - 2.12
     - 69.8
     - 69.8
     - 72.7
     - 72.3
     - 0.4
   * - ff_hot
     - 1.05
     - 2.13
     - 68.5
     - 68.5
     - 73.4
     - 73.0
     - 0.4
   * - ff_hot
     - 1.2
     - 2.15
     - 67.4
     - 67.4
     - 74.7
     - 74.2
     - 0.5
   * - ss_cold_low
     - 0.9
     - 3.08
     - 74.5
     - 74.5
     - 114.9
     - 115.5
     - -0.6
   * - ss_cold_low
     - 1.05
     - 3.10
     - 73.7
     - 73.7
     - 87.6
     - 87.5
     - 0.0
   * - ss_cold_low
     - 1.2
     - 3.10
     - 69.8
     - 69.8
     - 61.0
     - 61.0
     - 0.0
   * - sf_cold
     - 0.9
     - 3.03
     - 73.6
     - 73.6
     - 95.9
     - 95.8
     - 0.0
   * - sf_cold
     - 1.05
     - 3.04
     - 71.6
     - 71.6
     - 71.3
     - 71.3
     - 0.0
   * - sf_cold
     - 1.2
     - 3.04
     - 55.1
     - 55.2
     - 34.8
     - 34.9
     - -0.2
   * - fs_cold
     - 0.9
     - 2.89
     - 73.5
     - 73.5
     - 101.2
     - 100.5
     - 0.6
   * - fs_cold
     - 1.05
     - 2.94
     - 72.9
     - 72.9
     - 94.6
     - 94.6
     - 0.0
   * - fs_cold
     - 1.2
     - 2.94
     - 71.0
     - 71.0
     - 72.5
     - 72.5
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
     - 29.85/0.217
     - 29.85/0.217
     - 85.47/0.589
     - 85.47/0.589
     - 20.95/63.847
     - 692.57/4.614
     - 202.90/2.133
     - 69.64/0.452
     - 20.33/0.222
     - 29.85/0.217
     - 85.47/0.589
     - 10.47/31.924
     - 9.25/5980.560
     - 24.95/29970.400
   * - tt
     - 1.05
     - 35.16/0.279
     - 35.17/0.279
     - 116.55/0.802
     - 116.57/0.802
     - 34.17/45.492
     - 936.99/6.694
     - 238.97/2.519
     - 94.06/0.629
     - 23.90/0.272
     - 35.16/0.279
     - 116.56/0.802
     - 17.09/22.746
     - 12.85/5969.160
     - 34.39/29940.400
   * - tt
     - 1.2
     - 38.69/0.358
     - 38.69/0.359
     - 140.48/0.964
     - 140.51/0.964
     - 49.97/25.847
     - 1125.34/8.775
     - 263.53/2.741
     - 112.66/0.767
     - 26.29/0.307
     - 38.69/0.358
     - 140.49/0.964
     - 24.98/12.924
     - 15.63/5960.360
     - 41.64/29917.400
   * - ss_cold
     - 0.9
     - 16.79/0.122
     - 16.79/0.122
     - 26.54/0.162
     - 26.55/0.162
     - 29.19/0.993
     - 214.99/1.419
     - 113.56/0.978
     - 21.22/0.129
     - 11.25/0.101
     - 16.79/0.122
     - 26.54/0.162
     - 14.59/0.496
     - 3.73/5857.000
     - 10.07/29308.800
   * - ss_cold
     - 1.05
     - 17.07/0.140
     - 17.07/0.141
     - 27.02/0.165
     - 27.03/0.164
     - 30.11/0.413
     - 221.64/1.589
     - 115.73/0.976
     - 21.60/0.132
     - 11.37/0.102
     - 17.07/0.140
     - 27.02/0.165
     - 15.05/0.207
     - 3.80/5856.800
     - 10.40/29308.000
   * - ss_cold
     - 1.2
     - 17.15/0.265
     - 17.14/0.283
     - 27.32/0.166
     - 27.34/0.166
     - 30.43/0.341
     - 226.92/1.835
     - 117.44/0.975
     - 21.84/0.133
     - 11.45/0.103
     - 17.15/0.265
     - 27.33/0.166
     - 15.21/0.170
     - 3.84/5856.680
     - 10.66/29307.200
   * - ff_hot
     - 0.9
     - 31.66/0.225
     - 31.66/0.225
     - 108.74/0.844
     - 108.74/0.844
     - 13.43/104.586
     - 907.70/6.024
     - 222.87/2.699
     - 91.44/0.599
     - 22.36/0.282
     - 31.66/0.225
     - 108.74/0.844
     - 6.72/52.293
     - 8.54/6304.320
     - 23.78/31592.600
   * - ff_hot
     - 1.05
     - 37.45/0.284
     - 37.45/0.284
     - 150.16/1.168
     - 150.17/1.168
     - 20.86/93.079
     - 1238.26/8.733
     - 264.89/3.233
     - 124.71/0.848
     - 26.54/0.354
     - 37.45/0.284
     - 150.16/1.168
     - 10.43/46.540
     - 12.17/6290.800
     - 33.42/31556.400
   * - ff_hot
     - 1.2
     - 42.39/0.348
     - 42.40/0.348
     - 191.21/1.487
     - 191.23/1.487
     - 29.64/80.917
     - 1561.49/11.826
     - 301.18/3.646
     - 157.19/1.103
     - 30.13/0.420
     - 42.39/0.348
     - 191.22/1.488
     - 14.82/40.459
     - 15.82/6277.160
     - 42.99/31520.600
   * - ss_cold_low
     - 0.9
     - 16.79/0.122
     - 16.79/0.122
     - 26.54/0.162
     - 26.55/0.162
     - 29.19/0.993
     - 214.99/1.419
     - 113.56/0.978
     - 21.22/0.129
     - 11.25/0.101
     - 16.79/0.122
     - 26.54/0.162
     - 14.59/0.496
     - 3.73/5857.000
     - 10.07/29308.800
   * - ss_cold_low
     - 1.05
     - 17.07/0.140
     - 17.07/0.141
     - 27.02/0.165
     - 27.03/0.164
     - 30.11/0.413
     - 221.64/1.589
     - 115.73/0.976
     - 21.60/0.132
     - 11.37/0.102
     - 17.07/0.140
     - 27.02/0.165
     - 15.05/0.207
     - 3.80/5856.800
     - 10.40/29308.000
   * - ss_cold_low
     - 1.2
     - 17.15/0.265
     - 17.14/0.283
     - 27.32/0.166
     - 27.34/0.166
     - 30.43/0.341
     - 226.92/1.835
     - 117.44/0.975
     - 21.84/0.133
     - 11.45/0.103
     - 17.15/0.265
     - 27.33/0.166
     - 15.21/0.170
     - 3.84/5856.680
     - 10.66/29307.200
   * - sf_cold
     - 0.9
     - 20.12/0.157
     - 20.12/0.158
     - 33.39/0.211
     - 33.40/0.211
     - 34.97/0.879
     - 271.93/1.883
     - 137.43/1.235
     - 26.71/0.169
     - 13.57/0.130
     - 20.12/0.157
     - 33.39/0.211
     - 17.48/0.439
     - 4.10/7486.640
     - 11.13/37463.000
   * - sf_cold
     - 1.05
     - 20.36/0.230
     - 20.36/0.236
     - 33.90/0.214
     - 33.92/0.214
     - 35.76/0.477
     - 279.63/2.100
     - 139.78/1.230
     - 27.11/0.171
     - 13.69/0.131
     - 20.36/0.230
     - 33.90/0.214
     - 17.88/0.238
     - 4.16/7486.440
     - 11.46/37462.000
   * - sf_cold
     - 1.2
     - 19.18/2.008
     - 18.90/2.408
     - 34.26/0.216
     - 34.28/0.216
     - 36.10/0.408
     - 286.14/2.415
     - 141.76/1.226
     - 27.40/0.173
     - 13.77/0.132
     - 19.18/2.009
     - 34.26/0.216
     - 18.05/0.204
     - 4.21/7486.280
     - 11.73/37461.000
   * - fs_cold
     - 0.9
     - 22.15/0.159
     - 22.15/0.159
     - 39.89/0.259
     - 39.89/0.259
     - 35.94/3.981
     - 321.40/2.222
     - 149.88/1.371
     - 31.91/0.207
     - 14.91/0.141
     - 22.15/0.159
     - 39.89/0.259
     - 17.97/1.991
     - 5.96/6329.360
     - 16.00/31685.600
   * - fs_cold
     - 1.05
     - 22.71/0.177
     - 22.71/0.178
     - 41.29/0.268
     - 41.31/0.268
     - 39.42/0.758
     - 336.53/2.523
     - 153.89/1.378
     - 33.01/0.214
     - 15.19/0.144
     - 22.71/0.177
     - 41.30/0.268
     - 19.71/0.379
     - 6.17/6328.720
     - 16.77/31683.400
   * - fs_cold
     - 1.2
     - 22.90/0.244
     - 22.90/0.251
     - 41.82/0.271
     - 41.84/0.271
     - 40.04/0.512
     - 344.81/2.907
     - 156.10/1.374
     - 33.43/0.217
     - 15.30/0.146
     - 22.91/0.244
     - 41.82/0.271
     - 20.02/0.256
     - 6.25/6328.520
     - 17.19/31682.200
