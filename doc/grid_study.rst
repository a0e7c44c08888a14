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
area`` on commit 5737bb7, which reads the LEF of both builds. The ratio is
the gridded area over the free one.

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
     - 12
     - 12
     - 19.18
     - 19.18
     - 1.000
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

The grid costs one site in dcvs_s2d_1 and two in dcvs_xor2_1 and nothing in
the other cells. Where every gate has a pad on row 4, as in dcvs_and2_1 and
dcvs_ao21_1, the pads bind the gate pitch at 0.48 um (a 0.27 um pad and
poly.2), which is exactly 2 × Px. The free build gains only at the cell
edges, where its first and last shapes keep half a spacing from the edge
instead of sitting on the grid columns: dcvs_and2_1 needs 4.38 um and
dcvs_ao21_1 5.34 um before rounding, 0.42 um less than gridded, which is
short of a whole site. The tree of dcvs_xor2_1 reaches its pads over poly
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
