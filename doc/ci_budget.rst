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
``.ci/run`` printed for commit 6a1870b on this eight-core machine, once with
all cores and once restricted to two cores with ``taskset -c 0,1``. Steps of
the plan that are not built yet carry no figure.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Step
     - 8 cores (s)
     - 2 cores (s)
     - Plan, 2 cores (min)
   * - Generate 6 cells, gridded and free (``make -j``)
     - 2
     - 7
     - 3
   * - Extract cells
     - within sign-off
     - within sign-off
     - 2
   * - Characterise, tt and ss
     - not built
     - not built
     - 18
   * - Block place and route
     - not built
     - not built
     - 6
   * - Own tests (``make check``, 90 cases)
     - 6
     - 5
     - 4
   * - ``signoff run``, two faults included
     - 28
     - 30
     - 17
   * - Whole run
     - 36
     - 42
     - 50

The sign-off run is dominated by drc and abutment (10 s and 15 s to 16 s of
it here), as the plan expected. Each cell added to the library adds its own
drc, lvs and pex work, and the fault runs repeat the build and lvs, so the
figures are measured again whenever a step grows.
