Writing a cell
==============

A cell family is a Python module under cells/ that draws each of its cells as a stick diagram on a virtual
grid. The module holds one record, ``FAMILY``, an instance of ``Family`` from exsyl/families.py, with all
that the rest of the flow knows about the family.

================ ==================================================================================
Field            Holds
================ ==================================================================================
``prefix``       the start of every cell name, such as exsyl_inv, so that drive 3 is exsyl_inv_3
``kind``         inverter, buffer or clock buffer, which sets the cell's role in the counter block
``label``        the kind as the datasheet prints it
``function``     the Liberty function of the output, such as !A
``input``        the input pin
``output``       the output pin
``inner``        the inner nodes that the upset study strikes, such as net1 of a buffer
``kit``          the kit's cell name with ``{drive}``, such as sg13g2_inv_{drive}
``drives``       each drive of the library, with the one or two kit drives it is compared with
``draw``         the function that returns the stick of a drive, given the drive and the rule table
``sizes``        for a clock buffer, the finger count and widths of both stages at each drive
``sweeps``       for a clock buffer, the sweep of exsyl.sizing that chose those widths
================ ==================================================================================

exsyl.families imports every module of cells/ but cells/kit.py, which names the kit cells that serve
around ours, and reads its record. Every command takes what it knows of a family from these records,
so no module of exsyl/ names a family, a cell, an inner node or a kit cell. Two kit drives bracket a
drive whose kit cell does not exist, such as (2, 4) for exsyl_inv_3, and the comparisons interpolate
between them.

The family places grid lines and elements and calls the channel router, which adds the channel's tracks
and wires to the same stick. The build then compacts the stick, draws it, checks its cuts and pins and
writes its LEF, as :doc:`compaction` describes.

The stick
---------

``Stick(name, ports)`` in exsyl/stick.py is a cell on the virtual grid, with named columns and rows in order
and elements on their crossings. ``ports`` is a tuple of (name, use) pairs, each use one of ``input``,
``output``, ``power`` or ``ground``, in the order of the cell's ports. The stick takes pairs and not a
dictionary because a dictionary written in the source keeps only the last of two equal keys, so a port
written twice would vanish without a word. The stick refuses a port given twice.

.. list-table::
   :header-rows: 1
   :widths: 42 58

   * - Method
     - Does
   * - ``column(name, pin=False, fixed=None, before=None)``
     - adds a column right of the others, or before the named column, and returns its name
   * - ``row(name, pin=False, fixed=None, before=None)``
     - adds a row above the others, or before the named row, and returns its name
   * - ``add(kind, net, *points, **options)``
     - places an element of a symbolic layer on one or more grid points, each a (column, row) pair
   * - ``wire(kind, net, *points, **options)``
     - places a wire through two or more grid points, each step along one column or one row
   * - ``check()``
     - refuses ports that differ only in case and an input net on a source, drain or tie, and returns the
       stick

=============== ===================================================================================
Line option     Effect
=============== ===================================================================================
``pin=True``    aligns the line to the routing tracks, x = 0.48 k for a column and y = 0.42 k for a
                row
``pin="group"`` aligns one line of each named group, the one that gives the narrower cell
``fixed=U``     fixes the line at U um
``before=NAME`` inserts the line before the named line
=============== ===================================================================================

The kind of an element is a symbolic layer of the rule table, or ``FRAME``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Kind
     - Element
   * - NTRANS, PTRANS
     - a MOS finger on one grid point, with ``width`` and ``length``
   * - NDIF, PDIF
     - a diffusion strip of a row, drawn ``width`` wide, joining the fingers that share it
   * - CONT_DIF_N, CONT_DIF_P
     - a source or drain contact, with as many cuts as a pad of ``width`` holds
   * - CONT_POLY
     - a poly contact with one cut
   * - CONT_BODY_N, CONT_BODY_P, NTIE, PTIE
     - body contacts and ties, which the frame draws for a cell in a standard row
   * - POLY, ALU1, ALU2
     - a wire on GatPoly, Metal1 or Metal2
   * - VIA12
     - a Via1 with its Metal1 and Metal2 pads
   * - NWELL
     - a wire on NWell
   * - FRAME
     - the row frame from its lower left to its upper right grid point, with ``frame=True``

