Design review
=============

This table carries the findings of the plan's design review (R1 to R11), of its second review (R12 to R15,
and case 1) and of its third review (R16 to R20) into the project. For each it gives the failing case, its severity, what the project does about it, and the test or
run that covers it. Where the part is not built yet, the row names its line in signoff/pending and the work
that will bring it. Commands are run from the repository root.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - On ihp-sg13g2 the flow builds LIB_FILES from TYP_LIB_FILES only, so a Liberty given in ADDITIONAL_LIBS never
       reaches synthesis and exsyl_inv_1 is an undefined module.
     - high
     - The exsyl Liberty goes in ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS.
     - blocks/counter/config.mk. ``test_synthesised_central_block_holds_exsyl_masters`` in tests/test_block.py reads
       the synthesised netlist of both builds, and ``python -m exsyl.block build`` stops when a master of the set
       is missing from it. ``test_case_netlist_masters`` holds that check to a netlist that lacks one.
   * - R2
     - The flow removes buffers it judges useless, and a keep attribute does not stop it, so exsyl_buf_6 can vanish
       from the block and clock tree synthesis uses only one or two masters.
     - high
     - One explicit instance of each cell of the set, clock buffers chained at the clock port, all set_dont_touch
       before placement.
     - blocks/counter/dont_touch.tcl, run as PRE_FLOORPLAN_TCL and PRE_GLOBAL_PLACE_TCL.
       ``test_final_database_holds_every_central_cell`` and ``test_final_database_lacking_a_cell_fails`` in
       tests/test_block.py, and the routed check of ``signoff run signoff/central.toml``.
   * - R3
     - A block RTL that names all ten cells cannot be built while only the central four exist.
     - high
     - The counter RTL is generated from the cell list of the configuration being signed off.
     - ``test_central_rtl_names_each_cell_once``, ``test_full_rtl_chains_the_clock_buffers_by_drive`` and
       ``test_cell_that_no_family_builds_fails`` in tests/test_block.py, and the routed check of
       ``signoff run signoff/central.toml``.
   * - R4
     - Sizing a clock buffer for equal delays alone accepts points with unequal edges, which fail the locked slew row.
     - high
     - Output stage sized for equal slews, first stage for equal delays, at both corners, confirmed on the extracted
       cell.
     - ``python -m exsyl.sizing exsyl_clkbuf_4`` and doc/clock_sizing.rst. The spec rows clkbuf_4_delay_balance and
       clkbuf_4_slew_balance pass in ``signoff run signoff/central.toml``. tests/test_sizing.py checks that the
       committed widths are the sweep's choice, and tests/test_balance_bench.py compares the sweep with the bench.
       The sweeps of exsyl_clkbuf_2 and exsyl_clkbuf_8 are pending as ``library:study:clock_sizing``.
   * - R5
     - One deck that instantiates all three clock buffers fails on the undrawn ones and voids the clkbuf_4 rows.
     - high
     - One bench per clock buffer. signoff/central.toml and signoff/exsyl.toml each include their own locked limits,
       so the central run names only clkbuf_4.
     - The split configurations run in ``make check``. The benches are pending with the clock buffers.
   * - R6
     - An upset bisection that stops at 100 fC leaves every drive of 6 and more unmeasured.
     - high
     - Upper bound of 25 fC times the drive, doubled at most six times, then 16 bisection steps.
     - ``test_a_node_that_never_upsets_is_above_the_last_bound``, ``test_a_node_that_upsets_at_every_charge_stops``,
       ``test_just_past_the_last_bound_is_a_miss_and_just_inside_is_a_figure`` and
       ``test_the_bisection_brackets_the_charge_in_sixteen_steps`` in tests/test_upset.py. exsyl.upset searches
       every node of the central set and of its kit cells this way in ``make check``, and doc/upset.rst gives
       the figures. The second set's rows are pending as ``library:study:upset_CELL``.
   * - R7
     - A deck run in a fresh folder with HOME empty fails on the PSP model, which only a .spiceinit loads.
     - high
     - Every run folder of exsyl.sizing gets the kit's .spiceinit, and its runs set PDK_ROOT and PDK.
     - tests/test_sizing.py runs one deck with HOME empty, and shows that the same deck fails without the
       .spiceinit. CI runs the tests with HOME empty. exsyl.characterize gives each worker such a folder, and
       tests/test_characterize.py runs one of its decks with HOME empty. exsyl.upset uses the same pool, and
       ``test_each_run_folder_has_the_kit_spiceinit_with_one_thread`` in tests/test_upset.py reads each
       folder's .spiceinit.
   * - R8
     - A pin rule that asks for a Via1_XX pad rejects every 0.16 um strap, and the installed make_tracks.tcl lays
       other pitches than the pin rule names.
     - medium
     - exsyl.lef checks that each signal pin holds a Via1_YX or Via1_XX Metal1 pad centred on a crossing of x = 0.48 k
       and y = 0.42 k. Output straps are drawn as wide as the Via1_YX pad (0.21 um). The compactor aligns pin columns
       and pin rows to these tracks, and one output drain column of a cell to x = 0.48 k.
     - tests/test_lef.py (a pad held exactly, 0.005 um short on each side, shifted off the crossing, a missing pin),
       tests/test_route.py (the input pad on its tracks), and ``make cells``, which refuses a cell whose pins fail.
       blocks/counter/make_tracks.tcl lays Metal1 to Metal5 at 0.48 um in x and 0.42 um in y, and the counter block
       routes with it and passes the routed check of ``signoff run signoff/central.toml``.
   * - R9
     - A generator guard that accepts only names read by a rule file rejects the seven rules that only
       sg13g2_maximal.drc checks.
     - medium
     - tech/read_deck.py also accepts a rule that the maximal deck outputs with the JSON value in its message, and
       stops on a differing value.
     - tests/test_read_deck.py (a made-up rule name, a maximal value that differs in the JSON and in the deck, a rule
       checked only in the maximal deck, a missing or garbled JSON).
   * - R10
     - The height budget left out the gate end cap's spacing to the tie Activ, and with it M1_b no longer bounds the
       rows, so the Metal1 fault is caught only where M1_b binds inside a cell.
     - medium
     - The budget is recomputed by the compactor from the rule table (see case P1 below, which narrows it further).
       tests/test_faults.py reports where M1_b binds. No cell is drawn tighter to make it bind.
     - tests/test_fingers.py draws the largest fingers that fit and holds them to the kit's deck through
       ``signoff run tests/cases/fingers.toml --only drc``. tests/test_faults.py finds that M1_b sets a line of
       exsyl_inv_1 and exsyl_inv_3 only before pin alignment, which absorbs the lowered value, and sets column
       first_diffusion_1 of exsyl_buf_6, which moves. The faulted build breaks M1.b in exsyl_buf_6, and the faults
       check of ``signoff run signoff/central.toml`` catches it there.
   * - R11
     - A clock buffer's area ratio against the kit's buffer also measures its larger PMOS, and would be read as
       symbolic overhead.
     - medium
     - The area report prints a second ratio, area per um of total gate width, beside the document's statement.
     - tests/test_report.py (a row against a hand calculation from the kit's LEF and CDL, interpolation in both
       orders, a missing kit cell, an unreadable LEF, a missing CDL). For exsyl_clkbuf_4,
       ``python -m exsyl.report area`` gives an area ratio of 1.250 and an area per gate width ratio of 1.173.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Compaction kept no clearance at the cell's left and right edges, so a cell clean alone could break M1_b when a
       mirrored copy or another cell abuts it.
     - high
     - The compactor holds every drawn shape at least half of its own layer's spacing rule from x = 0 and from the
       cell width (Activ 0.105 um, GatPoly and Metal1 0.09 um, Cont 0.09 um), and the frame's implant enclosures
       from the cell edge as well.
     - tests/test_compact.py (shapes near both edges), and the abutment check of ``signoff run
       signoff/central.toml``, which places every pair of cells in every flip beside three kit cells.
   * - R12
     - The kit's 7 by 7 grid is too coarse in its first load interval. Halfway between 1 and 23.4 fF, the straight
       line between grid points lies 8.5 to 12.7% below sg13g2_inv_1's simulated delay, outside the 5% or 2 ps
       that the re-simulation allows.
     - high
     - The slew index adds one point halfway between the kit's first two. The load index adds points spaced
       geometrically in the first interval, two at drive 1 and as many as keep neighbours within a ratio of 3 at
       larger drives, because two points left sg13g2_inv_8 up to 8% off between points at the slow corner.
     - The midpoint test of tests/test_characterize.py simulates exsyl_inv_1 halfway between neighbouring points
       of both first intervals at both corners and holds the interpolated table to 5% or 2 ps. Its worst case uses
       56% of that allowance. The arcs check of ``signoff run signoff/kitref.toml`` tries points between grid
       points of all nine kit cells and passes.
   * - R13
     - The height budget left out pSD.j and pSD.i, so fingers of 1.04 and 1.32 um fail in the kit's deck and a
       drive-16 inverter sized to them stops in compaction.
     - medium
     - The budget is 0.96 and 1.24 um, which the families read from the frame part of the rule table (case P1).
     - tests/test_fingers.py, and tests/test_families.py, which builds the inverter family at every drive from 1
       to 16.
   * - R14
     - The kit-reference run did not gate CI, yet only its reference median would see an edge shape that moves
       every delay of ours and of the re-simulation alike.
     - medium
     - ``make check`` characterises the kit cells and runs ``signoff run signoff/kitref.toml`` whole, and fails
       when it fails.
     - .ci/run, through ``make check``.
   * - R15
     - The kit reference left out sg13g2_inv_8, inv_16 and buf_16 and scaled the kit's first load point by the
       drive, a point that the kit's tables do not have.
     - medium
     - signoff/kitref.toml holds all nine kit cells of the library table on their own kit index plus the added
       points. The first load point is 0.001 pF at every drive, in our cells too.
     - The reference check of ``signoff run signoff/kitref.toml`` (median error 2.94% at typ_1p20V_25C and 2.29%
       at slow_1p08V_125C), and tests/test_characterize.py, which holds 0.001 pF first in each committed index.

