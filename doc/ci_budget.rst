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
``.ci/run`` printed on a fresh clone on this eight-core machine, for the
library of drives 1, 2 and 4: with all cores for commit 609c0e2, and
restricted to two cores with ``taskset -c 0,1`` for commit a996ea0, which
adds the free build's li1 fill to it. Both runs ended with exit 1 for a
reason outside their times: the first on the free library's sign-off
(finding Own 7 of the design review), the second on a Magic segmentation
fault in the free-build test, whose cases now draw into cells of their own.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Step
     - 8 cores (s)
     - 2 cores (s)
     - Plan, 2 cores (min)
   * - Build: 17 cells gridded and free, extraction, Liberty at tt and ss,
       Verilog, the adder block placed and routed (``make -j all``)
     - 545
     - 1340
     - 3 + 2 + 18 + 6
   * - of which the tt characterisation, three sessions side by side
     - 349
     - 1259
     -
   * - of which the ss characterisation, three sessions side by side
     - 534
     - 1147
     -
   * - Own tests (``make check``)
     - 71
     - 74
     - 4
   * - ``signoff run``, six faults included
     - 141
     - 285
     - 17
   * - Sign-off of the free library, drawn checks
     - 28
     - 43
     -
   * - Whole run
     - 791
     - 1749
     - 50

The whole run takes 13 min on eight cores and 29 min on two, within the
60 min of a run. The drive 1 library took 375 s and 434 s (commits e2969cb
and c0439aa). The characterisation runs one session a drive at each corner,
so six ngspice processes share the cores; on two cores the two corners
ended after 21 and 19 min.

Each characterisation session runs in one ngspice process with one thread
(``set num_threads=1`` in the run folder's .spiceinit). Without it ngspice
took two OpenMP threads for every transient, and the two sessions on two
cores ran about ten times slower.

Characterisation of the first release
=====================================

The twelve logic cells of drives 1, 2 and 4 have 72 sensitising events.
Every event is simulated at all 25 table points, and each table point is
one transient that carries every cell of its session, so a session grows
with the events it carries. The 162 events of the first release would take
about 2.25 times as long. From the two-core run of commit a996ea0, where
the two corners ended after 21 and 19 min, that is about 47 min, over the
18 min of the plan. This does not pass the budget, and it is listed in the sign-off
pending list. Taking the full table for the slowest side state alone, as
the plan has it, cuts the events at 24 of the 25 table points.