=============== ===================================================================================
Element option  Meaning
=============== ===================================================================================
``width``       the device width in um, or for a wire whose table width does not read ``w``, a
                drawn width in um that is used where it is larger than the table's
``length``      the gate length in um
``metal``       the least width of a contact's Metal1, in um
``pin``         a port name, whose Metal1.pin the element's Metal1 becomes
``pad``         grows a contact's Metal1 to the input pad of the rule table's pad part
``frame``       marks the frame element
=============== ===================================================================================

Widths are in um and must lie on the drawing grid of 0.01 um, two steps of the kit's grid, so that both
halves of a shape centred on a grid line stay on the kit's grid. The realiser refuses a transistor width
off that grid. A finger must also fit the frame, at most nmos_finger_max (0.96 um) in the NMOS row and
pmos_finger_max (1.24 um) in the PMOS row.

The channel router
------------------

``route(stick, table, terminals, lower, upper, max_tracks=None)`` in exsyl/route.py wires the channel
between the device rows ``lower`` and ``upper`` and returns the stick. Each terminal is a
``Terminal(net, column, row, layer)`` where a net meets a channel edge, on ``poly`` at a gate or on
``metal`` at a source or drain strap. For each input the router inserts a pad column ``pad_NET`` before
the net's first gate, and it inserts the track rows ``track_0``, ``track_1`` and so on below the upper row.
:doc:`compaction` gives the rules by which it assigns tracks.

A net that joins drains to gates, such as a buffer's net1, turns from a Metal1 trunk to a poly trunk at one
contact. The router puts that contact past the last gate of another net that lies between the drains and
the gates, so that the crossing is Metal1 over poly, and otherwise as near the gates as a free column
allows. Where a pad lands on its own gate column after compaction, the poly trunk between them has no
length, and the realiser drops it, so that the pad sits on the gate.

Two stages and the finger step
------------------------------

``settled(name, table, first, second)`` in cells/buf.py draws a two-stage cell, each stage given as its
finger count and the NMOS and PMOS width per finger. A two-stage cell needs up to three channel tracks, so
at some drives the fingers of one stage leave too little room between the rows. When Y compaction
overflows the frame, the stage whose columns bind the overflow takes one finger more at the same total
width, with each finger rounded up to the drawing grid, and the cell is drawn again. The step stops with
the cell, the stage and the floor when a finger would come under 0.30 um, Cnt_a plus twice Cnt_c, the
least finger that holds a contact. A stage never starts below the finger count of one stage of its drive.
exsyl.build prints the count that each stage settled on, for example
``exsyl_buf_1 first: 2 fingers of 0.37/0.56 um, stepped from 1``.

Example cell exsyl_inv_1
-------------------------

cells/inv.py draws the inverter family. Its drive 1, exsyl_inv_1, is the smallest cell of the library.
The family starts from the kit inverter's output stage and the port list.

.. literalinclude:: ../cells/inv.py
   :language: python
   :start-at: NMOS_WIDTH
   :end-at: PORTS =

A drive is split into the fewest fingers that fit the frame's finger limits, and each finger is rounded up
to the drawing grid before the stick or the CDL sees it. At drive 1 that is one finger of 0.74 um (N) and
1.12 um (P).

.. literalinclude:: ../cells/inv.py
   :language: python
   :pyobject: fingers

The frame puts the left column at x = 0, the VSS row at y = 0 and the VDD row at the cell height of the
table, 3.78 um. The device rows n and p lie between them and are placed by the compactor.

.. literalinclude:: ../cells/inv.py
   :language: python
   :pyobject: frame

One stage draws its fingers left to right. Each diffusion column alternates between a source, whose
contacts join VSS and VDD with Metal1 wires to the rails, and a drain, whose contacts carry the output net
on a strap as wide as the Via1_YX pad (``via1_pad_yx[0]``, 0.21 um). The drain columns of a port form a
pin group named after the port, so the compactor aligns one of them to the 0.48 um tracks. Each gate column holds an NMOS and a PMOS finger
on the input net. The stage returns the channel terminals of its gates and drains.

.. literalinclude:: ../cells/inv.py
   :language: python
   :pyobject: stage

For exsyl_inv_1 the stage draws the source column stage_diffusion_0, the gate column stage_gate_0 and the
drain column stage_diffusion_1 on Y, joined by one NDIF and one PDIF strip. ``single_stage`` closes the
grid with the right column and the frame element, and routes the channel between rows n and p.

