Corner crossings
================

This record was written by ``make corners`` on 2026-12-26 at commit fd71863. The runs simulated every block from its extracted layout. A row verdict is listed under Misses only at the corners where the row holds.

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
   * - fs_hot_high
     - fs, 1.98 V, 85 C, res high, cap high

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
     - 25.108 to 32.972
     - 25.035 to 32.965
     - -1.898 to -0.175
     - 61.637 to 101.570
   * - ss_cold
     - 11.242 to 23.967
     - 10.973 to 23.870
     - -5.415 to -1.965
     - 17.110 to 17.862
   * - ff_hot
     - 32.463 to 37.865
     - 32.432 to 37.871
     - -0.942 to 0.159
     - 84.570 to 151.870
   * - ss_cold_low
     - 11.242 to 23.967
     - 10.973 to 23.870
     - -5.415 to -1.965
     - 17.110 to 17.862
   * - ss_cold_nom
     - 11.242 to 23.967
     - 10.973 to 23.870
     - -5.415 to -1.965
     - 17.110 to 17.862
   * - ss_hot
     - 18.618 to 25.404
     - 18.545 to 25.395
     - -2.252 to -0.266
     - 44.123 to 68.496
   * - ff_hot_lowv
     - 18.829 to 25.436
     - 18.742 to 25.418
     - -2.691 to -0.550
     - 64.063 to 98.667
   * - ff_cold
     - 34.223 to 44.176
     - 34.141 to 44.170
     - -1.638 to -0.122
     - 87.507 to 150.120
   * - tt_low
     - 25.108 to 32.972
     - 25.035 to 32.965
     - -1.898 to -0.175
     - 61.637 to 101.570
   * - tt_high
     - 25.108 to 32.972
     - 25.035 to 32.965
     - -1.898 to -0.175
     - 61.637 to 101.570
   * - ff_hot_nom
     - 32.463 to 37.865
     - 32.432 to 37.871
     - -0.942 to 0.159
     - 84.570 to 151.870
   * - ff_hot_high
     - 32.463 to 37.865
     - 32.432 to 37.871
     - -0.942 to 0.159
     - 84.570 to 151.870
   * - sf_cold
     - 7.295 to 19.903
     - 6.991 to 19.775
     - -6.111 to -2.571
     - 21.976 to 22.858
   * - fs_cold
     - 15.003 to 27.677
     - 14.759 to 27.604
     - -4.893 to -1.465
     - 25.203 to 26.693
   * - sf_hot
     - 30.128 to 35.651
     - 30.096 to 35.655
     - -0.984 to 0.116
     - 78.195 to 137.680
   * - fs_hot
     - 34.649 to 39.987
     - 34.633 to 40.000
     - -0.506 to 0.407
     - 64.617 to 124.220
   * - fs_hot_high
     - 34.649 to 39.987
     - 34.633 to 40.000
     - -0.506 to 0.407
     - 64.617 to 124.220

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
     - 71.636
     - 78.837
     - 1.468
     - 76.469
     - 23.235
   * - tt vcm=1.05
     - 70.423
     - 80.901
     - 1.616
     - 79.496
     - 25.037
   * - tt vcm=1.2
     - 69.147
     - 82.024
     - 1.691
     - 88.759
     - 26.437
   * - ss_cold vcm=0.9
     - 74.499
     - 69.752
     - 0.610
     - 113.960
     - 22.732
   * - ss_cold vcm=1.05
     - 73.676
     - 69.768
     - 0.616
     - 87.213
     - 22.963
   * - ss_cold vcm=1.2
     - 69.655
     - 70.004
     - 0.616
     - 60.484
     - 22.901
   * - ff_hot vcm=0.9
     - 69.809
     - 79.883
     - 1.781
     - 72.404
     - 24.188
   * - ff_hot vcm=1.05
     - 68.556
     - 81.862
     - 1.997
     - 73.125
     - 25.731
   * - ff_hot vcm=1.2
     - 67.382
     - 83.239
     - 2.182
     - 74.334
     - 26.910
   * - ss_cold_low vcm=0.9
     - 74.499
     - 64.240
     - 0.734
     - 113.960
     - 25.673
   * - ss_cold_low vcm=1.05
     - 73.677
     - 64.219
     - 0.742
     - 87.213
     - 25.933
   * - ss_cold_low vcm=1.2
     - 69.655
     - 64.482
     - 0.743
     - 60.484
     - 25.860
   * - ss_cold_nom vcm=0.9
     - 74.499
     - 67.173
     - 0.668
     - 113.960
     - 24.125
   * - ss_cold_nom vcm=1.05
     - 73.677
     - 67.172
     - 0.675
     - 87.213
     - 24.369
   * - ss_cold_nom vcm=1.2
     - 69.655
     - 67.421
     - 0.676
     - 60.484
     - 24.302
   * - ss_hot vcm=0.9
     - 71.645
     - 79.949
     - 1.038
     - 77.420
     - 20.509
   * - ss_hot vcm=1.05
     - 70.096
     - 80.904
     - 1.117
     - 81.372
     - 22.156
   * - ss_hot vcm=1.2
     - 68.130
     - 81.055
     - 1.142
     - 92.778
     - 23.468
   * - ff_hot_lowv vcm=0.9
     - 69.606
     - 80.494
     - 1.341
     - 76.088
     - 22.696
   * - ff_hot_lowv vcm=1.05
     - 68.080
     - 81.924
     - 1.448
     - 79.876
     - 24.184
   * - ff_hot_lowv vcm=1.2
     - 65.959
     - 82.705
     - 1.498
     - 84.877
     - 25.344
   * - ff_cold vcm=0.9
     - 71.888
     - 79.127
     - 2.171
     - 76.410
     - 26.657
   * - ff_cold vcm=1.05
     - 70.883
     - 82.727
     - 2.454
     - 79.410
     - 28.606
   * - ff_cold vcm=1.2
     - 69.946
     - 84.839
     - 2.616
     - 86.690
     - 30.057
   * - tt_low vcm=0.9
     - 71.636
     - 76.457
     - 1.647
     - 76.469
     - 24.237
   * - tt_low vcm=1.05
     - 70.423
     - 78.613
     - 1.805
     - 79.496
     - 26.073
   * - tt_low vcm=1.2
     - 69.147
     - 79.695
     - 1.882
     - 88.759
     - 27.520
   * - tt_high vcm=0.9
     - 71.636
     - 80.983
     - 1.314
     - 76.469
     - 22.292
   * - tt_high vcm=1.05
     - 70.423
     - 82.972
     - 1.453
     - 79.496
     - 24.063
   * - tt_high vcm=1.2
     - 69.147
     - 84.124
     - 1.526
     - 88.759
     - 25.421
   * - ff_hot_nom vcm=0.9
     - 69.809
     - 82.042
     - 1.579
     - 72.404
     - 23.218
   * - ff_hot_nom vcm=1.05
     - 68.556
     - 83.969
     - 1.776
     - 73.125
     - 24.750
   * - ff_hot_nom vcm=1.2
     - 67.382
     - 85.377
     - 1.946
     - 74.334
     - 25.920
   * - ff_hot_high vcm=0.9
     - 69.809
     - 84.000
     - 1.408
     - 72.404
     - 22.302
   * - ff_hot_high vcm=1.05
     - 68.556
     - 85.900
     - 1.589
     - 73.125
     - 23.824
   * - ff_hot_high vcm=1.2
     - 67.382
     - 87.350
     - 1.746
     - 74.334
     - 24.984
   * - sf_cold vcm=0.9
     - 73.583
     - 68.327
     - 0.801
     - 95.523
     - 25.505
   * - sf_cold vcm=1.05
     - 71.569
     - 68.444
     - 0.808
     - 70.956
     - 25.615
   * - sf_cold vcm=1.2
     - 54.745
     - 70.662
     - 0.739
     - 34.346
     - 24.268
   * - fs_cold vcm=0.9
     - 73.554
     - 70.266
     - 0.900
     - 101.760
     - 25.273
   * - fs_cold vcm=1.05
     - 72.902
     - 70.106
     - 0.904
     - 94.158
     - 26.037
   * - fs_cold vcm=1.2
     - 70.957
     - 70.279
     - 0.908
     - 71.950
     - 26.064
   * - sf_hot vcm=0.9
     - 70.686
     - 81.995
     - 1.470
     - 73.522
     - 22.651
   * - sf_hot vcm=1.05
     - 69.455
     - 83.661
     - 1.646
     - 74.365
     - 24.156
   * - sf_hot vcm=1.2
     - 68.275
     - 84.884
     - 1.791
     - 75.820
     - 25.310
   * - fs_hot vcm=0.9
     - 70.930
     - 81.436
     - 1.361
     - 72.482
     - 21.648
   * - fs_hot vcm=1.05
     - 69.538
     - 83.381
     - 1.543
     - 73.013
     - 23.334
   * - fs_hot vcm=1.2
     - 68.289
     - 84.695
     - 1.700
     - 73.985
     - 24.601
   * - fs_hot_high vcm=0.9
     - 70.930
     - 83.296
     - 1.213
     - 72.482
     - 20.739
   * - fs_hot_high vcm=1.05
     - 69.538
     - 85.145
     - 1.380
     - 73.013
     - 22.412
   * - fs_hot_high vcm=1.2
     - 68.289
     - 86.471
     - 1.524
     - 73.985
     - 23.669

