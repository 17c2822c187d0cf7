EMF sweep
=========

This file is written by ``doc/emf_sweep.py`` (``make emf-sweep``) and is not edited by hand. Each run
is ``signoff sim signoff/floe_bridge.toml emf_pair`` at one EMF, from a cold start, with the core
extracted (merged fingers), the nMOS pair and edge capacitors schematic, and no mismatch samples.
The passive pair is the bench's reference on the same leaf blocks (``benches/passive_pair.sp``).
The mode is the one the rectifier's settled window ends in, by the rule of ``benches/measure_emf.py``.
Run of revision 36db8a3-dirty, 2026-12-24 03:15 UTC, at tt, ss_cold, ss_hot, ff_hot and EMFs of 1.5, 1.6, 1.7, 1.8, 1.9, 2.0, 2.1, 2.2, 2.3, 2.4, 2.5, 2.6, 2.7, 2.8, 2.9, 3.0, 3.1, 3.2, 3.3 V.
You can write the record again from the runs left in ``build/emf_sweep`` with
``python3 doc/emf_sweep.py --no-run`` and the same corners and EMFs.

tt
--

.. list-table::
   :header-rows: 1

   * - EMF (V)
     - VOUT (V)
     - VOUT, passive (V)
     - ratio
     - Vpeak (V)
     - Vpeak, passive (V)
     - PCE (%)
     - PCE, passive (%)
     - mode
     - mode changes
   * - 1.5
     - 1.064
     - 1.058
     - 1.005
     - 1.252
     - 1.248
     - 78.7
     - 81.3
     - passive
     - 0
   * - 1.6
     - 1.143
     - 1.138
     - 1.005
     - 1.344
     - 1.340
     - 77.6
     - 80.5
     - passive
     - 0
   * - 1.7
     - 1.221
     - 1.216
     - 1.004
     - 1.436
     - 1.433
     - 76.2
     - 79.3
     - passive
     - 0
   * - 1.8
     - 1.299
     - 1.293
     - 1.004
     - 1.528
     - 1.527
     - 74.6
     - 78.0
     - passive
     - 0
   * - 1.9
     - 1.375
     - 1.370
     - 1.003
     - 1.619
     - 1.620
     - 72.8
     - 76.4
     - passive
     - 0
   * - 2.0
     - 1.451
     - 1.447
     - 1.003
     - 1.711
     - 1.713
     - 71.0
     - 74.7
     - passive
     - 0
   * - 2.1
     - 1.526
     - 1.522
     - 1.002
     - 1.802
     - 1.806
     - 69.1
     - 72.9
     - passive
     - 0
   * - 2.2
     - 1.632
     - 1.598
     - 1.021
     - 1.790
     - 1.899
     - 82.7
     - 71.0
     - active
     - 0
   * - 2.3
     - 1.713
     - 1.673
     - 1.024
     - 1.864
     - 1.991
     - 83.1
     - 69.1
     - active
     - 0
   * - 2.4
     - 1.794
     - 1.747
     - 1.027
     - 1.941
     - 2.083
     - 83.2
     - 67.3
     - active
     - 0
   * - 2.5
     - 1.874
     - 1.822
     - 1.029
     - 2.020
     - 2.175
     - 83.2
     - 65.4
     - active
     - 0
   * - 2.6
     - 1.954
     - 1.896
     - 1.031
     - 2.099
     - 2.267
     - 83.1
     - 63.6
     - active
     - 0
   * - 2.7
     - 2.033
     - 1.969
     - 1.032
     - 2.178
     - 2.359
     - 82.9
     - 61.9
     - active
     - 0
   * - 2.8
     - 2.112
     - 2.043
     - 1.034
     - 2.258
     - 2.450
     - 82.7
     - 60.3
     - active
     - 0
   * - 2.9
     - 2.191
     - 2.116
     - 1.036
     - 2.338
     - 2.540
     - 82.4
     - 58.7
     - active
     - 0
   * - 3.0
     - 2.270
     - 2.189
     - 1.037
     - 2.418
     - 2.631
     - 82.1
     - 57.2
     - active
     - 0
   * - 3.1
     - 2.349
     - 2.261
     - 1.039
     - 2.498
     - 2.721
     - 81.8
     - 55.7
     - active
     - 0
   * - 3.2
     - 2.428
     - 2.334
     - 1.040
     - 2.578
     - 2.811
     - 81.5
     - 54.4
     - active
     - 0
   * - 3.3
     - 2.506
     - 2.406
     - 1.042
     - 2.658
     - 2.900
     - 81.2
     - 53.0
     - active
     - 0

ss_cold
-------

