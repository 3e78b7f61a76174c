Corner crossings
================

This record was written by ``make corners`` on 2026-12-25 at commit 1fcfd77. The runs simulated pb_sleep, pb_kick from their netlists, and every other block from its extracted layout. A row verdict is listed under Misses only at the corners where the row holds.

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
     - 24.724 to 32.695
     - 24.931 to 32.967
     - 5.356 to 7.039
     - 53.714 to 87.390
   * - ss_cold
     - 10.666 to 23.362
     - 10.701 to 23.570
     - 0.692 to 4.186
     - 13.680 to 14.330
   * - ff_hot
     - 32.430 to 37.845
     - 32.655 to 38.097
     - 6.946 to 7.776
     - 72.086 to 129.830
   * - ss_cold_low
     - 10.666 to 23.362
     - 10.701 to 23.570
     - 0.692 to 4.186
     - 13.680 to 14.330
   * - ss_cold_nom
     - 10.666 to 23.362
     - 10.701 to 23.570
     - 0.692 to 4.186
     - 13.680 to 14.330
   * - ss_hot
     - 18.025 to 24.962
     - 18.189 to 25.187
     - 5.077 to 6.939
     - 39.303 to 59.274
   * - ff_hot_lowv
     - 18.789 to 25.402
     - 18.947 to 25.624
     - 4.888 to 6.825
     - 54.554 to 84.155
   * - ff_cold
     - 34.083 to 44.092
     - 34.295 to 44.391
     - 4.273 to 6.007
     - 74.699 to 128.360
   * - tt_low
     - 24.724 to 32.695
     - 24.931 to 32.967
     - 5.356 to 7.039
     - 53.714 to 87.390
   * - tt_high
     - 24.724 to 32.695
     - 24.931 to 32.967
     - 5.356 to 7.039
     - 53.714 to 87.390
   * - ff_hot_nom
     - 32.430 to 37.845
     - 32.655 to 38.097
     - 6.946 to 7.776
     - 72.086 to 129.830
   * - ff_hot_high
     - 32.430 to 37.845
     - 32.655 to 38.097
     - 6.946 to 7.775
     - 72.086 to 129.830
   * - sf_cold
     - 7.059 to 19.659
     - 7.059 to 19.839
     - 0.007 to 3.603
     - 17.355 to 18.138
   * - fs_cold
     - 14.553 to 27.211
     - 14.617 to 27.448
     - 1.272 to 4.753
     - 20.825 to 22.059
   * - sf_hot
     - 29.883 to 35.477
     - 30.104 to 35.726
     - 6.815 to 7.676
     - 67.808 to 119.200
   * - fs_hot
     - 34.332 to 39.752
     - 34.568 to 40.008
     - 7.278 to 7.920
     - 57.585 to 109.430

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
   * - tt vcm=1.05
     - 70.565
     - 79.683
     - 1.753
     - 71.714
     - 26.763
   * - tt vcm=0.9
     - 71.697
     - 75.611
     - 1.480
     - 69.088
     - 24.856
   * - tt vcm=1.2
     - 69.391
     - 82.282
     - 1.935
     - 74.254
     - 28.342
   * - ss_cold vcm=1.05
     - 73.930
     - 65.675
     - 0.732
     - 89.907
     - 25.694
   * - ss_cold vcm=0.9
     - 74.692
     - 65.406
     - 0.721
     - 95.870
     - 25.480
   * - ss_cold vcm=1.2
     - 69.903
     - 65.773
     - 0.731
     - 77.424
     - 25.590
   * - ff_hot vcm=1.05
     - 68.573
     - 79.802
     - 2.011
     - 66.185
     - 26.933
   * - ff_hot vcm=0.9
     - 69.783
     - 75.966
     - 1.686
     - 65.098
     - 25.344
   * - ff_hot vcm=1.2
     - 67.437
     - 82.661
     - 2.295
     - 67.254
     - 28.165
   * - ss_cold_low vcm=1.05
     - 73.930
     - 57.886
     - 0.867
     - 89.907
     - 28.857
   * - ss_cold_low vcm=0.9
     - 74.693
     - 57.612
     - 0.855
     - 95.870
     - 28.618
   * - ss_cold_low vcm=1.2
     - 69.903
     - 57.990
     - 0.866
     - 77.424
     - 28.715
   * - ss_cold_nom vcm=1.05
     - 73.930
     - 61.986
     - 0.796
     - 89.907
     - 27.173
   * - ss_cold_nom vcm=0.9
     - 74.692
     - 61.702
     - 0.784
     - 95.870
     - 26.949
   * - ss_cold_nom vcm=1.2
     - 69.903
     - 62.089
     - 0.795
     - 77.424
     - 27.053
   * - ss_hot vcm=1.05
     - 70.367
     - 77.121
     - 1.240
     - 72.059
     - 24.128
   * - ss_hot vcm=0.9
     - 71.788
     - 73.910
     - 1.082
     - 69.527
     - 22.385
   * - ss_hot vcm=1.2
     - 68.544
     - 79.064
     - 1.331
     - 72.279
     - 25.592
   * - ff_hot_lowv vcm=1.05
     - 68.181
     - 80.761
     - 1.539
     - 69.644
     - 25.551
   * - ff_hot_lowv vcm=0.9
     - 69.625
     - 77.500
     - 1.339
     - 67.866
     - 23.952
   * - ff_hot_lowv vcm=1.2
     - 66.195
     - 82.897
     - 1.669
     - 68.457
     - 26.868
   * - ff_cold vcm=1.05
     - 70.907
     - 85.441
     - 2.751
     - 72.812
     - 30.197
   * - ff_cold vcm=0.9
     - 71.853
     - 79.796
     - 2.229
     - 70.060
     - 28.104
   * - ff_cold vcm=1.2
     - 70.048
     - 88.935
     - 3.109
     - 76.666
     - 31.899
   * - tt_low vcm=1.05
     - 70.565
     - 75.282
     - 1.921
     - 71.714
     - 27.803
   * - tt_low vcm=0.9
     - 71.697
     - 71.295
     - 1.621
     - 69.088
     - 25.856
   * - tt_low vcm=1.2
     - 69.391
     - 77.847
     - 2.119
     - 74.254
     - 29.447
   * - tt_high vcm=1.05
     - 70.565
     - 83.668
     - 1.605
     - 71.714
     - 25.786
   * - tt_high vcm=0.9
     - 71.697
     - 79.518
     - 1.354
     - 69.088
     - 23.913
   * - tt_high vcm=1.2
     - 69.391
     - 86.326
     - 1.772
     - 74.254
     - 27.312
   * - ff_hot_nom vcm=1.05
     - 68.573
     - 84.056
     - 1.837
     - 66.185
     - 25.965
   * - ff_hot_nom vcm=0.9
     - 69.783
     - 80.114
     - 1.535
     - 65.098
     - 24.386
   * - ff_hot_nom vcm=1.2
     - 67.437
     - 87.049
     - 2.099
     - 67.254
     - 27.185
   * - ff_hot_high vcm=1.05
     - 68.573
     - 87.943
     - 1.683
     - 66.185
     - 25.049
   * - ff_hot_high vcm=0.9
     - 69.783
     - 83.871
     - 1.402
     - 65.097
     - 23.479
   * - ff_hot_high vcm=1.2
     - 67.437
     - 91.084
     - 1.929
     - 67.254
     - 26.259
   * - sf_cold vcm=1.05
     - 71.949
     - 64.040
     - 0.940
     - 78.653
     - 28.204
   * - sf_cold vcm=0.9
     - 73.772
     - 63.857
     - 0.931
     - 90.760
     - 28.094
   * - sf_cold vcm=1.2
     - 55.535
     - 66.330
     - 0.849
     - 88.363
     - 27.024
   * - fs_cold vcm=1.05
     - 73.069
     - 66.449
     - 1.064
     - 92.531
     - 28.617
   * - fs_cold vcm=0.9
     - 73.666
     - 65.799
     - 1.040
     - 90.910
     - 27.863
   * - fs_cold vcm=1.2
     - 71.200
     - 66.635
     - 1.070
     - 83.081
     - 28.627
   * - sf_hot vcm=1.05
     - 69.574
     - 82.811
     - 1.737
     - 67.370
     - 25.620
   * - sf_hot vcm=0.9
     - 70.753
     - 79.106
     - 1.464
     - 66.194
     - 24.073
   * - sf_hot vcm=1.2
     - 68.447
     - 85.589
     - 1.968
     - 68.443
     - 26.821
   * - fs_hot vcm=1.05
     - 69.553
     - 81.712
     - 1.607
     - 66.241
     - 24.872
   * - fs_hot vcm=0.9
     - 70.872
     - 77.544
     - 1.327
     - 65.136
     - 23.170
   * - fs_hot vcm=1.2
     - 68.359
     - 84.772
     - 1.851
     - 67.409
     - 26.166

