..
   ----------------------------------------------------------------------------
   template.rst  row template of the dcvs site
   ----------------------------------------------------------------------------

=============================
Row template of the dcvs site
=============================

.. sectnum::
   :suffix: .

Row and site
============

All cells of the library are drawn on one row template, so any two cells
abut side by side in either orientation and rows flipped about x share
their rails. The wells, implants and rails are full-width bands at the same
heights in all cells, and each licon and mcon sits on the virtual contact
grid of Section 2. The row and site are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Item
     - Value
     - Reason
   * - Row height
     - 3.33 um
     - The high-speed row height of the kit.
   * - Site
     - ``dcvs``, 0.48 um by 3.33 um, CLASS CORE, SYMMETRY Y, in
       lef/dcvs_site.lef
     - The site width is the pitch of the li1 pin tracks and of the gates,
       so a cell placed on any site sees the same columns.
   * - Cell width
     - An integer number of sites
     -
   * - Cell symmetry
     - SYMMETRY X Y
     - The bands are identical in every cell, so cells can be mirrored
       about y and rows flipped about x.
   * - areaid.standardc (81/4)
     - Over the whole cell, drawn as a Magic mask hint
     - Lets the nfet width go down to 0.36 um.

Contact grid
============

The contact grid of a cell is the set of points (i × Px, j × Py) in its own
coordinates, with x0 = y0 = 0. The conditions that keep it one grid across
placed, mirrored and flipped cells are those of the architecture, Section
4.1. A contact is on the grid when its centre lies within t × Px in x and
t × Py in y of a grid point. The default tolerance is t = 0.05, as in
"Standard Cell Layout With Regular Contact Placement", Section III-B.

The pitch pairs named in the architecture, Section 4.1, and what the
generator does with each, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Pair (Px, Py)
     - Generator
     - Reason
   * - (0.24, 0.37)
     - Default, row plan drawn
     - Sub-lattice pitch 0.441 um. The tolerance bound is
       (1 − 0.36/0.441)/2 = 0.0919, and a tolerance at or past it is
       refused.
   * - (0.24, 0.555)
     - Refused with a message until a row plan for Py = 0.555 um is drawn
     - The rows of Section 4 are drawn for Py = 0.37 um only.
   * - (0.48, 0.37) and (0.48, 0.555)
     - Refused
     - With x0 = 0.24 um the rail mcons, 0.48 um apart, fall on
       neighbouring grid columns. Any pair with 2 × Px above 0.48 um is
       refused for this reason.
   * - (0.24, 0.185)
     - Refused
     - Sub-lattice pitch 0.303 um, under the contact pitch limit at any
       tolerance.

The bound on t keeps both sub-lattices printable with two contacts offset
toward each other, and 0.36 um is the mcon pitch limit (0.17 um cut and
0.19 um space). Any other pair that passes the lattice conditions, such as
(0.24, 1.11), is also refused until its row plan is drawn.

Rails, wells and implants
=========================

The rails, wells and implants of a logic cell are listed below. All of them
run the full cell width.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Shape
     - Extent
     - Reason
   * - VGND rail, li1 and met1
     - 0.48 um wide, centred on y = 0
     - Half of each rail lies in each of two flipped rows.
   * - VPWR rail, li1 and met1
     - 0.48 um wide, centred on y = 3.33 um
     - As for VGND.
   * - Rail mcons
     - On the rail centre line at x = 0.24 um + k × 0.48 um
     - Abutted cells and flipped rows stack identical cuts instead of
       placing two cuts 0.24 um apart. The rail centre lines are grid rows
       because y0 = 0.
   * - nwell
     - From Ynw = 1.66 um to 3.52 um
     - Reaches 0.19 um past the top edge, as in the kit cells, so the wells
       of two flipped rows merge.
   * - nsdm
     - From y = 0 to Ynw, drawn as a Magic mask hint
     - Stops at the cell edge, so the implant of a flipped row never
       overlaps it.
   * - psdm
     - From Ynw to 3.33 um, drawn as a Magic mask hint
     - As for nsdm.

