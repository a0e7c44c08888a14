..
   ----------------------------------------------------------------------------
   s2d.rst  datasheet of dcvs_s2d_1, written by char/compare.tcl
   ----------------------------------------------------------------------------

====================
dcvs_s2d_1 datasheet
====================

.. sectnum::
   :suffix: .

Function
========

dcvs_s2d_1 is a dual-rail DCVSL cell of drive 1 with Q = A, Q_N = !A. Its
area is 17.58 um².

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

Balance and energy
==================

The figures below are from ``make compare`` on commit af8f556, at the standard point of the balance
bench (0.1 ns input ramp, 5 fF per output), on the extracted netlist.
No kit cell converts a single rail to two.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - tpLH, slowest (ps)
     - 257.6
     - 458.8
   * - tpHL, slowest (ps)
     - 264.4
     - 470.4
   * - Q to Q_N skew (%)
     - 4.9
     - 3.4
   * - Q to Q_N skew (ps)
     - 10.5
     - 15.2
   * - Rise/fall mismatch (%)
     - 23.5
     - 7.8
   * - Energy per event (fJ)
     - 93.8
     - 99.6

The limits are 10 % of skew and 15 % of rise/fall mismatch at both corners.
