..
   ----------------------------------------------------------------------------
   ci_budget.rst  measured time of the CI run
   ----------------------------------------------------------------------------

=============
CI run budget
=============

.. sectnum::
   :suffix: .

Measured steps
==============

One CI run (``.ci/run`` on a fresh clone with an empty HOME) must end within
60 minutes on any machine of the project's kind, two cores included, so the
two-core column binds. The figures below are the step times that
``.ci/run`` printed on a fresh clone on this eight-core machine: with all
cores for commit e2969cb, and restricted to two cores with ``taskset -c 0,1``
for commit c0439aa, whose code is the same (e2969cb changes one document).
The build step now places and routes the adder block as well.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Step
     - 8 cores (s)
     - 2 cores (s)
     - Plan, 2 cores (min)
   * - Build: 9 cells gridded and free, extraction, Liberty at tt and ss,
       Verilog, the adder block placed and routed (``make -j all``)
     - 251
     - 285
     - 3 + 2 + 18 + 6
   * - of which the tt characterisation session
     - 152
     - 150
     -
   * - of which the ss characterisation session
     - 245
     - 185
     -
   * - Own tests (``make check``, 309 cases)
     - 60
     - 53
     - 4
   * - ``signoff run``, six faults included
     - 44
     - 76
     - 17
   * - Sign-off of the free library, drawn checks
     - 13
     - 15
     -
   * - Whole run
     - 375
     - 434
     - 50

The same session is not the same length from run to run: the ss session
took 278 s on two cores for commit 9cb0d1b and 185 s here, and the ss session
on eight cores was slower than on two, since there it shares the cores with
the block's routing. The budget below therefore takes the slowest session
seen on two cores.

Each characterisation session runs in one ngspice process with one thread
(``set num_threads=1`` in the run folder's .spiceinit). Without it ngspice
took two OpenMP threads for every transient, and the two sessions on two
cores ran about ten times slower.

Characterisation of the first release
=====================================

The four logic cells have 24 sensitising events. Every event is
simulated at all 25 table points, and each table point is one transient
that carries every cell, so a session grows with the events it carries.
The 162 events of the first release would take about 6.75 times as long.
From the slowest two-core sessions seen (185 s at tt and 278 s at ss, commit
9cb0d1b) that is about 21 min at tt and 31 min at ss, side by side; from the
two-core run of commit c0439aa (150 s and 185 s) about 17 min and 21 min.
Either way the ss session is over the 18 min of the plan. This does not
pass the budget, and it is listed in the sign-off pending list. Taking the full table for the slowest
side state alone, as the plan has it, cuts the events at 24 of the 25
table points.
