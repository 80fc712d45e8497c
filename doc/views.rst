Views and files
===============

Each cell has a source, a schematic written by hand, and views that commands make from them. Views that a
user of the library reads are committed, and each committed view that a command makes is held equal to a
copy rebuilt in the same run. Everything else is written under build/ and is never committed.

Views of a cell
---------------

.. list-table::
   :header-rows: 1
   :widths: 16 34 22 28

   * - View
     - Location
     - Committed
     - Made by
   * - Family source
     - cells/inv.py, cells/buf.py, cells/clkbuf.py
     - yes
     - written by hand (:doc:`writing`)
   * - Schematic
     - cdl/CELL.cdl
     - yes
     - written by hand from the family's sizing, never from the layout
   * - Layout
     - build/gds/CELL.gds
     - no
     - ``make`` (exsyl.build)
   * - Abstract
     - build/lef/CELL.lef, and lef/CELL.lef. Each input gives the GatPoly over Activ of the gates that its
       net reaches as ANTENNAGATEAREA, and each output the Activ of the drains on its net as
       ANTENNADIFFAREA, in um2 measured from the layout, with ANTENNAMODEL OXIDE1 and LAYER Metal1 as in
       the kit's LEF
     - lef/, equal to the rebuilt one
     - ``make`` (exsyl.lef through exsyl.build), copied by ``make views``
   * - Extracted netlist
     - build/extracted/CELL.spice
     - no
     - ``signoff extract``
   * - Liberty
     - lib/exsyl_typ_1p20V_25C.lib and lib/exsyl_slow_1p08V_125C.lib, rebuilt into build/lib
     - lib/, equal to the rebuilt one
     - exsyl.characterize
   * - Liberty of the central set
     - build/lib/central/exsyl_typ_1p20V_25C.lib and build/lib/central/exsyl_slow_1p08V_125C.lib
     - no
     - exsyl.characterize with ``--also signoff/central.toml``
   * - Verilog model
     - verilog/CELL.v, rebuilt into build/verilog
     - verilog/, equal to the rebuilt one
     - exsyl.verilog
   * - Upset table
     - doc/upset_table.rst, rebuilt into build/upset/exsyl
     - doc/upset_table.rst, equal to the rebuilt one
     - exsyl.upset
   * - Datasheet
     - doc/datasheets/CELL.rst, and build/datasheets/CELL.rst and CELL.pdf
     - the .rst only, equal to the rebuilt one
     - exsyl.datasheet

The committed Liberty files hold the eight drawn cells of signoff/exsyl.toml, exsyl_inv_1, exsyl_inv_3,
exsyl_inv_6, exsyl_inv_12, exsyl_buf_3, exsyl_buf_6, exsyl_buf_12 and exsyl_clkbuf_4, in the order of its
list. exsyl_clkbuf_2 and exsyl_clkbuf_8 join them when they are drawn. The central set signs off its own
Liberty, which the same runs write into build/lib/central with its four cells only, so that a cell of the
second set never reaches central's liberty check (finding R17 of :doc:`design_review`). That file is
written by ``make lib`` and ``make views`` and never committed.

Each committed file that a command writes says in its first line that it is generated and by which
command, and must not be edited. The rule table tech/sg13g2.rds.toml does the same for its rules part
(:doc:`rules`). No subcircuit of ours carries ``m=``. Parallel devices are repeated, one device line per
finger with ng=1.

The schematic is the only view that no command writes. tests/test_widths.py builds every cell of the
families and holds each CDL width equal to the gate width in its GDS, so a drive without its CDL, or with
a width that differs from the layout, fails there.

Build folders
-------------

================================== ============================================================= ==============================
Folder                             Content                                                       Written by
================================== ============================================================= ==============================
build/gds, build/lef               GDS and LEF of the cells built in the last run                ``make``, exsyl.build
build/extracted                    CELL.spice of our cells and of the kit cells                  ``signoff extract``
build/lib, build/verilog           Liberty and Verilog rebuilt for the rebuilt checks            ``make lib``
build/lib/central                  Liberty of the central set, which signoff/central.toml names  ``make lib``, ``make views``
build/kitref                       Liberty of the nine kit cells, kitref_CORNER.lib              ``make kitref``
build/characterize/NAME            one run folder per worker of the characteriser                exsyl.characterize
build/upset/NAME                   upset.csv, upset_table.rst and the run folders under runs,    ``make upset``, exsyl.upset
                                   build/upset/exsyl for the library
