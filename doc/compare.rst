..
   ----------------------------------------------------------------------------
   compare.rst  central cells against sky130_fd_sc_hd, written by char/compare.tcl
   ----------------------------------------------------------------------------

==================================
Comparison with sky130_fd_sc_hd
==================================

.. sectnum::
   :suffix: .

Standard point
==============

Each cell and the nearest kit cell were simulated at the standard point of
the balance bench: inputs ramped in 0.1 ns (60 ps from 20 % to 80 % of
VDD), complement rails switching at the same instant, and 5 fF per unit of
drive on every output. Both sides are netlists from ``signoff extract``.
Delays are the slowest over the sensitising events, and the energy is the
supply energy per event with the load's charge, averaged over the events.
The fan-out skew is that of the same cell whose outputs drive the input
pair of a fan-out cell instead of the loads (char/cells.tcl names the pair).
The figures below are from ``make compare`` on commit 146562b, with the cells of commit 7206682 beside them as before. Kit areas are at the kit's
2.72 um row height, and the kit cells have one output, so no skew.

Corner tt (1.80 V, 25 C)
========================

The figures at tt are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um²)
     - tpLH (ps)
     - tpHL (ps)
     - Skew (%)
     - Fan-out skew (%)
     - Rise/fall (%)
     - Energy (fJ)
   * - dcvs_and2_1
     - 15.98
     - 197.6
     - 207.8
     - 6.6
     - 42.3
     - 5.8
     - 56.6
   * - dcvs_and2_1, before
     - 15.98
     - 197.6
     - 207.8
     - 6.6
     - 42.3
     - 5.8
     - 56.6
   * - sky130_fd_sc_hd__and2_1
     - 6.26
     - 139.1
     - 174.4
     - none
     - none
     - 22.5
     - 18.4
   * - dcvs_and2_2
     - 28.77
     - 182.6
     - 187.9
     - 8.7
     - 38.1
     - 8.4
     - 109.8
   * - dcvs_and2_2, before
     - 22.38
     - 250.2
     - 281.9
     - 12.9
     - 33.5
     - 11.9
     - 124.9
   * - sky130_fd_sc_hd__and2_2
     - 7.51
     - 163.6
     - 221.3
     - none
     - none
     - 30.0
     - 31.6
   * - dcvs_and2_4
     - 35.16
     - 230.0
     - 239.5
     - 6.1
     - 46.7
     - 5.2
     - 174.3
   * - dcvs_and2_4, before
     - 28.77
     - 366.9
     - 401.0
     - 8.9
     - 27.6
     - 8.9
     - 215.3
   * - sky130_fd_sc_hd__and2_4
     - 8.76
     - 176.1
     - 185.6
     - none
     - none
     - 5.2
     - 61.5
   * - dcvs_xor2_1
     - 23.98
     - 198.9
     - 203.0
     - 3.1
     - 12.8
     - 2.6
     - 56.7
   * - dcvs_xor2_1, before
     - 23.98
     - 198.9
     - 203.0
     - 3.1
     - 12.8
     - 2.6
     - 56.7
   * - sky130_fd_sc_hd__xor2_1
     - 8.76
     - 187.6
     - 177.8
     - none
     - none
     - 83.2
     - 19.0
   * - dcvs_xor2_2
     - 30.37
     - 244.6
     - 247.2
     - 3.8
     - 12.2
     - 3.3
     - 97.7
   * - dcvs_xor2_2, before
     - 30.37
     - 244.6
     - 247.2
     - 3.8
     - 12.2
     - 3.3
     - 97.7
   * - sky130_fd_sc_hd__xor2_2
     - 16.27
     - 182.8
     - 173.2
     - none
     - none
     - 83.0
     - 35.8
   * - dcvs_xor2_4
     - 30.37
     - 242.7
     - 237.9
     - 3.2
     - 13.8
     - 2.7
     - 127.6
   * - dcvs_xor2_4, before
     - 36.76
     - 312.7
     - 315.1
     - 3.1
     - 13.5
     - 2.7
     - 160.5
   * - sky130_fd_sc_hd__xor2_4
     - 27.53
     - 183.6
     - 172.7
     - none
     - none
     - 82.6
     - 72.3
   * - dcvs_ao21_1
     - 25.57
     - 230.9
     - 228.5
     - 3.3
     - 38.3
     - 8.0
     - 68.2
   * - dcvs_ao21_1, before
     - 25.57
     - 230.9
     - 228.5
     - 3.3
     - 38.3
     - 8.0
     - 68.2
   * - sky130_fd_sc_hd__a21o_1
     - 7.51
     - 136.4
     - 199.4
     - none
     - none
     - 48.8
     - 20.6
   * - dcvs_ao21_2
     - 51.15
     - 182.1
     - 191.6
     - 7.0
     - 36.5
     - 11.0
     - 124.3
   * - dcvs_ao21_2, before
     - 31.97
     - 246.3
     - 276.8
     - 20.9
     - 46.6
     - 34.0
     - 124.5
   * - sky130_fd_sc_hd__a21o_2
     - 8.76
     - 152.4
     - 242.0
     - none
     - none
     - 62.0
     - 34.1
   * - dcvs_ao21_4
     - 57.54
     - 221.1
     - 217.1
     - 4.4
     - 43.1
     - 8.6
     - 172.3
   * - dcvs_ao21_4, before
     - 38.36
     - 336.4
     - 365.9
     - 17.1
     - 44.2
     - 36.1
     - 204.6
   * - sky130_fd_sc_hd__a21o_4
     - 15.01
     - 148.1
     - 232.8
     - none
     - none
     - 59.5
     - 66.2
   * - dcvs_maj3_1
     - 25.57
     - 228.6
     - 248.0
     - 8.1
     - 35.0
     - 12.5
     - 72.5
   * - sky130_fd_sc_hd__maj3_1
     - 10.01
     - 173.6
     - 395.3
     - none
     - none
     - 78.8
     - 21.7
   * - dcvs_maj3_2
     - 57.54
     - 227.1
     - 235.8
     - 8.5
     - 31.3
     - 13.1
     - 142.5
   * - sky130_fd_sc_hd__maj3_2
     - 11.26
     - 216.7
     - 359.6
     - none
     - none
     - 55.1
     - 36.0
   * - dcvs_maj3_4
     - 63.94
     - 270.7
     - 278.5
     - 7.5
     - 36.3
     - 12.6
     - 209.2
   * - sky130_fd_sc_hd__maj3_4
     - 13.76
     - 220.1
     - 379.6
     - none
     - none
     - 57.9
     - 67.9
   * - dcvs_s2d_1
     - 22.38
     - 231.9
     - 237.1
     - 2.2
     - 19.4
     - 3.6
     - 80.9
   * - dcvs_s2d_1, before
     - 22.38
     - 231.9
     - 237.1
     - 2.2
     - 19.4
     - 3.6
     - 80.9
   * - dcvs_s2d_2
     - 35.16
     - 212.2
     - 209.7
     - 1.3
     - 16.5
     - 1.2
     - 152.6
   * - dcvs_s2d_2, before
     - 28.77
     - 304.9
     - 315.8
     - 3.5
     - 17.8
     - 6.4
     - 144.3
   * - dcvs_s2d_4
     - 41.56
     - 254.4
     - 247.7
     - 2.9
     - 19.9
     - 2.7
     - 217.6
   * - dcvs_s2d_4, before
     - 35.16
     - 373.5
     - 395.6
     - 5.8
     - 22.4
     - 8.2
     - 217.7

