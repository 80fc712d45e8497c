# Exsyl

Exsyl is a library of standard cells for the IHP SG13G2 kit. Each cell family is written once in
Python as a stick diagram on a virtual grid. The compactor places the grid lines by the kit's own
design rules, the channel router wires the gap between the NMOS and PMOS rows, and gdstk draws the
result on the kit's layers. The rule table in tech/sg13g2.rds.toml is generated from the kit's KLayout
DRC deck by tech/read_deck.py. Every built cell is checked for its contact cuts, abstracted to LEF,
and signed off with `signoff`.

## Requirements

A machine needs the kit under $PDK_ROOT/ihp-sg13g2, Python 3.11 as `python3`, GNU make, GNU time, patch, ngspice,
Icarus Verilog for the tests of the Verilog models and of the counter's RTL, OpenROAD flow scripts under
$FLOW_HOME with its platform ihp-sg13g2 (and the openroad, yosys and klayout that it runs), and the sign-off
command `signoff`, which runs the kit's DRC and LVS decks, Magic, netgen and ngspice, and extracts the
netlists that the characteriser simulates.
The first `make` creates .venv and installs the packages of requirements.txt into it, so nothing else
has to be set up. Delete .venv to install the packages again after requirements.txt changes.

## Commands

| Command | Does |
|---|---|
| `make` | builds the library: GDS in build/gds and LEF in build/lef, for the cells that build in that run only |
| `make lib` | extracts the central cells and characterises them into build/lib, with Verilog in build/verilog |
| `make kitref` | extracts and characterises the nine kit cells of signoff/kitref.toml into build/kitref |
| `make upset` | extracts the central cells and their kit cells and finds the critical charge of every node into build/upset/central |
| `make check-upset-hand` | compares the study's figure for exsyl_inv_1 Y with the hand deck benches/upset_hand_inv_1.sp |
| `make block` | builds the counter block through OpenROAD flow scripts, on exsyl clock buffers in build/block/central and on kit buffers in build/block/central_kit |
| `make check` | all of the above, the tests, and `signoff run` on signoff/central.toml, signoff/exsyl.toml and signoff/kitref.toml, printing the wall time of each stage |
| `make views` | rewrites the committed views in lef/, lib/ and verilog/ from a fresh build |
| `make table` | regenerates the rules part of tech/sg13g2.rds.toml from the kit's deck |
| `.venv/bin/python -m exsyl.compact CELL` | prints the constraint that sets each column and row of a cell |
| `.venv/bin/python -m exsyl.report area` | prints the area report against the kit cells that each cell is compared with, and one line for each cell that does not build |
| `.venv/bin/python -m exsyl.sizing exsyl_clkbuf_4` | sweeps a clock buffer's PMOS widths in ngspice and prints the chosen point |
| `.venv/bin/python -m exsyl.characterize CONFIG` | characterises the cells of a configuration at its corners and writes each corner's Liberty |
| `.venv/bin/python -m exsyl.edge` | compares input edge shapes by the kit cells' error against the kit's tables |
| `.venv/bin/python -m exsyl.report characterisation` | prints the kit-reference medians and our cells beside the kit's, after `make check` |
| `.venv/bin/python -m exsyl.upset CONFIG` | finds the critical charge of every node of a configuration's cells and their kit cells, with drain spacing, and writes build/upset/NAME |
| `.venv/bin/python -m exsyl.drains CELL ...` | prints the drain-to-drain spacing of cells, ours and the kit's, from the GDS |
| `.venv/bin/python -m exsyl.block rtl CONFIG` | prints the counter's RTL for the cell set of a configuration |
| `.venv/bin/python -m exsyl.block compare FOLDER ...` | prints area, clock and power figures of built blocks side by side |
| `.venv/bin/python -m exsyl.clock_tree FOLDER ...` | simulates each built block's clock tree in ngspice and prints it beside OpenSTA's figures |

