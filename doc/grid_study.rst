..
   ----------------------------------------------------------------------------
   grid_study.rst  cost of the contact grid in area
   ----------------------------------------------------------------------------

===========================
Contact grid study
===========================

.. sectnum::
   :suffix: .

Area of the two builds
======================

Every cell is built twice from one symbolic plan: on the default grid
(Px = 0.24 um, Py = 0.37 um) and free (``-grid off``), with its columns
placed by the design rules. The widths and areas below are from ``make
area`` on commit 5737bb7 for drive 1, and on a build of the sizing of
commit 609c0e2 with the free build of commit a996ea0 for drives 2 and 4,
except dcvs_ao21, whose rows are from the build that added its stack
pull-ups. It reads the LEF of both builds. The ratio is the gridded area over the
free one. At drives 2 and 4 the folded fingers carry no pads of their own,
and the free build places their gates 0.44 to 0.475 um apart (free
dcvs_and2_2, read from its GDS) against the grid's 0.48 um, so dcvs_and2
too loses a site to the grid there.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 17 17 12

   * - Cell
     - Gridded sites
     - Free sites
     - Gridded area (um²)
     - Free area (um²)
     - Ratio
   * - dcvs_and2_1
     - 10
     - 10
     - 15.98
     - 15.98
     - 1.000
   * - dcvs_xor2_1
     - 16
     - 14
     - 25.57
     - 22.38
     - 1.143
   * - dcvs_ao21_1
     - 16
     - 14
     - 25.57
     - 22.38
     - 1.143
   * - dcvs_s2d_1
     - 11
     - 10
     - 17.58
     - 15.98
     - 1.100
   * - dcvs_conb_1
     - 4
     - 4
     - 6.39
     - 6.39
     - 1.000
   * - dcvs_tap_1
     - 2
     - 2
     - 3.20
     - 3.20
     - 1.000
   * - dcvs_and2_2
     - 14
     - 13
     - 22.38
     - 20.78
     - 1.077
   * - dcvs_xor2_2
     - 20
     - 18
     - 31.97
     - 28.77
     - 1.111
   * - dcvs_ao21_2
     - 20
     - 17
     - 31.97
     - 27.17
     - 1.176
   * - dcvs_s2d_2
     - 15
     - 13
     - 23.98
     - 20.78
     - 1.154
   * - dcvs_and2_4
     - 18
     - 17
     - 28.77
     - 27.17
     - 1.059
   * - dcvs_xor2_4
     - 24
     - 22
     - 38.36
     - 35.16
     - 1.091
   * - dcvs_ao21_4
     - 24
     - 21
     - 38.36
     - 33.57
     - 1.143
   * - dcvs_s2d_4
     - 19
     - 17
     - 30.37
     - 27.17
     - 1.118

The grid costs one site in dcvs_s2d_1, two in dcvs_xor2_1 and dcvs_ao21_1
and nothing in the other cells. Where every gate has a pad on row 4, as in
dcvs_and2_1, the pads bind the gate pitch at 0.48 um (a 0.27 um pad and
poly.2), which is exactly 2 × Px. The free build gains only at the cell
edges, where its first and last shapes keep half a spacing from the edge
instead of sitting on the grid columns: dcvs_and2_1 needs 4.38 um before
rounding, 0.42 um less than gridded, which is short of a whole site.
dcvs_ao21_1 leaves four gate columns without a pad, where the li1 of m,
m_n and x rises to the channel, and its diffusion breaks, and the free
build closes these up. At drives 2 and 4 dcvs_ao21 loses three sites. The tree of dcvs_xor2_1 reaches its pads over poly
buses, so its gates close in to the contacted pitch of 0.43 um.

Free placement
==============

The free build keeps the strips, pads and wires of the plan and places its
columns from left to right. Each column takes the least x that every rule
between its shapes and the shapes of the columns already placed allows, on
the 5 nm grid, and the cell is rounded up to whole sites. The rules are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Pair
     - Spacing (um)
     - Rule
   * - Diffusion of two strips
     - 0.27
     - diff/tap.3
   * - Poly to poly
     - 0.21
     - poly.2
   * - Poly to diffusion of another strip
     - 0.075
     - poly.4
   * - Diffusion licon to gate
     - 0.055
     - licon.11, which gives the contacted pitch of 0.43 um
   * - Poly licon to diffusion
     - 0.19
     - licon.14
   * - licon to licon
     - 0.17
     - licon.2
   * - li1 to li1
     - 0.17
     - li.3
   * - mcon to mcon
     - 0.19
     - ct.2
   * - met1 to met1
     - 0.14
     - m1.2
   * - Gates at a width step
     - 0.475 (pitch)
     - poly.7 past the wider gate and poly.4 to the narrower one

Shapes of one net that touch on the default grid keep touching as the
columns close in, so they set no spacing. A shape keeps half of its layer's
spacing from the cell edge, so that neighbours abut.

In y the free build puts the first cut of a node as close to its rail as
the li1 spacing to the rail allows (y = 0.575 um for an nfet and 2.755 um
for a pfet), centres the diffusion on it within the row limits, and stacks
a second cut 0.34 um further in where the diffusion holds it. Its cuts
therefore leave the 0.37 um rows, except where a strip's diffusion is held
above a poly bus (the tree of dcvs_xor2_1), whose lowest cut is then on
row 2.