Ynw is set by the gate contacts of row 4, whose licons span y = 1.395 um
to 1.565 um. The limits around it are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Limit
     - Value
     - Rule
   * - nfet diffusion top, at most
     - 1.205 um
     - 0.19 um below the gate-contact licon (licon.14).
   * - Ynw, at least
     - 1.545 um
     - 0.34 um above the nfet diffusion (diff/tap.9).
   * - pfet diffusion bottom, at least
     - 1.80 um
     - 0.235 um above the gate-contact licon (licon.9 + psd.5a).
   * - pfet diffusion bottom, as drawn
     - 1.84 um
     - Ynw + 0.18 um, the nwell enclosure of p diffusion (diff/tap.8).

Any Ynw from 1.545 um up is legal for the nfets. From 1.62 um up the nwell
enclosure, and no longer the gate contact, sets the lowest pfet diffusion
edge. Ynw must stay on the 0.01 um grid, because the implant mask hints
that end on it do not survive a .mag save on a finer edge.

Device rows
===========

Devices are single-finger sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8 gencells with L = 0.15 um, or up to 0.19 um where
a sizing role asks for it (``lengths`` in tcl/dcvs/sizing.tcl), placed in horizontal
strips whose neighbouring devices share a source or drain diffusion. Source
and drain cuts sit on even grid columns and gates on odd columns, which
gives a gate pitch of 0.48 um. The first cut column is column 2, 0.48 um
from the cell edge, so a diffusion ends 0.355 um inside the cell and stays
0.71 um from the diffusion of a neighbour.

The devices of a row are ordered as trails of its device graph (nets as
nodes, devices as edges), so that a diffusion break is drawn only where the
graph forces one. A break costs two gate columns, because two diffusions
that end on cut columns 0.48 um apart are only 0.23 um apart (diff/tap.3
asks 0.27 um), so the next strip starts four columns on. The gate column of
an nfet and a pfet is shared, and both gates carry the same net, because
each gate column has one gate contact on row 4. A pfet can therefore sit
only over an nfet gate of its own net or over a column that the n row
leaves free. In the central cells this puts the two loads over the n row's
break, and each output pfet over its output nfet, so the p rows of
dcvs_and2 and dcvs_ao21 have three pieces where their graphs alone would
allow two. The stack pull-ups of dcvs_xor2 sit over the B and B_N gates of
its tree and share their pads, as a third piece that its graph needs in
any case.

dcvs_ao21 also carries a series pull-up on each stack's middle node (B1
and A2 to m, A1_N and A2_N to m_n), and each pull-up strip sits over the
nfets of its own two gates. Its p row then needs four pieces, and the n
row breaks under the load gates and beside the ends of m, m_n and x, whose
li1 rises through the empty gate columns 7, 15, 17 and 25 to the channel.
An arrangement in 14 sites exists only with B1 on two gate columns 6
columns apart, and it leaves three internal nets between input pads that
no met1 crossing can reach.

The rows of the default grid (Py = 0.37 um) are used as follows.

.. list-table::
   :header-rows: 1
   :widths: 10 15 75

   * - Row
     - y (um)
     - Use
   * - 0
     - 0
     - VGND rail centre line and rail mcons
   * - 1
     - 0.37
     - Gate contacts tied to VGND
   * - 2
     - 0.74
     - nfet source and drain cuts, internal met1
   * - 3
     - 1.11
     - Internal met1
   * - 4
     - 1.48
     - Gate contacts, internal met1 away from input pins
   * - 5
     - 1.85
     - Free of met1 over and beside input pins
   * - 6
     - 2.22
     - Internal met1
   * - 7
     - 2.59
     - pfet source and drain cuts, internal met1
   * - 8
     - 2.96
     - Gate contacts tied to VPWR
   * - 9
     - 3.33
     - VPWR rail centre line and rail mcons

Each odd column that carries a gate has one gate contact on row 4, shared by
the nfet and pfet gates of that column. Its poly pad is 0.27 um by 0.33 um
(licon.8 around the cut and licon.8a along y). Pads on neighbouring odd
columns are 0.48 um apart, which leaves the 0.21 um of poly.2
between them.