Wake-up
-------

.. list-table::
   :header-rows: 1

   * - corner
     - wake (us)
     - wake to 0.22 mV (us)
     - rise in KICK (mV)
     - excursion (mV)
     - VPRE charge (pC)
     - OUT min (V)
     - BIASR at release (mV)
     - G7 at release (mV)
     - supply (uA)
   * - tt vin=0.9
     - 0.856
     - 0.904
     - 7.196
     - 9.502
     - 2.546
     - 0.857
     - -2.024
     - -2.058
     - 61.650
   * - tt vin=1.05
     - 1.340
     - 1.574
     - 8.893
     - 1.878
     - 2.520
     - 0.858
     - 8.862
     - -39.785
     - 84.313
   * - tt vin=1.2
     - 1.332
     - 1.534
     - 11.004
     - 0.774
     - 2.493
     - 0.859
     - 12.956
     - -56.038
     - 101.580
   * - tt
     - 1.340
     - 1.574
     - 8.893
     - 1.878
     - 2.520
     - 0.858
     - 8.862
     - -39.785
     - 84.313
   * - ss_cold vin=0.9
     - 1.530
     - 1.876
     - 7.327
     - 4.167
     - 3.765
     - 0.844
     - -2.375
     - -0.896
     - 17.138
   * - ss_cold vin=1.05
     - 1.442
     - 1.535
     - 7.531
     - 4.569
     - 3.714
     - 0.845
     - -2.009
     - -1.286
     - 17.564
   * - ss_cold vin=1.2
     - 1.463
     - 1.865
     - 7.760
     - 4.695
     - 3.659
     - 0.846
     - -1.783
     - -1.558
     - 17.890
   * - ss_cold
     - 1.442
     - 1.535
     - 7.531
     - 4.569
     - 3.714
     - 0.845
     - -2.009
     - -1.286
     - 17.564
   * - ff_hot vin=0.9
     - 0.742
     - 1.126
     - 11.386
     - 15.205
     - 1.626
     - 0.854
     - -2.529
     - -2.865
     - 84.576
   * - ff_hot vin=1.05
     - 1.149
     - 1.353
     - 13.782
     - 2.013
     - 1.625
     - 0.855
     - 10.086
     - -56.707
     - 118.350
   * - ff_hot vin=1.2
     - 1.161
     - 1.344
     - 16.851
     - 0.553
     - 1.623
     - 0.856
     - 17.652
     - -95.455
     - 151.870
   * - ff_hot
     - 1.149
     - 1.353
     - 13.782
     - 2.013
     - 1.625
     - 0.855
     - 10.086
     - -56.707
     - 118.350
   * - ss_cold_low vin=0.9
     - 1.326
     - 1.452
     - 8.826
     - 8.036
     - 3.080
     - 0.847
     - -1.705
     - -9.798
     - 17.112
   * - ss_cold_low vin=1.05
     - 1.272
     - 1.356
     - 9.187
     - 4.535
     - 3.035
     - 0.848
     - -2.134
     - -6.682
     - 17.537
   * - ss_cold_low vin=1.2
     - 1.388
     - 1.725
     - 9.574
     - 9.567
     - 2.985
     - 0.850
     - -2.392
     - -4.830
     - 17.863
   * - ss_cold_low
     - 1.272
     - 1.356
     - 9.187
     - 4.535
     - 3.035
     - 0.848
     - -2.134
     - -6.682
     - 17.537
   * - ss_cold_nom vin=0.9
     - 1.435
     - 1.658
     - 8.038
     - 5.269
     - 3.414
     - 0.846
     - -2.461
     - -2.297
     - 17.119
   * - ss_cold_nom vin=1.05
     - 1.405
     - 1.560
     - 8.315
     - 3.649
     - 3.365
     - 0.847
     - -2.266
     - -1.877
     - 17.544
   * - ss_cold_nom vin=1.2
     - 1.573
     - 1.696
     - 8.616
     - 4.228
     - 3.313
     - 0.848
     - -2.162
     - -1.602
     - 17.871
   * - ss_cold_nom
     - 1.405
     - 1.560
     - 8.315
     - 3.649
     - 3.365
     - 0.847
     - -2.266
     - -1.877
     - 17.544
   * - ss_hot vin=0.9
     - 0.983
     - 1.357
     - 16.207
     - 8.936
     - 2.130
     - 0.866
     - -1.864
     - -0.739
     - 44.136
   * - ss_hot vin=1.05
     - 1.583
     - 1.857
     - 19.141
     - 0.027
     - 2.125
     - 0.867
     - 7.379
     - -34.258
     - 58.510
   * - ss_hot vin=1.2
     - 1.572
     - 1.802
     - 22.940
     - 0.029
     - 2.124
     - 0.869
     - 10.026
     - -49.898
     - 68.508
   * - ss_hot
     - 1.583
     - 1.857
     - 19.141
     - 0.027
     - 2.125
     - 0.867
     - 7.379
     - -34.258
     - 58.510
   * - ff_hot_lowv vin=0.9
     - 0.923
     - 1.012
     - 10.507
     - 8.835
     - 2.016
     - 0.869
     - -1.890
     - -2.030
     - 64.080
   * - ff_hot_lowv vin=1.05
     - 1.435
     - 1.681
     - 12.710
     - 1.073
     - 2.004
     - 0.870
     - 7.618
     - -36.904
     - 83.739
   * - ff_hot_lowv vin=1.2
     - 1.444
     - 1.661
     - 15.549
     - 0.024
     - 1.995
     - 0.872
     - 11.429
     - -52.835
     - 98.684
   * - ff_hot_lowv
     - 1.435
     - 1.681
     - 12.710
     - 1.073
     - 2.004
     - 0.870
     - 7.618
     - -36.904
     - 83.739
   * - ff_cold vin=0.9
     - 0.756
     - 0.799
     - 4.346
     - 8.700
     - 3.289
     - 0.835
     - -2.307
     - -2.741
     - 87.522
   * - ff_cold vin=1.05
     - 1.112
     - 1.309
     - 5.731
     - 2.708
     - 3.221
     - 0.835
     - 7.902
     - -41.672
     - 123.080
   * - ff_cold vin=1.2
     - 1.106
     - 1.283
     - 7.303
     - 1.366
     - 3.144
     - 0.835
     - 11.453
     - -57.831
     - 150.140
   * - ff_cold
     - 1.112
     - 1.309
     - 5.731
     - 2.708
     - 3.221
     - 0.835
     - 7.902
     - -41.672
     - 123.080
   * - tt_low vin=0.9
     - 0.690
     - 0.781
     - 8.766
     - 10.719
     - 2.319
     - 0.859
     - -2.093
     - -2.119
     - 61.640
   * - tt_low vin=1.05
     - 1.105
     - 1.299
     - 10.542
     - 1.911
     - 2.299
     - 0.860
     - 8.765
     - -39.816
     - 84.303
   * - tt_low vin=1.2
     - 1.094
     - 1.258
     - 12.748
     - 0.834
     - 2.279
     - 0.861
     - 12.835
     - -56.069
     - 101.570
   * - tt_low
     - 1.105
     - 1.299
     - 10.542
     - 1.911
     - 2.299
     - 0.860
     - 8.765
     - -39.816
     - 84.303
   * - tt_high vin=0.9
     - 1.042
     - 1.144
     - 5.967
     - 8.484
     - 2.789
     - 0.855
     - -1.986
     - -1.907
     - 61.675
   * - tt_high vin=1.05
     - 1.596
     - 1.875
     - 7.607
     - 1.859
     - 2.754
     - 0.856
     - 8.938
     - -39.661
     - 84.339
   * - tt_high vin=1.2
     - 1.591
     - 1.835
     - 9.635
     - 0.724
     - 2.717
     - 0.857
     - 13.057
     - -55.869
     - 101.600
   * - tt_high
     - 1.596
     - 1.875
     - 7.607
     - 1.859
     - 2.754
     - 0.856
     - 8.938
     - -39.661
     - 84.339
   * - ff_hot_nom vin=0.9
     - 0.943
     - 1.294
     - 7.987
     - 13.524
     - 1.720
     - 0.853
     - -2.518
     - -2.665
     - 84.591
   * - ff_hot_nom vin=1.05
     - 1.398
     - 1.645
     - 10.303
     - 2.022
     - 1.714
     - 0.854
     - 10.099
     - -56.485
     - 118.370
   * - ff_hot_nom vin=1.2
     - 1.416
     - 1.639
     - 13.287
     - 0.544
     - 1.710
     - 0.855
     - 17.681
     - -95.220
     - 151.890
   * - ff_hot_nom
     - 1.398
     - 1.645
     - 10.303
     - 2.022
     - 1.714
     - 0.854
     - 10.099
     - -56.485
     - 118.370
   * - ff_hot_high vin=0.9
     - 1.154
     - 1.478
     - 5.787
     - 12.144
     - 1.815
     - 0.852
     - -2.507
     - -2.453
     - 84.624
   * - ff_hot_high vin=1.05
     - 1.670
     - 1.963
     - 8.007
     - 2.010
     - 1.801
     - 0.853
     - 10.120
     - -56.280
     - 118.400
   * - ff_hot_high vin=1.2
     - 1.694
     - 1.962
     - 10.850
     - 0.538
     - 1.792
     - 0.854
     - 17.700
     - -95.035
     - 151.920
   * - ff_hot_high
     - 1.670
     - 1.963
     - 8.007
     - 2.010
     - 1.801
     - 0.853
     - 10.120
     - -56.280
     - 118.400
   * - sf_cold vin=0.9
     - 1.234
     - 1.447
     - 2.994
     - 4.011
     - 3.622
     - 0.862
     - -2.477
     - -2.412
     - 21.987
   * - sf_cold vin=1.05
     - 1.014
     - 1.255
     - 3.036
     - 3.707
     - 3.574
     - 0.863
     - -2.170
     - -2.849
     - 22.471
   * - sf_cold vin=1.2
     - 1.085
     - 1.396
     - 3.101
     - 3.748
     - 3.522
     - 0.864
     - -2.013
     - -3.084
     - 22.869
   * - sf_cold
     - 1.014
     - 1.255
     - 3.036
     - 3.707
     - 3.574
     - 0.863
     - -2.170
     - -2.849
     - 22.471
   * - fs_cold vin=0.9
     - 1.260
     - 1.459
     - 6.559
     - 4.114
     - 3.341
     - 0.849
     - -1.933
     - -2.618
     - 25.213
   * - fs_cold vin=1.05
     - 1.169
     - 1.390
     - 7.220
     - 3.148
     - 3.269
     - 0.850
     - -1.511
     - -2.825
     - 26.196
   * - fs_cold vin=1.2
     - 1.160
     - 1.330
     - 7.559
     - 3.311
     - 3.193
     - 0.852
     - -1.443
     - -2.653
     - 26.703
   * - fs_cold
     - 1.169
     - 1.390
     - 7.220
     - 3.148
     - 3.269
     - 0.850
     - -1.511
     - -2.825
     - 26.196
   * - sf_hot vin=0.9
     - 0.900
     - 1.298
     - 10.500
     - 13.520
     - 1.914
     - 0.848
     - -2.555
     - -2.675
     - 78.213
   * - sf_hot vin=1.05
     - 1.368
     - 1.616
     - 12.830
     - 2.381
     - 1.909
     - 0.849
     - 9.727
     - -55.078
     - 108.300
   * - sf_hot vin=1.2
     - 1.385
     - 1.609
     - 15.811
     - 1.078
     - 1.908
     - 0.850
     - 17.087
     - -92.091
     - 137.700
   * - sf_hot
     - 1.368
     - 1.616
     - 12.830
     - 2.381
     - 1.909
     - 0.849
     - 9.727
     - -55.078
     - 108.300
   * - fs_hot vin=0.9
     - 1.017
     - 1.508
     - 10.192
     - 13.951
     - 1.700
     - 0.857
     - -2.257
     - -2.083
     - 64.635
   * - fs_hot vin=1.05
     - 1.553
     - 1.823
     - 12.360
     - 1.649
     - 1.698
     - 0.858
     - 11.479
     - -59.342
     - 94.333
   * - fs_hot vin=1.2
     - 1.556
     - 1.795
     - 15.221
     - 0.196
     - 1.698
     - 0.860
     - 19.370
     - -100.170
     - 124.230
   * - fs_hot
     - 1.553
     - 1.823
     - 12.360
     - 1.649
     - 1.698
     - 0.858
     - 11.479
     - -59.342
     - 94.333
   * - fs_hot_high vin=0.9
     - 1.253
     - 1.720
     - 7.332
     - 12.535
     - 1.802
     - 0.856
     - -2.243
     - -1.899
     - 64.666
   * - fs_hot_high vin=1.05
     - 1.849
     - 2.167
     - 9.439
     - 1.676
     - 1.794
     - 0.857
     - 11.480
     - -59.118
     - 94.364
   * - fs_hot_high vin=1.2
     - 1.857
     - 2.141
     - 12.255
     - 0.203
     - 1.790
     - 0.859
     - 19.396
     - -99.984
     - 124.260
   * - fs_hot_high
     - 1.849
     - 2.167
     - 9.439
     - 1.676
     - 1.794
     - 0.857
     - 11.480
     - -59.118
     - 94.364

