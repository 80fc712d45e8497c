Upset study
===========

The upset study finds the critical charge of every node of the library's drawn cells and of the kit cells
that they are compared with. A particle strike on a drain is modelled as a current pulse into or out of the
node, and the critical charge is the least charge of that pulse that flips the next inverter. Our users
build clock trees for radiation, and no public source gives per-node critical charge for SG13G2 cells, so
the study runs the kit's cells through the same benches as ours. It also measures, from the GDS, how far
apart the drains of each node lie, because that distance sets how likely one particle track is to reach
both.

Method
------

`python -m exsyl.upset signoff/exsyl.toml` runs on the netlists that `signoff extract` writes into
build/extracted (Magic extraction, parasitics "c"). It takes the eight drawn cells of signoff/exsyl.toml,
exsyl_inv_1, exsyl_inv_3, exsyl_inv_6, exsyl_inv_12, exsyl_buf_3, exsyl_buf_6, exsyl_buf_12 and
exsyl_clkbuf_4, and the kit cells that their family records compare them with, the one of the same drive
or the two that bracket it. These are sg13g2_inv_1, sg13g2_inv_2, sg13g2_inv_4, sg13g2_inv_8,
sg13g2_inv_16, sg13g2_buf_2, sg13g2_buf_4, sg13g2_buf_8 and sg13g2_buf_16. Every run is at the
configuration's row of process tt, which is typ_1p20V_25C (mos_tt, 1.20 V, 25 C) in
signoff/exsyl.limits.toml.

exsyl_clkbuf_2 and exsyl_clkbuf_8 are listed in signoff/exsyl.toml but not drawn yet. The study leaves
each of them out with a line, only while its row library:study:upset_CELL stands in signoff/pending, and
stops with one line before any run when the row is missing.

Each cell's nodes are its output and the inner nodes of its family record, net1 in a two-stage buffer,
and the study stops when the extracted netlist holds another inner net. Each node takes two strikes.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Strike
     - Node before the strike
     - Current
   * - NMOS drain
     - high
     - from the node to VSS
   * - PMOS drain
     - low
     - from VDD into the node

The input A is held at the level that puts the node in the state its strike needs. The pulse starts at
50 ps and is

.. math::

   I(t) = I_0 \left(1 - e^{-t/t_r}\right) e^{-t/t_f}, \qquad Q = \frac{I_0 t_f^2}{t_r + t_f}

with t\ :sub:`r` = 5 ps and t\ :sub:`f` = 50 ps, written as a behavioural current source. The study gives
the charge and sets I\ :sub:`0` from it. The form is chosen because the common form
Q / (t\ :sub:`f` - t\ :sub:`r`) (exp(-t/t\ :sub:`f`) - exp(-t/t\ :sub:`r`)) is symmetric in the two
constants, so that an exchange of them would change nothing.

The struck cell drives one extracted sg13g2_inv_1. The node upsets when the output of the first
inverter that it drives crosses VDD/2 within 1 ns. For a cell output this is the loading inverter, and
for a buffer's net1 it is the buffer's own second stage. Before each strike the deck measures the node
and that output, and a run in which either lies more than 10% of VDD from its rail stops the study,
because the node then does not hold the state that its strike needs.

The first bound of the search is 25 fC times the cell's drive, because the critical charge grows with the
drive and a fixed bound would leave the larger cells unmeasured.
Where the node does not upset there, the bound doubles, at most six times. The bracket between the last
bound that did not upset and the first that did is then halved in 16 steps, and the study reports the
upper end of the final bracket. A node that does not upset at the last bound, 1600 fC times the drive,
is reported as above that bound and listed as a miss, never as a figure. A node that upsets at every
charge down to the last step stops the study. A node takes 17 transients when it upsets at the first
bound and up to 23 when the bound must double six times.

Drain spacing is measured from the GDS with KLayout by exsyl.drains. A drain is a piece of Activ outside
the gates that touches a channel and holds a contact, and its net comes from the cell's Metal1 labels
through Cont and Metal1. Pieces outside NWell are NMOS drains and pieces inside are PMOS drains. For each
node, the table gives the least edge distance from an NMOS drain of that net to a PMOS drain of the same
net. For each cell, it gives the least distance between drains of different signal nets, which an
inverter, with one signal net, does not have.

