Commands
========

Every command is run from the repository root. ``make`` creates .venv from requirements.txt when it is
missing, and the Python commands are run with its interpreter as ``.venv/bin/python -m exsyl.NAME``.
Commands that run ngspice start one process per worker, each with one thread.

Make targets
------------

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Target
     - Does
   * - ``make``, ``make cells``
     - builds the library with exsyl.build, GDS into build/gds and LEF into build/lef, for the cells that
       build in that run only
   * - ``make lib``
     - extracts the drawn cells of signoff/exsyl.toml, which ``python -m exsyl.pending`` lists, characterises
       them once into the library's Liberty in build/lib and the central set's in build/lib/central, and
       writes their Verilog models from the typical Liberty in build/lib into build/verilog
   * - ``make kitref``
     - extracts and characterises the nine kit cells of signoff/kitref.toml into build/kitref
   * - ``make upset``
     - extracts the drawn cells of signoff/exsyl.toml and the kit cells of signoff/kitref.toml, and finds
       the critical charge of every node of our cells and of their kit cells into build/upset/exsyl
   * - ``make check-upset-hand``
     - compares the study's figure for exsyl_inv_1 Y with the hand deck benches/upset_hand_inv_1.sp
   * - ``make block``
     - builds the counter block through OpenROAD flow scripts, on exsyl clock buffers in build/block/central
       and on kit buffers in build/block/central_kit
   * - ``make datasheets``
     - after lib and upset, runs ``signoff sim signoff/exsyl.toml`` on each bench of BENCHES, today
       clkbuf_4_balance, and then ``python -m exsyl.datasheet signoff/exsyl.toml --out build/datasheets``
   * - ``make docs``
     - builds this manual into build/doc with ``.venv/bin/python -m sphinx -W --keep-going -q -b html doc
       build/doc``, so that a warning fails the build
   * - ``make test``
     - runs the tests with ``pytest -q tests``
   * - ``make signoff``
     - runs ``signoff run`` on signoff/central.toml, signoff/exsyl.toml and signoff/kitref.toml, after cells,
       lib, kitref, upset, block and datasheets
   * - ``make check``
     - runs the stages below in order and prints the wall time of each
   * - ``make views``
     - rewrites the committed views in lef/, lib/ and verilog/ from a fresh build, and the central set's
       Liberty in build/lib/central
   * - ``make table``
     - regenerates the rules part of tech/sg13g2.rds.toml from the kit's deck
   * - ``make release``
     - runs ``python -m exsyl.release``, which refuses while signoff/pending holds any row
   * - ``make clean``
     - removes build/

``make views`` builds the cells and copies the LEF of every cell of the families from build/lef into lef/.
It then extracts the drawn cells of signoff/exsyl.toml and characterises each of them once, writing the
library's Liberty files into lib/ and the central set's into build/lib/central at both corners, and writes
verilog/CELL.v for each cell of the typical Liberty in lib/. It is the only target that writes lib/, which
it asks the characteriser for with ``--out lib``. lib/ holds eight cells today, exsyl_inv_1, exsyl_inv_3,
exsyl_inv_6, exsyl_inv_12, exsyl_buf_3, exsyl_buf_6, exsyl_buf_12 and exsyl_clkbuf_4.

exsyl_clkbuf_2 and exsyl_clkbuf_8 are listed in signoff/exsyl.toml but not drawn yet. ``make lib``,
``make views`` and ``make upset`` leave them out only while their rows stand in signoff/pending, and stop
with one line otherwise. A drive that a family draws but no configuration lists gets its LEF and no
Liberty or Verilog model.

make check
~~~~~~~~~~

``make check`` runs the stages cells, lib, kitref, upset, block, datasheets, docs, test and signoff in that
order, each once and each in a make of its own, and prints ``stage NAME: SECONDS s`` after each, so that the
CI time can be followed stage by stage. cells is built once, although lib, upset, block, datasheets and
signoff depend on it, because each stage already run is passed to the next make with ``-o``. The first stage that fails
stops the run with ``stage NAME: failed after SECONDS s`` and a non-zero exit. Because the stages run one
after another, ``make -j`` does not overlap them, and ``make -k`` does not go on past a failed stage.

Building the cells
------------------

``.venv/bin/python -m exsyl.build [CELL ...]``