A gate tied to a rail takes its contact on row 1 (VGND) or row 8 (VPWR)
instead, where the li1 pad overlaps the rail, and the plan names that level
for the column. Its poly crosses the pad band to the far row, so no gate of
the other kind may sit on the column, and the diffusion of the far row must
end two columns away. That keeps 0.22 um from the poly pad and 0.27 um from
its licon, against the 0.19 um of licon.14 on n diffusion and the 0.235 um
of licon.9 with psdm.5a on p diffusion. The pass gate of dcvs_s2d is drawn
this way. Its two strips are shifted by one column, with their cuts on odd
columns and their gates on even ones, so that each tied gate sits in the
middle of a four-column break of the other row and the odd columns beside
it stay open for li1 across the pad band. A shifted strip ends three
columns from its neighbours, which leaves 0.47 um between the diffusions.

The diffusion of a device is centred on its cut row and shifted inward
where it would cross one of the limits below. A width that cannot be drawn
around its cut row within them is refused with an error naming the device.
Where two devices of unequal width share a node, the narrower diffusion
runs across the node and the wider one stops 0.25 um past its own gate
(poly.7). That leaves 0.08 um to the gate of the narrower device, whose
poly end cap needs 0.075 um (poly.4). The two diffusions must nest, and a
pair that does not is refused.

A step therefore needs 0.325 um between the two gates, which two gates one
column pair apart leave only when both are 0.15 um long. Beside a longer
gate the generator draws the longer gate off its column, away from the
step, by the shortfall (0.01 um at L = 0.18 um), and its pad stays on the
column. The move may leave no less than the 0.055 um of licon.11 to the cut
on the gate's other side. Where that is not enough the shorter gate moves
instead, and a strip in which neither can move is refused.

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - Edge
     - Value
     - Reason
   * - nfet diffusion bottom, at least
     - 0.235 um
     - The gate poly ends 0.13 um below it, at 0.105 um, which keeps
       0.21 um from the poly of the flipped row (poly.2). The diffusions
       of the two rows are then 0.47 um apart (diff/tap.3 asks 0.27 um).
   * - nfet diffusion top, at most
     - 1.205 um
     - licon.14, as in Section 3.
   * - pfet diffusion bottom, at least
     - 1.84 um
     - diff/tap.8, as in Section 3.
   * - pfet diffusion top, at most
     - 3.095 um
     - The gate poly ends 0.13 um above it, at 3.225 um, which stays
       0.105 um below the top edge and so 0.21 um from the poly of the
       flipped row (poly.2).

The device limits are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 38 15 35

   * - Device
     - Model
     - Smallest W
     - Note
   * - nfet
     - sky130_fd_pr__nfet_01v8, L = 0.15 um
     - 0.36 um
     - The gencell is called with ``wmin 0.36``. Without it a 0.36 um
       request is drawn 0.42 um wide after a warning.
   * - pfet
     - sky130_fd_pr__pfet_01v8, L = 0.15 um
     - 0.42 um
     -

A device wider than its row holds (0.97 um for an nfet, 1.255 um for a
pfet) is drawn as equal fingers that share their drain, and a finger width
off the 5 nm grid is an error naming the device. Note that Magic's DRC
allows an nfet under 0.42 um only as its standard-cell transistor type,
whose extraction names a special model, so no cell of the library uses
one although the device procedure draws it.

Wiring and pins
===============

Each licon carries an li1 pad of 0.17 um by 0.33 um, which extends
0.08 um past the cut along y (li.5). Each mcon off the rails carries a
met1 pad of 0.23 um by 0.29 um (m1.4 around the cut and m1.5 along one
axis).

Internal nets cross the cell on li1 in a horizontal channel at
y = 1.90 um, between the gate pads and the pfet cuts. At that height the
0.17 um wire keeps the 0.17 um of li.3 from the li1 of the gate pads.
Two channel segments of different nets must end at least two columns
apart. Because the gate pads leave no vertical li1 passage across row 4,
an nfet node reaches the pad beside it through a dogleg: li1 rises on the
node column to at most y = 1.145 um, 0.17 um under the pads, steps one
column over and rises into the pad. The next node column on that side
must be free. Node n1 of dcvs_xor2 takes the same dogleg out to column 1
at the cell edge and rises there past its B pad to the pull-up above it.

