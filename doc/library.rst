The library and its cells
=========================

Exsyl is a library of inverters, buffers and clock buffers for the IHP SG13G2 kit. Each cell family is
written once in Python as a stick diagram on a virtual grid. The compactor places the grid lines by the
kit's own design rules, the channel router wires the gap between the NMOS and PMOS rows, and gdstk draws
the result on the kit's layers. Every built cell is checked for its contact cuts, abstracted to LEF,
characterised in ngspice, placed in a routed block and signed off with ``signoff``.

Drive 1 is the output stage of the kit's inverter, 0.74 um of NMOS and 1.12 um of PMOS with L = 0.13 um.
Port names follow the kit, with A in, Y or X out, and VDD and VSS on the rails. The order does not. Our
subcircuits list A Y VDD VSS (A X VDD VSS for the buffers) and our Verilog modules list A before Y or X,
while the kit's cells list the output first. A netlist that connects by position must follow our CDL and
Verilog. Every device is sg13_lv_nmos or sg13_lv_pmos.

Cells
-----

The library has ten cells in two sets, and signoff/exsyl.toml lists all of them. The central set is drawn
and signed off in signoff/central.toml. Of the second set, the plain cells exsyl_inv_6, exsyl_inv_12,
exsyl_buf_3 and exsyl_buf_12 are drawn, and the clock buffers exsyl_clkbuf_2 and exsyl_clkbuf_8 are rows of
signoff/pending until they are drawn. The eight drawn cells are characterised together into lib/, and the
central set's own Liberty is written from the same runs (:doc:`characterisation`).

.. list-table::
   :header-rows: 1
   :widths: 18 12 8 34 10 18

   * - Cell
     - Function
     - Stages
     - Kit cells compared for area and upset
     - Set
     - State
   * - exsyl_inv_1
     - Y = !A
     - 1
     - sg13g2_inv_1
     - central
     - drawn
   * - exsyl_inv_3
     - Y = !A
     - 1
     - sg13g2_inv_2 and sg13g2_inv_4
     - central
     - drawn
   * - exsyl_inv_6
     - Y = !A
     - 1
     - sg13g2_inv_4 and sg13g2_inv_8
     - second
     - drawn
   * - exsyl_inv_12
     - Y = !A
     - 1
     - sg13g2_inv_8 and sg13g2_inv_16
     - second
     - drawn
   * - exsyl_buf_3
     - X = A
     - 2
     - sg13g2_buf_2 and sg13g2_buf_4
     - second
     - drawn
   * - exsyl_buf_6
     - X = A
     - 2
     - sg13g2_buf_4 and sg13g2_buf_8
     - central
     - drawn
   * - exsyl_buf_12
     - X = A
     - 2
     - sg13g2_buf_8 and sg13g2_buf_16
     - second
     - drawn
   * - exsyl_clkbuf_2
     - X = A
     - 2
     - sg13g2_buf_2
     - second
     - pending
   * - exsyl_clkbuf_4
     - X = A
     - 2
     - sg13g2_buf_4
     - central
     - drawn
   * - exsyl_clkbuf_8
     - X = A
     - 2
     - sg13g2_buf_8
     - second
     - pending

The kit has no drive 3, 6 or 12 and no clock buffer. Where two kit cells bracket a drive, both are
compared. Plain buffers keep the kit's P/N ratio of 1.51 and a first stage of about a third of the output
stage. A clock buffer's P/N ratios are chosen in ngspice for equal rise and fall edges and equal delays,
as :doc:`clock_sizing` describes.

Size and area
-------------

The drawn cells have these sizes. The area against the kit is the figure that
``.venv/bin/python -m exsyl.report area`` prints.

============== ============ ============================================ =====================
Cell           Size (um)    Kit cells compared                           Area against the kit
============== ============ ============================================ =====================
exsyl_inv_1    1.44 by 3.78 sg13g2_inv_1                                 1.000
exsyl_inv_3    2.40 by 3.78 sg13g2_inv_2 and sg13g2_inv_4, interpolated  1.000
exsyl_inv_6    3.84 by 3.78 sg13g2_inv_4 and sg13g2_inv_8, interpolated  1.000
exsyl_inv_12   6.72 by 3.78 sg13g2_inv_8 and sg13g2_inv_16, interpolated 0.966
exsyl_buf_3    3.84 by 3.78 sg13g2_buf_2 and sg13g2_buf_4, interpolated  1.231
exsyl_buf_6    5.28 by 3.78 sg13g2_buf_4 and sg13g2_buf_8, interpolated  1.048
exsyl_buf_12   9.12 by 3.78 sg13g2_buf_8 and sg13g2_buf_16, interpolated 1.000
exsyl_clkbuf_4 4.80 by 3.78 sg13g2_buf_4                                 1.250
============== ============ ============================================ =====================