Running the study
-----------------

`make upset` extracts the drawn cells of signoff/exsyl.toml and the kit cells of signoff/kitref.toml and
runs the study, and `make check` runs it before the tests and sign-off. The study prints its progress as
nodes searched of nodes planned, each node and strike counted once, with the count of ngspice runs. Each
worker has its own run folder under build/upset/exsyl/runs with a copy of the kit's .spiceinit, which
loads the kit's PSP models, and `set num_threads=1`, and each ngspice run has one thread. A run that
fails, a measure that ngspice does not print or prints as no number, and a node off its rail stop the
study with the cell, node, strike and charge.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Output
     - Content
   * - build/upset/exsyl/upset.csv
     - one row for each cell, node and strike, with the critical charge or the bound it stayed under, the
       cell area, the charge per um2, both drain distances and the count of runs
   * - build/upset/exsyl/upset_table.rst
     - the tables below, which doc/upset_table.rst holds as committed and which the rebuilt checks of
       `signoff run signoff/exsyl.toml` and `signoff run signoff/central.toml` compare with the rebuilt copy

Options: ``--cells`` runs some cells of the configuration or of its kit cells, ``--workers`` sets the
pool, ``--netlists`` and ``--gds`` name other folders, and ``--out`` and ``--folder`` move the output and
run folders.

Results
-------

The tables come from `python -m exsyl.upset signoff/exsyl.toml` in the work tree with two workers, which
searched 50 nodes and strikes in 851 ngspice runs and 195 s. doc/upset_table.rst is that output, and the
rebuilt checks of `signoff run signoff/exsyl.toml` and `signoff run signoff/central.toml` hold it equal to
the table of each new run.

Each of our cells is followed by the kit cells of the same drive, or by the two that bracket its drive, so
a kit cell that brackets two of our drives appears beside each. The weakest row of each cell is marked.
Critical charge per area is the critical charge over the cell's area from its LEF.

.. include:: upset_table.rst

Every node and strike of the 17 cells but one upset at its first bound, 25 fC times the drive, and took
17 runs. X of sg13g2_buf_2 under a PMOS strike upset at 50.37 fC, just above its first bound of 50 fC, so
its bound doubled once and it took 18 runs. The study lists no miss.

exsyl_inv_1 has the output devices of sg13g2_inv_1, and its critical charges lie within 1% of the kit
cell's (20.01 against 19.81 fC under an NMOS strike, 24.61 against 24.39 fC under a PMOS strike). Every
other cell of ours lies between the two kit cells that bracket its drive, at every node and under both
strikes. exsyl_inv_3 lies between sg13g2_inv_2 and sg13g2_inv_4, exsyl_inv_6 between sg13g2_inv_4 and
sg13g2_inv_8, and exsyl_inv_12 between sg13g2_inv_8 and sg13g2_inv_16. Both nodes of exsyl_buf_3 lie
between sg13g2_buf_2 and sg13g2_buf_4, those of exsyl_buf_6 between sg13g2_buf_4 and sg13g2_buf_8, and
those of exsyl_buf_12 between sg13g2_buf_8 and sg13g2_buf_16.

An NMOS strike on a high node is held off by the PMOS of its stage, and a PMOS strike on a low node by
the NMOS. The NMOS strike is the weaker one in every node but net1 of sg13g2_buf_4, whose first stage
has 1.68 um of PMOS against 0.74 um of NMOS.

In each buffer, ours and the kit's, the weakest node is net1, because the first stage is the smaller one.
The least critical charge of the library's cells is that of exsyl_inv_1, 20.01 fC, as for the kit's drive
1, and the next is net1 of exsyl_buf_3 under an NMOS strike, 25.77 fC, against 22.54 fC for sg13g2_buf_2
and 33.89 fC for sg13g2_buf_4 at their weakest nodes.