.. list-table::
   :header-rows: 1

   * - EMF (V)
     - VOUT (V)
     - VOUT, passive (V)
     - ratio
     - Vpeak (V)
     - Vpeak, passive (V)
     - PCE (%)
     - PCE, passive (%)
     - mode
     - mode changes
   * - 1.5
     - 1.059
     - 1.053
     - 1.006
     - 1.246
     - 1.241
     - 80.5
     - 82.8
     - passive
     - 0
   * - 1.6
     - 1.140
     - 1.134
     - 1.005
     - 1.337
     - 1.332
     - 79.8
     - 82.4
     - passive
     - 0
   * - 1.7
     - 1.219
     - 1.213
     - 1.005
     - 1.428
     - 1.425
     - 78.7
     - 81.6
     - passive
     - 0
   * - 1.8
     - 1.297
     - 1.291
     - 1.004
     - 1.520
     - 1.518
     - 77.2
     - 80.4
     - passive
     - 0
   * - 1.9
     - 1.374
     - 1.369
     - 1.004
     - 1.613
     - 1.611
     - 75.6
     - 79.0
     - passive
     - 0
   * - 2.0
     - 1.450
     - 1.445
     - 1.003
     - 1.705
     - 1.705
     - 73.7
     - 77.4
     - passive
     - 0
   * - 2.1
     - 1.525
     - 1.521
     - 1.003
     - 1.797
     - 1.799
     - 71.8
     - 75.6
     - passive
     - 0
   * - 2.2
     - 1.599
     - 1.596
     - 1.002
     - 1.890
     - 1.892
     - 69.9
     - 73.8
     - passive
     - 0
   * - 2.3
     - 1.673
     - 1.671
     - 1.002
     - 1.982
     - 1.986
     - 68.0
     - 72.0
     - passive
     - 0
   * - 2.4
     - 1.775
     - 1.745
     - 1.017
     - 1.987
     - 2.080
     - 81.1
     - 70.1
     - active
     - 0
   * - 2.5
     - 1.855
     - 1.819
     - 1.020
     - 2.060
     - 2.174
     - 81.8
     - 68.2
     - active
     - 0
   * - 2.6
     - 1.935
     - 1.892
     - 1.023
     - 2.135
     - 2.268
     - 82.1
     - 66.3
     - active
     - 0
   * - 2.7
     - 2.014
     - 1.965
     - 1.025
     - 2.213
     - 2.361
     - 82.3
     - 64.5
     - active
     - 0
   * - 2.8
     - 2.092
     - 2.038
     - 1.027
     - 2.291
     - 2.455
     - 82.4
     - 62.7
     - active
     - 0
   * - 2.9
     - 2.170
     - 2.110
     - 1.029
     - 2.369
     - 2.548
     - 82.4
     - 61.0
     - active
     - 0
   * - 3.0
     - 2.248
     - 2.182
     - 1.030
     - 2.448
     - 2.642
     - 82.3
     - 59.3
     - active
     - 0
   * - 3.1
     - 2.326
     - 2.254
     - 1.032
     - 2.527
     - 2.735
     - 82.1
     - 57.8
     - active
     - 0
   * - 3.2
     - 2.404
     - 2.325
     - 1.034
     - 2.606
     - 2.828
     - 82.0
     - 56.3
     - active
     - 0
   * - 3.3
     - 2.482
     - 2.396
     - 1.036
     - 2.686
     - 2.921
     - 81.8
     - 54.9
     - active
     - 0

ss_hot
------

.. list-table::
   :header-rows: 1

   * - EMF (V)
     - VOUT (V)
     - VOUT, passive (V)
     - ratio
     - Vpeak (V)
     - Vpeak, passive (V)
     - PCE (%)
     - PCE, passive (%)
     - mode
     - mode changes
   * - 1.5
     - 1.043
     - 1.037
     - 1.006
     - 1.253
     - 1.246
     - 78.1
     - 80.6
     - passive
     - 0
   * - 1.6
     - 1.124
     - 1.117
     - 1.006
     - 1.344
     - 1.338
     - 77.6
     - 80.3
     - passive
     - 0
   * - 1.7
     - 1.202
     - 1.196
     - 1.005
     - 1.435
     - 1.430
     - 76.7
     - 79.6
     - passive
     - 0
   * - 1.8
     - 1.280
     - 1.274
     - 1.005
     - 1.528
     - 1.523
     - 75.5
     - 78.6
     - passive
     - 0
   * - 1.9
     - 1.356
     - 1.351
     - 1.004
     - 1.620
     - 1.617
     - 74.2
     - 77.4
     - passive
     - 0
   * - 2.0
     - 1.432
     - 1.427
     - 1.004
     - 1.712
     - 1.711
     - 72.7
     - 76.1
     - passive
     - 0
   * - 2.1
     - 1.507
     - 1.503
     - 1.003
     - 1.805
     - 1.805
     - 71.1
     - 74.6
     - passive
     - 0
   * - 2.2
     - 1.582
     - 1.578
     - 1.002
     - 1.898
     - 1.899
     - 69.5
     - 73.1
     - passive
     - 0
   * - 2.3
     - 1.683
     - 1.653
     - 1.019
     - 1.906
     - 1.993
     - 80.7
     - 71.5
     - active
     - 0
   * - 2.4
     - 1.765
     - 1.727
     - 1.022
     - 1.971
     - 2.087
     - 81.4
     - 69.9
     - active
     - 0
   * - 2.5
     - 1.845
     - 1.801
     - 1.025
     - 2.046
     - 2.181
     - 81.7
     - 68.3
     - active
     - 0
   * - 2.6
     - 1.925
     - 1.875
     - 1.027
     - 2.123
     - 2.275
     - 81.9
     - 66.7
     - active
     - 0
   * - 2.7
     - 2.004
     - 1.948
     - 1.029
     - 2.202
     - 2.369
     - 82.0
     - 65.1
     - active
     - 0
   * - 2.8
     - 2.083
     - 2.021
     - 1.031
     - 2.282
     - 2.463
     - 82.0
     - 63.6
     - active
     - 0
   * - 2.9
     - 2.162
     - 2.093
     - 1.033
     - 2.362
     - 2.557
     - 81.9
     - 62.1
     - active
     - 0
   * - 3.0
     - 2.241
     - 2.166
     - 1.035
     - 2.442
     - 2.651
     - 81.8
     - 60.7
     - active
     - 0
   * - 3.1
     - 2.319
     - 2.238
     - 1.036
     - 2.522
     - 2.744
     - 81.6
     - 59.3
     - active
     - 0
   * - 3.2
     - 2.397
     - 2.309
     - 1.038
     - 2.603
     - 2.838
     - 81.4
     - 57.9
     - active
     - 0
   * - 3.3
     - 2.475
     - 2.381
     - 1.040
     - 2.684
     - 2.931
     - 81.2
     - 56.7
     - active
     - 0

