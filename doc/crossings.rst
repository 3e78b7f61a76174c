Corner crossings
================

This record was written by ``make corners`` on 2026-12-25 at commit 42b1cda. The runs simulated every block from its extracted layout. A row verdict is listed under Misses only at the corners where the row holds.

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
     - 25.270 to 33.113
     - 25.198 to 33.107
     - -1.878 to -0.167
     - 56.394 to 94.265
   * - ss_cold
     - 11.413 to 24.137
     - 11.145 to 24.041
     - -5.373 to -1.934
     - 14.984 to 15.725
   * - ff_hot
     - 32.596 to 37.991
     - 32.566 to 37.996
     - -0.932 to 0.163
     - 77.583 to 140.830
   * - ss_cold_low
     - 11.413 to 24.137
     - 11.145 to 24.041
     - -5.373 to -1.934
     - 14.984 to 15.725
   * - ss_cold_nom
     - 11.413 to 24.137
     - 11.145 to 24.041
     - -5.373 to -1.934
     - 14.984 to 15.725
   * - ss_hot
     - 18.743 to 25.512
     - 18.671 to 25.504
     - -2.231 to -0.258
     - 40.506 to 63.654
   * - ff_hot_lowv
     - 18.980 to 25.567
     - 18.893 to 25.550
     - -2.667 to -0.540
     - 58.857 to 91.717
   * - ff_cold
     - 34.454 to 44.374
     - 34.373 to 44.368
     - -1.617 to -0.114
     - 79.770 to 139.240
   * - tt_low
     - 25.270 to 33.113
     - 25.198 to 33.107
     - -1.878 to -0.167
     - 56.394 to 94.265
   * - tt_high
     - 25.270 to 33.113
     - 25.198 to 33.107
     - -1.878 to -0.167
     - 56.394 to 94.265
   * - ff_hot_nom
     - 32.596 to 37.991
     - 32.566 to 37.996
     - -0.932 to 0.163
     - 77.583 to 140.830
   * - ff_hot_high
     - 32.596 to 37.991
     - 32.566 to 37.996
     - -0.932 to 0.163
     - 77.583 to 140.830
   * - sf_cold
     - 7.434 to 20.050
     - 7.132 to 19.923
     - -6.074 to -2.542
     - 19.055 to 19.920
   * - fs_cold
     - 15.245 to 27.914
     - 15.004 to 27.843
     - -4.838 to -1.426
     - 22.691 to 24.194
   * - sf_hot
     - 30.223 to 35.739
     - 30.191 to 35.743
     - -0.977 to 0.119
     - 71.699 to 127.570
   * - fs_hot
     - 34.796 to 40.126
     - 34.780 to 40.139
     - -0.496 to 0.412
     - 59.271 to 115.280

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
     - 71.620
     - 95.402
     - 1.575
     - 76.383
     - 24.456
   * - tt vcm=1.05
     - 70.406
     - 93.606
     - 1.788
     - 79.355
     - 26.319
   * - tt vcm=1.2
     - 69.131
     - 91.391
     - 1.921
     - 88.154
     - 27.801
   * - ss_cold vcm=0.9
     - 74.481
     - 70.325
     - 0.693
     - 115.530
     - 24.985
   * - ss_cold vcm=1.05
     - 73.667
     - 70.075
     - 0.703
     - 87.519
     - 25.265
   * - ss_cold vcm=1.2
     - 69.780
     - 70.305
     - 0.705
     - 61.039
     - 25.212
   * - ff_hot vcm=0.9
     - 69.791
     - 97.896
     - 1.911
     - 72.279
     - 25.342
   * - ff_hot vcm=1.05
     - 68.538
     - 97.511
     - 2.192
     - 73.019
     - 26.907
   * - ff_hot vcm=1.2
     - 67.363
     - 97.264
     - 2.441
     - 74.225
     - 28.108
   * - ss_cold_low vcm=0.9
     - 74.481
     - 63.276
     - 0.826
     - 115.530
     - 28.058
   * - ss_cold_low vcm=1.05
     - 73.667
     - 62.981
     - 0.838
     - 87.519
     - 28.380
   * - ss_cold_low vcm=1.2
     - 69.780
     - 63.236
     - 0.840
     - 61.039
     - 28.307
   * - ss_cold_nom vcm=0.9
     - 74.481
     - 66.978
     - 0.757
     - 115.530
     - 26.425
   * - ss_cold_nom vcm=1.05
     - 73.667
     - 66.705
     - 0.768
     - 87.519
     - 26.724
   * - ss_cold_nom vcm=1.2
     - 69.780
     - 66.949
     - 0.769
     - 61.039
     - 26.662
   * - ss_hot vcm=0.9
     - 71.625
     - 91.580
     - 1.094
     - 77.237
     - 21.733
   * - ss_hot vcm=1.05
     - 70.075
     - 89.280
     - 1.216
     - 81.118
     - 23.449
   * - ss_hot vcm=1.2
     - 68.119
     - 86.585
     - 1.278
     - 94.634
     - 24.855
   * - ff_hot_lowv vcm=0.9
     - 69.584
     - 94.893
     - 1.446
     - 75.882
     - 23.916
   * - ff_hot_lowv vcm=1.05
     - 68.058
     - 93.308
     - 1.604
     - 79.581
     - 25.460
   * - ff_hot_lowv vcm=1.2
     - 65.958
     - 91.347
     - 1.697
     - 86.284
     - 26.697
   * - ff_cold vcm=0.9
     - 71.874
     - 100.640
     - 2.499
     - 76.332
     - 27.885
   * - ff_cold vcm=1.05
     - 70.866
     - 99.876
     - 2.912
     - 79.273
     - 29.894
   * - ff_cold vcm=1.2
     - 69.926
     - 98.276
     - 3.159
     - 86.267
     - 31.432
   * - tt_low vcm=0.9
     - 71.620
     - 91.862
     - 1.739
     - 76.383
     - 25.453
   * - tt_low vcm=1.05
     - 70.406
     - 89.962
     - 1.966
     - 79.355
     - 27.348
   * - tt_low vcm=1.2
     - 69.131
     - 87.593
     - 2.107
     - 88.154
     - 28.878
   * - tt_high vcm=0.9
     - 71.620
     - 98.530
     - 1.436
     - 76.383
     - 23.517
   * - tt_high vcm=1.05
     - 70.406
     - 96.893
     - 1.637
     - 79.355
     - 25.352
   * - tt_high vcm=1.2
     - 69.131
     - 94.853
     - 1.758
     - 88.154
     - 26.793
   * - ff_hot_nom vcm=0.9
     - 69.791
     - 101.270
     - 1.730
     - 72.279
     - 24.379
   * - ff_hot_nom vcm=1.05
     - 68.538
     - 101.040
     - 1.993
     - 73.019
     - 25.936
   * - ff_hot_nom vcm=1.2
     - 67.363
     - 100.990
     - 2.227
     - 74.225
     - 27.128
   * - ff_hot_high vcm=0.9
     - 69.791
     - 104.270
     - 1.574
     - 72.279
     - 23.469
   * - ff_hot_high vcm=1.05
     - 68.538
     - 104.250
     - 1.827
     - 73.019
     - 25.017
   * - ff_hot_high vcm=1.2
     - 67.363
     - 104.430
     - 2.050
     - 74.225
     - 26.202
   * - sf_cold vcm=0.9
     - 73.570
     - 68.602
     - 0.909
     - 95.848
     - 27.718
   * - sf_cold vcm=1.05
     - 71.603
     - 68.561
     - 0.919
     - 71.341
     - 27.859
   * - sf_cold vcm=1.2
     - 55.222
     - 70.693
     - 0.847
     - 34.943
     - 26.486
   * - fs_cold vcm=0.9
     - 73.522
     - 72.516
     - 1.015
     - 100.540
     - 27.193
   * - fs_cold vcm=1.05
     - 72.871
     - 70.922
     - 1.035
     - 94.574
     - 28.166
   * - fs_cold vcm=1.2
     - 70.982
     - 71.023
     - 1.042
     - 72.507
     - 28.206
   * - sf_hot vcm=0.9
     - 70.674
     - 99.409
     - 1.585
     - 73.369
     - 23.815
   * - sf_hot vcm=1.05
     - 69.443
     - 98.980
     - 1.822
     - 74.244
     - 25.346
   * - sf_hot vcm=1.2
     - 68.263
     - 98.710
     - 2.022
     - 75.702
     - 26.525
   * - fs_hot vcm=0.9
     - 70.909
     - 100.020
     - 1.448
     - 72.383
     - 22.803
   * - fs_hot vcm=1.05
     - 69.517
     - 99.401
     - 1.688
     - 72.925
     - 24.516
   * - fs_hot vcm=1.2
     - 68.267
     - 99.095
     - 1.899
     - 73.892
     - 25.807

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
     - 0.772
     - 3.871
     - 1.250
     - 0.854
     - -1.498
     - -0.972
     - 56.397
   * - tt vin=1.05
     - 0.975
     - 0.037
     - 1.257
     - 0.854
     - 11.407
     - -45.858
     - 77.817
   * - tt vin=1.2
     - 0.978
     - 0.036
     - 1.831
     - 0.855
     - 17.428
     - -69.919
     - 94.267
   * - tt
     - 0.975
     - 0.037
     - 1.257
     - 0.854
     - 11.407
     - -45.858
     - 77.817
   * - ss_cold vin=0.9
     - 0.848
     - 5.011
     - 1.679
     - 0.816
     - -1.517
     - -0.434
     - 14.989
   * - ss_cold vin=1.05
     - 1.356
     - 3.821
     - 1.688
     - 0.817
     - -0.952
     - -1.354
     - 15.409
   * - ss_cold vin=1.2
     - 1.470
     - 3.740
     - 1.705
     - 0.818
     - -0.683
     - -1.731
     - 15.730
   * - ss_cold
     - 1.356
     - 3.821
     - 1.688
     - 0.817
     - -0.952
     - -1.354
     - 15.409
   * - ff_hot vin=0.9
     - 0.748
     - 9.319
     - 0.923
     - 0.863
     - -1.785
     - -0.820
     - 77.584
   * - ff_hot vin=1.05
     - 0.830
     - 0.045
     - 1.430
     - 0.864
     - 12.526
     - -61.630
     - 109.300
   * - ff_hot vin=1.2
     - 0.841
     - 0.042
     - 2.842
     - 0.864
     - 21.968
     - -108.600
     - 140.830
   * - ff_hot
     - 0.830
     - 0.045
     - 1.430
     - 0.864
     - 12.526
     - -61.630
     - 109.300
   * - ss_cold_low vin=0.9
     - 0.876
     - 7.487
     - 1.679
     - 0.816
     - -6.326
     - 12.139
     - 14.984
   * - ss_cold_low vin=1.05
     - 1.141
     - 8.275
     - 1.684
     - 0.816
     - -5.674
     - 10.770
     - 15.405
   * - ss_cold_low vin=1.2
     - 1.200
     - 13.521
     - 1.691
     - 0.817
     - -5.294
     - 10.064
     - 15.726
   * - ss_cold_low
     - 1.141
     - 8.275
     - 1.684
     - 0.816
     - -5.674
     - 10.770
     - 15.405
   * - ss_cold_nom vin=0.9
     - 0.905
     - 4.201
     - 1.688
     - 0.816
     - -2.575
     - 2.351
     - 14.985
   * - ss_cold_nom vin=1.05
     - 1.292
     - 4.070
     - 1.694
     - 0.817
     - -1.954
     - 1.325
     - 15.406
   * - ss_cold_nom vin=1.2
     - 1.364
     - 6.541
     - 1.706
     - 0.817
     - -1.680
     - 0.830
     - 15.726
   * - ss_cold_nom
     - 1.292
     - 4.070
     - 1.694
     - 0.817
     - -1.954
     - 1.325
     - 15.406
   * - ss_hot vin=0.9
     - 0.901
     - 3.030
     - 1.321
     - 0.858
     - -1.263
     - -1.187
     - 40.508
   * - ss_hot vin=1.05
     - 1.175
     - 0.040
     - 1.331
     - 0.859
     - 11.309
     - -46.717
     - 54.105
   * - ss_hot vin=1.2
     - 1.182
     - 0.040
     - 1.853
     - 0.861
     - 17.325
     - -70.966
     - 63.656
   * - ss_hot
     - 1.175
     - 0.040
     - 1.331
     - 0.859
     - 11.309
     - -46.717
     - 54.105
   * - ff_hot_lowv vin=0.9
     - 0.830
     - 4.059
     - 1.105
     - 0.864
     - -1.415
     - -0.864
     - 58.860
   * - ff_hot_lowv vin=1.05
     - 1.058
     - 0.037
     - 1.120
     - 0.865
     - 10.073
     - -42.874
     - 77.463
   * - ff_hot_lowv vin=1.2
     - 1.075
     - 0.035
     - 1.845
     - 0.866
     - 15.958
     - -66.528
     - 91.720
   * - ff_hot_lowv
     - 1.058
     - 0.037
     - 1.120
     - 0.865
     - 10.073
     - -42.874
     - 77.463
   * - ff_cold vin=0.9
     - 0.638
     - 4.618
     - 1.170
     - 0.844
     - -1.556
     - -0.978
     - 79.772
   * - ff_cold vin=1.05
     - 0.800
     - 0.768
     - 1.171
     - 0.844
     - 9.696
     - -43.585
     - 113.410
   * - ff_cold vin=1.2
     - 0.805
     - 0.032
     - 1.175
     - 0.844
     - 14.263
     - -64.395
     - 139.250
   * - ff_cold
     - 0.800
     - 0.768
     - 1.171
     - 0.844
     - 9.696
     - -43.585
     - 113.410
   * - tt_low vin=0.9
     - 0.661
     - 4.126
     - 1.275
     - 0.853
     - -1.536
     - -0.821
     - 56.395
   * - tt_low vin=1.05
     - 0.796
     - 0.048
     - 1.284
     - 0.853
     - 11.405
     - -45.862
     - 77.816
   * - tt_low vin=1.2
     - 0.795
     - 0.047
     - 1.757
     - 0.855
     - 17.371
     - -69.993
     - 94.265
   * - tt_low
     - 0.796
     - 0.048
     - 1.284
     - 0.853
     - 11.405
     - -45.862
     - 77.816
   * - tt_high vin=0.9
     - 0.895
     - 3.800
     - 1.220
     - 0.855
     - -1.496
     - -0.854
     - 56.402
   * - tt_high vin=1.05
     - 1.170
     - 0.029
     - 1.225
     - 0.856
     - 11.539
     - -45.776
     - 77.823
   * - tt_high vin=1.2
     - 1.177
     - 0.028
     - 1.971
     - 0.857
     - 17.500
     - -69.836
     - 94.272
   * - tt_high
     - 1.170
     - 0.029
     - 1.225
     - 0.856
     - 11.539
     - -45.776
     - 77.823
   * - ff_hot_nom vin=0.9
     - 0.881
     - 9.267
     - 0.902
     - 0.864
     - -1.791
     - -0.740
     - 77.586
   * - ff_hot_nom vin=1.05
     - 1.015
     - 0.036
     - 1.375
     - 0.865
     - 12.543
     - -61.552
     - 109.310
   * - ff_hot_nom vin=1.2
     - 1.028
     - 0.033
     - 3.335
     - 0.865
     - 21.997
     - -108.520
     - 140.830
   * - ff_hot_nom
     - 1.015
     - 0.036
     - 1.375
     - 0.865
     - 12.543
     - -61.552
     - 109.310
   * - ff_hot_high vin=0.9
     - 1.028
     - 9.384
     - 0.871
     - 0.866
     - -1.809
     - -0.670
     - 77.594
   * - ff_hot_high vin=1.05
     - 1.218
     - 0.029
     - 1.375
     - 0.866
     - 12.565
     - -61.491
     - 109.310
   * - ff_hot_high vin=1.2
     - 1.234
     - 0.026
     - 3.937
     - 0.866
     - 22.040
     - -108.470
     - 140.840
   * - ff_hot_high
     - 1.218
     - 0.029
     - 1.375
     - 0.866
     - 12.565
     - -61.491
     - 109.310
   * - sf_cold vin=0.9
     - 0.627
     - 4.919
     - 1.758
     - 0.838
     - -1.626
     - -0.710
     - 19.056
   * - sf_cold vin=1.05
     - 1.080
     - 3.528
     - 1.768
     - 0.839
     - -1.155
     - -1.473
     - 19.532
   * - sf_cold vin=1.2
     - 1.135
     - 3.488
     - 1.784
     - 0.840
     - -0.920
     - -1.863
     - 19.921
   * - sf_cold
     - 1.080
     - 3.528
     - 1.768
     - 0.839
     - -1.155
     - -1.473
     - 19.532
   * - fs_cold vin=0.9
     - 0.657
     - 4.265
     - 1.431
     - 0.814
     - -1.376
     - -0.710
     - 22.692
   * - fs_cold vin=1.05
     - 0.886
     - 2.462
     - 1.432
     - 0.815
     - -0.225
     - -2.844
     - 23.693
   * - fs_cold vin=1.2
     - 0.919
     - 2.097
     - 1.445
     - 0.816
     - 0.068
     - -3.442
     - 24.195
   * - fs_cold
     - 0.886
     - 2.462
     - 1.432
     - 0.815
     - -0.225
     - -2.844
     - 23.693
   * - sf_hot vin=0.9
     - 0.855
     - 8.140
     - 1.065
     - 0.861
     - -1.747
     - -0.877
     - 71.702
   * - sf_hot vin=1.05
     - 1.000
     - 0.038
     - 1.087
     - 0.861
     - 12.267
     - -60.129
     - 99.944
   * - sf_hot vin=1.2
     - 1.014
     - 0.035
     - 2.414
     - 0.862
     - 21.474
     - -105.110
     - 127.570
   * - sf_hot
     - 1.000
     - 0.038
     - 1.087
     - 0.861
     - 12.267
     - -60.129
     - 99.944
   * - fs_hot vin=0.9
     - 0.996
     - 8.570
     - 0.904
     - 0.865
     - -1.709
     - -0.710
     - 59.274
   * - fs_hot vin=1.05
     - 1.132
     - 0.035
     - 1.562
     - 0.866
     - 13.906
     - -65.959
     - 87.163
   * - fs_hot vin=1.2
     - 1.136
     - 0.033
     - 3.600
     - 0.866
     - 23.983
     - -116.850
     - 115.280
   * - fs_hot
     - 1.132
     - 0.035
     - 1.562
     - 0.866
     - 13.906
     - -65.959
     - 87.163