Power-down current
------------------

.. list-table::
   :header-rows: 1

   * - corner
     - sleep current (nA)
   * - tt
     - 1.169
   * - ss_cold
     - 0.982
   * - ff_hot
     - 5.356
   * - ss_cold_low
     - 0.973
   * - ss_cold_nom
     - 0.978
   * - ss_hot
     - 1.536
   * - ff_hot_lowv
     - 3.824
   * - ff_cold
     - 1.053
   * - tt_low
     - 1.173
   * - tt_high
     - 1.178
   * - ff_hot_nom
     - 5.357
   * - ff_hot_high
     - 5.359
   * - sf_cold
     - 0.974
   * - fs_cold
     - 0.947
   * - sf_hot
     - 1.892
   * - fs_hot
     - 6.650
   * - fs_hot_high
     - 6.645

Three conversions
-----------------

.. list-table::
   :header-rows: 1

   * - corner
     - worst error (mV)
   * - tt
     - 0.042
   * - ss_cold
     - 0.100
   * - ff_hot
     - 0.045
   * - ss_cold_low
     - 0.090
   * - ss_cold_nom
     - 0.161
   * - ss_hot
     - 0.122
   * - ff_hot_lowv
     - 0.099
   * - ff_cold
     - 0.040
   * - tt_low
     - 0.035
   * - tt_high
     - 0.132
   * - ff_hot_nom
     - 0.055
   * - ff_hot_high
     - 0.210
   * - sf_cold
     - 0.772
   * - fs_cold
     - 0.067
   * - sf_hot
     - 0.058
   * - fs_hot
     - 0.088
   * - fs_hot_high
     - 0.489

