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

This record was written by ``make cmrr`` on 2026-12-25 at commit b92d6fc, from the follower operating points and the ac testbench on the schematic. The difference is the equation less the simulation.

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
     - 77.1
     - 76.7
     - 0.4
   * - tt
     - 1.05
     - 2.29
     - 70.4
     - 70.4
     - 80.3
     - 79.8
     - 0.5
   * - tt
     - 1.2
     - 2.35
     - 69.2
     - 69.1
     - 90.5
     - 89.8
     - 0.7
   * - ss_cold
     - 0.9
     - 3.10
     - 74.5
     - 74.5
     - 111.7
     - 112.4
     - -0.7
   * - ss_cold
     - 1.05
     - 3.12
     - 73.7
     - 73.7
     - 86.9
     - 86.9
     - 0.0
   * - ss_cold
     - 1.2
     - 3.11
     - 69.6
     - 69.5
     - 60.0
     - 60.0
     - 0.0
   * - ff_hot
     - 0.9
     - 2.12
     - 69.8
     - 69.8
     - 72.4
     - 72.2
     - 0.2
   * - ff_hot
     - 1.05
     - 2.14
     - 68.6
     - 68.6
     - 73.2
     - 73.0
     - 0.2
   * - ff_hot
     - 1.2
     - 2.15
     - 67.4
     - 67.4
     - 74.5
     - 74.2
     - 0.3
   * - ss_cold_low
     - 0.9
     - 3.10
     - 74.5
     - 74.5
     - 111.7
     - 112.4
     - -0.7
   * - ss_cold_low
     - 1.05
     - 3.12
     - 73.7
     - 73.7
     - 86.9
     - 86.9
     - 0.0
   * - ss_cold_low
     - 1.2
     - 3.11
     - 69.6
     - 69.5
     - 60.0
     - 60.0
     - 0.0
   * - sf_cold
     - 0.9
     - 3.05
     - 73.6
     - 73.6
     - 95.0
     - 95.1
     - -0.1
   * - sf_cold
     - 1.05
     - 3.05
     - 71.5
     - 71.5
     - 70.6
     - 70.6
     - 0.0
   * - sf_cold
     - 1.2
     - 3.05
     - 54.2
     - 54.4
     - 33.7
     - 33.8
     - -0.2
   * - fs_cold
     - 0.9
     - 2.91
     - 73.6
     - 73.6
     - 103.7
     - 103.2
     - 0.4
   * - fs_cold
     - 1.05
     - 2.96
     - 72.9
     - 72.9
     - 93.6
     - 93.6
     - -0.1
   * - fs_cold
     - 1.2
     - 2.96
     - 70.9
     - 70.9
     - 71.4
     - 71.4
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
     - 29.77/0.216
     - 29.77/0.216
     - 85.03/0.584
     - 85.03/0.584
     - 21.14/62.762
     - 689.24/4.592
     - 202.81/2.131
     - 69.25/0.449
     - 20.31/0.222
     - 29.77/0.216
     - 85.03/0.584
     - 10.57/31.381
     - 7.80/6308.960
     - 16.81/31787.000
   * - tt
     - 1.05
     - 35.02/0.278
     - 35.03/0.278
     - 115.67/0.794
     - 115.68/0.794
     - 34.47/44.332
     - 930.52/6.648
     - 238.62/2.513
     - 93.31/0.623
     - 23.85/0.272
     - 35.02/0.278
     - 115.67/0.794
     - 17.23/22.167
     - 10.81/6297.660
     - 23.13/31757.400
   * - tt
     - 1.2
     - 38.47/0.358
     - 38.48/0.359
     - 138.95/0.952
     - 138.98/0.951
     - 50.36/24.638
     - 1114.19/8.689
     - 262.74/2.729
     - 111.41/0.758
     - 26.20/0.306
     - 38.47/0.358
     - 138.96/0.952
     - 25.18/12.320
     - 13.10/6289.090
     - 27.93/31734.900
   * - ss_cold
     - 0.9
     - 16.41/0.120
     - 16.41/0.120
     - 25.58/0.156
     - 25.58/0.156
     - 28.61/0.897
     - 207.47/1.369
     - 111.42/0.959
     - 20.45/0.125
     - 11.03/0.099
     - 16.41/0.120
     - 25.58/0.156
     - 14.30/0.448
     - 3.23/6340.510
     - 8.18/32825.600
   * - ss_cold
     - 1.05
     - 16.67/0.137
     - 16.67/0.138
     - 26.02/0.158
     - 26.03/0.158
     - 29.44/0.396
     - 213.80/1.533
     - 113.52/0.958
     - 20.80/0.127
     - 11.14/0.100
     - 16.67/0.137
     - 26.03/0.158
     - 14.72/0.198
     - 3.29/6340.330
     - 8.44/32824.700
   * - ss_cold
     - 1.2
     - 16.74/0.269
     - 16.73/0.288
     - 26.31/0.160
     - 26.33/0.160
     - 29.75/0.330
     - 218.93/1.769
     - 115.23/0.956
     - 21.03/0.128
     - 11.22/0.101
     - 16.75/0.269
     - 26.32/0.160
     - 14.87/0.165
     - 3.33/6340.210
     - 8.65/32824.000
   * - ff_hot
     - 0.9
     - 31.62/0.225
     - 31.62/0.225
     - 108.44/0.839
     - 108.44/0.839
     - 13.54/103.750
     - 904.12/6.002
     - 222.87/2.695
     - 91.14/0.597
     - 22.36/0.282
     - 31.62/0.225
     - 108.44/0.839
     - 6.77/51.875
     - 6.08/6250.000
     - 9.69/27905.800
   * - ff_hot
     - 1.05
     - 37.39/0.284
     - 37.39/0.284
     - 149.66/1.160
     - 149.67/1.160
     - 21.02/92.192
     - 1232.55/8.693
     - 264.79/3.226
     - 124.23/0.844
     - 26.54/0.354
     - 37.39/0.284
     - 149.66/1.160
     - 10.51/46.096
     - 8.66/6236.790
     - 13.64/27872.500
   * - ff_hot
     - 1.2
     - 42.31/0.348
     - 42.31/0.348
     - 190.44/1.477
     - 190.46/1.476
     - 29.87/79.975
     - 1553.16/11.764
     - 300.95/3.637
     - 156.48/1.097
     - 30.12/0.420
     - 42.31/0.348
     - 190.45/1.477
     - 14.93/39.988
     - 11.26/6223.540
     - 17.55/27839.600
   * - ss_cold_low
     - 0.9
     - 16.41/0.120
     - 16.41/0.120
     - 25.58/0.156
     - 25.58/0.156
     - 28.61/0.897
     - 207.47/1.369
     - 111.42/0.959
     - 20.45/0.125
     - 11.03/0.099
     - 16.41/0.120
     - 25.58/0.156
     - 14.30/0.448
     - 3.23/6340.510
     - 8.18/32825.600
   * - ss_cold_low
     - 1.05
     - 16.67/0.137
     - 16.67/0.138
     - 26.02/0.158
     - 26.03/0.158
     - 29.44/0.396
     - 213.80/1.533
     - 113.52/0.958
     - 20.80/0.127
     - 11.14/0.100
     - 16.67/0.137
     - 26.03/0.158
     - 14.72/0.198
     - 3.29/6340.330
     - 8.44/32824.700
   * - ss_cold_low
     - 1.2
     - 16.74/0.269
     - 16.73/0.288
     - 26.31/0.160
     - 26.33/0.160
     - 29.75/0.330
     - 218.93/1.769
     - 115.23/0.956
     - 21.03/0.128
     - 11.22/0.101
     - 16.75/0.269
     - 26.32/0.160
     - 14.87/0.165
     - 3.33/6340.210
     - 8.65/32824.000
   * - sf_cold
     - 0.9
     - 19.75/0.154
     - 19.75/0.155
     - 32.36/0.204
     - 32.37/0.204
     - 34.38/0.821
     - 263.95/1.827
     - 135.33/1.215
     - 25.89/0.163
     - 13.36/0.127
     - 19.75/0.154
     - 32.37/0.204
     - 17.19/0.411
     - 3.66/7499.440
     - 8.00/41545.700
   * - sf_cold
     - 1.05
     - 19.97/0.229
     - 19.97/0.236
     - 32.85/0.207
     - 32.87/0.207
     - 35.11/0.462
     - 271.39/2.037
     - 137.66/1.210
     - 26.27/0.166
     - 13.47/0.129
     - 19.97/0.229
     - 32.85/0.207
     - 17.56/0.231
     - 3.71/7499.250
     - 8.24/41544.600
   * - sf_cold
     - 1.2
     - 18.69/2.158
     - 18.39/2.603
     - 33.19/0.209
     - 33.22/0.209
     - 35.45/0.398
     - 277.74/2.343
     - 139.63/1.207
     - 26.55/0.168
     - 13.55/0.130
     - 18.69/2.159
     - 33.20/0.209
     - 17.72/0.199
     - 3.75/7499.110
     - 8.44/41543.700
   * - fs_cold
     - 0.9
     - 21.60/0.155
     - 21.61/0.156
     - 38.20/0.247
     - 38.21/0.247
     - 35.50/3.336
     - 308.35/2.131
     - 146.75/1.339
     - 30.56/0.198
     - 14.58/0.138
     - 21.60/0.155
     - 38.20/0.247
     - 17.75/1.668
     - 4.81/6711.010
     - 10.25/37238.900
   * - fs_cold
     - 1.05
     - 22.11/0.173
     - 22.11/0.174
     - 39.41/0.255
     - 39.43/0.255
     - 38.45/0.702
     - 321.90/2.413
     - 150.45/1.345
     - 31.51/0.204
     - 14.83/0.141
     - 22.11/0.173
     - 39.42/0.255
     - 19.23/0.351
     - 4.97/6710.510
     - 10.71/37236.900
   * - fs_cold
     - 1.2
     - 22.30/0.243
     - 22.30/0.250
     - 39.90/0.258
     - 39.93/0.258
     - 39.02/0.490
     - 329.84/2.781
     - 152.63/1.341
     - 31.90/0.207
     - 14.93/0.142
     - 22.30/0.243
     - 39.91/0.258
     - 19.51/0.245
     - 5.03/6710.310
     - 10.98/37235.800
