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
     - 36.76
     - 2.25
     - 2.10
     - 1.89
     - 1.84

Balance and energy
==================

The figures below are from ``make compare`` on commit 8cf8de0, with the cells of commit bc126ef beside them as before, at the standard point of the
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
     - 358.3
     - 1187.6
     - 187.6
     - 275.5
   * - tpHL, slowest (ps)
     - 203.0
     - 316.2
     - 392.4
     - 1228.1
     - 177.8
     - 262.7
   * - Q to Q_N skew (%)
     - 3.1
     - 3.6
     - 9.7
     - 8.8
     - none
     - none
   * - Q to Q_N skew (ps)
     - 4.9
     - 11.0
     - 36.1
     - 43.3
     - none
     - none
   * - Fan-out skew (%)
     - 12.8
     - 14.6
     - 31.5
     - 26.9
     - none
     - none
   * - Rise/fall mismatch (%)
     - 2.6
     - 3.3
     - 12.6
     - 18.0
     - 83.2
     - 75.5
   * - Energy per event (fJ)
     - 56.7
     - 45.6
     - 84.0
     - 108.0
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
     - 445.2
     - 1355.0
     - 182.8
     - 257.8
   * - tpHL, slowest (ps)
     - 247.2
     - 394.0
     - 494.9
     - 1404.4
     - 173.2
     - 254.2
   * - Q to Q_N skew (%)
     - 3.8
     - 3.1
     - 12.3
     - 8.1
     - none
     - none
   * - Q to Q_N skew (ps)
     - 7.4
     - 12.1
     - 51.6
     - 52.6
     - none
     - none
   * - Fan-out skew (%)
     - 12.2
     - 14.5
     - 32.3
     - 24.2
     - none
     - none
   * - Rise/fall mismatch (%)
     - 3.3
     - 2.9
     - 15.7
     - 17.7
     - 83.0
     - 75.4
   * - Energy per event (fJ)
     - 97.7
     - 78.4
     - 136.9
     - 154.3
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
     - 312.7
     - 495.4
     - 566.3
     - 1612.7
     - 183.6
     - 261.0
   * - tpHL, slowest (ps)
     - 315.1
     - 509.7
     - 641.7
     - 1695.3
     - 172.7
     - 253.5
   * - Q to Q_N skew (%)
     - 3.1
     - 3.4
     - 14.3
     - 9.1
     - none
     - none
   * - Q to Q_N skew (ps)
     - 8.3
     - 17.0
     - 76.6
     - 82.6
     - none
     - none
   * - Fan-out skew (%)
     - 13.5
     - 17.0
     - 35.4
     - 25.8
     - none
     - none
   * - Rise/fall mismatch (%)
     - 2.7
     - 3.1
     - 17.4
     - 17.7
     - 82.6
     - 74.9
   * - Energy per event (fJ)
     - 160.5
     - 128.2
     - 216.4
     - 223.8
     - 72.3
     - 58.3

The limits are 10 % of skew and 15 % of rise/fall mismatch at both corners,
at the standard point.