Sensor node behind 100 kOhm
---------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - IN charge (fC)
     - node error (mV)
   * - tt vsense=0.9
     - 19.350
     - 0.132
   * - tt vsense=1.05
     - 18.992
     - 0.112
   * - tt vsense=1.2
     - 22.785
     - 0.094
   * - ss_cold vsense=0.9
     - 17.600
     - 0.151
   * - ss_cold vsense=1.05
     - 24.035
     - 0.002
   * - ss_cold vsense=1.2
     - 31.418
     - 0.042
   * - ff_hot vsense=0.9
     - 18.026
     - 0.106
   * - ff_hot vsense=1.05
     - 19.746
     - 0.102
   * - ff_hot vsense=1.2
     - 22.555
     - 0.108
   * - ss_cold_low vsense=0.9
     - 17.828
     - 0.080
   * - ss_cold_low vsense=1.05
     - 24.108
     - 0.071
   * - ss_cold_low vsense=1.2
     - 31.474
     - 0.124
   * - ss_cold_nom vsense=0.9
     - 17.682
     - 0.110
   * - ss_cold_nom vsense=1.05
     - 24.052
     - 0.038
   * - ss_cold_nom vsense=1.2
     - 31.432
     - 0.087
   * - ss_hot vsense=0.9
     - 16.666
     - 0.131
   * - ss_hot vsense=1.05
     - 20.664
     - 0.092
   * - ss_hot vsense=1.2
     - 28.844
     - 0.059
   * - ff_hot_lowv vsense=0.9
     - 17.318
     - 0.121
   * - ff_hot_lowv vsense=1.05
     - 21.384
     - 0.090
   * - ff_hot_lowv vsense=1.2
     - 32.105
     - 0.067
   * - ff_cold vsense=0.9
     - 24.943
     - 0.140
   * - ff_cold vsense=1.05
     - 20.298
     - 0.133
   * - ff_cold vsense=1.2
     - 21.316
     - 0.123
   * - tt_low vsense=0.9
     - 19.335
     - 0.091
   * - tt_low vsense=1.05
     - 18.994
     - 0.069
   * - tt_low vsense=1.2
     - 22.778
     - 0.047
   * - tt_high vsense=0.9
     - 19.353
     - 0.185
   * - tt_high vsense=1.05
     - 19.012
     - 0.168
   * - tt_high vsense=1.2
     - 22.784
     - 0.154
   * - ff_hot_nom vsense=0.9
     - 18.029
     - 0.157
   * - ff_hot_nom vsense=1.05
     - 19.746
     - 0.157
   * - ff_hot_nom vsense=1.2
     - 22.557
     - 0.171
   * - ff_hot_high vsense=0.9
     - 18.027
     - 0.224
   * - ff_hot_high vsense=1.05
     - 19.754
     - 0.231
   * - ff_hot_high vsense=1.2
     - 22.572
     - 0.253
   * - sf_cold vsense=0.9
     - 19.596
     - 0.009
   * - sf_cold vsense=1.05
     - 25.801
     - 0.069
   * - sf_cold vsense=1.2
     - 37.192
     - 0.088
   * - fs_cold vsense=0.9
     - 20.584
     - 0.356
   * - fs_cold vsense=1.05
     - 22.405
     - 0.025
   * - fs_cold vsense=1.2
     - 29.524
     - 0.031
   * - sf_hot vsense=0.9
     - 17.243
     - 0.131
   * - sf_hot vsense=1.05
     - 19.870
     - 0.124
   * - sf_hot vsense=1.2
     - 26.019
     - 0.130
   * - fs_hot vsense=0.9
     - 22.867
     - 0.188
   * - fs_hot vsense=1.05
     - 19.805
     - 0.192
   * - fs_hot vsense=1.2
     - 21.396
     - 0.209
   * - fs_hot_high vsense=0.9
     - 22.864
     - 0.261
   * - fs_hot_high vsense=1.05
     - 19.806
     - 0.272
   * - fs_hot_high vsense=1.2
     - 21.410
     - 0.300