Wake-up
-------

.. list-table::
   :header-rows: 1

   * - corner
     - wake (us)
     - OUT min (V)
     - G7 at release (mV)
     - G7 at 2 us (mV)
     - supply (uA)
   * - tt
     - 0.534
     - 0.894
     - 0.507
     - 0.000
     - 73.041
   * - tt vin=1.2
     - 0.622
     - 0.894
     - 0.794
     - 0.000
     - 87.390
   * - ss_cold
     - 1.003
     - 0.831
     - -51.456
     - 0.000
     - 14.040
   * - ss_cold vin=1.2
     - 1.121
     - 0.831
     - -21.716
     - 0.000
     - 14.330
   * - ff_hot
     - 0.289
     - 0.897
     - 0.534
     - 0.000
     - 101.080
   * - ff_hot vin=1.2
     - 0.507
     - 0.897
     - 1.171
     - 0.000
     - 129.830
   * - ss_cold_low
     - 1.057
     - 0.831
     - -434.350
     - 0.000
     - 14.040
   * - ss_cold_low vin=1.2
     - 1.294
     - 0.831
     - -334.620
     - 0.000
     - 14.330
   * - ss_cold_nom
     - 1.020
     - 0.831
     - -222.780
     - 0.000
     - 14.040
   * - ss_cold_nom vin=1.2
     - 1.023
     - 0.831
     - -134.850
     - 0.000
     - 14.330
   * - ss_hot
     - 0.693
     - 0.883
     - -2.412
     - 0.000
     - 51.359
   * - ss_hot vin=1.2
     - 0.765
     - 0.883
     - -0.502
     - 0.000
     - 59.274
   * - ff_hot_lowv
     - 0.600
     - 0.892
     - 0.671
     - 0.000
     - 71.388
   * - ff_hot_lowv vin=1.2
     - 0.703
     - 0.892
     - 0.787
     - 0.000
     - 84.155
   * - ff_cold
     - 0.449
     - 0.897
     - 0.634
     - 0.000
     - 105.300
   * - ff_cold vin=1.2
     - 0.516
     - 0.897
     - 0.380
     - 0.000
     - 128.360
   * - tt_low
     - 0.416
     - 0.894
     - -8.726
     - 0.000
     - 73.041
   * - tt_low vin=1.2
     - 0.492
     - 0.894
     - -0.125
     - 0.000
     - 87.390
   * - tt_high
     - 0.670
     - 0.894
     - 0.599
     - 0.000
     - 73.041
   * - tt_high vin=1.2
     - 0.760
     - 0.894
     - 0.818
     - 0.000
     - 87.390
   * - ff_hot_nom
     - 0.452
     - 0.897
     - 1.032
     - 0.000
     - 101.080
   * - ff_hot_nom vin=1.2
     - 0.650
     - 0.897
     - -0.782
     - 0.000
     - 129.830
   * - ff_hot_high
     - 0.607
     - 0.897
     - 0.955
     - 0.000
     - 101.080
   * - ff_hot_high vin=1.2
     - 0.774
     - 0.897
     - 0.929
     - 0.000
     - 129.830
   * - sf_cold
     - 0.837
     - 0.880
     - -172.610
     - 0.000
     - 17.781
   * - sf_cold vin=1.2
     - 0.918
     - 0.880
     - -101.730
     - 0.000
     - 18.138
   * - fs_cold
     - 0.711
     - 0.832
     - -12.678
     - 0.000
     - 21.608
   * - fs_cold vin=1.2
     - 0.799
     - 0.832
     - -3.878
     - 0.000
     - 22.059
   * - sf_hot
     - 0.509
     - 0.896
     - 0.292
     - 0.000
     - 93.872
   * - sf_hot vin=1.2
     - 0.631
     - 0.896
     - 0.882
     - 0.000
     - 119.200
   * - fs_hot
     - 0.565
     - 0.897
     - 1.278
     - 0.000
     - 83.511
   * - fs_hot vin=1.2
     - 0.687
     - 0.897
     - 0.996
     - 0.000
     - 109.430

