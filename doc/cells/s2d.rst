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
     - 35.16
     - 10.20
   * - dcvs_s2d_4
     - 41.56
     - 10.20

Balance and energy
==================

The figures below are from ``make compare`` on commit 146562b, with the cells of commit 7206682 beside them as before, at the standard point of the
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
     - 231.9
     - 388.2
   * - tpHL, slowest (ps)
     - 237.1
     - 395.8
     - 237.1
     - 395.8
   * - Q to Q_N skew (%)
     - 2.2
     - 2.7
     - 2.2
     - 2.7
   * - Q to Q_N skew (ps)
     - 5.2
     - 10.4
     - 5.2
     - 10.4
   * - Fan-out skew (%)
     - 19.4
     - 16.7
     - 19.4
     - 16.7
   * - Rise/fall mismatch (%)
     - 3.6
     - 4.3
     - 3.6
     - 4.3
   * - Energy per event (fJ)
     - 80.9
     - 76.3
     - 80.9
     - 76.3

The figures of dcvs_s2d_2 are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - dcvs_s2d_2 tt
     - dcvs_s2d_2 ss
     - dcvs_s2d_2 before tt
     - dcvs_s2d_2 before ss
   * - tpLH, slowest (ps)
     - 212.2
     - 345.5
     - 304.9
     - 559.2
   * - tpHL, slowest (ps)
     - 209.7
     - 344.6
     - 315.8
     - 566.3
   * - Q to Q_N skew (%)
     - 1.3
     - 0.6
     - 3.5
     - 1.6
   * - Q to Q_N skew (ps)
     - 2.6
     - 2.0
     - 10.9
     - 9.1
   * - Fan-out skew (%)
     - 16.5
     - 14.6
     - 17.8
     - 12.2
   * - Rise/fall mismatch (%)
     - 1.2
     - 2.8
     - 6.4
     - 1.4
   * - Energy per event (fJ)
     - 152.6
     - 139.0
     - 144.3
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
     - 254.4
     - 406.3
     - 373.5
     - 697.1
   * - tpHL, slowest (ps)
     - 247.7
     - 401.6
     - 395.6
     - 720.2
   * - Q to Q_N skew (%)
     - 2.9
     - 1.2
     - 5.8
     - 3.3
   * - Q to Q_N skew (ps)
     - 7.3
     - 4.7
     - 22.1
     - 23.1
   * - Fan-out skew (%)
     - 19.9
     - 17.9
     - 22.4
     - 15.5
   * - Rise/fall mismatch (%)
     - 2.7
     - 2.4
     - 8.2
     - 3.6
   * - Energy per event (fJ)
     - 217.6
     - 191.4
     - 217.7
     - 206.1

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

The figures of dcvs_s2d_1 across its load range are listed below, on the 0.06 ns slew index.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 fF (low end)
     - 5 fF (standard point)
     - 50 fF (high end)
   * - Q to Q_N skew at tt (%)
     - 17.0
     - 2.2
     - 65.2
   * - Q to Q_N skew at ss (%)
     - 14.7
     - 2.7
     - 54.9
   * - Rise/fall mismatch at tt (%)
     - 18.6
     - 3.5
     - 65.6
   * - Rise/fall mismatch at ss (%)
     - 16.4
     - 4.3
     - 55.7

The figures of dcvs_s2d_2 across its load range are listed below, on the 0.06 ns slew index.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 fF (low end)
     - 10 fF (standard point)
     - 100 fF (high end)
   * - Q to Q_N skew at tt (%)
     - 16.4
     - 1.2
     - 69.9
   * - Q to Q_N skew at ss (%)
     - 14.4
     - 0.6
     - 60.5
   * - Rise/fall mismatch at tt (%)
     - 16.5
     - 1.2
     - 69.7
   * - Rise/fall mismatch at ss (%)
     - 16.7
     - 2.8
     - 61.6

The figures of dcvs_s2d_4 across its load range are listed below, on the 0.06 ns slew index.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 fF (low end)
     - 20 fF (standard point)
     - 200 fF (high end)
   * - Q to Q_N skew at tt (%)
     - 19.9
     - 2.9
     - 78.6
   * - Q to Q_N skew at ss (%)
     - 17.9
     - 1.2
     - 68.2
   * - Rise/fall mismatch at tt (%)
     - 19.7
     - 2.7
     - 78.5
   * - Rise/fall mismatch at ss (%)
     - 19.3
     - 2.4
     - 68.8
