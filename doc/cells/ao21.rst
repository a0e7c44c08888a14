..
   ----------------------------------------------------------------------------
   ao21.rst  datasheet of dcvs_ao21, written by char/compare.tcl
   ----------------------------------------------------------------------------

===================
dcvs_ao21 datasheet
===================

.. sectnum::
   :suffix: .

Function
========

dcvs_ao21 is a dual-rail DCVSL cell with Q = (A1 & A2) | B1, in drives 1, 2 and 4.
The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - A1
     - input
     - signal
   * - A1_N
     - input
     - signal
   * - A2
     - input
     - signal
   * - A2_N
     - input
     - signal
   * - B1
     - input
     - signal
   * - B1_N
     - input
     - signal
   * - VGND
     - inout
     - ground
   * - VNB
     - inout
     - ground
   * - VPB
     - inout
     - power
   * - VPWR
     - inout
     - power
   * - Q
     - output
     - signal
   * - Q_N
     - output
     - signal

The areas and the input capacitances at tt, from the committed Liberty
file, are listed below. The two rails of each input pair are side by side.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um²)
     - A1 (fF)
     - A1_N (fF)
     - A2 (fF)
     - A2_N (fF)
     - B1 (fF)
     - B1_N (fF)
   * - dcvs_ao21_1
     - 25.57
     - 1.56
     - 2.50
     - 2.36
     - 2.50
     - 1.99
     - 1.71
   * - dcvs_ao21_2
     - 51.15
     - 3.01
     - 4.53
     - 4.31
     - 4.63
     - 3.62
     - 3.30
   * - dcvs_ao21_4
     - 57.54
     - 3.01
     - 4.53
     - 4.31
     - 4.63
     - 3.62
     - 3.30

Balance and energy
==================

The figures below are from ``make compare`` on commit 146562b, with the cells of commit 7206682 beside them as before, at the standard point of the
balance bench (0.1 ns input ramp, 5 fF per output and unit of drive), on
the extracted netlists, and the fan-out skew with the outputs on the input
pair of a fan-out cell. The nearest kit cell is given beside each drive at the same load.

The figures of dcvs_ao21_1 are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - dcvs_ao21_1 tt
     - dcvs_ao21_1 ss
     - dcvs_ao21_1 before tt
     - dcvs_ao21_1 before ss
     - sky130_fd_sc_hd__a21o_1 tt
     - sky130_fd_sc_hd__a21o_1 ss
   * - tpLH, slowest (ps)
     - 230.9
     - 348.5
     - 230.9
     - 348.5
     - 136.4
     - 207.4
   * - tpHL, slowest (ps)
     - 228.5
     - 358.5
     - 228.5
     - 358.5
     - 199.4
     - 291.7
   * - Q to Q_N skew (%)
     - 3.3
     - 4.0
     - 3.3
     - 4.0
     - none
     - none
   * - Q to Q_N skew (ps)
     - 7.5
     - 13.2
     - 7.5
     - 13.2
     - none
     - none
   * - Fan-out skew (%)
     - 38.3
     - 39.4
     - 38.3
     - 39.4
     - none
     - none
   * - Rise/fall mismatch (%)
     - 8.0
     - 9.2
     - 8.0
     - 9.2
     - 48.8
     - 52.3
   * - Energy per event (fJ)
     - 68.2
     - 56.3
     - 68.2
     - 56.3
     - 20.6
     - 16.6

The figures of dcvs_ao21_2 are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - dcvs_ao21_2 tt
     - dcvs_ao21_2 ss
     - dcvs_ao21_2 before tt
     - dcvs_ao21_2 before ss
     - sky130_fd_sc_hd__a21o_2 tt
     - sky130_fd_sc_hd__a21o_2 ss
   * - tpLH, slowest (ps)
     - 182.1
     - 276.9
     - 246.3
     - 431.5
     - 152.4
     - 235.3
   * - tpHL, slowest (ps)
     - 191.6
     - 295.4
     - 276.8
     - 485.4
     - 242.0
     - 356.7
   * - Q to Q_N skew (%)
     - 7.0
     - 7.6
     - 20.9
     - 17.8
     - none
     - none
   * - Q to Q_N skew (ps)
     - 12.7
     - 18.6
     - 42.0
     - 55.2
     - none
     - none
   * - Fan-out skew (%)
     - 36.5
     - 36.0
     - 46.6
     - 41.4
     - none
     - none
   * - Rise/fall mismatch (%)
     - 11.0
     - 13.6
     - 34.0
     - 35.1
     - 62.0
     - 65.2
   * - Energy per event (fJ)
     - 124.3
     - 102.3
     - 124.5
     - 107.7
     - 34.1
     - 27.3

