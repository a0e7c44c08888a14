# oscascodegrid

oscascodegrid is a library of differential cascode voltage switch logic
(DCVSL) standard cells for sky130A. A Tcl generator running inside Magic draws
every cell, and every licon and mcon of every cell sits on one regular
virtual contact grid, after "Standard Cell Layout With Regular Contact
Placement" (Sections III to V). The same generator draws each cell free of the
grid, so that the cost of regular contacts in area can be measured.

A dual-rail cell has two nfet pull-down trees and a cross-coupled pair of pfet
loads. Tree T pulls the internal node x_n low when the function is true, tree
F pulls x low when it is false, and an output inverter on each node gives
Q = f and Q_N = !f.

## Set-up and use

Two commands do all set-up on a fresh machine of the project's kind (Magic,
KLayout, netgen, ngspice, OpenROAD, the sky130A kit under `$PDK_ROOT` and
`signoff` on the path):

| Command     | Does |
|-------------|------|
| `make`      | builds every cell, gridded into `build/` and free into `build/free/` (GDS, .mag and LEF), extracts it and writes Liberty and Verilog |
| `make test` | runs `.ci/run`: installs what is missing, builds from source, runs the project's own tests (`make check`) and sign-off |

`make audit` checks every licon and mcon of the gridded cells against the
grid with `audit/grid_audit.py`, and `make study` measures the contact
pitches of the free cells and of sky130_fd_sc_hd and chooses the pair for
`-grid auto` (`doc/grid_study.rst`).

Other targets: `make check` runs the own tests in `tests/`, `make signoff`
runs sign-off alone, `make views` copies the built LEF, Liberty and Verilog
into `lef/`, `lib/` and `verilog/`, `make bench` writes the balance bench
again, and `make compare` runs the comparison with sky130_fd_sc_hd.
The own tests also need OpenROAD, which loads every cell LEF with the
technology LEF of sky130_fd_sc_hd to check that each port of the CDL keeps
a shape, and the KLayout Python module of `$PYTHON_EXE`, which counts the
diffusion pieces of every row.

