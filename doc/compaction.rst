Compaction and routing
======================

A stick holds the topology of a cell and no coordinates. The channel router, called by the family, adds
the tracks and wires of the channel between the NMOS and PMOS rows. exsyl.compact then gives every column
an x and every row a y from the rule table, and the realiser draws the elements at those coordinates.

================== =========================================== ========================================
Step               Module                                      Output
================== =========================================== ========================================
Channel routing    exsyl.route, called by the family           trunks, branches and contacts on the stick
Shapes             exsyl.primitives                            shapes of real classes on the grid lines
Column compaction  exsyl.compact                               x of each column and the cell width
Row compaction     exsyl.compact                               y of each row
Notch repair       exsyl.compact                               extra constraints, then both passes again
Realisation        exsyl.layout, exsyl.primitives              build/gds/CELL.gds
Cut check          exsyl.cuts                                  the cut count of every contact and tie
Pins and abstract  exsyl.lef                                   build/lef/CELL.lef
================== =========================================== ========================================

Channel router
--------------

The router's terminals are the gate ends and the source and drain straps that meet the channel's lower and
upper edges. A net that reaches both edges in one column passes straight through on that layer, on poly
for a gate and on Metal1 for a drain. A net that joins several columns gets a horizontal trunk, on poly
where the net drives gates and on Metal1 where it joins drains or carries an output pin.

Each input gets a pad column before its first gate, and its poly trunk runs from the pad to its gates.
The pad is a poly contact whose Metal1 is grown to the input pad of the rule table's pad part, and it is
the input pin. The output pin is the Metal1 that joins the output drains.

A net with both a poly and a Metal1 part, such as net1 from a buffer's first-stage drains to its
second-stage gates, changes layer through exactly one contact, the stage-output contact. The router
places it between the net's Metal1 columns and its poly columns, past the last gate of another net that
lies between them, in the free column nearest the gates. A crossing of another net's gate is therefore
Metal1 over poly, and the poly trunk stays short. With a first stage of one finger, the drain lies left of
the input's gate, and the contact goes to the source column that the two stages share (finding R19 of
:doc:`design_review`).

Tracks are assigned by the left-edge algorithm with a vertical constraint graph, from the upper edge
down. Trunks are taken in the order of their left ends, and each track takes every trunk that clashes with
no trunk already on it and whose nets above are already placed. Where a trunk passes the column of
another net's branch on the same layer, the net whose branch comes from the upper edge must lie above.
A trunk that would cross a net reaching both edges on the same layer, a cycle of vertical constraints, or
more tracks than ``max_tracks`` stops the cell with a RouteError, and so does a stage-output contact with
no free column past the other net's gate.

Each track becomes a row ``track_N`` below the upper device row. A track that holds an input pad is a pin
row, aligned to y = 0.42 k. The positions of the tracks are then set by the row compaction with the
channel's rules. An input pad may then land on the column of its own gate, as in a narrow one-finger first
stage. Its trunk has both ends on one point and no length, so the realiser leaves it out and the pad sits
on the gate.

Shapes
------

exsyl.primitives turns each element into shapes of the real classes that its symbolic layer makes. A shape
hangs off grid lines, from column c0 less a left distance to column c1 plus a right distance, and from row
r0 less a bottom distance to row r1 plus a top distance, all in nm. Widths are rounded up to two steps of
the kit's 0.005 um grid, so that both halves of a centred shape stay on the grid, and extensions to one
step. A diffusion contact gets as many cuts as its finger width allows by Cnt_a, Cnt_b and Cnt_c, and a
finger too narrow for one cut stops the cell.

Column compaction
-----------------

Compaction follows section 3.2 of Virtual Grid Symbolic Layout. Elements are plotted on a matrix of columns
by rows, and a wire is plotted at its end points in the direction being compacted, so that it stretches.
For each pair of shapes whose rows overlap and that lie on different columns, the spacing rule s of their
classes gives a least separation of their columns,

.. math::

   S(j, k) = \max \left( \mathit{right}_a + \mathit{left}_b + s(a, b) \right)

over the pairs of shapes a on column j and b on column k. Shapes of one net on one real layer need no
spacing. Two Activ shapes on one diffusion strip, and a gate on the strip that it crosses, are not spaced
either. Column coordinates then follow the longest path,

.. math::

   x(k) = \max_{j < k} \left( x(j) + S(j, k) \right)

which is the backtracking of Figure 7 of that paper. A rule that reaches over several columns, such as
Activ to Activ across a gate, binds a column that is not the next one.

Three more kinds of constraint join the spacings. The frame's implant and well shapes hold the shapes
inside them by the enclosure part. Every drawn shape keeps half of its own layer's spacing from x = 0 and
from the cell width, so that a cell clean alone stays clean beside any other cell or its mirror (case 1 of
:doc:`design_review`). Shapes of two nets on one layer that share grid lines are a short, and stop the cell.

