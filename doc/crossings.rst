Corner crossings
================

This record was written by ``make corners`` on 2026-12-25 at commit a6eeb31. The runs simulated pb_sleep, pb_kick from their netlists, and every other block from its extracted layout. A row verdict is listed under Misses only at the corners where the row holds.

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
   * - ss_hot
     - ss, 1.62 V, 85 C, nominal passives
   * - ff_hot_lowv
     - ff, 1.62 V, 85 C, nominal passives
   * - ff_cold
     - ff, 1.98 V, -40 C, nominal passives
   * - ss_cold_nom
     - ss, 1.62 V, -40 C, nominal passives
   * - tt_low
     - tt, 1.8 V, 27 C, res low, cap low
   * - tt_high
     - tt, 1.8 V, 27 C, res high, cap high
   * - ff_hot_nom
     - ff, 1.98 V, 85 C, nominal passives
   * - ff_hot_high
     - ff, 1.98 V, 85 C, res high, cap high
   * - sf_cold
     - sf, 1.62 V, -40 C, nominal passives
   * - fs_cold
     - fs, 1.62 V, -40 C, nominal passives
   * - sf_hot
     - sf, 1.98 V, 85 C, nominal passives
   * - fs_hot
     - fs, 1.98 V, 85 C, nominal passives

Follower operating point, IN from 0.9 to 1.2 V
----------------------------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - M1 Vds (Ut)
     - M2 Vds (Ut)
     - STG1 - BIAS (mV)
     - supply (uA)
   * - tt
     - 25.276 to 33.116
     - 25.201 to 33.108
     - -1.928 to -0.205
     - 56.470 to 94.429
   * - ss_cold
     - 11.413 to 24.138
     - 11.144 to 24.040
     - -5.404 to -1.964
     - 14.999 to 15.742
   * - ff_hot
     - 32.598 to 37.992
     - 32.570 to 37.999
     - -0.867 to 0.209
     - 77.560 to 140.770
   * - ss_cold_low
     - 11.413 to 24.138
     - 11.144 to 24.040
     - -5.404 to -1.964
     - 14.999 to 15.742
   * - ss_cold_nom
     - 11.413 to 24.138
     - 11.144 to 24.040
     - -5.404 to -1.964
     - 14.999 to 15.742
   * - ss_hot
     - 18.753 to 25.517
     - 18.677 to 25.506
     - -2.342 to -0.344
     - 40.625 to 63.895
   * - ff_hot_lowv
     - 18.983 to 25.569
     - 18.897 to 25.552
     - -2.662 to -0.536
     - 58.894 to 91.789
   * - ff_cold
     - 34.460 to 44.377
     - 34.373 to 44.366
     - -1.748 to -0.216
     - 79.947 to 139.650
   * - tt_low
     - 25.276 to 33.116
     - 25.201 to 33.108
     - -1.928 to -0.205
     - 56.470 to 94.429
   * - tt_high
     - 25.276 to 33.116
     - 25.201 to 33.108
     - -1.928 to -0.205
     - 56.470 to 94.429
   * - ff_hot_nom
     - 32.598 to 37.992
     - 32.570 to 37.999
     - -0.867 to 0.209
     - 77.560 to 140.770
   * - ff_hot_high
     - 32.598 to 37.992
     - 32.570 to 37.999
     - -0.867 to 0.209
     - 77.560 to 140.770
   * - sf_cold
     - 7.435 to 20.050
     - 7.131 to 19.922
     - -6.104 to -2.571
     - 19.066 to 19.933
   * - fs_cold
     - 15.246 to 27.915
     - 15.002 to 27.841
     - -4.889 to -1.475
     - 22.720 to 24.227
   * - sf_hot
     - 30.229 to 35.743
     - 30.196 to 35.746
     - -1.017 to 0.090
     - 71.790 to 127.770
   * - fs_hot
     - 34.806 to 40.130
     - 34.787 to 40.142
     - -0.569 to 0.365
     - 59.388 to 115.580