Where two kit cells bracket a drive, the kit's area is interpolated linearly in drive between them, so
exsyl_inv_3 is compared with the mean of sg13g2_inv_2 and sg13g2_inv_4. A clock buffer carries more PMOS
than the kit's buffer of its drive, so its plain ratio measures its sizing as well as its layout. The
area report therefore also prints the ratio of area per um of total gate width against the kit's. For
exsyl_clkbuf_4 that ratio is 1.173 (finding R11 of :doc:`design_review`). It is this second ratio that
stands beside the claim of under 10% for symbolic layout in Symbolic Layout (section "Pros & Cons of
Symbolic Layout"), and it is printed as a comparison, never held as a limit.

Among the plain cells, exsyl_buf_3 is 23.1% larger than the kit's interpolated area, and 25.9% per um of
gate width, with 7.44 um of gate against the kit's interpolated 7.61 um. exsyl_inv_12 is 3.4% smaller, and
4.0% per um of gate width.

Row frame
---------

Cells sit in rows of 3.78 um on the kit's CoreSite of 0.48 um, abut sg13g2_stdcell cells on either side
and in flipped rows, and tie their wells and substrate inside, as the kit's cells do. The frame is
measured from sg13g2_inv_1 by exsyl.measure, from its LEF for the rails and its GDS for the implants and
ties, and is held in the frame part of the rule table (:doc:`rules`).

============================ ======================================================
Feature                      Value measured from sg13g2_inv_1 (um)
============================ ======================================================
Cell height                  3.78
Site width                   0.48
Rail (Metal1)                0.44 wide, centred on y = 0 and y = 3.78, full width
Substrate tie (Activ in pSD) y = -0.15 to 0.15, full width
Well tie (Activ in NWell)    y = 3.63 to 3.93, full width
Tie contacts                 0.16 square, x = 0.16 + 0.48 k, centred on each rail
NWell                        y = 1.75 to 4.17, x = -0.24 to width + 0.24
pSD over substrate tie       y = -0.18 to 0.18, x = -0.07 to width + 0.07
pSD over PMOS row            y = 1.76 to 3.60, x = -0.07 to width + 0.07
Boundary                     prBoundary (189/4), 0 to width by 0 to 3.78
============================ ======================================================

A finger can be up to 0.96 um wide in the NMOS row and 1.24 um in the PMOS row, the frame's
nmos_finger_max and pmos_finger_max. These limits come from the gate's distance to the implant edges,
pSD_j and pSD_i, as finding P1 of :doc:`design_review` records.

Routing tracks
--------------

The kit's technology LEF, libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef under $PDK_ROOT/ihp-sg13g2, gives
each routing layer a direction, a pitch and an offset in its LAYER block. The direction alternates from
one layer to the next. Metal1 to Metal5 have their tracks from the origin, 0.42 um apart on the horizontal
layers and 0.48 um apart on the vertical ones.

=========== ========== ========== ===========
Layer       Direction  Pitch (um) Offset (um)
=========== ========== ========== ===========
Metal1      horizontal 0.42       0.00
Metal2      vertical   0.48       0.00
Metal3      horizontal 0.42       0.00
Metal4      vertical   0.48       0.00
Metal5      horizontal 0.42       0.00
TopMetal1   vertical   3.28       1.64
TopMetal2   horizontal 4.00       2.00
=========== ========== ========== ===========

Signal pins are on Metal1, and a block's router reaches them through Via1 from Metal2. The pins are
therefore drawn for the horizontal Metal1 tracks at y = 0.42 k and the vertical Metal2 tracks at
x = 0.48 k, whose pitches exsyl.measure reads from the LEF into track_y and track_x of the frame. Every
signal pin holds the Metal1 pad of a Via1_YX (0.21 um wide, 0.29 um tall) or a Via1_XX (0.29 by 0.21 um)
centred on at least one crossing of these tracks. Output straps are therefore drawn 0.21 um wide, and the
compactor aligns the columns of pin straps and pads to x = 0.48 k. exsyl.lef checks this rule on every
build, because ``signoff`` does not.

The platform's own make_tracks.tcl lays each of Metal1 to Metal5 in its own direction at the other
direction's pitch, 0.48 um apart on the horizontal layers and 0.42 um apart on the vertical ones. A block
on these cells therefore needs the track script that :doc:`using` describes.

Sign-off state
--------------

Each cell of the central set passes drc, abutment, lvs, pex, lef, original, logic, liberty and arcs in
``signoff run signoff/central.toml``, whose corner rows name the central set's own Liberty in
build/lib/central. exsyl_clkbuf_4 is sized for matched edges and delays, and its bench clkbuf_4_balance
holds the rows clkbuf_4_delay_balance and clkbuf_4_slew_balance at both corners on the extracted cell.

``signoff run signoff/exsyl.toml`` holds all eight drawn cells to the same items, with the Liberty in lib/,
and signoff/pending holds no row for exsyl_inv_6, exsyl_inv_12, exsyl_buf_3 or exsyl_buf_12.
exsyl_clkbuf_2 and exsyl_clkbuf_8 are rows of signoff/pending until they are drawn, and :doc:`writing`
gives the steps that add a cell.

Studies of the cells
--------------------

=================================== ============================================================================
Document                            Content
=================================== ============================================================================
:doc:`characterisation`             Liberty and Verilog views, the input edge, the kit reference, and our cells
                                    beside the kit's at both corners
:doc:`clock_sizing`                 the sweep that sizes exsyl_clkbuf_4 and its confirmation on the extracted cell
:doc:`block`                        the counter block on exsyl clock buffers and on kit buffers
:doc:`upset`                        the critical charge of every node under NMOS and PMOS drain strikes, and the
                                    distance between drains, beside the kit cells of the table above
Datasheets                          one page per cell, written by ``python -m exsyl.datasheet``
=================================== ============================================================================

``make upset`` runs the upset study, and ``make check`` runs it on every build.