Static error over the input range
---------------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - spread (mV)
   * - tt
     - 0.060
   * - ss_cold
     - 0.108
   * - ff_hot
     - 0.046
   * - ss_cold_low
     - 0.108
   * - ss_cold_nom
     - 0.108
   * - ss_hot
     - 0.072
   * - ff_hot_lowv
     - 0.094
   * - ff_cold
     - 0.054
   * - tt_low
     - 0.060
   * - tt_high
     - 0.060
   * - ff_hot_nom
     - 0.046
   * - ff_hot_high
     - 0.046
   * - sf_cold
     - 0.771
   * - fs_cold
     - 0.083
   * - sf_hot
     - 0.044
   * - fs_hot
     - 0.034
   * - fs_hot_high
     - 0.034

Output noise estimate
---------------------

.. list-table::
   :header-rows: 1

   * - corner
     - noise (uV rms)
   * - tt
     - 123.510
   * - ss_cold
     - 101.700
   * - ff_hot
     - 149.010
   * - ss_cold_low
     - 117.230
   * - ss_cold_nom
     - 108.880
   * - ss_hot
     - 134.410
   * - ff_hot_lowv
     - 136.250
   * - ff_cold
     - 115.020
   * - tt_low
     - 128.750
   * - tt_high
     - 119.510
   * - ff_hot_nom
     - 144.280
   * - ff_hot_high
     - 140.840
   * - sf_cold
     - 106.510
   * - fs_cold
     - 105.090
   * - sf_hot
     - 144.210
   * - fs_hot
     - 140.730
   * - fs_hot_high
     - 136.650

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
     - 1.256
     - 1.391
     - 0.043
   * - ss_cold_low vin=1.05
     - 20
     - 0.997
     - 1.306
     - 0.086
   * - ss_cold_low vin=1.2
     - 20
     - 1.344
     - 1.418
     - 0.018
   * - ss_cold vin=0.9
     - 20
     - 1.217
     - 1.687
     - 0.161
   * - ss_cold vin=1.05
     - 20
     - 1.371
     - 1.620
     - 0.076
   * - ss_cold vin=1.2
     - 20
     - 1.434
     - 1.769
     - 0.111

