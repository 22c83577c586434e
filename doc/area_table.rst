.. Written by make area (python3 -m bellow.area) from the test cells and their GDS. Do not edit.

.. list-table:: Primitives placed in the test cells
   :header-rows: 1

   * - primitive
     - size
     - bounding box (um2)
     - device area (um2)
     - overhead
   * - Mos
     - ``nmos_w150_l130_nf1_top``
     - 1.4904
     - 0.0195
     - 76.43
   * - Mos
     - ``nmos_w150_l10000_nf1_top``
     - 17.4798
     - 1.5
     - 11.65
   * - Mos
     - ``nmos_w1000_l500_nf2_top``
     - 4.4732
     - 1
     - 4.47
   * - Mos
     - ``nmos_w2000_l130_nf8_both``
     - 15.8928
     - 2.08
     - 7.64
   * - Mos
     - ``pmos_w150_l130_nf1_top``
     - 2.7267
     - 0.0195
     - 139.83
   * - Mos
     - ``pmos_w150_l10000_nf1_top``
     - 20.7888
     - 1.5
     - 13.86
   * - Mos
     - ``pmos_w1000_l500_nf2_top``
     - 6.2444
     - 1
     - 6.24
   * - Mos
     - ``pmos_w2000_l130_nf8_both``
     - 18.6532
     - 2.08
     - 8.97
   * - Mos
     - ``nmos_w150_l130_nf2_top``
     - 2.4138
     - 0.039
     - 61.89
   * - Mos
     - ``nmos_w155_l135_nf3_top``
     - 3.3615
     - 0.062775
     - 53.55
   * - Mos
     - ``nmos_w295_l130_nf1_top``
     - 1.4904
     - 0.03835
     - 38.86
   * - Mos
     - ``nmos_w300_l130_nf2_top``
     - 2.2194
     - 0.078
     - 28.45
   * - Mos
     - ``nmos_w305_l200_nf1_top``
     - 1.5066
     - 0.061
     - 24.70
   * - Mos
     - ``nmos_w500_l130_nf3_top``
     - 3.3652
     - 0.195
     - 17.26
   * - Mos
     - ``nmos_w735_l130_nf2_top``
     - 2.77425
     - 0.1911
     - 14.52
   * - Mos
     - ``nmos_w740_l130_nf1_both``
     - 2.436
     - 0.0962
     - 25.32
   * - Mos
     - ``nmos_w740_l130_nf2_both``
     - 3.507
     - 0.1924
     - 18.23
   * - Mos
     - ``nmos_w980_l1000_nf3_both``
     - 11.2086
     - 2.94
     - 3.81
   * - Mos
     - ``nmos_w1500_l130_nf1_top``
     - 2.2532
     - 0.195
     - 11.55
   * - Mos
     - ``nmos_w10000_l130_nf2_top``
     - 15.2344
     - 2.6
     - 5.86
   * - Mos
     - ``nmos_w10000_l10000_nf1_both``
     - 125.301
     - 100
     - 1.25
   * - Mos
     - ``nmos_w150_l200_nf4_top``
     - 4.7142
     - 0.12
     - 39.29
   * - Tap
     - ``tap_substrate_w300_h410``
     - 0.2538
     - 0
     - no device
   * - Tap
     - ``tap_substrate_w410_h300``
     - 0.252
     - 0
     - no device
   * - Tap
     - ``tap_substrate_w1000_h300``
     - 0.3816
     - 0
     - no device
   * - Tap
     - ``tap_substrate_w1700_h1700``
     - 3.0976
     - 0
     - no device
   * - Tap
     - ``tap_substrate_w1740_h1740``
     - 3.24
     - 0
     - no device
   * - Tap
     - ``tap_substrate_w4000_h620``
     - 2.7608
     - 0
     - no device
   * - Mos
     - ``pmos_w150_l130_nf2_top``
     - 3.7698
     - 0.039
     - 96.66
   * - Mos
     - ``pmos_w155_l135_nf3_top``
     - 4.84035
     - 0.062775
     - 77.11
   * - Mos
     - ``pmos_w295_l130_nf1_top``
     - 2.7267
     - 0.03835
     - 71.10
   * - Mos
     - ``pmos_w300_l130_nf2_top``
     - 3.5502
     - 0.078
     - 45.52
   * - Mos
     - ``pmos_w305_l200_nf1_top``
     - 2.745
     - 0.061
     - 45.00
   * - Mos
     - ``pmos_w500_l130_nf3_top``
     - 4.9
     - 0.195
     - 25.13
   * - Mos
     - ``pmos_w735_l130_nf2_top``
     - 4.3359
     - 0.1911
     - 22.69
   * - Mos
     - ``pmos_w740_l130_nf1_both``
     - 3.82305
     - 0.0962
     - 39.74
   * - Mos
     - ``pmos_w740_l130_nf2_both``
     - 5.00115
     - 0.1924
     - 25.99
   * - Mos
     - ``pmos_w980_l1000_nf3_both``
     - 13.4767
     - 2.94
     - 4.58
   * - Mos
     - ``pmos_w1500_l130_nf1_top``
     - 4.0469
     - 0.195
     - 20.75
   * - Mos
     - ``pmos_w10000_l130_nf2_top``
     - 21.9802
     - 2.6
     - 8.45
   * - Mos
     - ``pmos_w10000_l10000_nf1_both``
     - 133.344
     - 100
     - 1.33
   * - Mos
     - ``pmos_w150_l200_nf4_top``
     - 6.3684
     - 0.12
     - 53.07
   * - Tap
     - ``tap_well_w300_h410``
     - 0.6942
     - 0
     - no device
   * - Tap
     - ``tap_well_w410_h300``
     - 0.6942
     - 0
     - no device
   * - Tap
     - ``tap_well_w1000_h300``
     - 1.1544
     - 0
     - no device
   * - Tap
     - ``tap_well_w1700_h1700``
     - 4.7524
     - 0
     - no device
   * - Tap
     - ``tap_well_w1740_h1740``
     - 4.9284
     - 0
     - no device
   * - Tap
     - ``tap_well_w4000_h620``
     - 4.928
     - 0
     - no device
   * - Rppd
     - ``rppd_w500_l500_s1``
     - 1.548
     - 0.25
     - 6.19
   * - Rppd
     - ``rppd_w500_l20000_s1``
     - 19.098
     - 10
     - 1.91
   * - Rppd
     - ``rppd_w500_l10000_s4``
     - 32.9868
     - 20
     - 1.65
   * - Rppd
     - ``rppd_w1000_l4000_s3``
     - 19.6272
     - 12
     - 1.64
   * - Tap
     - ``tap_substrate_w2000_h300``
     - 0.7416
     - 0
     - no device
   * - Rppd
     - ``rppd_w505_l500_s2``
     - 2.7348
     - 0.505
     - 5.42
   * - Rppd
     - ``rppd_w635_l505_s2``
     - 3.19125
     - 0.64135
     - 4.98
   * - Rppd
     - ``rppd_w640_l1000_s5``
     - 9.5904
     - 3.2
     - 3.00
   * - Rppd
     - ``rppd_w2000_l500_s6``
     - 22.876
     - 6
     - 3.81
   * - Rppd
     - ``rppd_w10000_l2000_s2``
     - 66.2676
     - 40
     - 1.66
   * - Cmim
     - ``cmim_w1140_l1145``
     - 5.4873
     - 1.3053
     - 4.20
   * - Cmim
     - ``cmim_w10000_l10000``
     - 125.44
     - 100
     - 1.25
   * - Cmim
     - ``cmim_w2000_l20000``
     - 67.84
     - 40
     - 1.70
   * - Ringed
     - ``ringed_nmos_w1000_l500_f2_ABCD_DCBA``
     - 159.976
     - 8
     - 20.00
   * - Ringed
     - ``ringed_pmos_w500_l130_f4_AB``
     - 30.705
     - 0.52
     - 59.05
   * - DiffPair
     - ``pair_nmos_w2000_l1000_f2_ABBA_BAAB``
     - 178.907
     - 32
     - 5.59
   * - DiffPair
     - ``pair_pmos_w1000_l500_f2_ABBA``
     - 53.318
     - 4
     - 13.33
   * - Mirror
     - ``mirror_nmos_w1000_l2000_f2_OOROO``
     - 127.071
     - 20
     - 6.35
   * - Mirror
     - ``mirror_pmos_w1000_l2000_f2_OOROO``
     - 141.719
     - 20
     - 7.09
   * - Mos
     - ``nmos_w300_l130_nf1_top_notap``
     - 0.9558
     - 0.039
     - 24.51
   * - GuardRing
     - ``guard_ring_substrate_m210_m600_1020_940_w300``
     - 4.158
     - 0.039 enclosed
     - 106.62
   * - Mos
     - ``nmos_w2000_l130_nf8_both_notap``
     - 13.651
     - 2.08
     - 6.56
   * - GuardRing
     - ``guard_ring_substrate_m475_m640_4590_2640_w300``
     - 22.5565
     - 2.08 enclosed
     - 10.84
   * - Mos
     - ``pmos_w1000_l500_nf2_top_notap``
     - 4.7436
     - 1
     - 4.74
   * - GuardRing
     - ``guard_ring_well_m210_m330_2270_1640_w300``
     - 10.858
     - 1 enclosed
     - 10.86
   * - ResArray
     - ``res_array_w500_l10000_BBABB``
     - 83.6136
     - 25
     - 3.34
   * - ResArray
     - ``res_array_w1000_l10000_BBABB``
     - 129.919
     - 50
     - 2.60
   * - MimArray
     - ``mim_array_w5000_l5000_BBB_BAB_BBB_dummies``
     - 1442.81
     - 225
     - 6.41
   * - MimArray
     - ``mim_array_w10000_l10000_BBB_BAB_BBB``
     - 1391.58
     - 900
     - 1.55
   * - MosString
     - ``string_nmos_w150_l10000_n4``
     - 74.5104
     - 6
     - 12.42
   * - MosString
     - ``string_pmos_w150_l5000_n3_g010``
     - 40.546
     - 2.25
     - 18.02
   * - MosString
     - ``string_pmos_w1000_l130_n3_g011``
     - 7.63605
     - 0.39
     - 19.58

