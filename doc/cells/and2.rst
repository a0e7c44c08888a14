..
   ----------------------------------------------------------------------------
   and2.rst  datasheet of dcvs_and2_1, written by char/compare.tcl
   ----------------------------------------------------------------------------

=====================
dcvs_and2_1 datasheet
=====================

.. sectnum::
   :suffix: .

Function
========

dcvs_and2_1 is a dual-rail DCVSL cell of drive 1 with Q = A & B. Its
area is 15.98 um².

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
The kit cell sky130_fd_sc_hd__and2_1 is given beside it at the same point.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - sky130_fd_sc_hd__and2_1 tt
     - sky130_fd_sc_hd__and2_1 ss
   * - tpLH, slowest (ps)
     - 176.2
     - 273.0
     - 139.1
     - 221.4
   * - tpHL, slowest (ps)
     - 211.1
     - 313.8
     - 174.4
     - 272.1
   * - Q to Q_N skew (%)
     - 19.2
     - 19.9
     - none
     - none
   * - Q to Q_N skew (ps)
     - 37.1
     - 56.9
     - none
     - none
   * - Rise/fall mismatch (%)
     - 18.0
     - 13.9
     - 22.5
     - 20.5
   * - Energy per event (fJ)
     - 53.6
     - 44.3
     - 18.4
     - 14.8

The limits are 10 % of skew and 15 % of rise/fall mismatch at both corners.