The figures of dcvs_ao21_4 are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - dcvs_ao21_4 tt
     - dcvs_ao21_4 ss
     - dcvs_ao21_4 before tt
     - dcvs_ao21_4 before ss
     - sky130_fd_sc_hd__a21o_4 tt
     - sky130_fd_sc_hd__a21o_4 ss
   * - tpLH, slowest (ps)
     - 221.1
     - 328.9
     - 336.4
     - 675.4
     - 148.1
     - 227.1
   * - tpHL, slowest (ps)
     - 217.1
     - 334.4
     - 365.9
     - 723.4
     - 232.8
     - 340.3
   * - Q to Q_N skew (%)
     - 4.4
     - 2.9
     - 17.1
     - 13.4
     - none
     - none
   * - Q to Q_N skew (ps)
     - 9.1
     - 8.8
     - 43.3
     - 56.7
     - none
     - none
   * - Fan-out skew (%)
     - 43.1
     - 43.4
     - 44.2
     - 37.1
     - none
     - none
   * - Rise/fall mismatch (%)
     - 8.6
     - 8.3
     - 36.1
     - 44.2
     - 59.5
     - 62.6
   * - Energy per event (fJ)
     - 172.3
     - 140.5
     - 204.6
     - 180.4
     - 66.2
     - 52.9

The limits are 10 % of skew and 15 % of rise/fall mismatch at both corners,
at the standard point.

Balance across the load range
=============================

Each drive's tables span 1 fF to ten times its standard load, so that a
lightly loaded cell of any drive stays inside them. The figures below are
read from the committed Liberty files. Skew is \|delay(Q) - delay(Q_N)\| over their mean for
one input event, and rise/fall mismatch is \|tpLH - tpHL\| over their mean for
one arc, each the worst over the cell's arcs. Where the Liberty file merges
side states into one arc, each output takes its slowest side state, so a
figure at the standard point can differ from the balance bench.

The figures of dcvs_ao21_1 across its load range are listed below, on the 0.06 ns slew index.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 fF (low end)
     - 5 fF (standard point)
     - 50 fF (high end)
   * - Q to Q_N skew at tt (%)
     - 35.1
     - 3.3
     - 99.6
   * - Q to Q_N skew at ss (%)
     - 34.7
     - 3.8
     - 94.3
   * - Rise/fall mismatch at tt (%)
     - 40.4
     - 7.7
     - 100.7
   * - Rise/fall mismatch at ss (%)
     - 38.6
     - 6.7
     - 95.1

The figures of dcvs_ao21_2 across its load range are listed below, on the 0.06 ns slew index.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 fF (low end)
     - 10 fF (standard point)
     - 100 fF (high end)
   * - Q to Q_N skew at tt (%)
     - 37.5
     - 6.9
     - 88.6
   * - Q to Q_N skew at ss (%)
     - 35.6
     - 6.5
     - 84.8
   * - Rise/fall mismatch at tt (%)
     - 42.2
     - 10.2
     - 89.8
   * - Rise/fall mismatch at ss (%)
     - 38.6
     - 10.0
     - 86.2

The figures of dcvs_ao21_4 across its load range are listed below, on the 0.06 ns slew index.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 fF (low end)
     - 20 fF (standard point)
     - 200 fF (high end)
   * - Q to Q_N skew at tt (%)
     - 43.0
     - 4.4
     - 104.0
   * - Q to Q_N skew at ss (%)
     - 41.6
     - 2.9
     - 97.8
   * - Rise/fall mismatch at tt (%)
     - 46.9
     - 8.6
     - 104.7
   * - Rise/fall mismatch at ss (%)
     - 43.4
     - 8.3
     - 98.8