.. literalinclude:: ../cells/inv.py
   :language: python
   :pyobject: single_stage

.. literalinclude:: ../cells/inv.py
   :language: python
   :pyobject: inverter

.. literalinclude:: ../cells/inv.py
   :language: python
   :start-at: FAMILY =

The router inserts pad_A before stage_gate_0 and one track row, track_0, below row p. The poly of A passes
straight through the channel at stage_gate_0, and a poly trunk on track_0 joins it to the input pad, a
CONT_POLY with ``pad=True`` and ``pin="A"`` at (pad_A, track_0). Y reaches both channel edges in one column,
so a Metal1 wire 0.21 um wide from row n to row p joins the two drains and carries the pin Y. The finished
grid has the columns left, stage_diffusion_0, pad_A, stage_gate_0, stage_diffusion_1 and right, and the
rows vss, n, track_0, p and vdd, in that order. It compacts to 1.44 by 3.78 um.

``.venv/bin/python -m exsyl.compact exsyl_inv_1`` prints the position of each of these lines and the rule
that set it, and ``.venv/bin/python -m exsyl.build exsyl_inv_1`` writes build/gds/exsyl_inv_1.gds and
build/lef/exsyl_inv_1.lef.

What stops a cell
-----------------

Each of the faults below stops its cell with one line that names the cell and the cause. The build goes on
with the other cells and exits non-zero at the end.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Fault
     - Found by
   * - ports that are not (name, use) pairs, a port given twice, two ports that differ only in case, or an
       input net on a source, drain or body tie
     - the stick (StickError)
   * - a grid line named twice, an element on a line that does not exist, a wire of one point or a wire
       that bends between two grid points
     - the stick (StickError)
   * - an input that drives no gate, an output with no drain terminal, a trunk that would cross another net
       on the same layer, no free column for a stage-output contact past another net's gate, a cycle of
       vertical constraints, or more tracks than ``max_tracks``
     - the router (RouteError)
   * - a transistor width off the drawing grid, or a finger too narrow to hold one contact cut
     - the realiser (PrimitiveError)
   * - shapes of two nets on one layer that share grid lines, a stick that does not fit its frame, or
       constraints that form a cycle
     - the compactor (CompactionError)
   * - a contact or tie strip that holds fewer or more Cont cuts than its pad allows
     - the cut check (CutError)
   * - a signal pin without a Via1 pad centred on a track crossing
     - the pin check of exsyl.lef (PinError)
   * - a stage whose finger step comes under the 0.30 um floor, a family module that does not import or
       has no ``FAMILY``, a function that raises any other error, returns no stick or draws a cell of
       another name, and an empty cell name
     - the family, exsyl.families and exsyl.layout (BuildError)

Adding a drive
--------------

A drive of an existing family is one entry of its record and one CDL file, and then the commands below
make its views. The families draw exsyl_inv_1, exsyl_inv_3, exsyl_inv_6, exsyl_inv_12, exsyl_buf_3,
exsyl_buf_6, exsyl_buf_12 and exsyl_clkbuf_4 today. signoff/exsyl.toml names two more cells, exsyl_clkbuf_2
and exsyl_clkbuf_8, each with its rows in signoff/pending.

============ ================== ============================================ ================================
Family       Source             Drives that build                            Drives that do not build yet
============ ================== ============================================ ================================
inverter     cells/inv.py       1 to 16                                      none
buffer       cells/buf.py       1 to 16                                      none
clock buffer cells/clkbuf.py    4, the only drive in SIZES                   every drive without a sizing
============ ================== ============================================ ================================

tests/test_families.py builds both plain families at every drive from 1 to 16 and holds each to the frame,
its cut count and the pin rule. The buffer steps its first stage from one finger to two at drives 1 to 4,
from three to four at drives 8 to 10, and from five to six at drives 14 to 16. exsyl_buf_1, exsyl_buf_2,
exsyl_buf_9 and exsyl_buf_16 were signed off with drc, lvs, abutment, lef and original in a scratch
configuration beside the central set, with their CDL written from the stages that the build printed.

The steps below added exsyl_inv_6, exsyl_inv_12, exsyl_buf_3 and exsyl_buf_12, and they add any other drive
in the same way. tests/test_families.py follows them for exsyl_inv_2 in a copy of the tree as far as the
typical Liberty.

