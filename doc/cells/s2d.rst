..
   ----------------------------------------------------------------------------
   s2d.rst  datasheet of dcvs_s2d, written by char/compare.tcl
   ----------------------------------------------------------------------------

==================
dcvs_s2d datasheet
==================

.. sectnum::
   :suffix: .

Function
========

dcvs_s2d is a dual-rail DCVSL cell with Q = A, Q_N = !A, in drives 1, 2 and 4.
The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - A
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
   * - dcvs_s2d_1
     - 22.38
     - 5.87
   * - dcvs_s2d_2
     - 28.77
     - 6.14
   * - dcvs_s2d_4
     - 35.16
     - 6.15

Balance and energy
==================

The figures below are from ``make compare`` on commit 8cf8de0, with the cells of commit bc126ef beside them as before, at the standard point of the
balance bench (0.1 ns input ramp, 5 fF per output and unit of drive), on
the extracted netlists, and the fan-out skew with the outputs on the input
pair of a fan-out cell. No kit cell converts a single rail to two.

The figures of dcvs_s2d_1 are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - dcvs_s2d_1 tt
     - dcvs_s2d_1 ss
     - dcvs_s2d_1 before tt
     - dcvs_s2d_1 before ss
   * - tpLH, slowest (ps)
     - 231.9
     - 388.2
     - 257.6
     - 458.8
   * - tpHL, slowest (ps)
     - 237.1
     - 395.8
     - 264.4
     - 470.4
   * - Q to Q_N skew (%)
     - 2.2
     - 2.7
     - 4.9
     - 3.4
   * - Q to Q_N skew (ps)
     - 5.2
     - 10.4
     - 10.5
     - 15.2
   * - Fan-out skew (%)
     - 19.4
     - 16.7
     - 18.1
     - 11.5
   * - Rise/fall mismatch (%)
     - 3.6
     - 4.3
     - 23.5
     - 7.8
   * - Energy per event (fJ)
     - 80.9
     - 76.3
     - 93.8
     - 99.6

The figures of dcvs_s2d_2 are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - dcvs_s2d_2 tt
     - dcvs_s2d_2 ss
     - dcvs_s2d_2 before tt
     - dcvs_s2d_2 before ss
   * - tpLH, slowest (ps)
     - 304.9
     - 559.2
     - 311.6
     - 553.5
   * - tpHL, slowest (ps)
     - 315.8
     - 566.3
     - 319.2
     - 558.6
   * - Q to Q_N skew (%)
     - 3.5
     - 1.6
     - 4.2
     - 1.6
   * - Q to Q_N skew (ps)
     - 10.9
     - 9.1
     - 11.3
     - 8.6
   * - Fan-out skew (%)
     - 17.8
     - 12.2
     - 19.7
     - 11.9
   * - Rise/fall mismatch (%)
     - 6.4
     - 1.4
     - 18.2
     - 5.3
   * - Energy per event (fJ)
     - 144.3
     - 140.2
     - 143.9
     - 140.2

The figures of dcvs_s2d_4 are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - dcvs_s2d_4 tt
     - dcvs_s2d_4 ss
     - dcvs_s2d_4 before tt
     - dcvs_s2d_4 before ss
   * - tpLH, slowest (ps)
     - 373.5
     - 697.1
     - 379.2
     - 689.0
   * - tpHL, slowest (ps)
     - 395.6
     - 720.2
     - 398.2
     - 708.4
   * - Q to Q_N skew (%)
     - 5.8
     - 3.3
     - 6.5
     - 3.3
   * - Q to Q_N skew (ps)
     - 22.1
     - 23.1
     - 22.6
     - 22.7
   * - Fan-out skew (%)
     - 22.4
     - 15.5
     - 24.5
     - 15.4
   * - Rise/fall mismatch (%)
     - 8.2
     - 3.6
     - 16.7
     - 4.8
   * - Energy per event (fJ)
     - 217.7
     - 206.1
     - 217.8
     - 206.8

The limits are 10 % of skew and 15 % of rise/fall mismatch at both corners,
at the standard point.