Per area the order differs. Net1 of exsyl_buf_3 has the least charge per area of the library's cells,
1.775 fC/um2, against 2.484 fC/um2 for sg13g2_buf_2 and 2.335 fC/um2 for sg13g2_buf_4 at their weakest
rows. Net1 of exsyl_clkbuf_4 follows at 1.837 fC/um2. It upsets at 33.32 fC, against 33.89 fC for the
weakest node of sg13g2_buf_4, the kit cell of its drive. A strike there reaches the clock as a pulse on X,
so a clock tree on exsyl_clkbuf_4 gains no margin over one on sg13g2_buf_4 at this node. The weakest rows
of exsyl_buf_6 and exsyl_buf_12, net1 under an NMOS strike, have 2.491 and 2.852 fC/um2.

Our cells place the NMOS and PMOS drains of a node 0.770 um apart or more, against 0.730 to 0.805 um in
the kit's cells. The least, 0.770 um, is at Y of exsyl_inv_12 and X of exsyl_buf_12, and every other node
of ours has 0.840 um or more. The drains of different nets lie 0.920 um apart in each of our buffers,
against 0.640 um in each of the kit's. exsyl_clkbuf_4 has narrower fingers, which leave 0.990 um at X and
1.285 um at net1, and net1 of exsyl_buf_3 has 1.305 um.

Hand deck
---------

benches/upset_hand_inv_1.sp is a deck written by hand for the Y node of exsyl_inv_1 under an NMOS
strike. It writes the pulse as an EXP source, the difference of two exponentials with time constants
t\ :sub:`f` and t\ :sub:`r` t\ :sub:`f` / (t\ :sub:`r` + t\ :sub:`f`), which equals the study's product
form, and it runs its own doubling and bisection in ngspice's control language. It reads the same
extracted netlists in build/extracted. `make check-upset-hand` runs the study for that node and the hand
deck, and fails unless the study's figure lies within 3% of the deck's.

In the clone of commit 597a78d, after its CI run, `make check-upset-hand` gave 20.010 fC from the study
and 20.010 fC from the hand deck, a difference of +0.00%.

Fault
-----

tests/faults/upset_pulse_constants_swapped.patch exchanges t\ :sub:`r` and t\ :sub:`f` in exsyl.upset.
It is the [[fault]] entry upset_pulse_constants_swapped of signoff/central.toml, whose command is
`make check-upset-hand`, and the faults check of `signoff run signoff/central.toml` requires that command
to fail on the patched copy and print "lies outside 3% of the hand deck's". In a copy of that clone with
the patch applied, `make check-upset-hand` gave 7.998 fC from the study against 20.010 fC from the hand
deck (-60.03%) and failed.

Tests
-----

tests/test_upset.py holds the parts of the study to hand calculations and to made-up ngspice output.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Part
     - Tests
   * - Pulse
     - I\ :sub:`0` for 20 fC (0.44 mA), the written-out pulse integrated in NumPy, and the study's source
       integrated by ngspice into a resistor, each equal to Q within 1%
   * - Search
     - a node that upsets at every charge, at none, just past and just inside the last bound, a charge in
       the first bracket and one above it
   * - Weakest node
     - unequal charges in both orders, and a node above its bound that is never the weakest
   * - Runs
     - missing, garbled and failed measures, a failed ngspice run, a node or detector off its rail by just
       over 10%, and the .spiceinit with one thread in each run folder
   * - Hand deck
     - the study within 3% of the deck, a share just past 3% either way, a deck that prints no figure
   * - Fault
     - the patch applies to a copy of exsyl/upset.py and exchanges the two constants

tests/test_drains.py holds the distance to hand cases and the measured Y spacing of exsyl_inv_1 and
sg13g2_inv_1 to the Activ edges read with gdstk.

Limits of the study
-------------------

The study runs at the typical corner only. It models a strike as a current source on one node, with
no charge sharing between nodes, and the drain spacing is a distance only, not a collection model.
exsyl_clkbuf_2 and exsyl_clkbuf_8 are not run yet, and signoff/pending holds the rows
library:study:upset_exsyl_clkbuf_2 and library:study:upset_exsyl_clkbuf_8 for them. Their kit cells,
sg13g2_buf_2 and sg13g2_buf_8, are in the study already, beside exsyl_buf_3, exsyl_buf_6 and exsyl_buf_12.