`make` builds every cell even when one fails, prints one line for each failure with the cell and its
cause, and then exits non-zero. A rule table stops the build in one line, with the table, the entry and the
name, when a rule is not a number above zero, when an expression names something that is neither a rule, a
frame entry nor an element variable, or when an expression is more than rule arithmetic. A family whose
stick has two ports that differ only in case, or an input net on a source or drain, stops its cell in the
same way. After each cell is written, the build reads
its GDS back and checks that every contact and tie strip holds as many Cont cuts as its pad allows by
Cnt_a and Cnt_b, because LVS cannot see a lost cut that has a partner in parallel. The same run then checks
the cell's pins and writes its LEF.

When the build ends, build/gds and build/lef hold the GDS and LEF of the cells that built in that run and
nothing else. A cell that failed keeps neither view, and neither does a cell of an earlier run that the
families no longer draw, so that no later stage reads a stale view. This holds even when the build stops
on a fault of its own. `.venv/bin/python -m exsyl.build CELL ...` replaces the views of the named cells, or
removes those of a named cell that fails, and leaves the views of every other cell as they were.

`make check` runs its stages cells, lib, kitref, upset, block, test and signoff in that order, each once and
each in a make of its own, and prints `stage NAME: SECONDS s` after each, so that the CI time can be followed
stage by stage. cells is built once, although lib, upset, block and signoff depend on it. The first stage
that fails stops the run with `stage NAME: failed after SECONDS s` and a non-zero exit. Because the stages
run one after another, `make -j` does not overlap them, and `make -k` does not go on past a failed stage.

## Sign-off

`signoff` is the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off.
signoff/central.toml holds the central set of four cells and signoff/exsyl.toml all ten cells of the
library. Both include their specification, signoff/central.limits.toml and signoff/exsyl.limits.toml,
which are locked copies and are never edited here. signoff/kitref.toml characterises the kit's own
inverters and buffers with exsyl.characterize and holds the result to the kit's Liberty, which tests the
characteriser against tables that nobody here wrote. doc/characterisation.rst describes the method.

Each row of signoff/pending is an item that is not met yet, with its reason. A row keyed
NAME:CHECK:ITEM names an item of a `signoff` check, and `signoff run` still runs it and prints it. A row
keyed library:cell:NAME, library:study:NAME, library:fault:NAME or library:view:NAME names a cell,
study, fault or view of the library that is not built yet. While the list holds a row that covers a
failing item, the verdict of that run is SIGNOFF OPEN, which exits 0, and no release is cut. A row under
which nothing fails must be removed. `.ci/run` installs the packages, runs `make check` with an empty
HOME, and prints signoff/pending. On two cores (`taskset -c 0,1`) the whole of `.ci/run` took 24.3 minutes (1460 s)
on commit 8a00c4a, on a clean clone, and `make check` printed the stage times below.

| Stage | Wall time on two cores (s) |
|---|---|
| cells, with the packages of .venv | 19 |
| lib | 248 |
| kitref | 802 |
| upset | 93 |
| block | 85 |
| test | 129 |
| signoff | 82 |

doc/upset.rst and doc/block.rst give their figures, the block's from the run of commit 8217058.

## Cells

Drive 1 is the kit inverter's output stage, NMOS 0.74 um and PMOS 1.12 um with L = 0.13 um. Ports follow
the kit, with A in, Y or X out, and VDD and VSS on the rails. Every device is sg13_lv_nmos or
sg13_lv_pmos. Cells sit in rows of 3.78 um on the kit's CoreSite of 0.48 um and tie their wells and
substrate inside.

| Cell | Function | Size (um) | Kit cells compared | Area against the kit |
|---|---|---|---|---|
| exsyl_inv_1 | Y = !A | 1.44 by 3.78 | sg13g2_inv_1 | 1.000 |
| exsyl_inv_3 | Y = !A | 2.40 by 3.78 | sg13g2_inv_2 and sg13g2_inv_4, interpolated | 1.000 |
| exsyl_buf_6 | X = A | 5.28 by 3.78 | sg13g2_buf_4 and sg13g2_buf_8, interpolated | 1.048 |
| exsyl_clkbuf_4 | X = A | 4.80 by 3.78 | sg13g2_buf_4 | 1.250 |

