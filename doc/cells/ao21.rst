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
     - 31.97
     - 1.69
     - 2.39
     - 2.39
     - 2.40
     - 1.85
     - 1.71
   * - dcvs_ao21_4
     - 38.36
     - 1.69
     - 2.39
     - 2.39
     - 2.40
     - 1.86
     - 1.71

Balance and energy
==================

The figures below are from ``make compare`` on commit 8cf8de0, with the cells of commit bc126ef beside them as before, at the standard point of the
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
     - 171.6
     - 264.1
     - 136.4
     - 207.4
   * - tpHL, slowest (ps)
     - 228.5
     - 358.5
     - 217.2
     - 331.1
     - 199.4
     - 291.7
   * - Q to Q_N skew (%)
     - 3.3
     - 4.0
     - 23.6
     - 22.8
     - none
     - none
   * - Q to Q_N skew (ps)
     - 7.5
     - 13.2
     - 45.6
     - 66.9
     - none
     - none
   * - Fan-out skew (%)
     - 38.3
     - 39.4
     - 60.4
     - 58.3
     - none
     - none
   * - Rise/fall mismatch (%)
     - 8.0
     - 9.2
     - 24.8
     - 24.2
     - 48.8
     - 52.3
   * - Energy per event (fJ)
     - 68.2
     - 56.3
     - 56.5
     - 46.6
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
     - 246.3
     - 431.5
     - 212.6
     - 386.4
     - 152.4
     - 235.3
   * - tpHL, slowest (ps)
     - 276.8
     - 485.4
     - 255.6
     - 440.7
     - 242.0
     - 356.7
   * - Q to Q_N skew (%)
     - 20.9
     - 17.8
     - 19.4
     - 14.5
     - none
     - none
   * - Q to Q_N skew (ps)
     - 42.0
     - 55.2
     - 44.1
     - 56.9
     - none
     - none
   * - Fan-out skew (%)
     - 46.6
     - 41.4
     - 44.0
     - 36.6
     - none
     - none
   * - Rise/fall mismatch (%)
     - 34.0
     - 35.1
     - 28.6
     - 29.7
     - 62.0
     - 65.2
   * - Energy per event (fJ)
     - 124.5
     - 107.7
     - 117.2
     - 103.3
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
     - 336.4
     - 675.4
     - 301.1
     - 611.3
     - 148.1
     - 227.1
   * - tpHL, slowest (ps)
     - 365.9
     - 723.4
     - 342.8
     - 658.5
     - 232.8
     - 340.3
   * - Q to Q_N skew (%)
     - 17.1
     - 13.4
     - 14.2
     - 11.2
     - none
     - none
   * - Q to Q_N skew (ps)
     - 43.3
     - 56.7
     - 44.3
     - 52.1
     - none
     - none
   * - Fan-out skew (%)
     - 44.2
     - 37.1
     - 40.4
     - 34.4
     - none
     - none
   * - Rise/fall mismatch (%)
     - 36.1
     - 44.2
     - 32.2
     - 33.8
     - 59.5
     - 62.6
   * - Energy per event (fJ)
     - 204.6
     - 180.4
     - 200.4
     - 183.5
     - 66.2
     - 52.9

The limits are 10 % of skew and 15 % of rise/fall mismatch at both corners,
at the standard point.