Without arguments, exsyl.build builds every cell that the families of cells/ draw. For each cell it
compacts the stick, draws the GDS, reads the GDS back to check its cuts, checks the pins and writes the LEF.

============== ===================================================================================
Argument       Meaning
============== ===================================================================================
CELL ...       cells to build, every cell of the families by default
============== ===================================================================================

The build goes on when a cell fails. It prints one line for each failure with the cell and its cause, and
then exits non-zero. The rule table stops the build in one line, with the table, the entry and the name,
when a rule is not a number above zero, when an expression names something that is neither a rule, a
frame entry nor an element variable, or when an expression is more than rule arithmetic. A family whose
stick has two ports that differ only in case, or an input net on a source or drain, stops its cell in the
same way.

After each cell is written, the build reads its GDS back and checks that every contact and tie strip holds
as many Cont cuts as its pad allows by Cnt_a and Cnt_b, because LVS cannot see a lost cut that has a
partner in parallel. The same run then checks the cell's pins and writes its LEF.

When the build ends, build/gds and build/lef hold the GDS and LEF of the cells that built in that run and
nothing else. A cell that failed keeps neither view, and neither does a cell of an earlier run that the
families no longer draw, so that no later stage reads a stale view. This holds even when the build stops
on a fault of its own. A build of named cells replaces the views of those cells, or removes those of a
named cell that fails, and leaves the views of every other cell as they were.

A cell named twice is built once, and an empty name is refused in one line. The build takes no options
but ``--help``, which prints its usage.

Layout commands
---------------

python -m exsyl.compact
~~~~~~~~~~~~~~~~~~~~~~~

``.venv/bin/python -m exsyl.compact CELL`` compacts one cell and prints its width, then one line for each
column and row with its position and the constraint that set it. :doc:`compaction` explains the lines.

========= =============================================================
Argument  Meaning
========= =============================================================
CELL      the cell, which a family of cells/ must draw
========= =============================================================

Any other count of arguments prints the usage and exits with 2, and ``--help`` prints the usage alone.

python -m exsyl.lef
~~~~~~~~~~~~~~~~~~~

``.venv/bin/python -m exsyl.lef [CELL ...] [--out FOLDER]`` builds cells, checks their cuts and pins as
exsyl.build does, and writes their LEF. The GDS that the cut check reads is drawn into a temporary folder
and removed. A cell that fails keeps no LEF from an earlier run.

=============== ============================================================ =================================
Option          Meaning                                                      Default
=============== ============================================================ =================================
CELL ...        cells to write                                               every cell of the families
``--out``       folder for CELL.lef                                          lef/
=============== ============================================================ =================================

python -m exsyl.measure
~~~~~~~~~~~~~~~~~~~~~~~

``.venv/bin/python -m exsyl.measure [--cell CELL] [--pdk-root ROOT]`` measures the row frame from a kit cell
and prints it as TOML lines under the keys of the rule table's frame part.

=============== ============================================================ =================================
Option          Meaning                                                      Default
=============== ============================================================ =================================
``--cell``      kit cell to measure                                          sg13g2_inv_1
``--pdk-root``  kit root                                                     $PDK_ROOT
=============== ============================================================ =================================

python tech/read_deck.py
~~~~~~~~~~~~~~~~~~~~~~~~

``.venv/bin/python tech/read_deck.py [--decks FOLDER] [--table FILE] [--check]`` writes the rules part of the
rule table from the kit's DRC deck, as :doc:`rules` describes. ``make table`` runs it without options.

=============== ============================================================ =================================
Option          Meaning                                                      Default
=============== ============================================================ =================================
``--decks``     the kit's rule_decks folder                                  the folder under $PDK_ROOT
``--table``     rule table to write or check                                 tech/sg13g2.rds.toml
``--check``     compare with the table instead of writing it, and print      off
                each differing line
=============== ============================================================ =================================

python -m exsyl.report
~~~~~~~~~~~~~~~~~~~~~~

``.venv/bin/python -m exsyl.report {area,characterisation} [--pdk-root ROOT] [--config CONFIG] [--drives DRIVES]
[--family PREFIX]`` prints a report. Each cell is compared with the kit cells that its family's record lists for
its drive. With ``--drives``, the area report draws every drive asked for, library cell or not, and marks each
row in a column "in library". A drive that the record does not list is compared with the kit cell of the same
drive, or else with the nearest kit cells below and above it in the kit's LEF. A drive past the kit's largest,
and a drive of a clock buffer that exsyl.sizing has not sized, is left out with a line that says why.

