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
     - 22.38
     - 1.46
     - 1.06
     - 1.43
     - 1.18
   * - dcvs_and2_4
     - 28.77
     - 1.46
     - 1.06
     - 1.43
     - 1.18

Balance and energy
==================

The figures below are from ``make compare`` on commit 8cf8de0, with the cells of commit bc126ef beside them as before, at the standard point of the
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
     - 176.2
     - 273.0
     - 139.1
     - 221.4
   * - tpHL, slowest (ps)
     - 207.8
     - 309.3
     - 211.2
     - 313.8
     - 174.4
     - 272.1
   * - Q to Q_N skew (%)
     - 6.6
     - 7.0
     - 19.2
     - 19.9
     - none
     - none
   * - Q to Q_N skew (ps)
     - 12.5
     - 21.1
     - 37.1
     - 56.9
     - none
     - none
   * - Fan-out skew (%)
     - 42.3
     - 41.7
     - 55.1
     - 55.1
     - none
     - none
   * - Rise/fall mismatch (%)
     - 5.8
     - 6.6
     - 18.0
     - 13.9
     - 22.5
     - 20.5
   * - Energy per event (fJ)
     - 56.6
     - 47.1
     - 53.6
     - 44.3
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
     - 250.2
     - 500.8
     - 250.2
     - 500.8
     - 163.6
     - 266.5
   * - tpHL, slowest (ps)
     - 281.9
     - 517.6
     - 281.9
     - 517.6
     - 221.3
     - 349.1
   * - Q to Q_N skew (%)
     - 12.9
     - 9.0
     - 12.9
     - 9.0
     - none
     - none
   * - Q to Q_N skew (ps)
     - 34.2
     - 41.5
     - 34.2
     - 41.5
     - none
     - none
   * - Fan-out skew (%)
     - 33.5
     - 25.5
     - 33.5
     - 25.5
     - none
     - none
   * - Rise/fall mismatch (%)
     - 11.9
     - 16.5
     - 11.9
     - 16.5
     - 30.0
     - 26.8
   * - Energy per event (fJ)
     - 124.9
     - 116.4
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
     - 366.9
     - 884.3
     - 366.9
     - 884.3
     - 176.1
     - 273.8
   * - tpHL, slowest (ps)
     - 401.0
     - 897.1
     - 401.0
     - 897.1
     - 185.6
     - 260.7
   * - Q to Q_N skew (%)
     - 8.9
     - 5.0
     - 8.9
     - 5.0
     - none
     - none
   * - Q to Q_N skew (ps)
     - 34.1
     - 37.3
     - 34.1
     - 37.3
     - none
     - none
   * - Fan-out skew (%)
     - 27.6
     - 17.6
     - 27.6
     - 17.6
     - none
     - none
   * - Rise/fall mismatch (%)
     - 8.9
     - 19.8
     - 8.9
     - 19.8
     - 5.2
     - 8.5
   * - Energy per event (fJ)
     - 215.3
     - 218.5
     - 215.3
     - 218.5
     - 61.5
     - 49.0

The limits are 10 % of skew and 15 % of rise/fall mismatch at both corners,
at the standard point.