Power-down current
------------------

.. list-table::
   :header-rows: 1

   * - corner
     - sleep current (nA)
   * - tt
     - 0.895
   * - ss_cold
     - 0.637
   * - ff_hot
     - 1.313
   * - ss_cold_low
     - 0.637
   * - ss_cold_nom
     - 0.637
   * - ss_hot
     - 1.013
   * - ff_hot_lowv
     - 1.117
   * - ff_cold
     - 0.808
   * - tt_low
     - 0.896
   * - tt_high
     - 0.892
   * - ff_hot_nom
     - 1.312
   * - ff_hot_high
     - 1.309
   * - sf_cold
     - 0.632
   * - fs_cold
     - 0.657
   * - sf_hot
     - 1.327
   * - fs_hot
     - 1.232

Three conversions
-----------------

.. list-table::
   :header-rows: 1

   * - corner
     - worst error (mV)
   * - tt
     - 0.040
   * - ss_cold
     - 0.094
   * - ff_hot
     - 0.035
   * - ss_cold_low
     - 0.076
   * - ss_cold_nom
     - 0.096
   * - ss_hot
     - 0.052
   * - ff_hot_lowv
     - 0.081
   * - ff_cold
     - 0.044
   * - tt_low
     - 0.044
   * - tt_high
     - 0.037
   * - ff_hot_nom
     - 0.041
   * - ff_hot_high
     - 0.049
   * - sf_cold
     - 0.732
   * - fs_cold
     - 0.074
   * - sf_hot
     - 0.042
   * - fs_hot
     - 0.061

