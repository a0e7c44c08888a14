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
area is 23.98 um².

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

The figures below are from ``make compare`` on commit af8f556, at the standard point of the balance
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
     - 198.9
     - 306.9
     - 187.6
     - 275.5
   * - tpHL, slowest (ps)
     - 203.0
     - 316.2
     - 177.8
     - 262.7
   * - Q to Q_N skew (%)
     - 3.1
     - 3.6
     - none
     - none
   * - Q to Q_N skew (ps)
     - 4.9
     - 11.0
     - none
     - none
   * - Rise/fall mismatch (%)
     - 2.6
     - 3.3
     - 83.2
     - 75.5
   * - Energy per event (fJ)
     - 56.7
     - 45.6
     - 19.0
     - 15.5

The limits are 10 % of skew and 15 % of rise/fall mismatch at both corners.