The left column is fixed at 0. Pin columns are rounded up to x = 0.48 k and the right column to a whole
number of 0.48 um sites, so the spare width is added on the right. Where a pin group offers several
columns, each choice is compacted and the narrowest cell is kept.

Row compaction
--------------

Rows are compacted in the same way after the columns, with the column coordinates fixed and the rows vss
and vdd fixed by the frame. A pair of shapes on different rows is tested where their x extents lie closer
than their spacing. Where they do not overlap in x but lie a gap dx apart, the needed separation is that of
the oblique check of Figure 8 of Virtual Grid Symbolic Layout, under the deck's Euclidean measure,

.. math::

   \Delta y = \sqrt{s^2 - \mathit{dx}^2}

rounded up to the kit's grid. Pin rows are rounded up to y = 0.42 k.

Notches
-------

After both passes, the compactor looks for shapes of one net on one layer that face each other across x or
y closer than their spacing and that no third shape of the net covers. Each such notch becomes one more
column or row constraint, and both passes run again until none is left.

A gap that is diagonal, where the shapes face each other across neither axis, is measured corner to corner
as the deck measures it. It is opened as a row constraint with the oblique separation above when it is
under the spacing and both facing corners are corners of the net's merged shape. A corner that lies inside
or on the edge of a third shape of the net is no such corner, and a third shape that spans the gap joins
the two, so neither pair is counted. Without the corner exception exsyl_buf_6 grew from 5.28 to 6.72 um,
because the corner of a second-stage gate, which lies on that gate's poly wire, counted as a gap to the
stage-output contact.

Binding constraints and overflow
--------------------------------

The compactor records, for each column and row, the constraint that set it, which is the designer's
feedback of Virtual Grid Symbolic Layout. ``python -m exsyl.compact CELL`` prints one line per grid line.

=========================================== =====================================================================
Binding                                     Meaning
=========================================== =====================================================================
``fixed``                                   the line is fixed by the stick
``free``                                    no constraint reaches the line
``RULE (KIND, CLASS to CLASS) between ...`` the rule, the kind of constraint, the two classes and the two
                                            elements that set the line, and the line it is measured from
``aligned to the grid of its pins after``   a pin line that the track grid moved past the constraint that
                                            would set it
=========================================== =====================================================================

The kind of a constraint is ``spacing``, ``oblique``, ``enclosure``, ``boundary``, ``notch`` or ``grid order``.
Finding R10 of :doc:`design_review` uses this report to find where M1_b binds a line, which is where the
Metal1 fault can be caught.

Row compaction must fit between the frame's fixed rows. When it does not, the cell stops with a message
that names the fixed line, its position, the position that the stick needs, the excess in nm and the
binding steps that lead to it, last first. The family source must then change its fingering.

Realisation and checks
----------------------

The realiser places each drawn shape at its compacted coordinates as a rectangle on its real layer and
leaves out the classes that are never drawn. It adds the tie cuts along both rails at x = 0.16 + 0.48 k
while they fit the cell, labels each port on Metal1.text at the centre of its largest Metal1.pin rectangle,
and writes the GDS with gdstk on the layer numbers of the rule table.

The cut check then reads the GDS back. Every contact must hold as many Cont cuts as its pad allows by
Cnt_a and Cnt_b inside its enclosure, and every tie strip as many in each site, and every cut must lie in
exactly one pad. LVS cannot see a lost cut that keeps a partner in parallel, which is why this check exists
(finding P3 of :doc:`design_review`). A cell that fails it keeps no GDS.

The pin check of exsyl.lef holds each signal pin to the rule of the row frame in :doc:`library`. Its
Metal1.pin must be covered by Metal1 of its net and hold the Metal1 pad of a Via1_YX or Via1_XX centred on
a crossing of the routing tracks. exsyl.lef then writes a LEF 5.8 abstract on the site CoreSite, with the
Metal1 of each port as its PORT and all other Metal1 as obstruction. Each input gives the gate area that its
net reaches and each output the drain area on its net, measured from the drawn Activ and GatPoly, as
:doc:`views` describes.

Tests
-----

tests/test_compact.py holds the compactor to the worked examples of Virtual Grid Symbolic Layout in its own
small rule tables. The test of Figures 6a to 6c places a vertical POLY wire of width 4 in one column and a
poly-to-metal contact with POLY and ALU1 wires in the next, under a table in the paper's units (POLY to POLY
4, ALU1 to POLY 0, contact POLY 5 and ALU1 7), and expects a separation of exactly 8.5. Further tests cover
the reach over a column of Figure 7, the oblique check of Figure 8, the edge clearance, shorts and notches.
tests/test_route.py covers the inverter's channel, the input pad on its tracks, ordered tracks for branches
that would cross, a constraint cycle, too few tracks, and inputs and outputs without terminals.