Sensor node behind 100 kOhm
---------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - IN charge (fC)
     - node error (mV)
   * - tt
     - 31.393
     - 0.253
   * - ss_cold
     - 28.239
     - 0.067
   * - ff_hot
     - 34.190
     - 0.319
   * - ss_cold_low
     - 28.247
     - 0.119
   * - ss_cold_nom
     - 28.239
     - 0.095
   * - ss_hot
     - 30.539
     - 0.223
   * - ff_hot_lowv
     - 31.654
     - 0.246
   * - ff_cold
     - 32.433
     - 0.270
   * - tt_low
     - 31.417
     - 0.268
   * - tt_high
     - 31.377
     - 0.235
   * - ff_hot_nom
     - 34.158
     - 0.305
   * - ff_hot_high
     - 34.136
     - 0.287
   * - sf_cold
     - 29.702
     - 0.115
   * - fs_cold
     - 28.165
     - 0.109
   * - sf_hot
     - 34.621
     - 0.311
   * - fs_hot
     - 32.562
     - 0.281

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
     - 0.716
     - 1.194
     - 0.113
   * - ss_cold_low vin=1.05
     - 20
     - 1.112
     - 1.170
     - 0.015
   * - ss_cold_low vin=1.2
     - 20
     - 1.172
     - 1.489
     - 0.096
   * - ss_cold vin=0.9
     - 20
     - 0.592
     - 1.166
     - 0.147
   * - ss_cold vin=1.05
     - 20
     - 1.120
     - 1.478
     - 0.118
   * - ss_cold vin=1.2
     - 20
     - 1.196
     - 1.572
     - 0.116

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
     - -8.821
     - 11.383
     - 3.130