build/upset/hand                   run folders of the hand comparison                            ``make check-upset-hand``
build/sizing/CELL                  run folders of a clock buffer's sweep, emptied at each run    exsyl.sizing
build/edge                         run folders of the edge shape study                           exsyl.edge
build/block/NAME, NAME_kit         counter.v, cells.mk, the flow's logs and results              ``make block``, exsyl.block
build/clock_tree                   run folders of the clock tree simulation                      exsyl.clock_tree
build/signoff/NAME                 the output of ``signoff run``, with report.json               ``make signoff``
build/signoff/NAME.sim.BENCH       the output of ``signoff sim``, with spec/values.csv           ``make datasheets``
build/datasheets                   CELL.rst and CELL.pdf of each cell                            ``make datasheets``
build/doc                          this manual in HTML                                           ``make docs``
================================== ============================================================= ==============================

``make clean`` removes build/.

Configurations
--------------

The sign-off reads three configurations. A configuration of kind cells lists its cells, the paths of their
views, its corners, its routed block, its clock balance benches, its faults and its rebuilt views.

======================= ========== ======================================================================
Configuration           Kind       Content
======================= ========== ======================================================================
signoff/central.toml    cells      the central set of four cells, with its block, its faults and its
                                   Liberty in build/lib/central
signoff/exsyl.toml      cells      all ten cells of the library, eight of them drawn, with the items of
                                   exsyl_clkbuf_2 and exsyl_clkbuf_8 pending
signoff/kitref.toml     models     the nine kit cells of :doc:`library`, characterised with
                                   exsyl.characterize and held to the kit's own Liberty
======================= ========== ======================================================================

signoff/central.toml includes signoff/central.limits.toml, and signoff/exsyl.toml includes
signoff/exsyl.limits.toml. The limits files hold the kit, the corners and the clock balance rows. They are
locked copies of the specification and are never edited here. signoff/kitref.toml repeats the corners of
signoff/central.limits.toml, because a configuration of kind models cannot include a limits file of kind
cells, and a test holds the two equal. signoff/kitref.toml tests the characteriser against tables that
nobody here wrote, as :doc:`characterisation` describes.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Key
     - Meaning
   * - ``include``
     - the limits file that the configuration includes
   * - ``[library] cells``
     - the cells of the configuration
   * - ``[library] layout``, ``schematic``, ``lef``, ``verilog``
     - the path of each view, with ``{cell}`` for the cell's name
   * - ``[routed] odb``, ``gds``
     - the routed block's database and GDS, which the routed check reads
   * - ``[[rebuilt]] committed``, ``built``
     - a committed view and its copy rebuilt in the same run, which must be equal
   * - ``[[bench]] name``, ``deck``
     - a SPICE bench of benches/, which ``signoff sim`` runs on the extracted cell
   * - ``[[fault]] patch``, ``build``, ``fails``
     - a deliberate bug, the command that rebuilds with it, and the check that must fail
   * - ``[[fault]] name``, ``patch``, ``command``, ``says``
     - a deliberate bug, the command that must fail on the patched copy, and the text it must print
   * - ``[[corner]] name``, ``lib``
     - a corner of the limits file and the Liberty file that holds it
   * - ``[models] waveform``
     - the input edge shape of the characteriser, which ``signoff`` re-simulates with

signoff/central.toml holds the faults below. Each patch of tests/faults says in its first lines that it is a
deliberate test bug.

======================================= ============================ ==========================================
Fault                                   Rebuild or command           Must fail
======================================= ============================ ==========================================
metal1_spacing_lowered.patch            ``make cells``               drc
router_drops_output_contact.patch       ``make cells``               lvs
buffer_ports_swapped.patch              none                         lvs
contact_cut_dropped.patch               ``make cells``               the command, with the cut count message
upset_pulse_constants_swapped.patch     ``make check-upset-hand``    the command, outside 3% of the hand deck
======================================= ============================ ==========================================

The pending list
----------------

Each row of signoff/pending is an item that is not met yet, a key followed by its reason. A row keyed
NAME:CHECK:ITEM names an item of a ``signoff`` check of the configuration NAME, and ``signoff run`` still
runs that item and prints it. While the list holds a row that covers a failing item, the verdict of that
run is SIGNOFF OPEN, which exits 0, and no release is cut. A row under which nothing fails must be
removed, and ``signoff run`` fails on such a row, so a change that clears an item removes its row too.

A row keyed library:KIND:NAME names a part of the library that is not built yet. ``signoff`` reads only
the rows under its own configuration's name, and ``make release`` reads the whole list.

================== ==================================================================================
Key                Names
================== ==================================================================================
library:cell       a cell of the library that is not drawn
library:study      a study or part of one that is not run, such as the sizing or upset rows of a cell
library:fault      a fault that is not built
library:view       a view that is not built
library:family     drives that a family cannot build yet
library:compactor  a known gap of the compactor
library:block      a block that is not built
library:gate       a gate of the project that is not built
library:later      a part that follows the first release
================== ==================================================================================
