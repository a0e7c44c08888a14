..
   ----------------------------------------------------------------------------
   maj3.rst  datasheet of dcvs_maj3, written by char/compare.tcl
   ----------------------------------------------------------------------------

===================
dcvs_maj3 datasheet
===================

.. sectnum::
   :suffix: .

Function
========

dcvs_maj3 is a dual-rail DCVSL cell with Q = (A & B) | (A & C) | (B & C), in drives 1, 2 and 4.
The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - A
     - input
     - signal
   * - A_N
     - input
     - signal
   * - B
     - input
     - signal
   * - B_N
     - input
     - signal
   * - C
     - input
     - signal
   * - C_N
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
     - A (fF)
     - A_N (fF)
     - B (fF)
     - B_N (fF)
     - C (fF)
     - C_N (fF)
   * - dcvs_maj3_1
     - 25.57
     - 1.52
     - 1.47
     - 3.05
     - 2.94
     - 3.14
     - 3.03
   * - dcvs_maj3_2
     - 57.54
     - 2.92
     - 2.80
     - 6.11
     - 5.91
     - 6.31
     - 6.22
   * - dcvs_maj3_4
     - 63.94
     - 2.92
     - 2.80
     - 6.11
     - 5.91
     - 6.31
     - 6.22

Balance and energy
==================

The figures below are from ``make compare`` on commit 146562b, with the cells of commit 7206682 beside them as before, at the standard point of the
balance bench (0.1 ns input ramp, 5 fF per output and unit of drive), on
the extracted netlists, and the fan-out skew with the outputs on the input
pair of a fan-out cell. The nearest kit cell is given beside each drive at the same load.

The figures of dcvs_maj3_1 are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - dcvs_maj3_1 tt
     - dcvs_maj3_1 ss
     - sky130_fd_sc_hd__maj3_1 tt
     - sky130_fd_sc_hd__maj3_1 ss
   * - tpLH, slowest (ps)
     - 228.6
     - 408.2
     - 173.6
     - 282.5
   * - tpHL, slowest (ps)
     - 248.0
     - 441.3
     - 395.3
     - 675.0
   * - Q to Q_N skew (%)
     - 8.1
     - 7.8
     - none
     - none
   * - Q to Q_N skew (ps)
     - 19.4
     - 33.1
     - none
     - none
   * - Fan-out skew (%)
     - 35.0
     - 28.8
     - none
     - none
   * - Rise/fall mismatch (%)
     - 12.5
     - 18.7
     - 78.8
     - 82.0
   * - Energy per event (fJ)
     - 72.5
     - 66.3
     - 21.7
     - 17.4

The figures of dcvs_maj3_2 are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - dcvs_maj3_2 tt
     - dcvs_maj3_2 ss
     - sky130_fd_sc_hd__maj3_2 tt
     - sky130_fd_sc_hd__maj3_2 ss
   * - tpLH, slowest (ps)
     - 227.1
     - 399.8
     - 216.7
     - 362.0
   * - tpHL, slowest (ps)
     - 235.8
     - 419.9
     - 359.6
     - 553.0
   * - Q to Q_N skew (%)
     - 8.5
     - 4.9
     - none
     - none
   * - Q to Q_N skew (ps)
     - 17.7
     - 20.1
     - none
     - none
   * - Fan-out skew (%)
     - 31.3
     - 26.2
     - none
     - none
   * - Rise/fall mismatch (%)
     - 13.1
     - 16.1
     - 55.1
     - 47.1
   * - Energy per event (fJ)
     - 142.5
     - 129.7
     - 36.0
     - 28.6

The figures of dcvs_maj3_4 are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - dcvs_maj3_4 tt
     - dcvs_maj3_4 ss
     - sky130_fd_sc_hd__maj3_4 tt
     - sky130_fd_sc_hd__maj3_4 ss
   * - tpLH, slowest (ps)
     - 270.7
     - 473.6
     - 220.1
     - 347.0
   * - tpHL, slowest (ps)
     - 278.5
     - 494.6
     - 379.6
     - 569.7
   * - Q to Q_N skew (%)
     - 7.5
     - 4.3
     - none
     - none
   * - Q to Q_N skew (ps)
     - 18.6
     - 21.0
     - none
     - none
   * - Fan-out skew (%)
     - 36.3
     - 31.1
     - none
     - none
   * - Rise/fall mismatch (%)
     - 12.6
     - 15.7
     - 57.9
     - 52.8
   * - Energy per event (fJ)
     - 209.2
     - 185.1
     - 67.9
     - 54.0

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

The figures of dcvs_maj3_1 across its load range are listed below, on the 0.06 ns slew index.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 fF (low end)
     - 5 fF (standard point)
     - 50 fF (high end)
   * - Q to Q_N skew at tt (%)
     - 33.8
     - 8.4
     - 80.5
   * - Q to Q_N skew at ss (%)
     - 27.5
     - 8.1
     - 70.5
   * - Rise/fall mismatch at tt (%)
     - 37.2
     - 12.3
     - 81.1
   * - Rise/fall mismatch at ss (%)
     - 36.5
     - 15.8
     - 72.0

The figures of dcvs_maj3_2 across its load range are listed below, on the 0.06 ns slew index.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 fF (low end)
     - 10 fF (standard point)
     - 100 fF (high end)
   * - Q to Q_N skew at tt (%)
     - 34.7
     - 4.9
     - 89.2
   * - Q to Q_N skew at ss (%)
     - 29.8
     - 4.9
     - 78.3
   * - Rise/fall mismatch at tt (%)
     - 38.7
     - 8.1
     - 89.9
   * - Rise/fall mismatch at ss (%)
     - 38.1
     - 12.3
     - 79.8

The figures of dcvs_maj3_4 across its load range are listed below, on the 0.06 ns slew index.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 fF (low end)
     - 20 fF (standard point)
     - 200 fF (high end)
   * - Q to Q_N skew at tt (%)
     - 38.4
     - 4.4
     - 94.6
   * - Q to Q_N skew at ss (%)
     - 33.5
     - 4.3
     - 82.8
   * - Rise/fall mismatch at tt (%)
     - 43.1
     - 8.0
     - 95.3
   * - Rise/fall mismatch at ss (%)
     - 41.7
     - 11.9
     - 84.4