Loop gain, margin and rejection
-------------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - PM (deg)
     - f_u (MHz)
     - CMRR (dB)
     - PSRR+ 100 kHz (dB)
   * - tt vcm=0.9
     - 71.616
     - 95.866
     - 1.582
     - 76.530
     - 24.398
   * - tt vcm=1.05
     - 70.402
     - 94.026
     - 1.794
     - 79.537
     - 26.263
   * - tt vcm=1.2
     - 69.126
     - 91.781
     - 1.926
     - 88.618
     - 27.747
   * - ss_cold vcm=0.9
     - 74.479
     - 70.816
     - 0.696
     - 114.700
     - 24.967
   * - ss_cold vcm=1.05
     - 73.665
     - 70.563
     - 0.705
     - 87.429
     - 25.250
   * - ss_cold vcm=1.2
     - 69.775
     - 70.786
     - 0.707
     - 60.979
     - 25.198
   * - ff_hot vcm=0.9
     - 69.792
     - 98.314
     - 1.919
     - 72.134
     - 25.266
   * - ff_hot vcm=1.05
     - 68.538
     - 97.890
     - 2.199
     - 72.856
     - 26.831
   * - ff_hot vcm=1.2
     - 67.364
     - 97.613
     - 2.447
     - 74.036
     - 28.031
   * - ss_cold_low vcm=0.9
     - 74.479
     - 63.827
     - 0.829
     - 114.700
     - 28.031
   * - ss_cold_low vcm=1.05
     - 73.665
     - 63.529
     - 0.842
     - 87.429
     - 28.356
   * - ss_cold_low vcm=1.2
     - 69.775
     - 63.778
     - 0.844
     - 60.979
     - 28.285
   * - ss_cold_nom vcm=0.9
     - 74.479
     - 67.500
     - 0.759
     - 114.700
     - 26.403
   * - ss_cold_nom vcm=1.05
     - 73.665
     - 67.224
     - 0.770
     - 87.429
     - 26.705
   * - ss_cold_nom vcm=1.2
     - 69.775
     - 67.461
     - 0.772
     - 60.979
     - 26.645
   * - ss_hot vcm=0.9
     - 71.616
     - 92.042
     - 1.099
     - 77.585
     - 21.679
   * - ss_hot vcm=1.05
     - 70.064
     - 89.703
     - 1.221
     - 81.613
     - 23.398
   * - ss_hot vcm=1.2
     - 68.106
     - 86.977
     - 1.283
     - 92.223
     - 24.809
   * - ff_hot_lowv vcm=0.9
     - 69.582
     - 95.310
     - 1.452
     - 75.864
     - 23.853
   * - ff_hot_lowv vcm=1.05
     - 68.055
     - 93.689
     - 1.609
     - 79.554
     - 25.398
   * - ff_hot_lowv vcm=1.2
     - 65.955
     - 91.700
     - 1.701
     - 86.352
     - 26.636
   * - ff_cold vcm=0.9
     - 71.870
     - 101.170
     - 2.512
     - 76.745
     - 27.825
   * - ff_cold vcm=1.05
     - 70.861
     - 100.360
     - 2.924
     - 79.775
     - 29.836
   * - ff_cold vcm=1.2
     - 69.921
     - 98.714
     - 3.169
     - 87.162
     - 31.377
   * - tt_low vcm=0.9
     - 71.616
     - 92.354
     - 1.748
     - 76.530
     - 25.388
   * - tt_low vcm=1.05
     - 70.402
     - 90.414
     - 1.973
     - 79.537
     - 27.285
   * - tt_low vcm=1.2
     - 69.126
     - 88.012
     - 2.113
     - 88.618
     - 28.817
   * - tt_high vcm=0.9
     - 71.616
     - 98.963
     - 1.442
     - 76.530
     - 23.465
   * - tt_high vcm=1.05
     - 70.402
     - 97.286
     - 1.642
     - 79.537
     - 25.302
   * - tt_high vcm=1.2
     - 69.126
     - 95.215
     - 1.762
     - 88.618
     - 26.746
   * - ff_hot_nom vcm=0.9
     - 69.792
     - 101.660
     - 1.736
     - 72.134
     - 24.312
   * - ff_hot_nom vcm=1.05
     - 68.538
     - 101.390
     - 1.998
     - 72.856
     - 25.868
   * - ff_hot_nom vcm=1.2
     - 67.364
     - 101.310
     - 2.232
     - 74.036
     - 27.060
   * - ff_hot_high vcm=0.9
     - 69.792
     - 104.630
     - 1.578
     - 72.134
     - 23.408
   * - ff_hot_high vcm=1.05
     - 68.538
     - 104.580
     - 1.831
     - 72.856
     - 24.956
   * - ff_hot_high vcm=1.2
     - 67.364
     - 104.730
     - 2.054
     - 74.036
     - 26.140
   * - sf_cold vcm=0.9
     - 73.568
     - 69.112
     - 0.913
     - 95.695
     - 27.686
   * - sf_cold vcm=1.05
     - 71.601
     - 69.067
     - 0.922
     - 71.275
     - 27.829
   * - sf_cold vcm=1.2
     - 55.213
     - 71.149
     - 0.850
     - 34.896
     - 26.455
   * - fs_cold vcm=0.9
     - 73.519
     - 73.037
     - 1.019
     - 101.020
     - 27.162
   * - fs_cold vcm=1.05
     - 72.869
     - 71.433
     - 1.039
     - 94.372
     - 28.143
   * - fs_cold vcm=1.2
     - 70.978
     - 71.530
     - 1.046
     - 72.403
     - 28.184
   * - sf_hot vcm=0.9
     - 70.670
     - 99.820
     - 1.592
     - 73.457
     - 23.753
   * - sf_hot vcm=1.05
     - 69.439
     - 99.357
     - 1.828
     - 74.343
     - 25.285
   * - sf_hot vcm=1.2
     - 68.258
     - 99.061
     - 2.028
     - 75.820
     - 26.464
   * - fs_hot vcm=0.9
     - 70.903
     - 100.460
     - 1.456
     - 72.531
     - 22.745
   * - fs_hot vcm=1.05
     - 69.510
     - 99.806
     - 1.694
     - 73.087
     - 24.459
   * - fs_hot vcm=1.2
     - 68.259
     - 99.470
     - 1.905
     - 74.072
     - 25.750

