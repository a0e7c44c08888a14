..
   ----------------------------------------------------------------------------
   and2.rst  datasheet of dcvs_and2, written by char/compare.tcl
   ----------------------------------------------------------------------------

===================
dcvs_and2 datasheet
===================

.. sectnum::
   :suffix: .

Function
========

dcvs_and2 is a dual-rail DCVSL cell with Q = A & B, in drives 1, 2 and 4.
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
   * - dcvs_and2_1
     - 15.98
     - 1.46
     - 1.06
     - 1.48
     - 1.18
   * - dcvs_and2_2
     - 28.77
     - 2.89
     - 2.01
     - 3.02
     - 2.11
   * - dcvs_and2_4
     - 35.16
     - 2.89
     - 2.01
     - 3.01
     - 2.10

Balance and energy
==================

The figures below are from ``make compare`` on commit 146562b, with the cells of commit 7206682 beside them as before, at the standard point of the
balance bench (0.1 ns input ramp, 5 fF per output and unit of drive), on
the extracted netlists, and the fan-out skew with the outputs on the input
pair of a fan-out cell. The nearest kit cell is given beside each drive at the same load.

The figures of dcvs_and2_1 are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - dcvs_and2_1 tt
     - dcvs_and2_1 ss
     - dcvs_and2_1 before tt
     - dcvs_and2_1 before ss
     - sky130_fd_sc_hd__and2_1 tt
     - sky130_fd_sc_hd__and2_1 ss
   * - tpLH, slowest (ps)
     - 197.6
     - 305.2
     - 197.6
     - 305.2
     - 139.1
     - 221.4
   * - tpHL, slowest (ps)
     - 207.8
     - 309.3
     - 207.8
     - 309.3
     - 174.4
     - 272.1
   * - Q to Q_N skew (%)
     - 6.6
     - 7.0
     - 6.6
     - 7.0
     - none
     - none
   * - Q to Q_N skew (ps)
     - 12.5
     - 21.1
     - 12.5
     - 21.1
     - none
     - none
   * - Fan-out skew (%)
     - 42.3
     - 41.7
     - 42.3
     - 41.7
     - none
     - none
   * - Rise/fall mismatch (%)
     - 5.8
     - 6.6
     - 5.8
     - 6.6
     - 22.5
     - 20.5
   * - Energy per event (fJ)
     - 56.6
     - 47.1
     - 56.6
     - 47.1
     - 18.4
     - 14.8

The figures of dcvs_and2_2 are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - dcvs_and2_2 tt
     - dcvs_and2_2 ss
     - dcvs_and2_2 before tt
     - dcvs_and2_2 before ss
     - sky130_fd_sc_hd__and2_2 tt
     - sky130_fd_sc_hd__and2_2 ss
   * - tpLH, slowest (ps)
     - 182.6
     - 279.8
     - 250.2
     - 500.8
     - 163.6
     - 266.5
   * - tpHL, slowest (ps)
     - 187.9
     - 278.7
     - 281.9
     - 517.6
     - 221.3
     - 349.1
   * - Q to Q_N skew (%)
     - 8.7
     - 5.4
     - 12.9
     - 9.0
     - none
     - none
   * - Q to Q_N skew (ps)
     - 15.3
     - 14.6
     - 34.2
     - 41.5
     - none
     - none
   * - Fan-out skew (%)
     - 38.1
     - 36.9
     - 33.5
     - 25.5
     - none
     - none
   * - Rise/fall mismatch (%)
     - 8.4
     - 8.1
     - 11.9
     - 16.5
     - 30.0
     - 26.8
   * - Energy per event (fJ)
     - 109.8
     - 92.8
     - 124.9
     - 116.4
     - 31.6
     - 25.1

The figures of dcvs_and2_4 are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - dcvs_and2_4 tt
     - dcvs_and2_4 ss
     - dcvs_and2_4 before tt
     - dcvs_and2_4 before ss
     - sky130_fd_sc_hd__and2_4 tt
     - sky130_fd_sc_hd__and2_4 ss
   * - tpLH, slowest (ps)
     - 230.0
     - 350.0
     - 366.9
     - 884.3
     - 176.1
     - 273.8
   * - tpHL, slowest (ps)
     - 239.5
     - 353.3
     - 401.0
     - 897.1
     - 185.6
     - 260.7
   * - Q to Q_N skew (%)
     - 6.1
     - 6.4
     - 8.9
     - 5.0
     - none
     - none
   * - Q to Q_N skew (ps)
     - 13.6
     - 21.9
     - 34.1
     - 37.3
     - none
     - none
   * - Fan-out skew (%)
     - 46.7
     - 45.0
     - 27.6
     - 17.6
     - none
     - none
   * - Rise/fall mismatch (%)
     - 5.2
     - 6.2
     - 8.9
     - 19.8
     - 5.2
     - 8.5
   * - Energy per event (fJ)
     - 174.3
     - 143.8
     - 215.3
     - 218.5
     - 61.5
     - 49.0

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

The figures of dcvs_and2_1 across its load range are listed below, on the 0.06 ns slew index.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 fF (low end)
     - 5 fF (standard point)
     - 50 fF (high end)
   * - Q to Q_N skew at tt (%)
     - 38.2
     - 6.8
     - 99.8
   * - Q to Q_N skew at ss (%)
     - 37.6
     - 7.1
     - 94.2
   * - Rise/fall mismatch at tt (%)
     - 35.9
     - 6.0
     - 99.6
   * - Rise/fall mismatch at ss (%)
     - 32.3
     - 6.7
     - 95.0

The figures of dcvs_and2_2 across its load range are listed below, on the 0.06 ns slew index.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 fF (low end)
     - 10 fF (standard point)
     - 100 fF (high end)
   * - Q to Q_N skew at tt (%)
     - 38.7
     - 8.8
     - 96.7
   * - Q to Q_N skew at ss (%)
     - 37.4
     - 5.4
     - 88.0
   * - Rise/fall mismatch at tt (%)
     - 37.1
     - 8.4
     - 96.5
   * - Rise/fall mismatch at ss (%)
     - 32.3
     - 8.1
     - 88.9

The figures of dcvs_and2_4 across its load range are listed below, on the 0.06 ns slew index.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 fF (low end)
     - 20 fF (standard point)
     - 200 fF (high end)
   * - Q to Q_N skew at tt (%)
     - 47.0
     - 6.1
     - 105.0
   * - Q to Q_N skew at ss (%)
     - 45.3
     - 6.4
     - 97.9
   * - Rise/fall mismatch at tt (%)
     - 44.6
     - 5.2
     - 104.7
   * - Rise/fall mismatch at ss (%)
     - 41.0
     - 6.2
     - 98.8