ff_hot
------

.. list-table::
   :header-rows: 1

   * - EMF (V)
     - VOUT (V)
     - VOUT, passive (V)
     - ratio
     - Vpeak (V)
     - Vpeak, passive (V)
     - PCE (%)
     - PCE, passive (%)
     - mode
     - mode changes
   * - 1.5
     - 1.064
     - 1.058
     - 1.005
     - 1.261
     - 1.257
     - 75.6
     - 78.4
     - passive
     - 0
   * - 1.6
     - 1.142
     - 1.137
     - 1.004
     - 1.353
     - 1.350
     - 74.3
     - 77.3
     - passive
     - 0
   * - 1.7
     - 1.219
     - 1.214
     - 1.004
     - 1.444
     - 1.443
     - 72.8
     - 76.0
     - passive
     - 0
   * - 1.8
     - 1.295
     - 1.291
     - 1.003
     - 1.536
     - 1.536
     - 71.2
     - 74.5
     - passive
     - 0
   * - 1.9
     - 1.371
     - 1.368
     - 1.003
     - 1.627
     - 1.629
     - 69.5
     - 72.9
     - passive
     - 0
   * - 2.0
     - 1.447
     - 1.444
     - 1.002
     - 1.718
     - 1.722
     - 67.8
     - 71.2
     - passive
     - 0
   * - 2.1
     - 1.560
     - 1.520
     - 1.026
     - 1.696
     - 1.814
     - 81.8
     - 69.5
     - active
     - 0
   * - 2.2
     - 1.639
     - 1.595
     - 1.028
     - 1.775
     - 1.906
     - 81.7
     - 67.7
     - active
     - 0
   * - 2.3
     - 1.717
     - 1.670
     - 1.028
     - 1.853
     - 1.997
     - 81.6
     - 66.0
     - active
     - 0
   * - 2.4
     - 1.794
     - 1.745
     - 1.028
     - 1.929
     - 2.088
     - 81.3
     - 64.3
     - active
     - 0
   * - 2.5
     - 1.869
     - 1.819
     - 1.027
     - 2.005
     - 2.179
     - 80.9
     - 62.6
     - active
     - 0
   * - 2.6
     - 1.942
     - 1.894
     - 1.025
     - 2.101
     - 2.269
     - 80.5
     - 61.0
     - active
     - 0
   * - 2.7
     - 2.009
     - 1.967
     - 1.021
     - 2.217
     - 2.359
     - 78.5
     - 59.4
     - active
     - 0
   * - 2.8
     - 2.083
     - 2.041
     - 1.020
     - 2.337
     - 2.449
     - 74.9
     - 58.0
     - active
     - 0
   * - 2.9
     - 2.165
     - 2.115
     - 1.024
     - 2.483
     - 2.538
     - 74.7
     - 56.5
     - active
     - 0
   * - 3.0
     - 2.246
     - 2.188
     - 1.027
     - 2.615
     - 2.626
     - 74.4
     - 55.2
     - active
     - 0
   * - 3.1
     - 2.325
     - 2.261
     - 1.028
     - 2.735
     - 2.715
     - 74.1
     - 53.9
     - active
     - 0
   * - 3.2
     - 2.401
     - 2.334
     - 1.029
     - 2.847
     - 2.803
     - 73.6
     - 52.7
     - active
     - 0
   * - 3.3
     - 2.475
     - 2.407
     - 1.028
     - 2.952
     - 2.891
     - 73.2
     - 51.5
     - active
     - 0

Runs that gave no value
-----------------------

Every run gave its figures.