Wake-up
-------

.. list-table::
   :header-rows: 1

   * - corner
     - wake (us)
     - excursion (mV)
     - VPRE charge (pC)
     - OUT min (V)
     - BIASR at release (mV)
     - G7 at release (mV)
     - supply (uA)
   * - tt vin=0.9
     - 0.672
     - 3.539
     - 1.183
     - 0.851
     - -0.357
     - -0.641
     - 56.471
   * - tt vin=1.05
     - 0.945
     - 0.020
     - 1.175
     - 0.851
     - 12.174
     - -45.720
     - 77.937
   * - tt vin=1.2
     - 0.945
     - 0.020
     - 1.462
     - 0.851
     - 17.855
     - -69.965
     - 94.430
   * - tt
     - 0.945
     - 0.020
     - 1.175
     - 0.851
     - 12.174
     - -45.720
     - 77.937
   * - ss_cold vin=0.9
     - 0.810
     - 4.447
     - 1.649
     - 0.818
     - -0.245
     - -0.705
     - 15.002
   * - ss_cold vin=1.05
     - 1.052
     - 4.223
     - 1.644
     - 0.818
     - 0.260
     - -1.590
     - 15.424
   * - ss_cold vin=1.2
     - 1.309
     - 4.154
     - 1.643
     - 0.818
     - 0.479
     - -1.992
     - 15.745
   * - ss_cold
     - 1.052
     - 4.223
     - 1.644
     - 0.818
     - 0.260
     - -1.590
     - 15.424
   * - ff_hot vin=0.9
     - 0.680
     - 9.122
     - 0.842
     - 0.860
     - -0.510
     - -0.476
     - 77.560
   * - ff_hot vin=1.05
     - 0.809
     - 0.024
     - 1.265
     - 0.860
     - 13.650
     - -61.267
     - 109.260
   * - ff_hot vin=1.2
     - 0.816
     - 0.023
     - 2.649
     - 0.860
     - 22.911
     - -108.300
     - 140.770
   * - ff_hot
     - 0.809
     - 0.024
     - 1.265
     - 0.860
     - 13.650
     - -61.267
     - 109.260
   * - ss_cold_low vin=0.9
     - 0.799
     - 6.936
     - 1.673
     - 0.818
     - -5.171
     - 11.576
     - 14.999
   * - ss_cold_low vin=1.05
     - 1.073
     - 7.286
     - 1.668
     - 0.818
     - -4.592
     - 10.335
     - 15.421
   * - ss_cold_low vin=1.2
     - 1.133
     - 11.864
     - 1.666
     - 0.818
     - -4.254
     - 9.725
     - 15.742
   * - ss_cold_low
     - 1.073
     - 7.286
     - 1.668
     - 0.818
     - -4.592
     - 10.335
     - 15.421
   * - ss_cold_nom vin=0.9
     - 0.579
     - 4.143
     - 1.670
     - 0.818
     - -1.300
     - 1.947
     - 15.000
   * - ss_cold_nom vin=1.05
     - 1.205
     - 4.008
     - 1.666
     - 0.818
     - -0.757
     - 0.955
     - 15.421
   * - ss_cold_nom vin=1.2
     - 1.280
     - 5.220
     - 1.664
     - 0.818
     - -0.498
     - 0.477
     - 15.742
   * - ss_cold_nom
     - 1.205
     - 4.008
     - 1.666
     - 0.818
     - -0.757
     - 0.955
     - 15.421
   * - ss_hot vin=0.9
     - 0.733
     - 2.666
     - 1.258
     - 0.854
     - -0.147
     - -1.212
     - 40.627
   * - ss_hot vin=1.05
     - 1.141
     - 0.023
     - 1.252
     - 0.854
     - 12.352
     - -46.754
     - 54.288
   * - ss_hot vin=1.2
     - 1.144
     - 0.023
     - 1.523
     - 0.854
     - 18.224
     - -71.081
     - 63.896
   * - ss_hot
     - 1.141
     - 0.023
     - 1.252
     - 0.854
     - 12.352
     - -46.754
     - 54.288
   * - ff_hot_lowv vin=0.9
     - 0.715
     - 2.989
     - 1.013
     - 0.860
     - -0.371
     - -0.574
     - 58.895
   * - ff_hot_lowv vin=1.05
     - 1.024
     - 0.021
     - 1.006
     - 0.860
     - 10.902
     - -42.682
     - 77.516
   * - ff_hot_lowv vin=1.2
     - 1.039
     - 0.021
     - 1.659
     - 0.861
     - 16.493
     - -66.397
     - 91.791
   * - ff_hot_lowv
     - 1.024
     - 0.021
     - 1.006
     - 0.860
     - 10.902
     - -42.682
     - 77.516
   * - ff_cold vin=0.9
     - 0.566
     - 4.825
     - 1.305
     - 0.842
     - -0.475
     - -0.565
     - 79.948
   * - ff_cold vin=1.05
     - 0.771
     - 1.756
     - 1.106
     - 0.843
     - 10.263
     - -43.431
     - 113.710
   * - ff_cold vin=1.2
     - 0.774
     - 0.017
     - 1.095
     - 0.843
     - 14.404
     - -64.410
     - 139.650
   * - ff_cold
     - 0.771
     - 1.756
     - 1.106
     - 0.843
     - 10.263
     - -43.431
     - 113.710
   * - tt_low vin=0.9
     - 0.571
     - 3.532
     - 1.225
     - 0.850
     - -0.367
     - -0.591
     - 56.470
   * - tt_low vin=1.05
     - 0.772
     - 0.026
     - 1.215
     - 0.850
     - 12.174
     - -45.772
     - 77.936
   * - tt_low vin=1.2
     - 0.768
     - 0.026
     - 1.452
     - 0.850
     - 17.832
     - -70.066
     - 94.429
   * - tt_low
     - 0.772
     - 0.026
     - 1.215
     - 0.850
     - 12.174
     - -45.772
     - 77.936
   * - tt_high vin=0.9
     - 0.786
     - 3.525
     - 1.402
     - 0.853
     - -0.389
     - -0.518
     - 56.475
   * - tt_high vin=1.05
     - 1.134
     - 0.016
     - 1.132
     - 0.853
     - 12.166
     - -45.616
     - 77.941
   * - tt_high vin=1.2
     - 1.139
     - 0.015
     - 1.545
     - 0.853
     - 17.873
     - -69.879
     - 94.434
   * - tt_high
     - 1.134
     - 0.016
     - 1.132
     - 0.853
     - 12.166
     - -45.616
     - 77.941
   * - ff_hot_nom vin=0.9
     - 0.808
     - 9.268
     - 0.800
     - 0.861
     - -0.527
     - -0.436
     - 77.562
   * - ff_hot_nom vin=1.05
     - 0.989
     - 0.019
     - 1.188
     - 0.862
     - 13.640
     - -61.199
     - 109.270
   * - ff_hot_nom vin=1.2
     - 0.998
     - 0.018
     - 3.084
     - 0.862
     - 22.920
     - -108.230
     - 140.770
   * - ff_hot_nom
     - 0.989
     - 0.019
     - 1.188
     - 0.862
     - 13.640
     - -61.199
     - 109.270
   * - ff_hot_high vin=0.9
     - 0.946
     - 9.319
     - 0.757
     - 0.864
     - -0.553
     - -0.301
     - 77.568
   * - ff_hot_high vin=1.05
     - 1.186
     - 0.015
     - 1.172
     - 0.863
     - 13.642
     - -61.156
     - 109.270
   * - ff_hot_high vin=1.2
     - 1.199
     - 0.014
     - 3.645
     - 0.864
     - 22.938
     - -108.190
     - 140.770
   * - ff_hot_high
     - 1.186
     - 0.015
     - 1.172
     - 0.863
     - 13.642
     - -61.156
     - 109.270
   * - sf_cold vin=0.9
     - 0.612
     - 4.574
     - 1.702
     - 0.836
     - -0.262
     - -1.180
     - 19.067
   * - sf_cold vin=1.05
     - 0.991
     - 3.899
     - 1.705
     - 0.836
     - 0.153
     - -1.964
     - 19.543
   * - sf_cold vin=1.2
     - 1.016
     - 3.897
     - 1.695
     - 0.836
     - 0.350
     - -2.287
     - 19.933
   * - sf_cold
     - 0.991
     - 3.899
     - 1.705
     - 0.836
     - 0.153
     - -1.964
     - 19.543
   * - fs_cold vin=0.9
     - 0.598
     - 4.082
     - 1.407
     - 0.818
     - -0.334
     - -0.345
     - 22.721
   * - fs_cold vin=1.05
     - 0.838
     - 3.286
     - 1.401
     - 0.818
     - 0.719
     - -2.538
     - 23.724
   * - fs_cold vin=1.2
     - 0.875
     - 2.910
     - 1.397
     - 0.818
     - 1.013
     - -3.112
     - 24.228
   * - fs_cold
     - 0.838
     - 3.286
     - 1.401
     - 0.818
     - 0.719
     - -2.538
     - 23.724
   * - sf_hot vin=0.9
     - 0.766
     - 7.184
     - 0.970
     - 0.857
     - -0.477
     - -0.572
     - 71.792
   * - sf_hot vin=1.05
     - 0.977
     - 0.386
     - 0.970
     - 0.857
     - 13.272
     - -59.886
     - 100.090
   * - sf_hot vin=1.2
     - 0.987
     - 0.019
     - 2.109
     - 0.858
     - 22.162
     - -104.990
     - 127.770
   * - sf_hot
     - 0.977
     - 0.386
     - 0.970
     - 0.857
     - 13.272
     - -59.886
     - 100.090
   * - fs_hot vin=0.9
     - 0.923
     - 9.188
     - 0.824
     - 0.863
     - -0.495
     - -0.150
     - 59.390
   * - fs_hot vin=1.05
     - 1.105
     - 0.019
     - 1.363
     - 0.863
     - 15.157
     - -65.649
     - 87.363
   * - fs_hot vin=1.2
     - 1.104
     - 0.018
     - 3.325
     - 0.863
     - 25.218
     - -116.610
     - 115.580
   * - fs_hot
     - 1.105
     - 0.019
     - 1.363
     - 0.863
     - 15.157
     - -65.649
     - 87.363

