..
   ----------------------------------------------------------------------------
   ao21.rst  datasheet of dcvs_ao21_1, written by char/compare.tcl
   ----------------------------------------------------------------------------

=====================
dcvs_ao21_1 datasheet
=====================

.. sectnum::
   :suffix: .

Function
========

dcvs_ao21_1 is a dual-rail DCVSL cell of drive 1 with Q = (A1 & A2) | B1. Its
area is 19.18 um².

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

Balance and energy
==================

The figures below are from ``make compare`` on commit af8f556, at the standard point of the balance
bench (0.1 ns input ramp, 5 fF per output), on the extracted netlist.
The kit cell sky130_fd_sc_hd__a21o_1 is given beside it at the same point.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - sky130_fd_sc_hd__a21o_1 tt
     - sky130_fd_sc_hd__a21o_1 ss
   * - tpLH, slowest (ps)
     - 171.6
     - 264.1
     - 136.4
     - 207.4
   * - tpHL, slowest (ps)
     - 217.2
     - 331.1
     - 199.4
     - 291.7
   * - Q to Q_N skew (%)
     - 23.6
     - 22.8
     - none
     - none
   * - Q to Q_N skew (ps)
     - 45.6
     - 66.9
     - none
     - none
   * - Rise/fall mismatch (%)
     - 24.8
     - 24.2
     - 48.8
     - 52.3
   * - Energy per event (fJ)
     - 56.5
     - 46.6
     - 20.6
     - 16.6

The limits are 10 % of skew and 15 % of rise/fall mismatch at both corners.
