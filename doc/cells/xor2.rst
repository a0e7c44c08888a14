..
   ----------------------------------------------------------------------------
   xor2.rst  datasheet of dcvs_xor2_1, written by char/compare.tcl
   ----------------------------------------------------------------------------

=====================
dcvs_xor2_1 datasheet
=====================

.. sectnum::
   :suffix: .

Function
========

dcvs_xor2_1 is a dual-rail DCVSL cell of drive 1 with Q = A ^ B. Its
area is 25.57 um².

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

Balance and energy
==================

The figures below are from ``make compare`` on commit 8811865, at the standard point of the balance
bench (0.1 ns input ramp, 5 fF per output), on the extracted netlist.
The kit cell sky130_fd_sc_hd__xor2_1 is given beside it at the same point.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - sky130_fd_sc_hd__xor2_1 tt
     - sky130_fd_sc_hd__xor2_1 ss
   * - tpLH, slowest (ps)
     - 358.3
     - 1187.6
     - 187.6
     - 275.5
   * - tpHL, slowest (ps)
     - 392.4
     - 1228.1
     - 177.8
     - 262.7
   * - Q to Q_N skew (%)
     - 9.7
     - 8.8
     - none
     - none
   * - Q to Q_N skew (ps)
     - 36.1
     - 43.3
     - none
     - none
   * - Rise/fall mismatch (%)
     - 12.6
     - 18.0
     - 83.2
     - 75.5
   * - Energy per event (fJ)
     - 84.0
     - 108.0
     - 19.0
     - 15.5

The limits are 10 % of skew and 15 % of rise/fall mismatch at both corners.