Input offset under mismatch
---------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - least (mV)
     - greatest (mV)
     - sigma (mV)
   * - tt
     - 300
     - -9.925
     - 8.540
     - 3.230

Loop gain, CMRR and headroom over the input range
-------------------------------------------------

The gain and CMRR limits, and 5 Ut of drain-source voltage for each pair device, are held here at every common mode of the ac testbench and every input of the follower run, where the rows judge only some of them.

- The loop gain is 65.96 dB at ff_hot_lowv vcm=1.2, against at least 66 dB.
- The loop gain is 54.74 dB at sf_cold vcm=1.2, against at least 66 dB.
- The CMRR is 34.35 dB at sf_cold vcm=1.2, against at least 46 dB.

Misses
------

- Stretch row psrr_100k was missed by ac at tt: 23.23529 dB (at least 30) at tt vcm=0.9; 3 values from 23.235 to 26.437, 3 outside.
- Stretch row wake_time_stretch was missed by wake at tt (--samples 0): 1.340032 us (at most 1) at tt vin=1.05; 3 values from 0.85562 to 1.34, 2 outside.
- Stretch row psrr_100k was missed by ac at ss_cold: 22.73233 dB (at least 30) at ss_cold vcm=0.9; 3 values from 22.732 to 22.963, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ss_cold (--samples 0): 1.529932 us (at most 1) at ss_cold vin=0.9; 3 values from 1.4422 to 1.5299, 3 outside.
- Stretch row psrr_100k was missed by ac at ff_hot: 24.1884 dB (at least 30) at ff_hot vcm=0.9; 3 values from 24.188 to 26.91, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ff_hot (--samples 0): 1.161096 us (at most 1) at ff_hot vin=1.2; 3 values from 0.7422 to 1.1611, 2 outside.
- Stretch row psrr_100k was missed by ac at ss_cold_low: 25.67261 dB (at least 30) at ss_cold_low vcm=0.9; 3 values from 25.673 to 25.933, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ss_cold_low (--samples 0): 1.388134 us (at most 1) at ss_cold_low vin=1.2; 3 values from 1.2719 to 1.3881, 3 outside.
- Stretch row psrr_100k was missed by ac at ss_cold_nom: 24.12542 dB (at least 30) at ss_cold_nom vcm=0.9; 3 values from 24.125 to 24.369, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ss_cold_nom (--samples 0): 1.572535 us (at most 1) at ss_cold_nom vin=1.2; 3 values from 1.4055 to 1.5725, 3 outside.
- Stretch row psrr_100k was missed by ac at ss_hot: 20.50919 dB (at least 30) at ss_hot vcm=0.9; 3 values from 20.509 to 23.468, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ss_hot (--samples 0): 1.58277 us (at most 1) at ss_hot vin=1.05; 3 values from 0.98277 to 1.5828, 2 outside.
- Row kick_rise was missed by wake at ss_hot (--samples 0): 22.93987 mV (at most 20) at ss_hot vin=1.2; 3 values from 16.207 to 22.94, 1 outside.
- Row dc_gain was missed by ac at ff_hot_lowv: 65.95903 dB (at least 66) at ff_hot_lowv vcm=1.2; 3 values from 65.959 to 69.606, 1 outside.
- Stretch row psrr_100k was missed by ac at ff_hot_lowv: 22.69601 dB (at least 30) at ff_hot_lowv vcm=0.9; 3 values from 22.696 to 25.344, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ff_hot_lowv (--samples 0): 1.444342 us (at most 1) at ff_hot_lowv vin=1.2; 3 values from 0.92328 to 1.4443, 2 outside.
- Stretch row psrr_100k was missed by ac at ff_cold: 26.65735 dB (at least 30) at ff_cold vcm=0.9; 3 values from 26.657 to 30.057, 2 outside.
- Stretch row wake_time_stretch was missed by wake at ff_cold (--samples 0): 1.111631 us (at most 1) at ff_cold vin=1.05; 3 values from 0.7561 to 1.1116, 2 outside.
- Stretch row psrr_100k was missed by ac at tt_low: 24.23714 dB (at least 30) at tt_low vcm=0.9; 3 values from 24.237 to 27.52, 3 outside.
- Stretch row wake_time_stretch was missed by wake at tt_low (--samples 0): 1.104835 us (at most 1) at tt_low vin=1.05; 3 values from 0.68966 to 1.1048, 2 outside.
- Stretch row psrr_100k was missed by ac at tt_high: 22.29199 dB (at least 30) at tt_high vcm=0.9; 3 values from 22.292 to 25.421, 3 outside.
- Stretch row wake_time_stretch was missed by wake at tt_high (--samples 0): 1.595842 us (at most 1) at tt_high vin=1.05; 3 values from 1.042 to 1.5958, 3 outside.
- Stretch row psrr_100k was missed by ac at ff_hot_nom: 23.21831 dB (at least 30) at ff_hot_nom vcm=0.9; 3 values from 23.218 to 25.92, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ff_hot_nom (--samples 0): 1.415887 us (at most 1) at ff_hot_nom vin=1.2; 3 values from 0.94262 to 1.4159, 2 outside.
- Stretch row psrr_100k was missed by ac at ff_hot_high: 22.30247 dB (at least 30) at ff_hot_high vcm=0.9; 3 values from 22.302 to 24.984, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ff_hot_high (--samples 0): 1.69409 us (at most 1) at ff_hot_high vin=1.2; 3 values from 1.1537 to 1.6941, 3 outside.
- Row sensor_error_fine was missed by sensor at ff_hot_high: 0.253 mV (at most 0.22) at ff_hot_high vsense=1.2; 3 values from 0.2238 to 0.253, 3 outside.
- Row dc_gain was missed by ac at sf_cold: 54.74455 dB (at least 66) at sf_cold vcm=1.2; 3 values from 54.745 to 73.583, 1 outside.
- Row cmrr was missed by ac at sf_cold: 34.34616 dB (at least 46) at sf_cold vcm=1.2; 3 values from 34.346 to 95.523, 1 outside.
- Stretch row psrr_100k was missed by ac at sf_cold: 24.26834 dB (at least 30) at sf_cold vcm=1.2; 3 values from 24.268 to 25.615, 3 outside.
- Stretch row wake_time_stretch was missed by wake at sf_cold (--samples 0): 1.233639 us (at most 1) at sf_cold vin=0.9; 3 values from 1.0138 to 1.2336, 3 outside.
- Row static_spread was missed by static at sf_cold: 0.7707693 mV (at most 0.11) at sf_cold.
- Stretch row psrr_100k was missed by ac at fs_cold: 25.27302 dB (at least 30) at fs_cold vcm=0.9; 3 values from 25.273 to 26.064, 3 outside.
- Stretch row wake_time_stretch was missed by wake at fs_cold (--samples 0): 1.260288 us (at most 1) at fs_cold vin=0.9; 3 values from 1.1602 to 1.2603, 3 outside.
- Row sensor_error_fine was missed by sensor at fs_cold: 0.3559 mV (at most 0.22) at fs_cold vsense=0.9; 3 values from 0.025 to 0.3559, 1 outside.
- Stretch row psrr_100k was missed by ac at sf_hot: 22.65056 dB (at least 30) at sf_hot vcm=0.9; 3 values from 22.651 to 25.31, 3 outside.
- Stretch row wake_time_stretch was missed by wake at sf_hot (--samples 0): 1.385011 us (at most 1) at sf_hot vin=1.2; 3 values from 0.90026 to 1.385, 2 outside.
- Stretch row psrr_100k was missed by ac at fs_hot: 21.6485 dB (at least 30) at fs_hot vcm=0.9; 3 values from 21.648 to 24.601, 3 outside.
- Stretch row wake_time_stretch was missed by wake at fs_hot (--samples 0): 1.55589 us (at most 1) at fs_hot vin=1.2; 3 values from 1.0168 to 1.5559, 3 outside.
- Stretch row psrr_100k was missed by ac at fs_hot_high: 20.73931 dB (at least 30) at fs_hot_high vcm=0.9; 3 values from 20.739 to 23.669, 3 outside.
- Stretch row wake_time_stretch was missed by wake at fs_hot_high (--samples 0): 1.856721 us (at most 1) at fs_hot_high vin=1.2; 3 values from 1.2528 to 1.8567, 3 outside.
- Row wake_time_fine was missed by wake at fs_hot_high (--samples 0): 2.167028 us (at most 2) at fs_hot_high vin=1.05; 3 values from 1.7198 to 2.167, 2 outside.
- Row sensor_error_fine was missed by sensor at fs_hot_high: 0.3 mV (at most 0.22) at fs_hot_high vsense=1.2; 3 values from 0.2605 to 0.3, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ss_cold_low (--samples 20): 1.388134 us (at most 1) at ss_cold_low vin=1.2; 3 values from 1.2719 to 1.3881, 3 outside.
- Row wake_excursion_mismatch was missed by wake at ss_cold_low (--samples 20): 22.53108 mV (at most 20) at ss_cold_low vin=0.9 sample 15; 60 values from 0.12669 to 22.531, 1 outside.
- Stretch row wake_time_stretch was missed by wake at ss_cold (--samples 20): 1.529932 us (at most 1) at ss_cold vin=0.9; 3 values from 1.4422 to 1.5299, 3 outside.