1. **The area.** ``.venv/bin/python -m exsyl.report area --drives 6,12 --family exsyl_inv`` draws the
   drives in memory and prints their area beside the kit cells of equal or bracketing drive, before
   anything is added.

2. **The record.** The drive goes into ``drives`` of the family's record with the kit drives that it is
   compared with, ``6: (4, 8)`` for a drive between two kit drives and ``2: (2,)`` for a drive that the kit
   has. ``.venv/bin/python -m exsyl.build CELL`` builds it and prints the finger count that each stage
   settled on, and ``.venv/bin/python -m exsyl.compact CELL`` shows the rule that sets each column and
   row.

3. **The schematic.** cdl/CELL.cdl is written by hand from the family's sizing, with the finger counts
   that the build printed, one device line per finger, ng=1 and no ``m=``, and never from the layout. The
   inverter splits 0.74 um of NMOS and 1.12 um of PMOS per unit of drive into the fewest fingers that fit
   the frame, so exsyl_inv_12 is eleven fingers of 0.81 and 1.23 um. exsyl_buf_3 takes the same sizing
   for its first stage, one unit of drive, in the two fingers of 0.37 and 0.56 um that the build settled
   on. tests/test_widths.py holds each CDL width equal to the gate width in the GDS.

4. **The configuration.** The cell goes into ``cells`` of signoff/exsyl.toml, and into
   signoff/central.toml only if it joins the central set.

5. **The layout and the timing views of the cell alone.** For exsyl_inv_2 these commands build the cell,
   commit its LEF, extract it and characterise it on its own into build/lib/new and build/verilog/new,
   without touching lib/ or verilog/. ``signoff run signoff/exsyl.toml --only
   drc,abutment,lvs,pex,lef,original`` then signs off its drawn views.

   .. code-block:: sh

      .venv/bin/python -m exsyl.build exsyl_inv_2
      cp build/lef/exsyl_inv_2.lef lef/
      signoff extract signoff/exsyl.toml exsyl_inv_2
      .venv/bin/python -m exsyl.characterize signoff/exsyl.toml --cells exsyl_inv_2 --out build/lib/new
      .venv/bin/python -m exsyl.verilog signoff/exsyl.toml --libs build/lib/new --out build/verilog/new

6. **The library's views.** ``make views`` writes the library's Liberty into lib/ and its Verilog models
   into verilog/, and the central set's Liberty into build/lib/central, from one run of every cell.

7. **The studies and the datasheet.** ``make upset`` adds the cell's rows beside its kit cells to
   build/upset/exsyl, and ``make datasheets`` writes its datasheet into build/datasheets. The study's
   table and the datasheets are committed as doc/upset_table.rst and doc/datasheets/CELL.rst, which the
   rebuilt check holds to the next rebuild.

8. **The pending list.** Remove the cell's rows that it now passes, and add a row with its reason for
   each item that it does not pass yet. ``signoff run`` fails on a row under which nothing fails, so a row
   that the new cell clears must go in the same change. ``signoff run signoff/exsyl.toml`` and
   ``signoff run signoff/central.toml`` then give the verdicts.

A clock buffer is sized before it is drawn. Its record holds ``sizes``, the finger count and the NMOS and
PMOS width per finger of both stages at each drive, and ``sweeps``, the sweep of exsyl.sizing from which
they came: the starting stages, the PMOS widths per finger to sweep in each stage and the count of rounds.
``.venv/bin/python -m exsyl.sizing exsyl_clkbuf_N --workers 2`` sweeps the output stage's PMOS width for
equal rise and fall slews and then the first stage's for equal delays, at both corners in ngspice, and
prints the sweep and the chosen point, whose widths go into ``sizes`` as printed. :doc:`clock_sizing`
describes the method. exsyl.sizing reads its corners and the balance limits from
signoff/central.limits.toml, which holds the rows of exsyl_clkbuf_4 only, so exsyl_clkbuf_2 and
exsyl_clkbuf_8 need that file's rows and a sweep before they can be sized. A clock buffer also needs its
bench, benches/clkbuf_N_balance.sp, as a ``[[bench]]`` entry of its configuration.

A new family is one new module under cells/ with its record, and nothing outside cells/ learns its name.
tests/test_families.py builds, extracts, characterises, reports and writes the datasheet of a scratch
inverter family from tests/cases in a copy of the tree to hold this.