Findings of the third review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R16
     - A datasheet that reads ``build/signoff/*/report.json`` cannot exist when ``signoff run`` starts, because every
       run empties its folder first and its rebuilt item compares the committed datasheet with the rebuilt one.
       report.json also holds only the worse corner of each spec row.
     - high
     - exsyl.datasheet reads only build/lib, build/lef, build/gds, cdl/, the kit's files, the upset study's
       upset.csv and the values.csv that ``signoff sim`` leaves for each bench, one value per corner. A table
       longer than its box on the page stops the generator.
     - ``test_datasheets_build_before_any_signoff_run`` in tests/test_datasheet.py builds the four datasheets in a
       folder that holds only those sources and records every file that the generator opens.
       ``test_a_table_one_row_longer_than_its_box_stops`` and ``test_each_pdf_is_one_a4_page`` cover the page.
       The rebuilt item of ``signoff run signoff/central.toml`` holds ``doc/datasheets/*.rst`` to the copies that
       ``make datasheets`` writes before the run.
   * - R17
     - signoff/central.toml and signoff/exsyl.toml name the same Liberty, so a second-set cell in it fails
       central's liberty check.
     - high
     - One Liberty per configuration from the same runs, build/lib/central for the central set and build/lib for
       the library.
     - Built. ``make lib`` and ``make views`` run ``python -m exsyl.characterize signoff/exsyl.toml --also
       signoff/central.toml``, which simulates each point once and writes the library's Liberty into build/lib
       or lib/ and the central set's into build/lib/central, which signoff/central.toml names. In
       tests/test_characterize.py, ``test_each_point_runs_once_for_the_union_of_cells``,
       ``test_each_liberty_holds_its_own_cells_in_its_own_order``,
       ``test_central_signs_off_its_own_liberty_beside_the_library``,
       ``test_a_cell_not_drawn_is_skipped_with_its_pending_row`` and
       ``test_a_cell_not_drawn_without_its_row_stops`` cover it, and tests/test_pending.py covers the pending
       rows that leave out a cell not drawn yet.
   * - R18
     - The clock-region sweep on the schematic misjudges the binding point, by 1.6 to 2.9 points of delay
       mismatch at the first load.
     - medium
     - A grid of at least 5 by 5 extracted candidates around the schematic's best point is simulated and chosen
       on, and a best point on a grid edge is reported.
     - Not built. The pending row ``library:study:clock_sizing`` holds it. The datasheet of exsyl_clkbuf_4 gives
       its worst mismatch over the clock region from the Liberty today (6.89% in delay and 8.33% in slew at
       typ_1p20V_25C), which ``test_balance_matches_the_bench_and_the_region`` recomputes.
   * - R19
     - The router rule alone does not build exsyl_buf_1 to exsyl_buf_4, and a narrow one-finger first stage stops
       on a zero-length poly trunk.
     - medium
     - A trunk whose ends meet is dropped, the finger step stops at the 0.30 um floor, and drives 1 to 4 settle on
       two first-stage fingers.
     - Built. The stage-output contact lies past the other net's last gate, a trunk whose ends meet is dropped,
       and the buffer steps its first stage to two fingers at drives 1 to 4, four at 8 to 10 and six at 14 to
       16. ``test_each_plain_family_builds_at_every_drive`` and ``test_the_buffer_steps_its_first_stage`` in
       tests/test_families.py, ``test_the_contact_lies_past_the_gate_of_another_net``, the four
       ``narrow_one_finger`` cases and ``test_only_a_trunk_of_no_length_is_dropped`` in tests/test_route.py,
       and the floor case of ``test_a_cell_that_does_not_build_is_one_line`` in tests/test_compact.py cover it.
   * - R20
     - ``signoff`` reads only the pending rows under its own configuration's name, so rows keyed ``library:*`` are
       read by nothing and ``signoff run --release`` passes with them standing.
     - medium
     - ``make release`` runs ``python -m exsyl.release``, which refuses while signoff/pending holds any row and
       otherwise runs ``signoff run --release`` on each configuration.
     - tests/test_release.py holds the gate to a list with one row of each kind, to each row alone, to an empty
       list, where it runs every configuration in order, and to sign-off runs that end in anything but SIGNOFF
       PASS.

Findings of the project
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The plan's height budget puts NMOS Activ from 0.40 um and PMOS Activ up to 3.38 um. The maximal deck's pSD.j
       and pSD.i keep NFET and PFET gates 0.30 um from the pSD edges, so gates there fail. Fingers are limited to
       0.96 um (N, 0.48 to 1.44 um) and 1.24 um (P, 2.06 to 3.30 um), not 1.04 and 1.32 um.
     - medium
     - The rule table's spacing and enclosure parts carry pSD_j and pSD_i, and its frame part records the two finger
       limits that the families use. The central cells use fingers of 0.74 and 1.12 um and are not affected.
     - tests/test_fingers.py: the plan's fingers fail exactly pSD.i and pSD.j in the kit's deck, the largest fingers
       of the table pass, and fingers 0.01 um wider do not compact.
   * - P2
     - A drawn width off the 0.01 um drawing grid was rounded up by the realiser, while the CDL kept the sizing's
       1 nm value, so schematic and layout could differ by up to 0.65% and pass only inside the 1% size tolerance of
       LVS. A drive-12 inverter had fingers of 0.807 and 1.222 um in the sizing and 0.81 and 1.23 um in the layout.
     - medium
     - The families snap each finger up to the drawing grid before the stick and the CDL see it, and the realiser
       refuses a transistor width off the grid.
     - tests/test_widths.py compares every CDL width of the built cells with the gate width in the GDS exactly, and
       holds the fingers of every drive from 1 to 16 to the grid and the frame.
   * - P3
     - A Cont cut dropped from a contact that keeps a partner in parallel passes DRC and LVS. A seeded draw that
       dropped one cut at a time passed sign-off in 7 of 8 tries.
     - high
     - Every build reads each GDS back and holds each contact and tie strip to the cuts that its pad allows by Cnt_a
       and Cnt_b, one cut per site in a tie strip.
     - tests/test_cuts.py (a pad just wide enough for one more cut and one 5 nm short, a lost cut, a lost tie cut, a
       cut too many, a stray cut, a missing or garbled GDS), and the fault contact_cut_dropped in the faults check of
       ``signoff run signoff/central.toml``, which ``make cells`` catches while drc and lvs pass.
   * - P4
     - The buffer family of cells/buf.py stops at drives 1 to 4, where the channel router's poly trunk of net1 would
       cross the gate poly of A, and at drives 8 to 10 and 14 to 16, where the PMOS row needs 35 to 45 nm more than
       the frame. exsyl_buf_3 of the second set is one of them.
     - medium
     - Mended with R19. Every drive from 1 to 16 builds, and exsyl_buf_1, exsyl_buf_2, exsyl_buf_9 and
       exsyl_buf_16 passed drc, lvs, abutment, lef and original in a scratch configuration.
     - tests/test_families.py builds the inverter and buffer families at every drive from 1 to 16 and holds each
       to the frame, its cut count and the pin rule.
   * - P5
     - The compactor's notch repair opens gaps between shapes of one net and layer only where they face each other
       across x or y. Two separate Metal1 shapes of one net placed 0.14 um apart in x and 0.05 um in y are
       0.149 um apart corner to corner, which M1.b refuses, and nothing opens them. No drawn cell has such a pair,
       since the kit's deck passes all four.
     - medium
     - Mended. A diagonal gap under the spacing is opened unless a third shape of the net spans it or holds one
       of its facing corners. exsyl_buf_6 and exsyl_clkbuf_4 compact to the same layout as before.
     - ``test_a_diagonal_gap_of_one_net_opens_to_m1_b`` (0.149, 0.178 and 0.181 um apart, in both orders),
       ``test_a_diagonal_gap_that_a_third_shape_bridges_is_no_notch`` and
       ``test_a_corner_inside_a_third_shape_is_no_corner_of_the_net`` in tests/test_compact.py.
   * - P6
     - doc/library.rst said that ports follow the kit, whose cells list the output first, so a positional
       netlist would cross A and Y.
     - low
     - The chapter states our port order.
     - No test. A change to the documents.