Corner ss (1.60 V, 100 C)
=========================

The figures at ss are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um²)
     - tpLH (ps)
     - tpHL (ps)
     - Skew (%)
     - Fan-out skew (%)
     - Rise/fall (%)
     - Energy (fJ)
   * - dcvs_and2_1
     - 15.98
     - 305.2
     - 309.3
     - 7.0
     - 41.7
     - 6.6
     - 47.1
   * - dcvs_and2_1, before
     - 15.98
     - 305.2
     - 309.3
     - 7.0
     - 41.7
     - 6.6
     - 47.1
   * - sky130_fd_sc_hd__and2_1
     - 6.26
     - 221.4
     - 272.1
     - none
     - none
     - 20.5
     - 14.8
   * - dcvs_and2_2
     - 28.77
     - 279.8
     - 278.7
     - 5.4
     - 36.9
     - 8.1
     - 92.8
   * - dcvs_and2_2, before
     - 22.38
     - 500.8
     - 517.6
     - 9.0
     - 25.5
     - 16.5
     - 116.4
   * - sky130_fd_sc_hd__and2_2
     - 7.51
     - 266.5
     - 349.1
     - none
     - none
     - 26.8
     - 25.1
   * - dcvs_and2_4
     - 35.16
     - 350.0
     - 353.3
     - 6.4
     - 45.0
     - 6.2
     - 143.8
   * - dcvs_and2_4, before
     - 28.77
     - 884.3
     - 897.1
     - 5.0
     - 17.6
     - 19.8
     - 218.5
   * - sky130_fd_sc_hd__and2_4
     - 8.76
     - 273.8
     - 260.7
     - none
     - none
     - 8.5
     - 49.0
   * - dcvs_xor2_1
     - 23.98
     - 306.9
     - 316.2
     - 3.6
     - 14.6
     - 3.3
     - 45.6
   * - dcvs_xor2_1, before
     - 23.98
     - 306.9
     - 316.2
     - 3.6
     - 14.6
     - 3.3
     - 45.6
   * - sky130_fd_sc_hd__xor2_1
     - 8.76
     - 275.5
     - 262.7
     - none
     - none
     - 75.5
     - 15.5
   * - dcvs_xor2_2
     - 30.37
     - 384.3
     - 394.0
     - 3.1
     - 14.5
     - 2.9
     - 78.4
   * - dcvs_xor2_2, before
     - 30.37
     - 384.3
     - 394.0
     - 3.1
     - 14.5
     - 2.9
     - 78.4
   * - sky130_fd_sc_hd__xor2_2
     - 16.27
     - 257.8
     - 254.2
     - none
     - none
     - 75.4
     - 28.8
   * - dcvs_xor2_4
     - 30.37
     - 376.1
     - 384.4
     - 3.3
     - 20.9
     - 2.7
     - 102.3
   * - dcvs_xor2_4, before
     - 36.76
     - 495.4
     - 509.7
     - 3.4
     - 17.0
     - 3.1
     - 128.2
   * - sky130_fd_sc_hd__xor2_4
     - 27.53
     - 261.0
     - 253.5
     - none
     - none
     - 74.9
     - 58.3
   * - dcvs_ao21_1
     - 25.57
     - 348.5
     - 358.5
     - 4.0
     - 39.4
     - 9.2
     - 56.3
   * - dcvs_ao21_1, before
     - 25.57
     - 348.5
     - 358.5
     - 4.0
     - 39.4
     - 9.2
     - 56.3
   * - sky130_fd_sc_hd__a21o_1
     - 7.51
     - 207.4
     - 291.7
     - none
     - none
     - 52.3
     - 16.6
   * - dcvs_ao21_2
     - 51.15
     - 276.9
     - 295.4
     - 7.6
     - 36.0
     - 13.6
     - 102.3
   * - dcvs_ao21_2, before
     - 31.97
     - 431.5
     - 485.4
     - 17.8
     - 41.4
     - 35.1
     - 107.7
   * - sky130_fd_sc_hd__a21o_2
     - 8.76
     - 235.3
     - 356.7
     - none
     - none
     - 65.2
     - 27.3
   * - dcvs_ao21_4
     - 57.54
     - 328.9
     - 334.4
     - 2.9
     - 43.4
     - 8.3
     - 140.5
   * - dcvs_ao21_4, before
     - 38.36
     - 675.4
     - 723.4
     - 13.4
     - 37.1
     - 44.2
     - 180.4
   * - sky130_fd_sc_hd__a21o_4
     - 15.01
     - 227.1
     - 340.3
     - none
     - none
     - 62.6
     - 52.9
   * - dcvs_maj3_1
     - 25.57
     - 408.2
     - 441.3
     - 7.8
     - 28.8
     - 18.7
     - 66.3
   * - sky130_fd_sc_hd__maj3_1
     - 10.01
     - 282.5
     - 675.0
     - none
     - none
     - 82.0
     - 17.4
   * - dcvs_maj3_2
     - 57.54
     - 399.8
     - 419.9
     - 4.9
     - 26.2
     - 16.1
     - 129.7
   * - sky130_fd_sc_hd__maj3_2
     - 11.26
     - 362.0
     - 553.0
     - none
     - none
     - 47.1
     - 28.6
   * - dcvs_maj3_4
     - 63.94
     - 473.6
     - 494.6
     - 4.3
     - 31.1
     - 15.7
     - 185.1
   * - sky130_fd_sc_hd__maj3_4
     - 13.76
     - 347.0
     - 569.7
     - none
     - none
     - 52.8
     - 54.0
   * - dcvs_s2d_1
     - 22.38
     - 388.2
     - 395.8
     - 2.7
     - 16.7
     - 4.3
     - 76.3
   * - dcvs_s2d_1, before
     - 22.38
     - 388.2
     - 395.8
     - 2.7
     - 16.7
     - 4.3
     - 76.3
   * - dcvs_s2d_2
     - 35.16
     - 345.5
     - 344.6
     - 0.6
     - 14.6
     - 2.8
     - 139.0
   * - dcvs_s2d_2, before
     - 28.77
     - 559.2
     - 566.3
     - 1.6
     - 12.2
     - 1.4
     - 140.2
   * - dcvs_s2d_4
     - 41.56
     - 406.3
     - 401.6
     - 1.2
     - 17.9
     - 2.4
     - 191.4
   * - dcvs_s2d_4, before
     - 35.16
     - 697.1
     - 720.2
     - 3.3
     - 15.5
     - 3.6
     - 206.1
