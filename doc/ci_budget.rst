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
``.ci/run`` printed for commit 9cb0d1b on this eight-core machine, once with
all cores and once restricted to two cores with ``taskset -c 0,1``. Steps of
the plan that are not built yet carry no figure.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Step
     - 8 cores (s)
     - 2 cores (s)
     - Plan, 2 cores (min)
   * - Build: 6 cells gridded and free, extraction, Liberty at tt and ss,
       Verilog (``make -j all``)
     - 235
     - 293
     - 3 + 2 + 18
   * - of which the tt characterisation session
     - 150
     - 185
     -
   * - of which the ss characterisation session
     - 231
     - 278
     -
   * - Block place and route
     - not built
     - not built
     - 6
   * - Own tests (``make check``, 291 cases)
     - 68
     - 70
     - 4
   * - ``signoff run``, six faults included
     - 42
     - 73
     - 17
   * - Sign-off of the free library, drawn checks
     - 14
     - 17
     -
   * - Whole run
     - 363
     - 459
     - 50

Each characterisation session runs in one ngspice process with one thread
(``set num_threads=1`` in the run folder's .spiceinit). Without it ngspice
took two OpenMP threads for every transient, and the two sessions on two
cores ran about ten times slower.

Characterisation of the first release
=====================================

The four logic cells have 24 sensitising events. Every event is
simulated at all 25 table points, and each table point is one transient
that carries every cell, so a session grows with the events it carries.
The 162 events of the first release would take about 6.75 times as long:
21 min at tt and 31 min at ss on two cores, side by
side, against 18 min in the plan. This does not pass the budget, and it is
listed in the sign-off pending list. Taking the full table for the slowest
side state alone, as the plan has it, cuts the events at 24 of the 25
table points.