The areas are those of `.venv/bin/python -m exsyl.report area`, which also prints the ratio of area per um of gate
width. Where two kit cells bracket a drive, the kit's area is interpolated linearly in drive between
them. Each cell passes drc, abutment, lvs, pex, lef, original, logic, liberty and arcs in `signoff run signoff/central.toml`.
exsyl_clkbuf_4 is sized for matched edges and delays as doc/clock_sizing.rst describes, and its bench
clkbuf_4_balance holds the rows clkbuf_4_delay_balance and clkbuf_4_slew_balance at both corners on the
extracted cell. The other six cells of signoff/exsyl.toml are rows of signoff/pending until they are
drawn.

doc/upset.rst gives the critical charge of every node of the central cells under NMOS and PMOS drain
strikes, and the distance between their drains, beside the same figures for the kit cells of the table
above. `make upset` runs the study, and `make check` runs it on every build.

## Using the cells in a block

blocks/counter is the example of a block on exsyl cells in OpenROAD flow scripts, and doc/block.rst describes
it. `python -m exsyl.block build signoff/central.toml` writes the counter's RTL and a cells.mk of paths into
build/block/central, then runs the flow's steps from synth to finish with blocks/counter/config.mk as
DESIGN_CONFIG. A step that fails stops the build and names the step and its log. A block of your own needs
the same settings in its config.mk.

| Variable | Value | Because |
|---|---|---|
| ADDITIONAL_TYP_LIBS | lib/exsyl_typ_1p20V_25C.lib | on ihp-sg13g2, LIB_FILES is built from TYP_LIB_FILES, and ADDITIONAL_LIBS never reaches it |
| ADDITIONAL_SLOW_LIBS | lib/exsyl_slow_1p08V_125C.lib | the slow corner's timing |
| ADDITIONAL_LEFS | build/lef/CELL.lef for each cell used | placement and routing |
| ADDITIONAL_GDS | build/gds/CELL.gds for each cell used | the final GDS merge |
| MAKE_TRACKS | blocks/counter/make_tracks.tcl | the exsyl pins sit on Metal1 and Metal2 crossings at 0.48 um in x and 0.42 um in y, and the platform's script lays 0.48 um in both |
| CTS_BUF_LIST | exsyl_clkbuf_4 | clock tree synthesis builds the tree from exsyl clock buffers only |
| PRE_FLOORPLAN_TCL, PRE_GLOBAL_PLACE_TCL | blocks/counter/dont_touch.tcl | the flow removes buffers before placement, and a Yosys keep attribute does not stop it |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | fill cells without decap cells |
| DIE_AREA | 0 0 150 150 | the platform's power grid stops at PDN-0185 on a core narrower than 53.6 um |

blocks/counter/dont_touch.tcl marks every instance of the masters in KEEP_CELLS set_dont_touch. It connects
VDD and VSS first, because global_connect passes over an instance that is already marked (ODB-0383), and
such an instance would reach LVS with floating supplies. The flow's own `make lvs` is not used, because it
fails as installed. `signoff run signoff/central.toml` checks the block's GDS with the kit's DRC deck and
its LVS against the database.

## Adding a drive

A drive of an existing family is added in five steps. The families draw exsyl_inv_1, exsyl_inv_3,
exsyl_buf_6 and exsyl_clkbuf_4 today. signoff/exsyl.toml names six more cells, each a row of signoff/pending,
and the families can build only some of them yet.

| Family | Source | Drives that build | Drives that do not build yet |
|---|---|---|---|
| inverter | cells/inv.py | 1 to 16 | none |
| buffer | cells/buf.py | 5 to 7 and 11 to 13 | 1 to 4, 8 to 10 and 14 to 16 |
| clock buffer | cells/clkbuf.py | 4, the only drive in SIZES | every drive without a sizing |

