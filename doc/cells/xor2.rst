..
   ----------------------------------------------------------------------------
   xor2.rst  datasheet of dcvs_xor2, written by char/compare.tcl
   ----------------------------------------------------------------------------

===================
dcvs_xor2 datasheet
===================

.. sectnum::
   :suffix: .

Function
========

dcvs_xor2 is a dual-rail DCVSL cell with Q = A ^ B, in drives 1, 2 and 4.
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
   * - dcvs_xor2_1
     - 23.98
     - 2.25
     - 2.10
     - 1.89
     - 1.84
   * - dcvs_xor2_2
     - 30.37
     - 2.25
     - 2.10
     - 1.89
     - 1.84
   * - dcvs_xor2_4
     - 30.37
     - 2.25
     - 2.10
     - 2.35
     - 2.31

Balance and energy
==================

The figures below are from ``make compare`` on commit 146562b, with the cells of commit 7206682 beside them as before, at the standard point of the
balance bench (0.1 ns input ramp, 5 fF per output and unit of drive), on
the extracted netlists, and the fan-out skew with the outputs on the input
pair of a fan-out cell. The nearest kit cell is given beside each drive at the same load.

The figures of dcvs_xor2_1 are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - dcvs_xor2_1 tt
     - dcvs_xor2_1 ss
     - dcvs_xor2_1 before tt
     - dcvs_xor2_1 before ss
     - sky130_fd_sc_hd__xor2_1 tt
     - sky130_fd_sc_hd__xor2_1 ss
   * - tpLH, slowest (ps)
     - 198.9
     - 306.9
     - 198.9
     - 306.9
     - 187.6
     - 275.5
   * - tpHL, slowest (ps)
     - 203.0
     - 316.2
     - 203.0
     - 316.2
     - 177.8
     - 262.7
   * - Q to Q_N skew (%)
     - 3.1
     - 3.6
     - 3.1
     - 3.6
     - none
     - none
   * - Q to Q_N skew (ps)
     - 4.9
     - 11.0
     - 4.9
     - 11.0
     - none
     - none
   * - Fan-out skew (%)
     - 12.8
     - 14.6
     - 12.8
     - 14.6
     - none
     - none
   * - Rise/fall mismatch (%)
     - 2.6
     - 3.3
     - 2.6
     - 3.3
     - 83.2
     - 75.5
   * - Energy per event (fJ)
     - 56.7
     - 45.6
     - 56.7
     - 45.6
     - 19.0
     - 15.5

The figures of dcvs_xor2_2 are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - dcvs_xor2_2 tt
     - dcvs_xor2_2 ss
     - dcvs_xor2_2 before tt
     - dcvs_xor2_2 before ss
     - sky130_fd_sc_hd__xor2_2 tt
     - sky130_fd_sc_hd__xor2_2 ss
   * - tpLH, slowest (ps)
     - 244.6
     - 384.3
     - 244.6
     - 384.3
     - 182.8
     - 257.8
   * - tpHL, slowest (ps)
     - 247.2
     - 394.0
     - 247.2
     - 394.0
     - 173.2
     - 254.2
   * - Q to Q_N skew (%)
     - 3.8
     - 3.1
     - 3.8
     - 3.1
     - none
     - none
   * - Q to Q_N skew (ps)
     - 7.4
     - 12.1
     - 7.4
     - 12.1
     - none
     - none
   * - Fan-out skew (%)
     - 12.2
     - 14.5
     - 12.2
     - 14.5
     - none
     - none
   * - Rise/fall mismatch (%)
     - 3.3
     - 2.9
     - 3.3
     - 2.9
     - 83.0
     - 75.4
   * - Energy per event (fJ)
     - 97.7
     - 78.4
     - 97.7
     - 78.4
     - 35.8
     - 28.8

The figures of dcvs_xor2_4 are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - dcvs_xor2_4 tt
     - dcvs_xor2_4 ss
     - dcvs_xor2_4 before tt
     - dcvs_xor2_4 before ss
     - sky130_fd_sc_hd__xor2_4 tt
     - sky130_fd_sc_hd__xor2_4 ss
   * - tpLH, slowest (ps)
     - 242.7
     - 376.1
     - 312.7
     - 495.4
     - 183.6
     - 261.0
   * - tpHL, slowest (ps)
     - 237.9
     - 384.4
     - 315.1
     - 509.7
     - 172.7
     - 253.5
   * - Q to Q_N skew (%)
     - 3.2
     - 3.3
     - 3.1
     - 3.4
     - none
     - none
   * - Q to Q_N skew (ps)
     - 6.9
     - 11.2
     - 8.3
     - 17.0
     - none
     - none
   * - Fan-out skew (%)
     - 13.8
     - 20.9
     - 13.5
     - 17.0
     - none
     - none
   * - Rise/fall mismatch (%)
     - 2.7
     - 2.7
     - 2.7
     - 3.1
     - 82.6
     - 74.9
   * - Energy per event (fJ)
     - 127.6
     - 102.3
     - 160.5
     - 128.2
     - 72.3
     - 58.3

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

The figures of dcvs_xor2_1 across its load range are listed below, on the 0.06 ns slew index.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 fF (low end)
     - 5 fF (standard point)
     - 50 fF (high end)
   * - Q to Q_N skew at tt (%)
     - 14.2
     - 3.2
     - 52.3
   * - Q to Q_N skew at ss (%)
     - 15.9
     - 3.7
     - 42.7
   * - Rise/fall mismatch at tt (%)
     - 13.6
     - 2.7
     - 52.1
   * - Rise/fall mismatch at ss (%)
     - 15.0
     - 3.4
     - 42.4

The figures of dcvs_xor2_2 across its load range are listed below, on the 0.06 ns slew index.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 fF (low end)
     - 10 fF (standard point)
     - 100 fF (high end)
   * - Q to Q_N skew at tt (%)
     - 12.8
     - 3.7
     - 57.4
   * - Q to Q_N skew at ss (%)
     - 15.2
     - 3.1
     - 49.3
   * - Rise/fall mismatch at tt (%)
     - 12.3
     - 3.3
     - 57.1
   * - Rise/fall mismatch at ss (%)
     - 14.5
     - 2.9
     - 48.9

The figures of dcvs_xor2_4 across its load range are listed below, on the 0.06 ns slew index.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 fF (low end)
     - 20 fF (standard point)
     - 200 fF (high end)
   * - Q to Q_N skew at tt (%)
     - 15.1
     - 3.2
     - 59.0
   * - Q to Q_N skew at ss (%)
     - 22.5
     - 3.3
     - 49.5
   * - Rise/fall mismatch at tt (%)
     - 14.1
     - 2.7
     - 58.8
   * - Rise/fall mismatch at ss (%)
     - 21.7
     - 2.7
     - 49.2