Internal met1 runs horizontally on rows 2, 3, 5, 6 and 7 and vertically on
any column two or more columns away from an input pad. The router lands
an mcon with a met1 pad of 0.23 um by 0.29 um on an input pad at row 4,
so no met1 of the cell comes within 0.14 um of that landing (m1.2). Rows
3 and 5 pass over input pads, with 0.155 um to the landing. A met1 run
that ends on an mcon on row 4 or row 7 takes the full height of the mcon
pad, which leaves no notch beside it.

The pins lie on the vertical li1 pin tracks at x = 0.24 um + k × 0.48 um,
which are the odd grid columns. They are drawn as listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Pin
     - Layer
     - Shape
   * - Inputs
     - li1
     - The li1 pad of each gate contact of the net, 0.17 um by 0.33 um on
       row 4 of a pin column, with the met1 landing around it free
   * - Outputs (Q, Q_N)
     - li1
     - A vertical strip on a pin column joining the nfet and pfet drains,
       from row 2 to row 7, so it spans all six signal tracks. In
       dcvs_and2, dcvs_ao21 and dcvs_s2d Q and Q_N sit on the first and
       last pin column.
   * - VPWR, VGND
     - met1, li1
     - The full-width rail, SHAPE ABUTMENT. The LEF port lists its met1
       shapes first, because OpenROAD drops a pin whose first layer the
       technology LEF does not define.
   * - VPB, VNB
     - nwell, pwell
     - Body ports of cells with devices

The routed block reads the technology LEF of sky130_fd_sc_hd
(``sky130_fd_sc_hd__nom.tlef`` under the kit), which defines nwell and
pwell. With the sky130hs technology LEF, which defines neither, OpenROAD
drops every VPB and VNB pin. The pin test loads every cell LEF in OpenROAD
with each of the two and lists the shapes kept for every port of the CDL.

The pin access of each cell is given below.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Cell
     - Input pads (pin column)
     - Outputs (pin column)
   * - dcvs_and2_1
     - B (5), A (7), A_N (13), B_N (15)
     - Q (1), Q_N (19)
   * - dcvs_xor2_1
     - B (3), B_N (5), A_N (15), A (21)
     - Q_N (23), Q (29)
   * - dcvs_ao21_1
     - A1 (9), B1 (11), A2 (13), A1_N (19), A2_N (21), B1_N (23)
     - Q (1), Q_N (31)
   * - dcvs_s2d_1
     - A (17, and its li1 crosses row 4 on column 13)
     - Q (1), Q_N (27)
   * - dcvs_conb_1
     - none
     - LO (1), HI (3)

A pin column k lies at x = 0.24 um × k. A second gate of an input that is
not listed carries the net over a poly bus (Section 6).

Poly buses
==========

dcvs_xor2_1 carries each of A and A_N to gates on two columns over a
horizontal poly bus, 0.15 um wide. The bottom bus joins the A gates on
columns 9 and 13 to their pad on column 21, under the loads, and the top
bus joins the A_N gates on columns 7 and 11 to their pad on column 15. The
two bus positions are given below.

.. list-table::
   :header-rows: 1
   :widths: 12 15 73

   * - Bus
     - y (um)
     - Placement and reason
   * - Bottom
     - 0.18
     - Spans 0.105 um to 0.255 um, under an nfet strip whose diffusion
       starts at 0.595 um. The gate ends at 0.465 um are 0.21 um above it
       (poly.2), and the 0.105 um to the bottom edge keeps 0.21 um to the
       bus of the flipped row.
   * - Top
     - 1.93
     - Spans 1.855 um to 2.005 um, above the gate pads and only where no
       pfet is drawn. It stays 0.21 um above the pad tops at 1.645 um
       (poly.2).

Taps
====