A drive builds when `make` draws it, its cuts and its pins pass and its LEF is written, as a run of
exsyl.build over every drive of the two plain families showed. DRC and LVS have not been run on the drives
that are not in CELLS. Drives 1 to 4 of the buffer stop in the channel router, because the poly trunk of
net1 crosses the gate poly of A at column first_gate_0. Drives 8 to 10 stop in the compactor, where the PMOS
row needs 3.825 um of the 3.78 um frame, drive 14 needs 3.820 um and drives 15 and 16 need 3.815 um. exsyl_buf_3 is therefore
out of reach until the router or the frame changes, while exsyl_inv_6, exsyl_inv_12 and exsyl_buf_12 build
as they are. tests/test_families.py builds both plain families at every drive from 1 to 16 and holds each
buffer drive above as a strict expected failure under the row library:family:buffer_drives.

1. The family source. cells/inv.py and cells/buf.py draw a drive from its number alone, and CELLS lists the
   drives of the library, so a new plain drive is one more entry there. The inverter splits 0.74 um of NMOS
   and 1.12 um of PMOS per unit of drive into the fewest fingers that fit nmos_finger_max and
   pmos_finger_max of the frame, and rounds each finger up to the drawing grid of 0.01 um. The buffer draws
   its output stage the same way and a first stage of about a third of the drive.
   `.venv/bin/python -m exsyl.compact CELL` shows whether the drive fits the frame and which rule sets each
   column and row. A buffer drive that starts to build must leave BUFFER_MISSES in tests/test_families.py,
   whose strict expected failure would otherwise fail.

   A clock buffer is sized before it is drawn. cells/clkbuf.py draws only the drives of SIZES, each as the
   finger count and the NMOS and PMOS width per finger of both stages, and refuses a finger wider than the
   frame. exsyl.sizing holds the sweep plan of each clock buffer in PLANS, today for exsyl_clkbuf_4 only.
   A plan gives the starting design with its finger counts, its NMOS widths and a load of 10 fF per unit of
   drive, the PMOS widths per finger to sweep in each stage, and the count of rounds.
   `.venv/bin/python -m exsyl.sizing exsyl_clkbuf_N --workers 2` sweeps the output stage's PMOS width for
   equal rise and fall slews and then the first stage's for equal delays, at both corners in ngspice, and
   prints the sweep and the chosen point. Without `--workers` it runs as many ngspice processes as the
   machine has cores. The chosen widths per finger go into SIZES as printed, and the build refuses a width
   off the 0.01 um grid. doc/clock_sizing.rst describes the method and gives the sweep of exsyl_clkbuf_4.
   exsyl.sizing reads its corners and the balance limits from signoff/central.limits.toml, which holds the
   rows of exsyl_clkbuf_4 only. exsyl_clkbuf_2 and exsyl_clkbuf_8, whose rows are in
   signoff/exsyl.limits.toml, therefore need a plan and that file read as well before they can be sized.
2. The schematic. cdl/CELL.cdl is written by hand from the family's sizing, with one device line per finger,
   ng=1 and no m=, and never from the layout. No command writes it. tests/test_widths.py builds every cell of
   the families and holds each CDL width equal to the gate width in its GDS, so a new drive without its CDL
   fails there.
3. The views. `make views` builds the cells, copies the LEF of every cell of the families from build/lef into lef/, extracts
   and characterises the cells of signoff/central.toml into the Liberty files of lib/ at both corners, and
   writes verilog/CELL.v for each cell of the typical Liberty, with the functional model and specify delays.
   A drive outside the central set therefore gets its LEF but no Liberty and no Verilog model from
   `make views` today. The characteriser knows inverters, buffers and clock buffers by their names,
   exsyl_inv_N, exsyl_buf_N and exsyl_clkbuf_N.
4. The configurations. The cell goes into `cells` of signoff/exsyl.toml, which already names the six cells
   to come, and into signoff/central.toml only if it joins the central set. A clock buffer also needs its
   bench, benches/clkbuf_N_balance.sp, as a [[bench]] entry, for the rows clkbuf_N_delay_balance and
   clkbuf_N_slew_balance of the configuration's limits. The counter block of a configuration takes its cells
   from that list. Its clock buffers form the clock chain in order of drive, and each other cell, inverters
   first, drives one of the counter's eight output bits.
5. The pending list. Remove the cell's library:cell row and every row that it now passes, and add a row with
   its reason for each item that it does not pass yet. `signoff run` fails on a row under which nothing
   fails, so a row that the new cell clears must go in the same change.
