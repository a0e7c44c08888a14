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
two-core column binds. The table below gives the step times that
``.ci/run`` printed on a fresh clone of commit 7206682, the landed build of
the balance measures, restricted to two cores with ``taskset -c 0,1`` on
this eight-core machine. The run ended with exit 0 and SIGNOFF OPEN (only
the spec rows in the pending list open). The eight-core column is that of
commit 609c0e2, before the session per corner.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Step
     - 8 cores (s), 609c0e2
     - 2 cores (s), 7206682
     - Plan, 2 cores (min)
   * - Build: 17 cells gridded and free, extraction, Liberty at tt and ss,
       Verilog, the adder block placed and routed (``make -j all``)
     - 545
     - 375
     - 3 + 2 + 18 + 6
   * - of which the tt characterisation session
     - 349
     - 223
     -
   * - of which the ss characterisation session
     - 534
     - 236
     -
   * - Own tests (``make check``)
     - 71
     - 162
     - 4
   * - ``signoff run``, seven faults included
     - 141
     - 727
     - 17
   * - Sign-off of the free library, drawn checks
     - 28
     - 47
     -
   * - Area, grid audits and worst path of the block
     - 6
     - 7
     -
   * - Whole run
     - 791
     - 1318
     - 50

The whole run takes 22 min on two cores, within the 60 min of a run. The
characterisation sessions of tt and ss run side by side, one a core, and
take 4 min, where the three sessions a corner of commit a996ea0 took 21 min.
Sign-off now binds at 12 min on two cores, of which its faults take 7 min
(each fault rebuilds and judges its cells again) and its arcs and logic
checks 5 min.

Each characterisation session runs in one ngspice process with one thread
(``set num_threads=1`` in the run folder's .spiceinit). Without it ngspice
took two OpenMP threads for every transient, and the two sessions on two
cores ran about ten times slower.

Characterisation of the first release
=====================================

Each corner is characterised in one ngspice session with one thread, and
the two sessions run side by side. A session simulates one cell at a time,
and every transient stops at the end of its own cell's last input step, so
a session grows with its events and not with their square. ``make
char-bench`` times the sessions of both corners for the present library
and for a deck of at least 162 events, the count of the first release,
made of the present cells instanced again. The figures below are from
``make char-bench`` on commit 6db01d2, restricted to two cores with
``taskset -c 0,1`` and then on all eight.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 12 14 16 16

   * - Deck
     - Corner
     - Cells
     - Events
     - Time points
     - 2 cores (s)
     - 8 cores (s)
   * - Library of drives 1, 2 and 4
     - tt
     - 12
     - 72
     - 486,647
     - 153
     - 130
   * - Library of drives 1, 2 and 4
     - ss
     - 12
     - 72
     - 487,474
     - 151
     - 131
   * - First release's size
     - tt
     - 27
     - 166
     - 1,119,263
     - 276
     - 248
   * - First release's size
     - ss
     - 27
     - 166
     - 1,120,475
     - 290
     - 255

On two cores the two corners of the first release's size end within 5 min,
against the 18 min that the plan gives the characterisation of both
corners. The earlier characteriser, one session a drive with every cell of
a drive in each transient and a step of at most 5 ps, took 21 min at tt and
19 min at ss for the 72 events of the present library on two cores (commit
a996ea0).