Logic cells carry no taps. Their wells are tied only by dcvs_tap_1, which
the flow must place so that no cell is farther than 15 um from a tap. The
tap cell is drawn as listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Item
     - Value
     - Reason
   * - Width
     - 2 sites, 0.96 um
     -
   * - ptap
     - Cut at (0.48, 0.74) um on row 2, tied to VGND
     -
   * - ntap
     - Cut at (0.48, 2.59) um on row 7, tied to VPWR
     -
   * - Tap diffusion
     - 0.25 um by 0.41 um, 0.1025 um²
     - Above the 0.07011 um² of psd.10b, and 0.12 um past the cut along y
       (licon.7).
   * - Side margin
     - 0.355 um from each cell side
     - Two taps abutted stay 0.71 um apart (diff/tap.3).
   * - psdm stripe
     - 0.41 um to 1.07 um, full cell width
     - Reaches 0.125 um past the ptap diffusion along y, inside the nsdm
       band.
   * - nsdm stripe
     - 2.26 um to 2.92 um, full cell width
     - Reaches 0.125 um past the ntap diffusion along y, inside the psdm
       band.

The implants of the tap cell are the bands of Section 3 with a stripe of
the other implant across the whole cell width around each tie. All band
edges therefore stay horizontal, and no corner of a band in one cell meets
a band of a neighbour at a point.

Fillers
=======

dcvs_fill_1, dcvs_fill_2 and dcvs_fill_4 are 1, 2 and 4 sites wide and hold
only the bands of Section 3: rails with their mcons, nwell, the implant
bands and areaid.standardc. The flow's fill step puts them in the empty
sites of a row, so that the wells and implants of the row stay continuous.

Cell sizes
==========

The cells of the present build are listed below, with the diffusion
pieces of each row against the fewest that its device graph allows (each
connected part of the graph needs max(1, k) pieces, where 2k of its nets
have odd degree). The areas are the area figures of the sign-off run
(``make signoff``) on the build of this commit, and the pieces are those
that the row test (``make check``) counts in the same build.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 14 20 20

   * - Cell
     - Sites
     - Width (um)
     - Area (um²)
     - n row pieces (bound)
     - p row pieces (bound)
   * - dcvs_and2_1
     - 10
     - 4.80
     - 15.98
     - 2 (2)
     - 3 (2)
   * - dcvs_xor2_1
     - 15
     - 7.20
     - 23.98
     - 2 (2)
     - 3 (3)
   * - dcvs_ao21_1
     - 16
     - 7.68
     - 25.57
     - 4 (2)
     - 4 (3)
   * - dcvs_s2d_1
     - 14
     - 6.72
     - 22.38
     - 4 (4)
     - 4 (4)
   * - dcvs_conb_1
     - 4
     - 1.92
     - 6.39
     - 1 (1)
     - 1 (1)
   * - dcvs_tap_1
     - 2
     - 0.96
     - 3.20
     - none
     - none
   * - dcvs_fill_1, _2, _4
     - 1, 2, 4
     - 0.48 to 1.92
     - 1.60 to 6.39
     - none
     - none

dcvs_xor2_1 holds the 15 sites asked of it. Its tree is one strip that
starts with the bottom pair (n1, B, VGND, B_N, n2), so the stack pull-ups
sit at the cell edge over the B and B_N gates. n1 reaches its pull-up
through the dogleg on column 1 and its second node over met1 on row 5, and
n2 reaches its pull-up over met1 on column 12.

Magic traps
===========

The generator works around the Magic behaviour listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Behaviour
     - Workaround
   * - The gencell always draws at the origin.
     - Each device is drawn there and moved out, north first, because a
       selection that passes over earlier paint takes part of it along.
   * - Magic 8.3 keeps only the first rectangle of a mask hint on a cell
       whose name is eight characters or longer.
     - Cells are drawn under a short name, given their hints after the
       last paint and renamed before they are written.
   * - ``drc off``, and moving an empty selection, have the same effect on
       mask hints set afterwards.
     - The generator never turns DRC off, and moves the staged devices
       only when a cell has devices.
   * - ``save`` writes the mask hint properties of the .mag with no
       rectangles, although a .mag that holds them reads back correctly.
     - The generator writes the rectangles into the saved .mag.
   * - ``save`` with a path renames the cell.
     - The .mag is saved from inside its folder.
   * - ``lef write -hide`` turns the cell into one obstruction.
     - Plain ``lef write`` is used.
   * - Magic writes a LEF pin only as its label box.
     - Each rectangle of a pin net gets its own label with the same port
       index.
   * - ``property FIXED_BBOX`` takes internal units, not microns.
     - It is set in units of 0.005 um.
