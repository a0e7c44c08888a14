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
VDD), complement rails switching at the same instant, and 5 fF on every
output. Both sides are netlists from ``signoff extract``. Delays are the
slowest over the sensitising events, and the energy is the supply energy
per event with the load's charge, averaged over the events. The figures
below are from ``make compare`` on commit af8f556. Kit areas are at the kit's 2.72 um row height.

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
     - Rise/fall (%)
     - Energy (fJ)
   * - dcvs_and2_1
     - 15.98
     - 176.2
     - 211.1
     - 19.2
     - 18.0
     - 53.6
   * - sky130_fd_sc_hd__and2_1
     - 6.26
     - 139.1
     - 174.4
     - none
     - 22.5
     - 18.4
   * - dcvs_xor2_1
     - 23.98
     - 198.9
     - 203.0
     - 3.1
     - 2.6
     - 56.7
   * - sky130_fd_sc_hd__xor2_1
     - 8.76
     - 187.6
     - 177.8
     - none
     - 83.2
     - 19.0
   * - dcvs_ao21_1
     - 19.18
     - 171.6
     - 217.2
     - 23.6
     - 24.8
     - 56.5
   * - sky130_fd_sc_hd__a21o_1
     - 7.51
     - 136.4
     - 199.4
     - none
     - 48.8
     - 20.6
   * - dcvs_s2d_1
     - 17.58
     - 257.6
     - 264.4
     - 4.9
     - 23.5
     - 93.8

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
     - Rise/fall (%)
     - Energy (fJ)
   * - dcvs_and2_1
     - 15.98
     - 273.0
     - 313.8
     - 19.9
     - 13.9
     - 44.3
   * - sky130_fd_sc_hd__and2_1
     - 6.26
     - 221.4
     - 272.1
     - none
     - 20.5
     - 14.8
   * - dcvs_xor2_1
     - 23.98
     - 306.9
     - 316.2
     - 3.6
     - 3.3
     - 45.6
   * - sky130_fd_sc_hd__xor2_1
     - 8.76
     - 275.5
     - 262.7
     - none
     - 75.5
     - 15.5
   * - dcvs_ao21_1
     - 19.18
     - 264.1
     - 331.1
     - 22.8
     - 24.2
     - 46.6
   * - sky130_fd_sc_hd__a21o_1
     - 7.51
     - 207.4
     - 291.7
     - none
     - 52.3
     - 16.6
   * - dcvs_s2d_1
     - 17.58
     - 458.8
     - 470.4
     - 3.4
     - 7.8
     - 99.6