Power-down current
------------------

.. list-table::
   :header-rows: 1

   * - corner
     - sleep current (nA)
   * - tt
     - 0.780
   * - ss_cold
     - 0.541
   * - ff_hot
     - 1.207
   * - ss_cold_low
     - 0.543
   * - ss_cold_nom
     - 0.541
   * - ss_hot
     - 0.921
   * - ff_hot_lowv
     - 1.038
   * - ff_cold
     - 0.689
   * - tt_low
     - 0.781
   * - tt_high
     - 0.781
   * - ff_hot_nom
     - 1.211
   * - ff_hot_high
     - 1.206
   * - sf_cold
     - 0.541
   * - fs_cold
     - 0.550
   * - sf_hot
     - 1.247
   * - fs_hot
     - 1.087

Three conversions
-----------------

.. list-table::
   :header-rows: 1

   * - corner
     - worst error (mV)
   * - tt
     - 0.052
   * - ss_cold
     - 0.107
   * - ff_hot
     - 0.025
   * - ss_cold_low
     - 0.101
   * - ss_cold_nom
     - 0.108
   * - ss_hot
     - 0.057
   * - ff_hot_lowv
     - 0.092
   * - ff_cold
     - 0.054
   * - tt_low
     - 0.053
   * - tt_high
     - 0.050
   * - ff_hot_nom
     - 0.028
   * - ff_hot_high
     - 0.032
   * - sf_cold
     - 0.750
   * - fs_cold
     - 0.088
   * - sf_hot
     - 0.026
   * - fs_hot
     - 0.040