==================== =============================================================================
Report               Content
==================== =============================================================================
``area``             the area of each cell against the kit cells that it is compared with, and the
                     ratio of area per um of gate width, with one line for each cell that does not
                     build
``characterisation`` the kit-reference medians and our cells beside the kit's at each corner of the
                     configuration, after ``make check``, from the Liberty that each corner row names,
                     build/kitref and build/signoff/kitref. For signoff/exsyl.toml these are the
                     committed files in lib/, and for signoff/central.toml the files in
                     build/lib/central
==================== =============================================================================

=============== ============================================================ =================================
Option          Meaning                                                      Default
=============== ============================================================ =================================
``--pdk-root``  kit root                                                     $PDK_ROOT
``--config``    configuration whose corner rows give the corners and our     signoff/exsyl.toml
                Liberty files, for ``characterisation``
``--drives``    drives for ``area``, as a list and ranges such as 1,2,9,16   the library's cells
                or 1-16, each from 1 to 64, a range rising
``--family``    prefix of the one family for ``area``, such as exsyl_buf     every family
=============== ============================================================ =================================

python -m exsyl.drains
~~~~~~~~~~~~~~~~~~~~~~

``.venv/bin/python -m exsyl.drains CELL ... [--gds FOLDER] [--internal NET]`` prints the drain-to-drain
spacing of cells, ours and the kit's, from the GDS, in um.

=============== ============================================================ =================================
Option          Meaning                                                      Default
=============== ============================================================ =================================
CELL ...        kit cells (sg13g2\_) or exsyl cells (exsyl\_)                 none, at least one is needed
``--gds``       folder of the exsyl cells' GDS files                         build/gds
``--internal``  name given to the one unlabelled signal drain net            the inner node of the cell's
                                                                             family record
=============== ============================================================ =================================

Timing commands
---------------

python -m exsyl.characterize
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.venv/bin/python -m exsyl.characterize CONFIG [options]`` characterises the cells of a configuration at its
corners and writes one Liberty file per corner, with the file name of the corner's ``lib``.
:doc:`characterisation` describes the method. A corner's model section, supply and temperature come from
its [[corner]] row, and the kit's Liberty of the corner, which gives the index and thresholds, is
sg13g2_stdcell_NAME.lib for the row's name.

=============== ============================================================ =================================
Option          Meaning                                                      Default
=============== ============================================================ =================================
CONFIG          a signoff configuration, such as signoff/exsyl.toml          none
``--also``      another configuration, whose Liberty is written from the     none
                same runs; may be given more than once
``--cells``     cells of the configuration to run                            every drawn cell of [library]
                                                                             cells
``--out``       folder for the Liberty files of CONFIG                       build/lib
``--netlists``  folder of CELL.spice from ``signoff extract``                build/extracted
``--folder``    run folders                                                  build/characterize/NAME
``--workers``   ngspice processes at once                                    the cores this process may use
=============== ============================================================ =================================

``make lib`` runs ``python -m exsyl.characterize signoff/exsyl.toml --also signoff/central.toml --out
build/lib``, because each configuration signs off a Liberty that holds its own cells and no other (finding
R17). Each point of each cell and corner is simulated once. The library's files go into ``--out``, and each
``--also`` configuration gets one file per corner, holding only the cells that it lists, at the path that
its own row's ``lib`` names, such as build/lib/central/exsyl_typ_1p20V_25C.lib. An ``--also``
configuration must list only cells that CONFIG lists, and only corners that CONFIG has, with the same
process, supply, temperature and input edge, because it takes CONFIG's runs. A row whose ``lib`` is missing,
is a pattern, or lies under lib/ is refused, so that ``--also`` never writes the committed views. Two
corners that would write one file are refused too. The log prints the runs done out of those planned and
then each file written.

