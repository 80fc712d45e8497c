# Exsyl

Exsyl is a library of standard cells for the IHP SG13G2 kit. Each cell family is written once in
Python as a stick diagram on a virtual grid. The compactor places the grid lines by the kit's own
design rules, the channel router wires the gap between the NMOS and PMOS rows, and gdstk draws the
result on the kit's layers. The design is described in the project's plan, and the rule table in
tech/sg13g2.rds.toml is generated from the kit's KLayout DRC deck by tech/read_deck.py.

## Commands

| Command | Does |
|---|---|
| `make` | builds the library: GDS in build/gds and LEF in build/lef |
| `make check` | runs the tests and `signoff run` on signoff/central.toml and signoff/exsyl.toml |
| `make views` | rewrites the committed LEF views in lef/ from a fresh build |
| `make table` | regenerates the rules part of tech/sg13g2.rds.toml from the kit's deck |
| `python -m exsyl.compact CELL` | prints the constraint that sets each column and row of a cell |
| `python -m exsyl.sizing exsyl_clkbuf_4` | sweeps a clock buffer's PMOS widths in ngspice and prints the chosen point |

## Requirements

The project needs the kit under $PDK_ROOT/ihp-sg13g2, Python 3.11 with the packages of
requirements.txt, GNU make, patch, and the sign-off command `signoff`, which runs the kit's DRC and
LVS decks, Magic, netgen and ngspice. `signoff` is the project's sign-off. Only a run whose last line
is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item is listed in
signoff/pending with its reason. `.ci/run` installs the packages, runs `make check` with an empty
HOME, and prints signoff/pending.

## Cells

| Cell | Function | Size (um) | Area against the kit |
|---|---|---|---|
| exsyl_inv_1 | Y = !A | 1.44 by 3.78 | 1.000 of sg13g2_inv_1 |
| exsyl_inv_3 | Y = !A | 2.40 by 3.78 | 1.000 of sg13g2_inv_2 and sg13g2_inv_4, interpolated |
| exsyl_buf_6 | X = A | 5.28 by 3.78 | 1.048 of sg13g2_buf_4 and sg13g2_buf_8, interpolated |
| exsyl_clkbuf_4 | X = A | 4.80 by 3.78 | 1.250 of sg13g2_buf_4 |

The areas are those of `python -m exsyl.report area`, which also prints the ratio of area per um of gate
width. Each cell passes drc, abutment, lvs, pex, lef and original in `signoff run signoff/central.toml`.
exsyl_clkbuf_4 is sized for matched edges and delays as doc/clock_sizing.rst describes, and its bench
clkbuf_4_balance holds the spec rows clkbuf_4_delay_balance and clkbuf_4_slew_balance at both corners on the
extracted cell. The other cells of the plan are rows of signoff/pending until they are drawn.

| Command | Prints |
|---|---|
| `python -m exsyl.report area` | the area report against the kit cells of the plan's Library table |
