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

This record was written by ``make cmrr`` on 2026-12-26 at commit 5867961, from the follower operating points and the ac testbench, which simulated pb_core, pb_sleep and pb_kick from their extracted layouts. The difference is the equation less the simulation.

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
     - 76.9
     - 76.5
     - 0.4
   * - tt
     - 1.05
     - 2.29
     - 70.4
     - 70.4
     - 80.0
     - 79.5
     - 0.5
   * - tt
     - 1.2
     - 2.35
     - 69.2
     - 69.1
     - 89.6
     - 88.8
     - 0.8
   * - ss_cold
     - 0.9
     - 3.09
     - 74.5
     - 74.5
     - 113.5
     - 114.0
     - -0.5
   * - ss_cold
     - 1.05
     - 3.11
     - 73.7
     - 73.7
     - 87.2
     - 87.2
     - 0.0
   * - ss_cold
     - 1.2
     - 3.11
     - 69.7
     - 69.7
     - 60.5
     - 60.5
     - 0.0
   * - ff_hot
     - 0.9
     - 2.12
     - 69.8
     - 69.8
     - 72.7
     - 72.4
     - 0.3
   * - ff_hot
     - 1.05
     - 2.13
     - 68.6
     - 68.6
     - 73.5
     - 73.1
     - 0.4
   * - ff_hot
     - 1.2
     - 2.15
     - 67.4
     - 67.4
     - 74.8
     - 74.3
     - 0.5
   * - ss_cold_low
     - 0.9
     - 3.09
     - 74.5
     - 74.5
     - 113.5
     - 114.0
     - -0.5
   * - ss_cold_low
     - 1.05
     - 3.11
     - 73.7
     - 73.7
     - 87.2
     - 87.2
     - 0.0
   * - ss_cold_low
     - 1.2
     - 3.11
     - 69.7
     - 69.7
     - 60.5
     - 60.5
     - 0.0
   * - sf_cold
     - 0.9
     - 3.04
     - 73.6
     - 73.6
     - 95.6
     - 95.5
     - 0.1
   * - sf_cold
     - 1.05
     - 3.05
     - 71.6
     - 71.6
     - 71.0
     - 71.0
     - 0.0
   * - sf_cold
     - 1.2
     - 3.05
     - 54.6
     - 54.7
     - 34.2
     - 34.3
     - -0.2
   * - fs_cold
     - 0.9
     - 2.90
     - 73.6
     - 73.6
     - 102.3
     - 101.8
     - 0.5
   * - fs_cold
     - 1.05
     - 2.95
     - 72.9
     - 72.9
     - 94.0
     - 94.2
     - -0.1
   * - fs_cold
     - 1.2
     - 2.95
     - 71.0
     - 71.0
     - 71.9
     - 72.0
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
     - 29.80/0.216
     - 29.80/0.216
     - 85.18/0.586
     - 85.18/0.586
     - 21.05/63.218
     - 690.05/4.597
     - 202.50/2.127
     - 138.76/0.901
     - 40.57/0.443
     - 29.80/0.216
     - 85.18/0.586
     - 10.53/31.609
     - 9.21/5980.680
     - 24.86/29970.800
   * - tt
     - 1.05
     - 35.07/0.278
     - 35.08/0.278
     - 115.99/0.797
     - 116.00/0.797
     - 34.33/44.816
     - 932.31/6.661
     - 238.34/2.510
     - 187.16/1.250
     - 47.67/0.542
     - 35.07/0.278
     - 115.99/0.797
     - 17.17/22.409
     - 12.78/5969.360
     - 34.20/29941.000
   * - tt
     - 1.2
     - 38.55/0.357
     - 38.56/0.359
     - 139.52/0.957
     - 139.55/0.956
     - 50.18/25.139
     - 1117.64/8.715
     - 262.58/2.727
     - 223.74/1.523
     - 52.39/0.612
     - 38.56/0.358
     - 139.53/0.957
     - 25.09/12.570
     - 15.51/5960.720
     - 41.35/29918.400
   * - ss_cold
     - 0.9
     - 16.57/0.121
     - 16.57/0.121
     - 25.98/0.158
     - 25.98/0.158
     - 28.85/0.936
     - 210.50/1.389
     - 112.15/0.964
     - 41.54/0.253
     - 22.22/0.199
     - 16.57/0.121
     - 25.98/0.158
     - 14.43/0.468
     - 3.65/5857.240
     - 9.85/29309.600
   * - ss_cold
     - 1.05
     - 16.84/0.138
     - 16.84/0.139
     - 26.44/0.161
     - 26.45/0.161
     - 29.72/0.403
     - 216.95/1.555
     - 114.27/0.963
     - 42.26/0.258
     - 22.45/0.201
     - 16.84/0.138
     - 26.44/0.161
     - 14.86/0.202
     - 3.71/5857.040
     - 10.17/29308.600
   * - ss_cold
     - 1.2
     - 16.91/0.267
     - 16.90/0.286
     - 26.73/0.163
     - 26.75/0.163
     - 30.04/0.335
     - 222.13/1.795
     - 115.97/0.962
     - 42.73/0.261
     - 22.59/0.203
     - 16.91/0.267
     - 26.74/0.163
     - 15.02/0.167
     - 3.76/5856.920
     - 10.43/29308.000
   * - ff_hot
     - 0.9
     - 31.64/0.225
     - 31.64/0.225
     - 108.56/0.841
     - 108.56/0.841
     - 13.49/104.107
     - 905.85/6.013
     - 222.64/2.694
     - 182.51/1.196
     - 44.66/0.563
     - 31.64/0.225
     - 108.56/0.841
     - 6.75/52.053
     - 8.53/6304.400
     - 23.73/31592.600
   * - ff_hot
     - 1.05
     - 37.41/0.284
     - 37.41/0.284
     - 149.86/1.163
     - 149.86/1.163
     - 20.95/92.569
     - 1235.33/8.713
     - 264.57/3.226
     - 248.83/1.691
     - 53.01/0.707
     - 37.41/0.284
     - 149.86/1.163
     - 10.47/46.285
     - 12.14/6290.880
     - 33.34/31556.600
   * - ff_hot
     - 1.2
     - 42.34/0.348
     - 42.34/0.348
     - 190.75/1.481
     - 190.77/1.481
     - 29.77/80.375
     - 1557.22/11.794
     - 300.76/3.638
     - 313.51/2.199
     - 60.17/0.839
     - 42.34/0.348
     - 190.75/1.481
     - 14.88/40.188
     - 15.78/6277.320
     - 42.87/31521.000
   * - ss_cold_low
     - 0.9
     - 16.57/0.121
     - 16.57/0.121
     - 25.98/0.158
     - 25.98/0.158
     - 28.85/0.936
     - 210.50/1.389
     - 112.15/0.964
     - 41.54/0.253
     - 22.22/0.199
     - 16.57/0.121
     - 25.98/0.158
     - 14.43/0.468
     - 3.65/5857.240
     - 9.85/29309.600
   * - ss_cold_low
     - 1.05
     - 16.84/0.138
     - 16.84/0.139
     - 26.44/0.161
     - 26.45/0.161
     - 29.72/0.403
     - 216.95/1.555
     - 114.27/0.963
     - 42.26/0.258
     - 22.45/0.201
     - 16.84/0.138
     - 26.44/0.161
     - 14.86/0.202
     - 3.71/5857.040
     - 10.17/29308.600
   * - ss_cold_low
     - 1.2
     - 16.91/0.267
     - 16.90/0.286
     - 26.73/0.163
     - 26.75/0.163
     - 30.04/0.335
     - 222.13/1.795
     - 115.97/0.962
     - 42.73/0.261
     - 22.59/0.203
     - 16.91/0.267
     - 26.74/0.163
     - 15.02/0.167
     - 3.76/5856.920
     - 10.43/29308.000
   * - sf_cold
     - 0.9
     - 19.91/0.156
     - 19.91/0.156
     - 32.80/0.207
     - 32.81/0.207
     - 34.63/0.845
     - 267.21/1.850
     - 136.04/1.221
     - 52.47/0.331
     - 26.87/0.256
     - 19.91/0.156
     - 32.80/0.207
     - 17.32/0.422
     - 4.02/7486.880
     - 10.93/37463.600
   * - sf_cold
     - 1.05
     - 20.14/0.229
     - 20.14/0.236
     - 33.29/0.210
     - 33.31/0.210
     - 35.39/0.468
     - 274.75/2.063
     - 138.37/1.216
     - 53.25/0.336
     - 27.10/0.259
     - 20.14/0.229
     - 33.30/0.210
     - 17.69/0.234
     - 4.09/7486.680
     - 11.25/37462.600
   * - sf_cold
     - 1.2
     - 18.90/2.092
     - 18.61/2.515
     - 33.64/0.212
     - 33.67/0.212
     - 35.72/0.402
     - 281.16/2.373
     - 140.34/1.213
     - 53.81/0.340
     - 27.26/0.260
     - 18.90/2.093
     - 33.65/0.212
     - 17.86/0.201
     - 4.13/7486.520
     - 11.52/37461.800
   * - fs_cold
     - 0.9
     - 21.83/0.157
     - 21.84/0.157
     - 38.90/0.252
     - 38.91/0.252
     - 35.69/3.597
     - 313.61/2.168
     - 147.85/1.350
     - 62.25/0.404
     - 29.40/0.279
     - 21.83/0.157
     - 38.91/0.252
     - 17.85/1.799
     - 5.81/6329.760
     - 15.60/31686.600
   * - fs_cold
     - 1.05
     - 22.36/0.175
     - 22.36/0.175
     - 40.20/0.260
     - 40.21/0.260
     - 38.86/0.725
     - 327.77/2.457
     - 151.66/1.356
     - 64.27/0.417
     - 29.93/0.284
     - 22.36/0.175
     - 40.20/0.260
     - 19.43/0.362
     - 6.01/6329.200
     - 16.32/31684.600
   * - fs_cold
     - 1.2
     - 22.55/0.243
     - 22.55/0.250
     - 40.70/0.264
     - 40.73/0.263
     - 39.45/0.500
     - 335.83/2.831
     - 153.85/1.352
     - 65.07/0.423
     - 30.14/0.286
     - 22.55/0.243
     - 40.71/0.264
     - 19.72/0.250
     - 6.08/6329.000
     - 16.73/31683.400