Power-down current
------------------

.. list-table::
   :header-rows: 1

   * - corner
     - sleep current (nA)
   * - tt
     - 0.991
   * - ss_cold
     - 0.817
   * - ff_hot
     - 1.413
   * - ss_cold_low
     - 0.816
   * - ss_cold_nom
     - 0.819
   * - ss_hot
     - 1.153
   * - ff_hot_lowv
     - 1.247
   * - ff_cold
     - 0.932
   * - tt_low
     - 0.992
   * - tt_high
     - 0.992
   * - ff_hot_nom
     - 1.413
   * - ff_hot_high
     - 1.418
   * - sf_cold
     - 0.800
   * - fs_cold
     - 0.804
   * - sf_hot
     - 1.447
   * - fs_hot
     - 1.305

Three conversions
-----------------

.. list-table::
   :header-rows: 1

   * - corner
     - worst error (mV)
   * - tt
     - 0.193
   * - ss_cold
     - 0.072
   * - ff_hot
     - 0.298
   * - ss_cold_low
     - 0.070
   * - ss_cold_nom
     - 0.059
   * - ss_hot
     - 0.189
   * - ff_hot_lowv
     - 0.217
   * - ff_cold
     - 0.165
   * - tt_low
     - 0.193
   * - tt_high
     - 0.193
   * - ff_hot_nom
     - 0.298
   * - ff_hot_high
     - 0.299
   * - sf_cold
     - 0.067
   * - fs_cold
     - 0.090
   * - sf_hot
     - 0.273
   * - fs_hot
     - 0.296