Neighbouring pads at two heights, which would let the gates of the other
cells close in to 0.43 um, are not drawn. A second pad row fits between
the nfet and pfet diffusions only with devices narrower than the present
widths (licon.14 keeps a diffusion 0.19 um from a pad's licon), and it
crosses the li1 channel at y = 1.90 um that carries x or x_n in every
central cell.

Contact pitches
===============

``dcvs::pitchstats`` measures, for every licon and mcon, the distance to
the nearest contact of its set to its right whose y extent overlaps it
(the x pitch) and the same upwards (the y pitch). Licons on poly (gate
pads) are counted apart from licons on diffusion. The figures below are
from ``make study`` run on the free build of commit 5737bb7. It measured
the 6 free cells and the 442 cells of sky130_fd_sc_hd in under 2 s, and
wrote its histograms (0.005 um bins) to build/pitch/pitches.csv with a
PNG plot of each. The highest peak of
each set is listed with its nearest admissible pitch.

.. list-table::
   :header-rows: 1
   :widths: 20 16 8 14 10 18 14

   * - Source
     - Set
     - Axis
     - Peak (um)
     - Count
     - Nearest admissible
     - Miss (um)
   * - free cells
     - licon, diffusion
     - x
     - 0.480
     - 34
     - 2 × 0.24
     - 0.000
   * - free cells
     - licon, diffusion
     - y
     - 0.340
     - 19
     - 1 × 0.37
     - −0.030
   * - free cells
     - licon, gate pad
     - x
     - 0.480
     - 26
     - 2 × 0.24
     - 0.000
   * - free cells
     - mcon
     - x
     - 0.480
     - 94
     - 2 × 0.24
     - 0.000
   * - free cells
     - mcon
     - y
     - 3.330
     - 37
     - 9 × 0.37
     - 0.000
   * - sky130_fd_sc_hd
     - licon, diffusion
     - x
     - 0.420
     - 4391
     - 2 × 0.24
     - −0.060
   * - sky130_fd_sc_hd
     - licon, diffusion
     - y
     - 0.340
     - 4202
     - 1 × 0.37
     - −0.030
   * - sky130_fd_sc_hd
     - licon, gate pad
     - x
     - 0.340
     - 838
     - 1 × 0.24
     - +0.100
   * - sky130_fd_sc_hd
     - mcon
     - x
     - 0.460
     - 10181
     - 2 × 0.24
     - −0.020
   * - sky130_fd_sc_hd
     - mcon
     - y
     - 2.720
     - 4759
     - 5 × 0.555
     - −0.055

The free cells' x pitches peak at 0.48 um because their gate pads bind
(Section 2), and their mcons keep the grid of the plan's wiring, which the
free build moves only in x. The y pitch of 0.34 um is that of stacked
cuts, 8 % short of 0.37 um, in both the free cells and the kit. The kit's
mcons sit on its 0.46 um tracks and at its 2.72 um row height, neither of
which the dcvs row shares.

Contacted pitch
===============

The paper's contacted pitch P = 2·S + Lg + Wc, read from the sky130A tech
file (licon.11 for S, poly.1a for Lg, licon.1 for Wc), is listed below. The
kit's diffusion licons peak at the 0.42 um of the standard-cell value.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Where
     - S (um)
     - Lg (um)
     - Wc (um)
     - P (um)
   * - Outside areaid.standardc
     - 0.055
     - 0.15
     - 0.17
     - 0.43
   * - Inside areaid.standardc
     - 0.05
     - 0.15
     - 0.17
     - 0.42

Ranking and choice
==================

The admissible pairs of the architecture (Section 4.1) are ranked by the
count of measured pitches, free cells and kit together, that lie within
5 % of a whole multiple of their pitch. Both pairs share Px = 0.24 um, so
the y pitches decide.

.. list-table::
   :header-rows: 1
   :widths: 18 16 16 14 36

   * - Pair (um)
     - x pitches
     - y pitches
     - Total
     - Row plan
   * - (0.24, 0.37)
     - 1173
     - 643
     - 1816
     - Drawn
   * - (0.24, 0.555)
     - 1173
     - 406
     - 1579
     - Not drawn; only every third met1 track is a grid row

``-grid auto`` takes (0.24, 0.37), written by the study to
tcl/dcvs/grid_auto.tcl. The choice would stand without the row plan, as
it leads on counts. Near ties would be broken by the area of the two
builds, which exist only for the pair with a row plan.

Grid audit
==========

``audit/grid_audit.py`` checks every licon and mcon of a GDS against the
grid: each centre within t·Px and t·Py of a grid point, no two contacts of
one layer on nearest-neighbour points, and no two contacts of one
sub-lattice closer than the layer's spacing, after checking that
(1 − 2t)·min(sqrt(Px² + Py²), 2·Px, 2·Py) clears the contact pitch limit
(0.34 um licon, 0.36 um mcon, from the tech file). CI runs it on every
gridded cell (``make audit``), and every cell passes with its least
sub-lattice pitch at 0.48 um. Sign-off's faults check moves one licon of
dcvs_and2_1 in a copy of the build 0.015 um in x, 0.020 um in y, or onto
the point beside another contact, and the audit reports each.
