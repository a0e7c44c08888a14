..
   ----------------------------------------------------------------------------
   design_review.rst  findings of the plan reviews and their status
   ----------------------------------------------------------------------------

======================
Design review findings
======================

.. sectnum::
   :suffix: .

Findings 1 to 9 are those of the design review of the architecture, made
before design work began, findings 10 to 14 those of its review after the
first cells, and findings 15 to 18 those of its review of the balance and
characterisation changes, and findings 19 to 21 those of its review of the
drive ladder. Cases 1 to 3 are those of the second review of the plan,
"Cases from a second review of the plan", and cases 4 and 5 the repairs
that the review of the drive ladder asked for. Own findings were made
during the work.

Findings and status
===================

The table below gives the failing case of each, its fix, the test or run
that covers it and its status in the present build.

.. list-table::
   :header-rows: 1
   :widths: 7 24 8 23 20 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The gencell puts its gate contact W/2 + 0.275 um from the nfet
       diffusion centre and its source and drain cuts 0.44 um apart, so no
       nfet width from 0.36 um to 0.85 um lands its cuts on the default
       grid.
     - high
     - Single-finger gencells without gate contacts, whose cuts are erased
       and redrawn on grid points. A width that cannot be drawn is an
       error.
     - tests/generator/devices.tcl (nfets at W = 0.36, 0.42, 0.65 and
       1.0 um, the last as two fingers of 0.5 um, pfets at 0.42, 0.65 and
       1.0 um, widths and licon positions checked in the test), the
       read-back check of the generator on all cells, and the grid audit
       on all cells
     - Fixed. A 0.36 um pfet is refused as under the 0.42 um minimum.
       The grid audit passes on every gridded cell in CI
       (``make audit``).
   * - 2
     - Full 5 by 5 tables need 4,050 transients a corner, about 27 min at
       0.4 s each, against a 15 min budget.
     - high
     - Side states at the table centre only, the full table for the
       slowest side state, both edges in one transient, and each
       transient stopped after its last crossing.
     - The session time of each corner, printed by CI and recorded in the
       CI budget
     - Built differently: every event keeps its full table, and one
       session a corner simulates one cell at a time, each transient
       carrying every event of its cell and stopping at the cell's own
       last slot, with the step set by the truncation error. The twelve
       logic cells of drives 1, 2 and 4 (72 events) took 130 s at tt and
       123 s at ss side by side, and a deck of 166 events 315 s and 311 s
       (``make char-bench`` on eight cores, see the CI budget for the run
       restricted to two cores).
   * - 3
     - On two cores the steps other than characterisation take 52 to
       78 min, against 60 min for the whole run.
     - high
     - The 2-core column binds at 50 min, and kit comparisons run outside
       CI (``make compare``).
     - A CI run restricted to two cores, recorded in the CI budget
     - The two-core run of commit a996ea0 took 29 min with the
       characterisation of drives 1, 2 and 4 and the routed block,
       recorded in the CI budget.
   * - 4
     - A gencell nfet requested at 0.36 um is drawn 0.42 um wide and fails
       LVS against a 0.36 um schematic.
     - medium
     - The gencell is called with ``wmin 0.36``, and the generator reads
       back every device width.
     - The 0.36 um nfet case of tests/generator/devices.tcl, and sign-off
       lvs of the cells
     - Fixed.
   * - 5
     - The stand-in block lacked dcvs_s2d, dcvs_conb_1 and drives 2 and
       4, but the routed check needs every listed row cell in the block.
     - medium
     - The stand-in block uses all central cells in all three drives, and
       its writer refuses a netlist missing a listed row cell.
     - Sign-off routed check, and a writer test with one cell missing
     - Built. block/adder.tcl refuses a netlist that leaves out a listed
       row cell (tests/block/test_block.sh with dcvs_mux2_1). The adder
       holds drives 1, 2 and 4 of every central cell, keeps all 25
       written instances through the flow, passes the 256-pair simulation
       and sign-off's routed check (build of commit 609c0e2).
   * - 6
     - With y0 = 0.185 um no grid row lies near the rail centre where a
       rail mcon must sit, and with met1 tracks offset by 0.185 um the
       router mcons on pins fall half a pitch off a y0 = 0 grid.
     - medium
     - y0 = 0, rail mcons on the rail centre line at x = 0.24 um +
       k × 0.48 um, and met1 tracks on grid rows at the cost of one track
       a row.
     - Sign-off abutment, and the grid audit of the routed block
     - y0 = 0 and the rail mcons are built, sign-off abutment passes, and
       the grid audit passes on every gridded cell (``make audit``) and on
       the 2,406 contacts of the cells in the routed adder of drives 1, 2
       and 4 (``make audit-routed``). The flow's met1 tracks lie on the
       0.37 um rows, yet 7 of the router's 108 mcons sit 0.08 um off a
       row; they are listed in the sign-off pending list.
   * - 7
     - At t = 0.05 two diagonal mcons offset toward each other are
       0.169 um apart, under ct.2 (0.19 um), and at t = 0.5 every point is
       on the grid.
     - medium
     - Tolerance bound (1 − 2t) × min(sqrt(Px² + Py²), 2 × Px, 2 × Py)
       above the contact pitch limit, t below 0.0919 on the default grid,
       and diagonal pairs placed exactly on their points.
     - tests/generator/bad_input.tcl (0.093 refused, 0.09 builds), and
       audit tests with t just inside and just past the bound
     - Fixed. The generator and audit/grid_audit.py both refuse a tolerance
       at or past the bound; tests/audit/test_audit.py runs 0.09 and
       refuses 0.093, and its case of 0.30 um licons on diagonal points of
       one sub-lattice is a finding.
   * - 8
     - A generator patch that moves a contact past the tolerance stops the
       build at the read-back check, so the audit fails on a missing file.
       A load-width patch to sizing.tcl alone fails LVS before the skew
       row is judged.
     - medium
     - The contact faults damage the built GDS, and the skew patch edits
       sizing.tcl and the schematic together.
     - Sign-off faults check, each fault caught by the check it names
     - Fixed. The A1/B1 swap of dcvs_ao21, the cut inner node of the
       dcvs_xor2 T tree (its met1 wire removed) and the cut inner node of
       the dcvs_and2 T tree (0.27 um of its shared diffusion erased) are
       caught by lvs; tests/faults/move_contact.py
       moves one licon of dcvs_and2_1 0.015 um in x, 0.020 um in y, or
       onto the point beside another, and ``make audit`` catches each; the
       inverter pfets of dcvs_xor2_1 narrowed from 0.67 um to 0.57 um in
       sizing.tcl and the schematic take its skew to 10.5 % at tt (6.3 % at
       ss) on the extracted netlist, caught by its spec row. The same moves of 0.010 um and 0.015 um pass the audit
       (tests/audit/test_audit.py cases inside_x and inside_y).
   * - 9
     - The y histogram of the free cells peaks at the 0.34 um pitch of
       stacked cuts, 8 % off Py = 0.37 um, so minor peaks decide
       ``-grid auto``.
     - medium
     - ``-grid auto`` ranks the admissible pairs by the count of measured
       pitches on their multiples and by gridded-to-free area, and the
       study lists each peak with its nearest admissible pitch.
     - The grid study from ``dcvs::pitchstats``, and a pitch-study test
       with unequal counts in both orders
     - Built. The study counts y pitches on multiples of 0.37 um (643)
       and of 0.555 um (406) over the free cells and the kit, and chooses
       (0.24, 0.37); tests/pitch/test_pitch.py ranks unequal counts in both
       orders. Near ties are not broken by area, because only one pair has
       a row plan (listed in the sign-off pending list).
   * - 10
     - Gate pads in one row need 0.48 um, exactly 2 × Px, so a free build
       with one pad row repeats the grid in x, and dcvs_and2_1 with eight
       pad columns cannot be narrower than 9 sites free or 10 gridded.
     - high
     - The free build puts neighbouring pads at two heights where their
       gates are closer than 0.48 um and leaves its input pads off the pin
       columns. The pitch study counts gate-pad contacts apart.
     - The free build's gate-to-gate test and its tightness cases, and the
       area table of the gridded and free builds
     - Partly built. The free build places its columns by the rules
       (tests/generator/free.tcl: gate pitch 0.43 um over contacted nodes
       and 0.48 um between pads, each column of dcvs_and2_1 moved 0.005 um
       left against Magic's DRC), and the area table is in the grid study.
       Its input pads may leave the pin columns. Pads at two heights are
       not drawn, because a second pad row needs narrower devices
       (licon.14) and crosses the li1 channel, so dcvs_and2_1 is as wide
       free as gridded. Listed in the sign-off pending list.
   * - 11
     - The best schematic point of the first probe was 13 % skew, and
       extraction added about 15 points, so a sweep that stops on the
       schematic ends near 28 %, over the 10 % limit.
     - high
     - The sweep's last stage runs on netlists from ``signoff extract``
       with the signed skew, and the skew fault stays pending until a drive
       meets its limit at both corners.
     - The sweep's committed table on extracted netlists, and the balance
       bench in sign-off
     - The sweep's last stage builds, extracts and measures its best points
       (char/sweep_extracted.txt). Extraction added 5 to 20 points. Skew is
       within its limit at both corners for dcvs_xor2_1 and dcvs_s2d_1, and
       the skew fault is built on dcvs_xor2_1. The other figures are pending
       with their measured values. The sweeps of drives 2 and 4
       (char/sweep_extracted_2.txt and char/sweep_extracted_4.txt) give
       skew within its limit at both corners for dcvs_s2d_2, dcvs_s2d_4 and
       dcvs_and2_4, and end with the fingers at the 0.97 um limit of one
       nfet finger in most cells. On the schematic a load of 0.92 um was
       best for dcvs_xor2 at both drives; extracted at ss it no longer
       switched cleanly (rise/fall mismatch over 200 %), which only the
       extracted stage showed. The sweep's figures and sign-off's bench
       differ by up to 1.8 points: dcvs_and2_2's rise/fall mismatch at ss
       is 16.5 % in the sweep and 14.7 % in sign-off (build of commit
       609c0e2), with delays within 3 ps of each other. The sweep reads
       the kit's combined models with reltol 1e-4, sign-off its own model
       set; which of the two makes the difference was not run down.
       Since commit 27b48bd the B1 device of dcvs_ao21 has a width of its
       own (0.65 um against 0.97 um for the A1-A2 series pair), which took
       the cell's worst figure in sign-off's bench from 34.0 to 25.2 % at
       drive 1, from 48.6 to 29.7 % at drive 2 and from 54.0 to 33.8 % at
       drive 4 (builds of commits 609c0e2 and 27b48bd). With the balance
       measures of findings 15 and 16 every drive 1 cell meets both rows
       at both corners in sign-off (own finding 10 gives the sweep's
       change); the rows of drives 2 and 4 that are still missed are
       pending with their measured values.
   * - 12
     - Free cells with their cuts on the 0.37 um rows make the y histogram
       pick 0.37 um by construction, and if the study ranked (0.24, 0.555)
       first, ``-grid auto`` would fail for want of a row plan.
     - medium
     - Free cells keep their cuts where the rules and the gencell put them
       in y. ``-grid auto`` ranks only pairs with a drawn row plan, and the
       routed-block audit lists router mcons off the 0.555 um rows.
     - The pitch study's ranking in the grid study, the free build's test
       of cut rows, and the routed-block audit
     - Free cells put their first cut as near the rail as li1 allows
       (0.575 um and 2.755 um) and stack a second at 0.34 um;
       tests/generator/free.tcl lists a free cell whose licons all sit on
       0.37 um rows as a miss (none does). The ranking and the routed-block
       audit are open (grid study and block issues).
   * - 13
     - The sky130hs technology LEF defines neither nwell nor pwell, so
       OpenROAD drops VPB and VNB of every cell, and a pin whose first port
       layer is a well is dropped whole.
     - medium
     - The block reads the technology LEF of sky130_fd_sc_hd, which defines
       both, and the supply ports of every LEF list their met1 shapes
       first.
     - tests/pins/test_pins.sh: every CDL port of every cell keeps a shape
       with the sky130_fd_sc_hd technology LEF, and with the sky130hs one
       the test sees VPB and VNB dropped and a well-first case pin lost.
       tests/generator/lef.tcl checks the met1-first order in every LEF.
     - Fixed. The block's platform reads the sky130_fd_sc_hd technology
       LEF, and every CDL port keeps its shapes in the routed database.
   * - 14
     - Without filler cells the routed block had 24 well and tap errors at
       empty sites, and the block writer cannot see the fillers, which
       only the flow's fill step adds.
     - low
     - The fillers are part of the row template like the tap, drawn with
       the first routed block, and the routed database is checked for each
       listed filler.
     - Sign-off's routed check, and a check of the routed database for each
       filler
     - Fixed. dcvs_fill_1, _2 and _4 are drawn and listed, the flow's fill
       step places them, the routed DRC is clean, and
       block/check_routed.sh fails when a listed cell, filler or tap, has
       no instance in the routed DEF (tests/block/test_block.sh).
   * - 15
     - A pull-up on a stack's middle node gated by the stack's lower input
       alone fights another branch of its tree. In dcvs_maj3 with (A, B,
       C) = (1, 0, 1) a pull-up on the A-B stack gated by B joins VPWR to
       VGND through A, x_n and the C branch, with both outputs still at
       the rails, so no logic or arcs check sees it.
     - high
     - A pull-up may conduct only in legal states where nothing joins its
       node to VGND. Its gating must imply that the stack below is off and
       that the tree is off. An own check walks every legal state of every
       CDL at switch level, and the leakage figures are bounded.
     - char/switch.tcl, run on every CDL by tests/char/test_switch.tcl,
       fails on a path between a high and a low node, on an undecided gate
       and on an output off the cell's function; its case of dcvs_ao21 with
       a pull-up on m gated by A2 alone fails at A1 = 1, A2 = 0, B1 = 1,
       and the same cell with the pull-up through B1 and A2 holds; its case
       of dcvs_maj3 with a pull-up on the node under A gated by B alone
       fails at (A, B, C) = (1, 0, 1) and (0, 0, 1), one through B and C
       in series holds, and one on the B-C stack's node gated by C alone
       fails at (1, 1, 0). The
       characteriser refuses a cell that draws more than 100 nA at rest in
       any state (tests/char/test_char.tcl, states just inside and just
       past the bound, first and last)
     - Built. The pull-ups of dcvs_xor2 (n1 through B, n2 through B_N)
       and of dcvs_ao21 hold in every state of every drive, dcvs_maj3 has
       no pull-up, and the
       largest supply current at rest in the library is under 10 nA.
   * - 16
     - A pull-up's gate loads one rail of an input pair. The review probe's
       0.42 um by 1.0 um pull-up took pin B of dcvs_and2_1 from 0.94 fF to
       3.07 fF against 0.98 fF on B_N, which added about 17 points of skew
       to the cell that drives the pair, and the balance bench, with equal
       loads, never saw it.
     - medium
     - Pull-ups as small as serves, the two capacitances of each input
       pair side by side, and a second point of the balance bench where
       each cell's outputs drive the input pair of a fan-out cell.
     - The fan-out point of the balance bench (benches/balance.sp), its
       skew of dcvs_and2_1 against a second deck in tests/char/test_char.tcl,
       and the pair capacitances and fan-out skews in doc/compare.rst and
       the datasheets (``make compare``)
     - Built. The pull-ups are 0.42 um wide, 0.15 um long in dcvs_xor2
       and 0.19 um in dcvs_ao21, and the pull-ups of dcvs_xor2 gate B and
       B_N alike, so that pair stays balanced. The pull-ups of dcvs_ao21
       load B1, A2, A1_N and A2_N, which leaves its A1 pair 0.9 fF apart. The
       fan-out point has no limit of its own; its skew is larger than at
       the standard point because an input pair loads an output less than
       5 fF does, so the load stage's share of the delay grows.
   * - 17
     - Loading only the kit's continuous FET files leaves
       sky130_fd_pr__special_nfet_01v8 undefined, and ngspice checks the
       subcircuits of every ``.if`` branch, so one nfet narrower than
       0.42 um inside areaid.standardc would stop the whole session.
     - medium
     - The session loads the corner's whole ``.lib`` section once.
     - tests/char/test_char.tcl reads each corner's session deck and finds
       one ``.lib`` line, the corner's section of the combined library
     - Built. The session deck of each corner loads the section once.
   * - 18
     - ``alterparam`` takes effect only after ``reset``, and ``reset`` puts
       tolerances set with ``option`` in the control section back to their
       defaults, which moved a delay from 479 ps to 566 ps at tt and from
       692 ps to 4.6 ps at ss in a review probe. A one-point test on the
       first cell of a session would not see it.
     - low
     - The tolerances are ``.options`` of the deck, each cell's log shows
       the options in force, and the accuracy test takes its point from
       the last cell of each corner's session.
     - tests/char/test_char.tcl: every cell of both sessions must show
       reltol, chgtol and trtol of the deck in force (a log with the first
       cell's reltol changed and one cut before the last cell's end are
       refused), and dcvs_s2d_4, the last cell of each session, against a
       second deck with a 1 ps step at its first table point (delays
       within 1 ps, transitions within 2 %, supply charge within 1 %)
     - Built. The characteriser refuses a session whose log does not show
       the deck's options in force for every cell. ngspice shows the
       defaults when ``option`` runs straight after ``reset`` and the
       deck's options once an analysis has run, so each cell's options
       are printed after its transients.
   * - 19
     - The dcvs_and2_2 point that the probe quoted as "drive-1 core x 2"
       scaled loads of 1.00 um, so loads of 2.00 um faced trees of 1.68
       and 1.10 um, and its ss delay was 1.85 times its tt delay against
       1.49 at drive 1. Every probed point that kept drive 1's ratio of
       load to tree missed a balance row, the best by 0.1 point of skew.
     - medium
     - No point for dcvs_and2_2 is taken from the probe. Its sweep covers
       the core factor with the inverter pfets' width, length and finger
       count on the core plan.
     - char/sweep_extracted_2.txt, the sweep of drive 2 on extracted
       netlists, and sign-off's skew and rise/fall rows of dcvs_and2_2
     - Built. dcvs_and2_2 draws the core plan at a core factor of 2 with
       one inverter pfet finger of 0.95 um at L = 0.17 um. In sign-off's
       bench of this build it has 8.7 % skew and 8.4 % rise/fall at tt,
       5.4 % and 7.3 % at ss, and 0.90 times drive 1's slowest delay.
   * - 20
     - Skew, rise/fall and the drive ratio are all ratios of bench delays,
       so a bench that exchanges the tpLH and tpHL labels or doubles every
       delay leaves all three as they were, while the datasheets print
       wrong delays. A one-point test on a drive-1 cell would also miss a
       drive-4 load left at 5 fF.
     - medium
     - The bench's tpLH and tpHL are compared edge by edge, and its drive
       ratio, for a drive-1 and a drive-4 cell against a second deck.
     - tests/char/test_char.tcl: dcvs_and2_1 and dcvs_and2_4 against the
       second deck tests/cases/char/and2_drive.sp within 2 ps an edge,
       and copies of the bench with the edge labels exchanged, every
       delay doubled and the drive-4 load at 5 fF, each of which must
       fail
     - Built.
   * - 21
     - dcvs_s2d_2 was slowest at 315.8 ps at tt and 566.3 ps at ss against
       237.1 and 395.8 ps for dcvs_s2d_1, ratios of 1.33 and 1.43 over the
       1.3 bound, and the plan had no point for it.
     - medium
     - dcvs_s2d_2 takes a core plan and joins the sweep of drive 2 at core
       factors 1.5 and 2 with inverter pfets at L = 0.19 um. Its ratio
       rows stay pending until a point passes.
     - The drive-ratio rows of dcvs_s2d_2 at tt and ss (signoff/dcvs.toml)
     - Built. dcvs_s2d_2 draws the core plan at a core factor of 2 (1.5
       was 0.3 points worse in the sweep and slower), and its slowest
       delay is 0.90 times drive 1's at tt and 0.87 times at ss in
       sign-off's bench of this build.
   * - Case 1
     - The block simulation cannot detect a complement rail wired to the
       wrong net.
     - high
     - After each vector of the block simulation the input pairs of every
       cell must be complementary.
     - A test netlist with one complement rail miswired, which must fail
     - Fixed. The testbench checks every input pair of every cell after
       each of the 256 vectors, and tests/block/test_block.sh fails the
       case netlist with A_N of u_g1 wired to ra[1].
   * - Case 2
     - The internal energy of an event is counted twice, on Q and on Q_N.
     - medium
     - The internal energy of each event is divided between Q and Q_N, so
       that the tables add up to the simulated energy.
     - One event total and one leakage figure compared with a second
       simulation
     - Fixed. tests/char/test_char.tcl compares the A rising event of
       dcvs_and2_1 (Q rise power plus Q_N fall power) and its leakage with
       A low and B high with a second deck, and sign-off's arcs check
       simulates each pin's energy again. Both rails of a pair carry the
       event's energy, so a tool that sums over both counts it twice.
   * - Case 3
     - Both grids with Px = 0.48 um place the rail mcons of neighbouring
       sites on neighbouring grid points, which breaks the neighbour rule.
     - medium
     - The generator refuses any pair with 2 × Px above 0.48 um, and the
       pitch study will rank only (0.24, 0.37) and (0.24, 0.555).
     - tests/generator/bad_input.tcl, case {0.48 0.37}
     - Fixed in the generator.
   * - Case 4
     - Two pending rows no longer held at commit 7206682. The row of the
       router's mcons said that 7 of 108 sat off a row, where ``make
       audit-routed`` counted none of 107, and the row of the datasheets
       said that doc/cells held drive 1 only, where the datasheets of
       drives 2 and 4 were there.
     - low
     - Each row is removed once the rebuilt block and datasheets confirm
       it, and kept where it holds again.
     - ``make audit-routed`` on the routed block of this build, and the
       datasheets that ``make compare`` writes
     - Fixed. The row of the datasheets is gone, since ``make compare``
       on commit 2571874 wrote every drive of every central type. The row
       of the router's mcons holds again and stays with its new figure: 1
       of the 105 mcons of the block of commit a9e0af3 sits 0.08 um off a
       row.
   * - Case 5
     - A strip's gate nets were never checked against the drawing.
       Exchanging the gate nets of the load strip of dcvs_and2 in the
       topology (``{x_n x VPWR x_n x}`` to ``{x_n x_n VPWR x x}``) built
       the same GDS, and every check passed.
     - medium
     - The generator's read-back joins poly, li1 and met1 through their
       cuts and checks that every drawn gate reaches its own net and no
       other, and that gates of one net join and those of two nets do
       not, before a cell is written.
     - tests/generator/readback.tcl: the load-strip swap refused at
       drive 1 gridded and drive 4 free, with the device, column and
       nets named, a gate shorted to VGND refused, and an unswapped
       build written
     - Fixed.
   * - Own 1
     - The nfet diffusion was held only 0.135 um above the cell edge, so
       the gate poly of an nfet wider than 0.97 um would end 0.005 um from
       the edge, 0.01 um from the poly of the flipped row (poly.2).
     - medium
     - The nfet diffusion starts at 0.235 um or higher, and a wider device
       is drawn as equal fingers.
     - tests/generator/devices.tcl (nfet at 1.0 um as two fingers), and
       sign-off abutment
     - Fixed. No drawn cell had reached the old limit.
   * - Own 2
     - Magic 8.3 kept only the first rectangle of each implant mask hint
       of dcvs_tap_1, so the tap lost two nsdm pieces and two diagonal taps
       in flipped rows pinched the nsdm band to a point (nsdm.1, nsdm.2).
     - high
     - Cells are drawn under a short name and renamed before they are
       written.
     - tests/generator/implants.tcl
     - Fixed.
   * - Own 3
     - The saved .mag held the mask hint properties with no rectangles, so
       a cell loaded from its .mag and written again had no implant bands.
     - medium
     - The generator writes the hint rectangles into the saved .mag.
     - tests/generator/implants.tcl (bands after a .mag reload)
     - Fixed.
   * - Own 4
     - Where two devices of unequal width shared a node, the gencell's own
       source and drain of the wider device reached past the width step,
       0.06 um from the end cap of the narrower gate (poly.4).
     - medium
     - The node is cleared before its diffusion is drawn, and the wider
       diffusion stops 0.25 um past its own gate.
     - tests/generator/devices.tcl (a strip of 0.42 um and 0.84 um, widths
       read back, and a pair that does not nest refused), and sign-off drc
       of dcvs_and2_1, dcvs_s2d_1 and dcvs_xor2_1
     - Fixed.
   * - Own 5
     - A met1 run that met an mcon pad at its side left a notch 0.055 um
       wide beside the pad (met1.2).
     - medium
     - A met1 run along row 4 or row 7, where the mcons of pads and pfet
       cuts sit, takes the full height of the mcon pad.
     - Sign-off drc of dcvs_xor2_1 and dcvs_s2d_1
     - Fixed.
   * - Own 6
     - Folding an output inverter of drive 2 or 4 in place leaves an inner
       output node between two gate columns. Its li1 must run up its own
       column or the one beside it, and either lies 0.24 um from a pad or a
       supply cut's li1, against 0.34 um for two li1 wires of 0.17 um at
       their 0.17 um spacing (li.1, li.3).
     - medium
     - The fingers are added beside the output pin, and their gates join
       by a poly bar on the pad row under one pad. No gate column beside
       an inner output node has a pad. Inner output nodes run up in li1
       on their own column to a channel run, or reach the pin through
       mcons on the cut rows and met1 along them.
     - tests/generator/fold.tcl (finger counts, no pad beside an output
       node's li1 column, refused folds), and sign-off drc, lvs and
       abutment of the eight cells of drives 2 and 4
     - Fixed.
   * - Own 7
     - In the free build a node of a wide device holds several cuts, and
       where the plan's path of the same net leaves the node along its cut
       row for the next column and turns there, the free placement put
       the two li1 shapes 0.01 um apart, since it keeps no space between
       li1 of one net (li.3). It showed once the sweep widened the output
       fingers of dcvs_xor2_2 and dcvs_xor2_4 to 0.84 and 0.97 um, in the
       free sign-off of the CI run of commit 609c0e2.
     - medium
     - The free build fills li1 between such a node and the turn of the
       path, as far as the node's cuts reach in the turn's direction.
     - tests/generator/free.tcl (dcvs_xor2_2 and dcvs_and2_2 free, no li1
       finding of Magic's DRC; the case fails with the fill left out), and
       the free library's sign-off drc and abutment
     - Fixed.
   * - Own 8
     - A session deck with ``.if`` and the kit's whole section does not
       parse: 89 parameters of the kit's metal-capacitor and rdl model
       cards (cm1f, rrdl, tol_rdl and the like) are defined in no file of
       the section. ngspice drops unused model cards before it evaluates
       parameters, except in a deck with ``.if``, where it keeps them all.
     - high
     - The session deck defines those parameters as zero. No cell uses
       those models.
     - Every characterisation session, which stops on an undefined
       parameter, and the accuracy test of finding 18 against a second
       deck without ``.if``
     - Fixed.
   * - Own 9
     - With the leakage instances (one per legal state of every cell,
       about 140) in a branch of their own, every ``reset`` took 7 to 20 s,
       since ngspice expands the instances of every branch at each reset,
       and the tt session took 216 s, of which 82 s were transients.
     - medium
     - The leakage of each state comes from an operating point of the
       cell's own instance, with its rails held at the state's levels.
     - tests/char/test_char.tcl (leakage of dcvs_and2_1 with A low and B
       high against a second deck), and sign-off's arcs check of three
       leakage states a cell
     - Fixed.
   * - Own 10
     - The sweep built and extracted only the four best points of the
       schematic stage. The inverter pfet length that balanced
       dcvs_and2_1 best on the schematic (0.15 to 0.17 um) lost after
       extraction, which added about ten points of skew, while 0.19 um,
       last on the schematic, came within the limits; a sweep that kept
       four points ended at 10.7 % of skew at ss.
     - medium
     - The extracted stage builds as many schematic points as SWEEP_KEEP
       asks, every point of the grid for the lengths, and a sweep may take
       a subset of the types.
     - char/sweep_extracted.txt of drive 1, every point of the dcvs_and2
       grid on extracted netlists
     - Fixed. dcvs_and2_1 takes inverter pfets of 0.42 um by 0.17 um.
   * - Own 11
     - The free placement kept a poly contact 0.19 um from p diffusion,
       where licon.9 with psdm.5a needs 0.235 um. It bound once a gate pad
       sat among the pfets (the tied gates of the pass gate of dcvs_s2d),
       and the free dcvs_s2d failed DRC.
     - medium
     - The placement's poly contact to p diffusion spacing is 0.235 um.
     - The free library's sign-off drc of dcvs_s2d at drives 1, 2 and 4
     - Fixed.
   * - Own 12
     - With the drive-4 tables reaching 200 fF, the rising output of
       dcvs_and2_4 (three pfet fingers) took over 1.2 ns from 20 % to
       80 % at tt, past the step slot of 40 ns a pF per unit of drive,
       and the tt session stopped with "does not settle in its slot".
     - medium
     - The slot allows 60 ns a pF per unit of drive. The check that every
       output settles inside its slot stays.
     - Every characterisation session, which stops on an output that does
       not settle, and the accuracy test of finding 18 at the largest load
       of dcvs_s2d_4
     - Fixed.
   * - Own 13
     - A core factor of 1.5 gave the pass gate pfet of dcvs_s2d_2 a width
       of 0.825 um, which the gencell draws as 0.83 um, so the read-back
       refused the cell.
     - low
     - Widths that a core factor derives are rounded to 0.01 um.
     - tests/generator/devices.tcl (finger widths of a core factor of 1.5
       against a hand calculation, 0.4125 um to 0.41 um and 0.825 um to
       0.83 um)
     - Fixed.
   * - Own 14
     - Two sweeps of different types at one drive shared one scratch
       folder, so the later one deleted the decks and copies of the
       earlier one while it ran.
     - low
     - Each set of swept types has a scratch folder of its own. Two sweeps
       of one drive still write one table, each keeping the other's rows
       as it found them when it ends.
     - The sweeps of dcvs_and2 and dcvs_s2d at drives 2 and 4 of this
       build, run side by side
     - Fixed.
   * - Own 15
     - The first core plan of dcvs_ao21 kept the loads at the cell edges
       as drive 1 does, so x and x_n crossed the whole 28-site core (about
       4.5 fF on x_n), and the core factor of 1.5 left 27.5 % of skew at
       tt at drive 2 and 23.7 % at drive 4.
     - medium
     - Both loads sit in one strip between the two trees, and the Q
       inverter folds with a met1 join, which keeps the x_n pad beside the
       trees.
     - char/sweep_extracted_2.txt and char/sweep_extracted_4.txt of
       dcvs_ao21, and sign-off's rows of dcvs_ao21_2 and dcvs_ao21_4
     - Fixed.
   * - Own 16
     - The sizing sweep of dcvs_maj3 ran on a stand-in of its
       characterisation entry whose input sequence was shorter than the
       entry that sign-off's bench takes, and left out the arc whose
       rise/fall mismatch is worst. The sweep read 12.1, 9.0 and 8.8 % at
       ss for drives 1, 2 and 4, and sign-off's bench reads 18.7, 16.1 and
       15.6 %.
     - medium
     - The sweep takes its sequences from char/cells.tcl, as the bench
       does; the rows stay pending until a sweep on the full sequence
       meets them.
     - Sign-off's rise/fall rows of dcvs_maj3 (signoff/pending)
     - Open.
   * - Own 17
     - Every conditional arc of dcvs_xor2 was marked non_unate, though its
       side state fixes the sense.
     - low
     - Each conditional arc takes its side state's sense.
     - char/arc_sense.tcl on both Liberty files, in tests/char/test_char.tcl
       and fault xor2_conditional_non_unate
     - Fixed.
   * - Own 18
     - The README did not say that each table point drives both rails with
       simultaneous ideal ramps, so timing a cell driven by DCVSL cells
       looked exact where it can be optimistic.
     - low
     - The README's timing views state that condition.
     - None, a change to documents
     - Fixed.