Sensor node behind 100 kOhm
---------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - IN charge (fC)
     - node error (mV)
   * - tt
     - 30.907
     - 0.269
   * - ss_cold
     - 28.055
     - 0.087
   * - ff_hot
     - 33.411
     - 0.333
   * - ss_cold_low
     - 28.129
     - 0.132
   * - ss_cold_nom
     - 28.090
     - 0.111
   * - ss_hot
     - 30.128
     - 0.243
   * - ff_hot_lowv
     - 31.097
     - 0.263
   * - ff_cold
     - 31.639
     - 0.282
   * - tt_low
     - 30.949
     - 0.282
   * - tt_high
     - 30.872
     - 0.253
   * - ff_hot_nom
     - 33.361
     - 0.320
   * - ff_hot_high
     - 33.324
     - 0.304
   * - sf_cold
     - 29.513
     - 0.130
   * - fs_cold
     - 27.755
     - 0.127
   * - sf_hot
     - 33.808
     - 0.326
   * - fs_hot
     - 31.876
     - 0.298

Wake-up under mismatch
----------------------

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - least (us)
     - greatest (us)
     - sigma (us)
   * - ss_cold_low vin=0.9
     - 20
     - 0.581
     - 1.110
     - 0.126
   * - ss_cold_low vin=1.05
     - 20
     - 1.048
     - 1.105
     - 0.014
   * - ss_cold_low vin=1.2
     - 20
     - 1.108
     - 1.364
     - 0.071
   * - ss_cold vin=0.9
     - 20
     - 0.521
     - 1.075
     - 0.175
   * - ss_cold vin=1.05
     - 20
     - 1.040
     - 1.363
     - 0.109
   * - ss_cold vin=1.2
     - 20
     - 1.100
     - 1.461
     - 0.106