Loop gain, CMRR and headroom over the input range
-------------------------------------------------

The gain and CMRR limits, and 5 Ut of drain-source voltage for each pair device, are held here at every common mode of the ac testbench and every input of the follower run, where the rows judge only some of them.

- The loop gain is 65.96 dB at ff_hot_lowv vcm=1.2, against at least 66 dB.
- The loop gain is 55.22 dB at sf_cold vcm=1.2, against at least 66 dB.
- The CMRR is 34.94 dB at sf_cold vcm=1.2, against at least 46 dB.

Misses
------

- Stretch row psrr_100k was missed by ac at tt: 24.456 dB (at least 30) at tt vcm=0.9; 3 values from 24.456 to 27.801, 3 outside.
- Stretch row psrr_100k was missed by ac at ss_cold: 24.98462 dB (at least 30) at ss_cold vcm=0.9; 3 values from 24.985 to 25.265, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ss_cold (--samples 0): 1.470131 us (at most 1) at ss_cold vin=1.2; 3 values from 0.84846 to 1.4701, 2 outside.
- Stretch row psrr_100k was missed by ac at ff_hot: 25.34163 dB (at least 30) at ff_hot vcm=0.9; 3 values from 25.342 to 28.108, 3 outside.
- Stretch row psrr_100k was missed by ac at ss_cold_low: 28.05838 dB (at least 30) at ss_cold_low vcm=0.9; 3 values from 28.058 to 28.38, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ss_cold_low (--samples 0): 1.200211 us (at most 1) at ss_cold_low vin=1.2; 3 values from 0.87596 to 1.2002, 2 outside.
- Stretch row psrr_100k was missed by ac at ss_cold_nom: 26.42541 dB (at least 30) at ss_cold_nom vcm=0.9; 3 values from 26.425 to 26.724, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ss_cold_nom (--samples 0): 1.364443 us (at most 1) at ss_cold_nom vin=1.2; 3 values from 0.90509 to 1.3644, 2 outside.
- Stretch row psrr_100k was missed by ac at ss_hot: 21.7328 dB (at least 30) at ss_hot vcm=0.9; 3 values from 21.733 to 24.855, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ss_hot (--samples 0): 1.182036 us (at most 1) at ss_hot vin=1.2; 3 values from 0.9013 to 1.182, 2 outside.
- Row dc_gain was missed by ac at ff_hot_lowv: 65.95795 dB (at least 66) at ff_hot_lowv vcm=1.2; 3 values from 65.958 to 69.584, 1 outside.
- Stretch row psrr_100k was missed by ac at ff_hot_lowv: 23.91591 dB (at least 30) at ff_hot_lowv vcm=0.9; 3 values from 23.916 to 26.697, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ff_hot_lowv (--samples 0): 1.075439 us (at most 1) at ff_hot_lowv vin=1.2; 3 values from 0.83008 to 1.0754, 2 outside.
- Stretch row psrr_100k was missed by ac at ff_cold: 27.88467 dB (at least 30) at ff_cold vcm=0.9; 3 values from 27.885 to 31.432, 2 outside.
- Stretch row psrr_100k was missed by ac at tt_low: 25.45279 dB (at least 30) at tt_low vcm=0.9; 3 values from 25.453 to 28.878, 3 outside.
- Stretch row psrr_100k was missed by ac at tt_high: 23.51652 dB (at least 30) at tt_high vcm=0.9; 3 values from 23.517 to 26.793, 3 outside.
- Stretch row wake_time_stretch was missed by wake at tt_high (--samples 0): 1.177479 us (at most 1) at tt_high vin=1.2; 3 values from 0.89529 to 1.1775, 2 outside.
- Stretch row psrr_100k was missed by ac at ff_hot_nom: 24.37921 dB (at least 30) at ff_hot_nom vcm=0.9; 3 values from 24.379 to 27.128, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ff_hot_nom (--samples 0): 1.028474 us (at most 1) at ff_hot_nom vin=1.2; 3 values from 0.88131 to 1.0285, 2 outside.
- Stretch row psrr_100k was missed by ac at ff_hot_high: 23.46878 dB (at least 30) at ff_hot_high vcm=0.9; 3 values from 23.469 to 26.202, 3 outside.
- Stretch row wake_time_stretch was missed by wake at ff_hot_high (--samples 0): 1.234445 us (at most 1) at ff_hot_high vin=1.2; 3 values from 1.0277 to 1.2344, 3 outside.
- Row dc_gain was missed by ac at sf_cold: 55.22154 dB (at least 66) at sf_cold vcm=1.2; 3 values from 55.222 to 73.57, 1 outside.
- Row cmrr was missed by ac at sf_cold: 34.94325 dB (at least 46) at sf_cold vcm=1.2; 3 values from 34.943 to 95.848, 1 outside.
- Stretch row psrr_100k was missed by ac at sf_cold: 26.48579 dB (at least 30) at sf_cold vcm=1.2; 3 values from 26.486 to 27.859, 3 outside.
- Stretch row wake_time_stretch was missed by wake at sf_cold (--samples 0): 1.135296 us (at most 1) at sf_cold vin=1.2; 3 values from 0.62666 to 1.1353, 2 outside.
- Stretch row psrr_100k was missed by ac at fs_cold: 27.19294 dB (at least 30) at fs_cold vcm=0.9; 3 values from 27.193 to 28.206, 3 outside.
- Stretch row psrr_100k was missed by ac at sf_hot: 23.81475 dB (at least 30) at sf_hot vcm=0.9; 3 values from 23.815 to 26.525, 3 outside.
- Stretch row wake_time_stretch was missed by wake at sf_hot (--samples 0): 1.014302 us (at most 1) at sf_hot vin=1.2; 3 values from 0.85523 to 1.0143, 2 outside.
- Stretch row psrr_100k was missed by ac at fs_hot: 22.8033 dB (at least 30) at fs_hot vcm=0.9; 3 values from 22.803 to 25.807, 3 outside.
- Stretch row wake_time_stretch was missed by wake at fs_hot (--samples 0): 1.135742 us (at most 1) at fs_hot vin=1.2; 3 values from 0.99569 to 1.1357, 2 outside.
- Stretch row wake_time_stretch was missed by wake at ss_cold_low (--samples 20): 1.200211 us (at most 1) at ss_cold_low vin=1.2; 3 values from 0.87596 to 1.2002, 2 outside.
- Stretch row wake_time_stretch was missed by wake at ss_cold (--samples 20): 1.470131 us (at most 1) at ss_cold vin=1.2; 3 values from 0.84846 to 1.4701, 2 outside.