.. code-block:: text

   characterize: skips exsyl_clkbuf_2, which is not drawn yet (signoff/pending exsyl:liberty:exsyl_clkbuf_2/*)
   characterize: skips exsyl_clkbuf_8, which is not drawn yet (signoff/pending exsyl:liberty:exsyl_clkbuf_8/*)
   characterize: 69 of 1392 runs
   ...
   characterize: wrote build/lib/exsyl_typ_1p20V_25C.lib
   characterize: wrote build/lib/exsyl_slow_1p08V_125C.lib
   characterize: wrote build/lib/central/exsyl_typ_1p20V_25C.lib
   characterize: wrote build/lib/central/exsyl_slow_1p08V_125C.lib

A cell of ours that no family draws yet is left out, with the line shown above, only while signoff/pending
holds a row that covers ``NAME:liberty:CELL/*``, where NAME is the name of the configuration that lists the
cell. A row of another configuration's name does not count, and neither does a row for one corner only.
Without a covering row the command stops with one line before any run, so that no cell is left out
unseen. A kit cell is never left out.

``--cells`` runs the named cells alone, so that a new cell can be characterised without a scratch
configuration and without touching lib/, for example ``--cells exsyl_inv_6 --out build/lib/new``. Each
``--also`` Liberty then holds the named cells that its configuration lists, and an ``--also`` configuration
that lists none of them is refused. A named cell that the configuration does not list, that is named
twice, or that no family draws yet stops the command with one line before any run.

A missing netlist names the step that makes it for the configuration given: ``make lib`` for
signoff/exsyl.toml and signoff/central.toml, ``make kitref`` for signoff/kitref.toml, and ``signoff extract
CONFIG`` for any other, with ``--to FOLDER`` when ``--netlists`` names another folder. Every ``--workers``
and ``--cores`` option of the commands takes a whole number of 1 or more, and 0 or a negative count is
refused.

The command never writes lib/ unless ``--out lib`` asks for it, as ``make views`` does. ``make kitref``
writes into build/kitref with ``--out build/kitref``. The first line of each file, the ``--also`` files
included, names the command with its configuration, ``--also`` and ``--cells`` as given, but never
``--out``, so that ``make lib`` and ``make views`` write the same text.

python -m exsyl.verilog
~~~~~~~~~~~~~~~~~~~~~~~

``.venv/bin/python -m exsyl.verilog CONFIG [--libs FOLDER] [--out FOLDER]`` writes the Verilog model of each
cell of a configuration's typical Liberty file. The typical corner is the [[corner]] row whose process is
tt, and a configuration with no such row, or with two, is refused with one line. The file read is the one
that the row's ``lib`` names, taken from the folder ``--libs``. ``--lib FILE`` reads one Liberty file in
place of a configuration's. Every model is rendered before the first is written, so a failure leaves no
mixed set behind.

=============== ============================================================ =================================
Option          Meaning                                                      Default
=============== ============================================================ =================================
CONFIG          a signoff configuration, such as signoff/central.toml        none, unless ``--lib`` is given
``--libs``      folder of the configuration's Liberty files                  lib/
``--lib``       Liberty to read in place of the configuration's              none
``--out``       folder for CELL.v                                            verilog/
=============== ============================================================ =================================

python -m exsyl.edge
~~~~~~~~~~~~~~~~~~~~

``.venv/bin/python -m exsyl.edge [CONFIG] [options]`` compares input edge shapes by the kit cells' error
against the kit's tables, and prints the shape with the least median error as a ``waveform`` line. The
driver, the cells compared and their pin come from cells/kit.py and the family records, and the driver's
edges are taken at the configuration's typical corner, the row whose process is tt.

=============== ============================================================ =================================
Option          Meaning                                                      Default
=============== ============================================================ =================================
CONFIG          configuration of the kit cells and corners                   signoff/kitref.toml
``--netlists``  folder of the kit's CELL.spice from ``make kitref``          build/extracted
``--folder``    run folders                                                  build/edge
``--workers``   ngspice processes at once                                    the cores this process may use
=============== ============================================================ =================================

python -m exsyl.sizing
~~~~~~~~~~~~~~~~~~~~~~

``.venv/bin/python -m exsyl.sizing CELL [--folder FOLDER] [--workers N]`` sweeps a clock buffer's PMOS widths
in ngspice at both corners and prints the sweep and the chosen point. :doc:`clock_sizing` describes the
method. The starting stages, the widths to sweep and the count of rounds come from the sweep that the
cell's family record holds for its drive, and a cell without one is refused in one line before any run
folder is touched.

=============== ============================================================ =================================
Option          Meaning                                                      Default
=============== ============================================================ =================================
CELL            a clock buffer whose family record holds a sweep for its     none
                drive, today exsyl_clkbuf_4
``--folder``    run folders, emptied before the sweep                        build/sizing/CELL
``--workers``   ngspice processes at once                                    the cores this process may use
=============== ============================================================ =================================

Block commands
--------------

python -m exsyl.block
~~~~~~~~~~~~~~~~~~~~~

``.venv/bin/python -m exsyl.block {rtl,build,compare} ...`` works on the counter block of a configuration's
cell set. :doc:`block` describes the block.

=============================== ===========================================================================
Command                         Does
=============================== ===========================================================================
``rtl CONFIG``                  prints the counter's RTL for the cell set of a configuration
``build CONFIG``                writes counter.v and cells.mk and runs the flow from synth to finish
``compare FOLDER ...``          prints area, clock and power figures of built blocks side by side
=============================== ===========================================================================

=============== ===================== ===================================================== ===================================
Option          Command               Meaning                                               Default
=============== ===================== ===================================================== ===================================
``--clock``     rtl, build            ``exsyl``, or ``kit`` to put the kit buffer that the  exsyl
                                      family record compares each clock buffer with in its
                                      place
``--out``       build                 build folder                                          build/block/NAME, or NAME_kit
``--cores``     build                 cores for the flow                                    the cores this process may use
``--config``    compare               configuration whose corner rows the platform's        signoff/central.toml
                                      scenes are timed at
=============== ===================== ===================================================== ===================================

The build reads each cell's LEF and GDS from the paths that the configuration's ``[library]`` gives, and
checks every view before the first flow step. A file that is not a signoff configuration of kind cells
for ihp-sg13g2 is refused in one line, and so is a ``[library]`` without ``layout`` or ``lef``.

The platform times a block at two scenes, which report.tcl names typ and slow. The typical scene is the
configuration's [[corner]] row of process tt and the slow scene its row of process ss, and a configuration
without exactly one row of each is refused in one line. Rows of other processes are not read. Our Liberty
at each scene is the row's ``lib``, and the kit's is sg13g2_stdcell_NAME.lib for the row's name, from the
platform's lib folder that the flow reads.

python -m exsyl.clock_tree
~~~~~~~~~~~~~~~~~~~~~~~~~~

``.venv/bin/python -m exsyl.clock_tree FOLDER ... [options]`` simulates the clock tree of each built block in
ngspice and prints it beside OpenSTA's insertion delay, skew and clock power.

=============== ============================================================ =================================
Option          Meaning                                                      Default
=============== ============================================================ =================================
FOLDER ...      build folders, such as build/block/central                   none, at least one is needed
``--config``    configuration whose rows of process tt and ss give the       signoff/central.toml
                corners, and which gives the waveform
``--straight``  drive the clock port with a straight ramp, not the           off
                configuration's waveform
``--workers``   ngspice processes at once                                    the cores this process may use
=============== ============================================================ =================================

Upset command
-------------

``.venv/bin/python -m exsyl.upset CONFIG [options]`` finds the critical charge of every node of a
configuration's cells and their kit cells, with their drain spacing, and writes upset.csv and
upset_table.rst. The study runs at the configuration's one corner row of process tt, and strikes the
nodes that each cell's family record names. ``.venv/bin/python -m exsyl.upset hand`` compares the study's
figure with the hand deck instead, for the cell, node and strike that the deck's title names (exsyl_inv_1
Y under an NMOS strike), and fails when they differ by more than 3%. :doc:`upset` describes the study.

=============== ============================================================ =================================
Option          Meaning                                                      Default
=============== ============================================================ =================================
CONFIG          a signoff configuration, or ``hand``                         none
``--cells``     only these cells of the configuration or its kit cells       every cell
``--netlists``  folder of CELL.spice from ``signoff extract``                build/extracted
``--gds``       folder of our CELL.gds                                       build/gds
``--out``       folder for upset.csv and upset_table.rst                     build/upset/NAME
``--folder``    run folders                                                  OUT/runs, or build/upset/hand
``--workers``   ngspice processes at once                                    the cores this process may use
=============== ============================================================ =================================

``make upset`` runs it on signoff/exsyl.toml, whose eight drawn cells are compared with nine kit cells,
sg13g2_inv_1, inv_2, inv_4, inv_8, inv_16, buf_2, buf_4, buf_8 and buf_16. A cell of ours that no family
draws yet is left out with a line that names its row library:study:upset_CELL, only while that row stands
in signoff/pending. Without the row the study stops with one line before any run.

The hand comparison reads build/extracted, which the hand deck includes, and refuses ``--netlists``.

Datasheet and release commands
------------------------------

python -m exsyl.datasheet
~~~~~~~~~~~~~~~~~~~~~~~~~

``.venv/bin/python -m exsyl.datasheet CONFIG [options]`` writes the datasheet of each drawn cell of a
configuration, doc/datasheets/CELL.rst with the tables and build/datasheets/CELL.pdf, one A4 page with the
tables and the plots. It reads only build/lib, build/lef, build/gds, cdl/, the kit's LEF, CDL and Liberty,
the upset study's build/upset/NAME/upset.csv and the values.csv that ``signoff sim CONFIG clkbuf_N_balance``
leaves in build/signoff/NAME.sim.clkbuf_N_balance/spec/. It never reads build/signoff/\*/report.json
(finding R16).

=============== ============================================================ ====================================
Option          Meaning                                                      Default
=============== ============================================================ ====================================
CONFIG          a signoff configuration                                      none
``--cells``     only these cells of the configuration                        every drawn cell
``--out``       folder for both CELL.rst and CELL.pdf                        doc/datasheets and build/datasheets
``--lib``       folder of the Liberty files                                  build/lib
``--lef``       folder of CELL.lef                                           build/lef
``--gds``       folder of CELL.gds                                           build/gds
``--upset``     the upset study's upset.csv                                  build/upset/NAME/upset.csv
``--sim``       folder of the NAME.sim.BENCH folders of ``signoff sim``      build/signoff
=============== ============================================================ ====================================

``make datasheets`` writes both into build/datasheets for the eight drawn cells of signoff/exsyl.toml, and
the ``[[rebuilt]]`` entries of signoff/exsyl.toml and signoff/central.toml hold doc/datasheets/\*.rst equal
to build/datasheets/\*.rst. A cell that no family draws yet is left out with a line, and only while
signoff/pending holds its row library:view:datasheet:CELL. To refresh the committed pages, run the command
without ``--out``.

python -m exsyl.release
~~~~~~~~~~~~~~~~~~~~~~~

``.venv/bin/python -m exsyl.release [--pending FILE] [--configs CONFIG ...]`` refuses while the pending list
holds any row, and prints the rows grouped by the first part of their key. Otherwise it runs
``signoff run --release`` on each configuration in turn and stops at the first whose last line is not
SIGNOFF PASS (finding R20).

=============== ============================================================ =================================
Option          Meaning                                                      Default
=============== ============================================================ =================================
``--pending``   list of open items                                           signoff/pending
``--configs``   configurations in their order                                every signoff/\*.toml but the
                                                                             limits files, central.toml first
=============== ============================================================ =================================

python -m exsyl.pending
~~~~~~~~~~~~~~~~~~~~~~~

``.venv/bin/python -m exsyl.pending CONFIG`` prints on one line the cells of the configuration's
``[library] cells`` that the families draw, and leaves out a cell not drawn yet only while signoff/pending
holds a row that covers NAME:lvs:CELL, where NAME is the configuration's name. ``make lib``, ``make upset``
and ``make views`` pass this line to ``signoff extract``.

It exits 0 when it prints at least one cell. It exits 1 with one line when a cell not drawn yet has no
covering row, when no cell of the configuration is drawn, or when the configuration or the pending list
cannot be read. Without CONFIG it prints the usage and exits 2.

Sign-off commands
-----------------

``signoff`` is the machine's sign-off command, and ``signoff help`` describes it. The project runs these
of its commands.

============================================== ==================================================================
Command                                        Does
============================================== ==================================================================
``signoff extract CONFIG``                     extracts the cells of a configuration into build/extracted
``signoff run CONFIG``                         runs every check of a configuration and ends with its verdict
``signoff sim CONFIG BENCH``                   runs a bench of the configuration on the extracted cells
``signoff run --release CONFIG``               the release run, which ``make release`` starts
============================================== ==================================================================