Wake-up under mismatch
----------------------

.. list-table::
   :header-rows: 1

   * - corner
     - samples
     - least (us)
     - greatest (us)
     - sigma (us)
   * - ss_cold_low
     - 20
     - 1.025
     - 1.203
     - 0.056
   * - ss_cold_low vin=1.2
     - 20
     - 0.962
     - 1.349
     - 0.127
   * - ss_cold
     - 20
     - 0.899
     - 1.050
     - 0.042
   * - ss_cold vin=1.2
     - 20
     - 1.070
     - 1.167
     - 0.022

Loop gain, CMRR and headroom over the input range
-------------------------------------------------

The gain and CMRR limits, and 5 Ut of drain-source voltage for each pair device, are held here at every common mode of the ac testbench and every input of the follower run, where the rows judge only some of them.

- The loop gain is 55.53 dB at sf_cold vcm=1.2, against at least 66 dB.

Misses
------

- Stretch row psrr_100k was missed by ac at tt: 26.76287 dB (at least 30) at tt vcm=1.05.
- Stretch row psrr_100k was missed by ac at ss_cold: 25.69373 dB (at least 30) at ss_cold vcm=1.05.
- Stretch row wake_time_stretch was missed by wake at ss_cold (--samples 0): 1.002667 us (at most 1) at ss_cold.
- Stretch row psrr_100k was missed by ac at ff_hot: 26.93259 dB (at least 30) at ff_hot vcm=1.05.
- Stretch row psrr_100k was missed by ac at ss_cold_low: 28.85693 dB (at least 30) at ss_cold_low vcm=1.05.
- Stretch row wake_time_stretch was missed by wake at ss_cold_low (--samples 0): 1.056777 us (at most 1) at ss_cold_low.
- Stretch row psrr_100k was missed by ac at ss_cold_nom: 27.17304 dB (at least 30) at ss_cold_nom vcm=1.05.
- Stretch row wake_time_stretch was missed by wake at ss_cold_nom (--samples 0): 1.019497 us (at most 1) at ss_cold_nom.
- Stretch row psrr_100k was missed by ac at ss_hot: 24.12794 dB (at least 30) at ss_hot vcm=1.05.
- Stretch row psrr_100k was missed by ac at ff_hot_lowv: 25.55147 dB (at least 30) at ff_hot_lowv vcm=1.05.
- Stretch row psrr_100k was missed by ac at tt_low: 27.80304 dB (at least 30) at tt_low vcm=1.05.
- Stretch row psrr_100k was missed by ac at tt_high: 25.78564 dB (at least 30) at tt_high vcm=1.05.
- Stretch row psrr_100k was missed by ac at ff_hot_nom: 25.96495 dB (at least 30) at ff_hot_nom vcm=1.05.
- Stretch row psrr_100k was missed by ac at ff_hot_high: 25.04894 dB (at least 30) at ff_hot_high vcm=1.05.
- Stretch row psrr_100k was missed by ac at sf_cold: 28.20399 dB (at least 30) at sf_cold vcm=1.05.
- Stretch row psrr_100k was missed by ac at fs_cold: 28.61682 dB (at least 30) at fs_cold vcm=1.05.
- Stretch row psrr_100k was missed by ac at sf_hot: 25.61952 dB (at least 30) at sf_hot vcm=1.05.
- Stretch row psrr_100k was missed by ac at fs_hot: 24.87245 dB (at least 30) at fs_hot vcm=1.05.
- Stretch row wake_time_stretch was missed by wake at ss_cold_low (--samples 20): 1.056777 us (at most 1) at ss_cold_low.
- Stretch row wake_time_stretch was missed by wake at ss_cold_low (--at vin=1.2 --samples 20): 1.293752 us (at most 1) at ss_cold_low vin=1.2.
- Stretch row wake_time_stretch was missed by wake at ss_cold (--samples 20): 1.002667 us (at most 1) at ss_cold.
- Stretch row wake_time_stretch was missed by wake at ss_cold (--at vin=1.2 --samples 20): 1.120785 us (at most 1) at ss_cold vin=1.2.