.. list-table:: Test cells
   :header-rows: 1

   * - test cell
     - bounding box (um2)
     - device area (um2)
     - overhead
   * - ``tc_nmos``
     - 72.408
     - 4.5995
     - 15.74
   * - ``tc_pmos``
     - 84.8054
     - 4.5995
     - 18.44
   * - ``tc_nmos_sweep``
     - 700.502
     - 106.809
     - 6.56
   * - ``tc_pmos_sweep``
     - 826.841
     - 106.809
     - 7.74
   * - ``tc_rppd``
     - 259.67
     - 42.25
     - 6.15
   * - ``tc_rppd_sweep``
     - 209.031
     - 50.3464
     - 4.15
   * - ``tc_cmim``
     - 778.888
     - 141.305
     - 5.51
   * - ``tc_mos_array``
     - 252.801
     - 8.52
     - 29.67
   * - ``tc_diff_pair``
     - 300.591
     - 36
     - 8.35
   * - ``tc_mirror``
     - 286.117
     - 40
     - 7.15
   * - ``tc_guard_ring``
     - 51.9095
     - 3.119
     - 16.64
   * - ``tc_res_array``
     - 226.762
     - 75
     - 3.02
   * - ``tc_mim_array``
     - 3252.22
     - 1125
     - 2.89
   * - ``tc_mos_string``
     - 204.448
     - 8.64
     - 23.66
