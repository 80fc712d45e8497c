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
has to be set up. A later `make` installs them again when requirements.txt has changed.

## Commands

| Command | Does |
|---|---|
| `make` | builds the library, GDS in build/gds and LEF in build/lef, for the cells that build in that run only |
| `make check` | builds every view and study, the datasheets and the manual, runs the tests and `signoff run` on signoff/central.toml, signoff/exsyl.toml and signoff/kitref.toml, and prints the wall time of each stage |

`make check` runs its stages cells, lib, kitref, upset, block, datasheets, docs, test and signoff in that
order and stops at the first that fails. Every other make target and `python -m exsyl` command, with its
options, is in the commands chapter of the reference manual.

## Sign-off

`signoff` is the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off. Each row
of signoff/pending is an item that is not met yet, with its reason. While the list holds a row that covers a
failing item, the verdict of that run is SIGNOFF OPEN, which exits 0, and no release is cut. `.ci/run`
installs the packages, runs `make check` with an empty HOME, and prints signoff/pending. On two cores
(`taskset -c 0,1`) the whole of `.ci/run` took 42.2 minutes (2530 s) on commit 4f082b1, on a clean clone,
with the eight drawn cells of the library, and `make check` printed the stage times below. The characteriser's
two stages take two thirds of it.

| Stage | Wall time on two cores (s) |
|---|---|
| cells, with the packages of .venv | 35 |
| lib | 825 |
| kitref | 877 |
| upset | 225 |
| block | 107 |
| datasheets | 19 |
| docs | 4 |
| test | 323 |
| signoff | 112 |

doc/upset.rst and doc/block.rst give their figures, the block's from the run of commit 8217058.

## Adding a drive

A new drive of a family is added in the steps below, which exsyl_inv_6, exsyl_inv_12, exsyl_buf_3 and
exsyl_buf_12 followed. The chapter on writing a cell in the reference manual gives each step in full.

1. `.venv/bin/python -m exsyl.report area --drives N --family PREFIX` prints the drive's area beside the kit's.
2. The drive goes into `drives` of the family's record in cells/, with the kit drives it is compared with.
   `.venv/bin/python -m exsyl.build CELL` prints the finger count that each stage settled on.
3. cdl/CELL.cdl is written by hand from the family's sizing and those finger counts, one line per finger.
4. The cell goes into `cells` of signoff/exsyl.toml, and of signoff/central.toml if it joins the central set.
5. `make cells`, a copy of build/lef/CELL.lef into lef/, and
   `signoff run signoff/exsyl.toml --only drc,abutment,lvs,pex,lef,original` sign off the layout.
6. `make views` writes lib/ and verilog/ for the library and build/lib/central for the central set.
7. `make upset` and `make datasheets` give the cell's upset rows and datasheet, committed as
   doc/upset_table.rst and doc/datasheets/CELL.rst.
8. The rows of signoff/pending that the cell now passes are removed in the same change.

## Reference manual

doc/ is the library's reference manual. `make docs` builds it with Sphinx into build/doc/index.html, and a
warning fails the build. It describes the cells and their use in a block, the views and files, the
configurations and the pending list, every command with its options, how a cell is written, the rule table,
compaction and routing, the studies of the cells, the design review and the datasheets.
