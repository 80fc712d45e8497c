Using the cells in a block
==========================

A block uses the exsyl cells beside the kit's sg13g2_stdcell cells, in the same rows. blocks/counter is
the example of a block on exsyl cells in OpenROAD flow scripts on the ihp-sg13g2 platform, and
:doc:`block` describes its design and results. This chapter gives the views and the flow settings that a
block of your own needs.

Views
-----

================================ ================================================== ==========================
View                             File                                               Made by
================================ ================================================== ==========================
Liberty, typical corner          lib/exsyl_typ_1p20V_25C.lib                        ``make views``
Liberty, slow corner             lib/exsyl_slow_1p08V_125C.lib                      ``make views``
Abstract                         build/lef/CELL.lef, committed as lef/CELL.lef      ``make``
Layout                           build/gds/CELL.gds                                 ``make``
Verilog model                    verilog/CELL.v                                     ``make views``
================================ ================================================== ==========================

The committed Liberty files hold the eight drawn cells of signoff/exsyl.toml, exsyl_inv_1, exsyl_inv_3,
exsyl_inv_6, exsyl_inv_12, exsyl_buf_3, exsyl_buf_6, exsyl_buf_12 and exsyl_clkbuf_4. :doc:`views` lists
every view and where it comes from. The Liberty marks the clock buffers is_clock_cell, so that clock tree
synthesis can pick them by attribute as well as by name.

Flow settings
-------------

``python -m exsyl.block build signoff/central.toml`` writes the counter's RTL and a cells.mk of view paths
into build/block/central, then runs the flow's steps from synth to finish with blocks/counter/config.mk as
DESIGN_CONFIG. A step that fails stops the build and names the step and its log. A block of your own
needs the same settings in its config.mk.

.. list-table::
   :header-rows: 1
   :widths: 24 30 46

   * - Variable
     - Value
     - Reason
   * - ADDITIONAL_TYP_LIBS
     - lib/exsyl_typ_1p20V_25C.lib
     - On ihp-sg13g2 the flow builds LIB_FILES from TYP_LIB_FILES, and ADDITIONAL_LIBS never reaches it.
   * - ADDITIONAL_SLOW_LIBS
     - lib/exsyl_slow_1p08V_125C.lib
     - The slow corner's timing.
   * - ADDITIONAL_LEFS
     - the configuration's ``lef`` files, lef/CELL.lef for each cell used
     - Placement and routing.
   * - ADDITIONAL_GDS
     - build/gds/CELL.gds for each cell used
     - The final GDS merge.
   * - MAKE_TRACKS
     - blocks/counter/make_tracks.tcl
     - The platform's script lays Metal1 to Metal5 off the tracks that the exsyl pins are drawn for, as
       the section "Routing tracks" below describes.
   * - CTS_BUF_LIST
     - exsyl_clkbuf_4
     - Clock tree synthesis builds the tree from exsyl clock buffers only.
   * - PRE_FLOORPLAN_TCL, PRE_GLOBAL_PLACE_TCL
     - blocks/counter/dont_touch.tcl
     - The flow removes buffers before placement, and a Yosys keep attribute does not stop it.
   * - FILL_CELLS
     - sg13g2_fill_1 sg13g2_fill_2
     - Fill cells without the platform's decap cells.
   * - DIE_AREA
     - 0 0 150 150
     - The platform's power grid stops at PDN-0185 on a core narrower than 53.6 um.

blocks/counter/config.mk reads the view paths from the cells.mk that exsyl.block writes. The Liberty files
in cells.mk are those that the configuration's corner rows name, so the counter on signoff/central.toml
reads the central set's own Liberty in build/lib/central, which ``make lib`` writes, and not lib/.

=================== ===============================================================================
cells.mk variable   Content
=================== ===============================================================================
EXSYL_LEFS          the LEF of each cell, from the configuration's ``lef`` patterns
EXSYL_GDS           the layout of each cell, from the configuration's ``layout`` pattern
EXSYL_TYP_LIBS      the Liberty files of the configuration's typical corner
EXSYL_SLOW_LIBS     the Liberty files of the configuration's slow corner
CLOCK_BUFFERS       the clock buffers of the set in order of drive, for CTS_BUF_LIST
KEEP_CELLS          the masters that dont_touch.tcl marks, the clock chain and the output cells
=================== ===============================================================================

Routing tracks
--------------

blocks/counter/make_tracks.tcl lays tracks 0.48 um apart in x and 0.42 um apart in y, from the origin, on
each of Metal1 to Metal5. Each of these layers thus has the pitch of the kit's technology LEF in its own
direction, as the table in the section "Routing tracks" of :doc:`library` gives. The platform's
make_tracks.tcl lays these layers at the other direction's pitch instead. The flow snaps the counter's
core to start at x = 20.16 um and y = 22.68 um (IFP-0028 in 2_1_floorplan.log), on the site grid and a
whole number of 3.78 um rows, so every exsyl pin holds its Via1 pad on a crossing of the Metal1 and
Metal2 tracks in upright and flipped rows alike.

The platform routes signals on Metal2 to Metal5 (MIN_ROUTING_LAYER and MAX_ROUTING_LAYER), so TopMetal1
and TopMetal2 carry only its power grid. The script lays their tracks as the platform's make_tracks.tcl
does, 2.28 um apart from 1.46 um on TopMetal1, where the technology LEF gives 3.28 um from 1.64 um, and
4 um apart from 2 um on TopMetal2, as in the LEF.

Kept instances
--------------

blocks/counter/dont_touch.tcl marks every instance of the masters in KEEP_CELLS set_dont_touch. It
connects VDD and VSS first, because global_connect passes over an instance that is already marked
(ODB-0383), and such an instance would reach LVS with floating supplies. Without the mark, the flow's
buffer removal in floorplan and global placement and the unbuffer step of repair_timing delete the
explicit buffers of the set.

Checking the block
------------------

The flow's own ``make lvs`` is not used, because it fails as installed. ``signoff run
signoff/central.toml`` checks the block's GDS with the kit's DRC deck and its LVS against the database,
and asks that the block holds every cell of the set.