Loop gain, CMRR and headroom over the input range
-------------------------------------------------

The gain and CMRR limits, and 5 Ut of drain-source voltage for each pair device, are held here at every common mode of the ac testbench and every input of the follower run, where the rows judge only some of them.

- The loop gain is 65.95 dB at ff_hot_lowv vcm=1.2, against at least 66 dB.
- The loop gain is 55.21 dB at sf_cold vcm=1.2, against at least 66 dB.
- The CMRR is 34.90 dB at sf_cold vcm=1.2, against at least 46 dB.

Misses
------

- Stretch row psrr_100k was missed by ac at tt: 24.39824 dB (at least 30) at tt vcm=0.9; 3 values from 24.398 to 27.747, 3 outside.
- Stretch row psrr_100k was missed by ac at ss_cold: 24.96672 dB (at least 30) at ss_cold vcm=0.9; 3 values from 24.967 to 25.25, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ss_cold (--samples 0): 1.308918 us (at most 1) at ss_cold vin=1.2; 3 values from 0.8099 to 1.3089, 2 outside.
- Stretch row psrr_100k was missed by ac at ff_hot: 25.26641 dB (at least 30) at ff_hot vcm=0.9; 3 values from 25.266 to 28.031, 3 outside.
- Stretch row psrr_100k was missed by ac at ss_cold_low: 28.03085 dB (at least 30) at ss_cold_low vcm=0.9; 3 values from 28.031 to 28.356, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ss_cold_low (--samples 0): 1.133405 us (at most 1) at ss_cold_low vin=1.2; 3 values from 0.79853 to 1.1334, 2 outside.
- Stretch row psrr_100k was missed by ac at ss_cold_nom: 26.40341 dB (at least 30) at ss_cold_nom vcm=0.9; 3 values from 26.403 to 26.705, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ss_cold_nom (--samples 0): 1.280497 us (at most 1) at ss_cold_nom vin=1.2; 3 values from 0.5787 to 1.2805, 2 outside.
- Stretch row psrr_100k was missed by ac at ss_hot: 21.6794 dB (at least 30) at ss_hot vcm=0.9; 3 values from 21.679 to 24.809, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ss_hot (--samples 0): 1.14381 us (at most 1) at ss_hot vin=1.2; 3 values from 0.73341 to 1.1438, 2 outside.
- Row dc_gain was missed by ac at ff_hot_lowv: 65.9548 dB (at least 66) at ff_hot_lowv vcm=1.2; 3 values from 65.955 to 69.582, 1 outside.
- Stretch row psrr_100k was missed by ac at ff_hot_lowv: 23.85283 dB (at least 30) at ff_hot_lowv vcm=0.9; 3 values from 23.853 to 26.636, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ff_hot_lowv (--samples 0): 1.038986 us (at most 1) at ff_hot_lowv vin=1.2; 3 values from 0.71484 to 1.039, 2 outside.
- Stretch row psrr_100k was missed by ac at ff_cold: 27.8249 dB (at least 30) at ff_cold vcm=0.9; 3 values from 27.825 to 31.377, 2 outside.
- Stretch row psrr_100k was missed by ac at tt_low: 25.38785 dB (at least 30) at tt_low vcm=0.9; 3 values from 25.388 to 28.817, 3 outside.
- Stretch row psrr_100k was missed by ac at tt_high: 23.46481 dB (at least 30) at tt_high vcm=0.9; 3 values from 23.465 to 26.746, 3 outside.
- Stretch row wake_time_stretch was missed by wake at tt_high (--samples 0): 1.138986 us (at most 1) at tt_high vin=1.2; 3 values from 0.7858 to 1.139, 2 outside.
- Stretch row psrr_100k was missed by ac at ff_hot_nom: 24.3116 dB (at least 30) at ff_hot_nom vcm=0.9; 3 values from 24.312 to 27.06, 3 outside.
- Stretch row psrr_100k was missed by ac at ff_hot_high: 23.40764 dB (at least 30) at ff_hot_high vcm=0.9; 3 values from 23.408 to 26.14, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ff_hot_high (--samples 0): 1.199403 us (at most 1) at ff_hot_high vin=1.2; 3 values from 0.94599 to 1.1994, 2 outside.
- Row dc_gain was missed by ac at sf_cold: 55.21288 dB (at least 66) at sf_cold vcm=1.2; 3 values from 55.213 to 73.568, 1 outside.
- Row cmrr was missed by ac at sf_cold: 34.89582 dB (at least 46) at sf_cold vcm=1.2; 3 values from 34.896 to 95.695, 1 outside.
- Stretch row psrr_100k was missed by ac at sf_cold: 26.45544 dB (at least 30) at sf_cold vcm=1.2; 3 values from 26.455 to 27.829, 3 outside.
- Stretch row wake_time_stretch was missed by wake at sf_cold (--samples 0): 1.016329 us (at most 1) at sf_cold vin=1.2; 3 values from 0.61198 to 1.0163, 1 outside.
- Stretch row psrr_100k was missed by ac at fs_cold: 27.16246 dB (at least 30) at fs_cold vcm=0.9; 3 values from 27.162 to 28.184, 3 outside.
- Stretch row psrr_100k was missed by ac at sf_hot: 23.75256 dB (at least 30) at sf_hot vcm=0.9; 3 values from 23.753 to 26.464, 3 outside.
- Stretch row psrr_100k was missed by ac at fs_hot: 22.74486 dB (at least 30) at fs_hot vcm=0.9; 3 values from 22.745 to 25.75, 3 outside.
- Stretch row wake_time_stretch was missed by wake at fs_hot (--samples 0): 1.104818 us (at most 1) at fs_hot vin=1.05; 3 values from 0.9227 to 1.1048, 2 outside.
- Stretch row wake_time_stretch was missed by wake at ss_cold_low (--samples 20): 1.133405 us (at most 1) at ss_cold_low vin=1.2; 3 values from 0.79853 to 1.1334, 2 outside.
- Stretch row wake_time_stretch was missed by wake at ss_cold (--samples 20): 1.308918 us (at most 1) at ss_cold vin=1.2; 3 values from 0.8099 to 1.3089, 2 outside.
