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
``.ci/run`` printed on fresh clones restricted to two cores with ``taskset
-c 0,1`` on this eight-core machine: of commit 7206682, the landed build of
the balance measures (12 logic cells), and of commit c5088da, which adds
the drive ladder and dcvs_maj3 (15 logic cells) and the chain of dcvs_maj3
in the block. The second run shared the machine with ``make compare`` on
the other six cores. Both ended with exit 0 and SIGNOFF OPEN, only spec
rows open.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Step
     - 7206682 (s)
     - c5088da (s)
     - Plan (min)
   * - Build: cells gridded and free, extraction, Liberty at tt and ss,
       Verilog, the block placed and routed (``make -j all``)
     - 375
     - 434
     - 3 + 2 + 18 + 6
   * - of which the tt characterisation session
     - 223
     - 329
     -
   * - of which the ss characterisation session
     - 236
     - 258
     -
   * - Own tests (``make check``)
     - 162
     - 256
     - 4
   * - ``signoff run``, seven faults included
     - 727
     - 723
     - 17
   * - Sign-off of the free library, drawn checks
     - 47
     - 51
     -
   * - Area, grid audits and worst path of the block
     - 7
     - 9
     -
   * - Whole run
     - 1318
     - 1473
     - 50

The whole run takes 25 min on two cores with dcvs_maj3, within the 60 min
of a run. The characterisation sessions of tt and ss run side by side, one
a core, and the tt session of 108 events takes 5.5 min. Sign-off binds at
12 min, of which its faults take 7 min (each fault rebuilds and judges its
cells again) and its arcs and logic checks 5 min.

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