The generator also works at the Magic prompt:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc gen.tcl
    % dcvs::cell ao21 -drive 2 -grid auto -offset 0.05 -out build/
    % dcvs::cell xor2 -drive 4 -grid off
    % dcvs::pitchstats build/*.mag $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds
    % dcvs::library -drives {1 2 4} -corners {tt ss}

`-grid` takes a pitch pair `{Px Py}`, `off`, or `auto`, which takes the pair
that the pitch study chose (`tcl/dcvs/grid_auto.tcl`, written by
`dcvs::pitchstats` or `make study`). `-offset` is the contact tolerance as a
fraction of the pitch. A cell is written into the `gds/`, `mag/` and `lef/`
folders of `-out` (default `build/`), and a free one into those of
`-out`'s `free/` folder, as `make` writes them, so the two builds of a cell
never overwrite each other. `dcvs::pitchstats` takes files, folders and
glob patterns; a pattern of .mag files in an output folder also finds the
.mag files in its `mag/` folder. `dcvs::library` builds every cell of the
drives given, gridded and free, extracts it and characterises it at the
corners given, by the same `make` steps as the library build (`-out` and
`-free 0` are optional). A bad cell type, option, drive, corner, pitch pair
or tolerance is an error that names the bad value and writes nothing.

## Sign-off

The project needs the `signoff` command of this machine, and
OpenROAD-flow-scripts under `$FLOW_HOME`, OpenSTA and Icarus Verilog. It is run as
`signoff run signoff/dcvs.toml`, and its last line decides: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed, with its reason, in `signoff/pending`, which also lists every cell,
specification row and fault of the first release not built yet.

The free library is judged by the same file on its drawn checks only (drc,
abutment, lvs, pex and lef), with `make signoff-free`; the views, timing,
specification rows, faults and the routed block stay with the gridded
library. That run ends `SIGNOFF PARTIAL` when every check it runs passes.
`signoff/dcvs.limits.toml` is the specification's part and is a locked copy.

## Cells

The cells below are drawn on the default grid (Px = 0.24 um, Py = 0.37 um,
tolerance 0.05). Areas are sign-off's figures from the build of this commit.
The kit cell beside each is the nearest one in sky130_fd_sc_hd, whose rows
are 2.72 um tall against 3.33 um here, so its area is its width times
2.72 um.

| Cell        | Function                  | Sites | Width (um) | Area (um2) | Kit cell (area um2)   |
|-------------|---------------------------|-------|------------|------------|-----------------------|
| dcvs_and2_1 | Q = A & B                 | 10    | 4.80       | 15.98      | and2_1 (6.26)         |
| dcvs_xor2_1 | Q = A ^ B                 | 15    | 7.20       | 23.98      | xor2_1 (8.76)         |
| dcvs_ao21_1 | Q = (A1 & A2) \| B1       | 16    | 7.68       | 25.57      | a21o_1 (7.51)         |
| dcvs_s2d_1  | Q = A, Q_N = !A           | 14    | 6.72       | 22.38      | none                  |
| dcvs_and2_2 | Q = A & B                 | 18    | 8.64       | 28.77      | and2_2 (7.51)         |
| dcvs_xor2_2 | Q = A ^ B                 | 19    | 9.12       | 30.37      | xor2_2 (16.27)        |
| dcvs_ao21_2 | Q = (A1 & A2) \| B1       | 32    | 15.36      | 51.15      | a21o_2 (8.76)         |
| dcvs_s2d_2  | Q = A, Q_N = !A           | 22    | 10.56      | 35.16      | none                  |
| dcvs_and2_4 | Q = A & B                 | 22    | 10.56      | 35.16      | and2_4 (8.76)         |
| dcvs_xor2_4 | Q = A ^ B                 | 19    | 9.12       | 30.37      | xor2_4 (27.53)        |
| dcvs_ao21_4 | Q = (A1 & A2) \| B1       | 36    | 17.28      | 57.54      | a21o_4 (15.01)        |
| dcvs_s2d_4  | Q = A, Q_N = !A           | 26    | 12.48      | 41.56      | none                  |
| dcvs_maj3_1 | Q = AB + AC + BC          | 16    | 7.68       | 25.57      | maj3_1 (10.01)        |
| dcvs_maj3_2 | Q = AB + AC + BC          | 36    | 17.28      | 57.54      | maj3_2 (11.26)        |
| dcvs_maj3_4 | Q = AB + AC + BC          | 40    | 19.20      | 63.94      | maj3_4 (13.76)        |
| dcvs_conb_1 | HI = 1, LO = 0            | 4     | 1.92       | 6.39       | conb_1 (3.75)         |
| dcvs_tap_1  | well and substrate tie    | 2     | 0.96       | 3.20       | tapvpwrvgnd_1 (1.25)  |
| dcvs_fill_1, _2, _4 | filler            | 1, 2, 4 | 0.48 to 1.92 | 1.60 to 6.39 | fill_1 to fill_4 |

Neighbouring devices of a row share their source or drain diffusion, and
every input pad and output pin sits on a pin column. The free build
(`-grid off`) places the same plan's columns by the design rules, and
`make area` prints both widths. The contact grid costs dcvs_and2 no site
at drive 1 and one and two at drives 2 and 4, dcvs_xor2 one at drive 1
and two at drives 2 and 4, dcvs_ao21 two, seven and seven, and dcvs_s2d
two at every drive (the build of the drive ladder). The study in
`doc/grid_study.rst` was run before the balance measures.

A drive-N cell must drive N times the load of drive 1 about as fast as
drive 1 drives its own, so drives 2 and 4 scale the core as well as the
output inverters. A type's core plan (`core` in `tcl/dcvs/topology.tcl`)
draws the trees, loads and stack pull-ups of drive 1 with two fingers of
every device that a core factor of 2 would take past one finger (0.97 um
for an nfet, 1.255 um for a pfet), and `tcl/dcvs/sizing.tcl` gives each
drive its core factor, from which every finger's width follows, to
0.01 um. The core plans of dcvs_and2, dcvs_ao21 and dcvs_s2d are 14, 28
and 18 sites wide. dcvs_xor2 keeps its drive 1 plan: its tree stays at
0.60 um, the most that the poly run of input A under the tree allows, and
only its pull-ups (twice drive 1's width at drive 4) and inverters grow.

Each output inverter is then folded into fingers that share their
diffusion, added beside the output pin (`dcvs::fold`): 3 nfet fingers at
drive 2 and 5 at drive 4, 3 at drive 4 for dcvs_xor2, which takes wider
fingers instead. The pfets may be folded into fewer fingers than the
nfets (`p_fingers` of a plan), because the balance needs a weaker pull-up
than the fold's finger count gives: dcvs_and2 takes 1 and 3 pfet fingers
at drives 2 and 4, and dcvs_ao21 3 at drive 4. The fingers' gates join by
a poly bar on the pad row under one pad, because a pad beside an inner
output node would leave no room for its li1. Inner output nodes reach the
pin either in li1 on their own column and a channel run, or through mcons
on the cut rows and met1 along them. The sizing sweep sets the core
factor and the inverters of each drive.

The row template and its rules are in `doc/template.rst`, and the findings of
the design review with the tests that cover them are in
`doc/design_review.rst`.

## Timing views

`make` also characterises the cells with devices at two corners, from the
netlists that `signoff extract` writes. The characteriser in `char/` runs
one ngspice session with one thread for each corner, in a run folder of its
own (`build/char/tt/`, `build/char/ss/`), and the two run side by side. The
session loads the corner's whole model section once and simulates one cell
at a time: each cell sits in a branch of its own under `.if`, switched by
`alterparam` and `reset`, and between table points only its sources and
loads change (`alter`). The time step is set by the truncation error
(`.options reltol=1e-4 chgtol=1e-17 trtol=1`, at most a fiftieth of the
run), and each cell's part of the log shows the options in force.
`make char-bench` times the sessions of both corners for the library and
for a deck of the first release's 162 events (`doc/ci_budget.rst`).

| Corner | Process | VDD    | Temperature | Liberty file |
|--------|---------|--------|-------------|--------------|
| tt     | tt      | 1.80 V | 25 C        | `lib/oscascodegrid__tt_025C_1v80.lib` |
| ss     | ss      | 1.60 V | 100 C       | `lib/oscascodegrid__ss_100C_1v60.lib` |

Each table has five input transitions (0.01 to 1.0 ns, 20 % to 80 %) by
five loads, and the loads follow the drive. Every drive starts at 1 fF, so
that a drive 4 cell on one rail of a drive 1 input pair with no wire stays
inside its tables, and ends at ten times its standard load (5 fF per unit of
drive). The loads of each drive are listed below.

| Drive | Loads (fF)          | Standard point (fF) |
|-------|---------------------|---------------------|
| 1     | 1, 3, 8, 20, 50     | 5                   |
| 2     | 1, 4, 10, 30, 100   | 10                  |
| 4     | 1, 5, 20, 60, 200   | 20                  |

An input event moves both rails of the pair, so the arcs from A and from A_N
have the same tables with opposite senses, and each event's internal energy
is shared between Q and Q_N. Each table point drives both rails of the pair
with ideal ramps of the same transition that start at the same instant. A
DCVSL driver's rising rail is slower than its falling rail, so a cell driven
by DCVSL cells can be slower than its tables give, and timing from them is
then optimistic. A power tool that sees both rails of a pair switch counts
the event's energy once for each rail. Where the sense of an input depends
on the other inputs, as in dcvs_xor2, the input has one arc for each state
of the other pairs, with that state as its `when` and `sdf_cond`, and each
arc takes the sense that the state gives. The Verilog models take their
specify delays from the centre of the tt tables.

The balance bench `benches/balance.sp`, written by `char/write_bench.tcl`,
gives sign-off the skew and rise/fall mismatch of every cell at the standard
point, and for drives 2 and 4 the drive ratio, which is the slowest of tpLH
and tpHL over that of drive 1 of the same type, each at its own load. The
widths come from the sizing sweep `char/sweep.tcl`, whose last stage
builds, extracts and measures its best points, and whose tables are
`char/sweep_schematic.txt` and `char/sweep_extracted.txt` for drive 1 and
`char/sweep_<stage>_2.txt` and `char/sweep_<stage>_4.txt` for drives 2 and
4 (`tclsh char/sweep.tcl STAGE DRIVE`). `make compare`
runs the central cells and their nearest kit cells through the bench's
standard point outside CI, and writes `doc/compare.rst` and the datasheets
in `doc/cells/`. Each datasheet also gives the skew and rise/fall mismatch
at both ends of every drive's load range and at the standard point, read
from the committed Liberty tables at 0.06 ns (`char/liberty_balance.tcl`).

## Block

`make route` places and routes a dual-rail 4-bit ripple adder of the
central cells, with the comparator's GT flag (A > B), using
OpenROAD-flow-scripts and the platform in `block/platform/`.
`block/adder.tcl` writes its netlist from drives 1, 2 and 4 of every
central cell and of dcvs_maj3 (single-rail inputs through dcvs_s2d, the
carry-in tied by dcvs_conb_1, dual-rail sum, carry-out and GT), and refuses
one that leaves out a listed row cell.

GT is the carry out of A + !B with a carry-in of 0. A chain of four
dcvs_maj3 forms it, one per bit, and each stage takes B's rails exchanged
(B from rb_n, B_N from rb), so the inversion needs no cell. The chain's
carry enters every stage on input A, the top of the cell's stacks, and
starts from the adder's tied carry-in. The block has the ports below.

| Port             | Direction | Function                     |
|------------------|-----------|------------------------------|
| A[3:0], B[3:0]   | input     | single-rail operands         |
| S[3:0], S_N[3:0] | output    | sum A + B and its complement |
| CO, CO_N         | output    | carry out of A + B           |
| GT, GT_N         | output    | A > B and its complement     |

The flow adds dcvs_tap_1 every 14 um and the fillers, keeps every written
instance, and puts its met1 tracks on the 0.37 um rows of the contact
grid. Sign-off judges the routed block as `[routed]`. In the build of
commit 74b8409, with GT, OpenSTA's worst path through the written block was
1.27 ns at tt and 2.01 ns at ss, every timed arc lay inside its tables,
and 1 of the router's 134 mcons sat 0.08 um off a grid row (listed in
`signoff/pending`).

| Target              | Does |
|---------------------|------|
| `make block`        | writes the netlist and simulates all 256 input pairs in Icarus with the cells' models, checking the sum, the carry-out, GT and every cell's input pairs for complementary levels |
| `make route`        | runs the flow and checks that every listed cell is in the routed database |
| `make audit-routed` | audits the routed GDS, the cells' contacts and the router's mcons apart |
| `make sta`          | reports the block's worst path at tt and ss from the Liberty files, and fails when any timed arc's input slew or load lies outside its cell's tables |

The simulation takes the models from `verilog/`, or from the folder that
`DCVS_MODELS` names, which must then hold every cell's model. The
complement checks cover the cells that `char/cells.tcl` describes. The
writer names every other cell with inputs that it places, and the block
suite prints them as a miss.

`block/adder4.sdc` gives the ports the bench's standard point (0.06 ns
input transition, 5 fF on every output), because OpenSTA would otherwise
time the input converters at an ideal edge and the sum cells on an empty
net, both below every table. The check of `make sta` (`block/ranges.tcl`)
reads from OpenSTA the input slews and the net load of every arc that it
times at each corner, leaves out arcs that constants disable (the tied
carry-in), and names each instance pin that lies outside its tables.

## Repository

| Folder      | Contents |
|-------------|----------|
| `tcl/dcvs/` | generator package, loaded by `gen.tcl` |
| `char/`     | characteriser, balance bench writer, sizing sweep and kit comparison |
| `audit/`    | grid audit, pitch study and area report |
| `benches/`  | the balance bench deck |
| `lib/`      | committed Liberty files |
| `cells/`    | CDL schematics, written as source, and `library.tcl`, the generator call of every cell |
| `lef/`      | committed LEF of every cell and the `dcvs` site |
| `verilog/`  | functional models |
| `block/`    | adder netlist writer, testbench, flow configuration and platform |
| `signoff/`  | sign-off configuration, locked limits and the pending list |
| `tests/`    | the project's own tests, their cases in `tests/cases/`, and the planted faults |
| `doc/`      | template and design review |

GDS, .mag, extraction output and logs stay under `build/` and are never
committed.
