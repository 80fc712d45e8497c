Characterisation
================

Every exsyl cell ships a Liberty file at two corners and a Verilog model with delays. Both are made from
ngspice runs on the netlist that ``signoff extract`` writes from the cell's layout, the same netlist that the
sign-off re-simulates. The characteriser, exsyl.characterize, is also run on the kit's own inverters and
buffers, and the result is held to the kit's Liberty. That run tests the method against tables that nobody
here wrote, and it gives the comparison of our cells with the kit's at the end of this page.

=================================== ============================================= ==================================
View                                File                                          Made by
=================================== ============================================= ==================================
Liberty, typical                    lib/exsyl_typ_1p20V_25C.lib                   ``make views``
Liberty, slow                       lib/exsyl_slow_1p08V_125C.lib                 ``make views``
Verilog model with specify delays   verilog/CELL.v                                ``make views``
Central set, both corners           build/lib/central/exsyl_CORNER.lib, not       ``make lib``, ``make views``
                                    committed
Kit cells, both corners             build/kitref/kitref_CORNER.lib, not committed ``make kitref``
=================================== ============================================= ==================================

lib/ holds the eight drawn cells of signoff/exsyl.toml. ``make check`` builds the Liberty and Verilog again
into build/lib and build/verilog, and the rebuilt checks of ``signoff run signoff/exsyl.toml`` and
``signoff run signoff/central.toml`` hold the committed files to them. The same runs write the central set's
own Liberty into build/lib/central, which the corner rows of signoff/central.toml name, so that each
configuration signs off a Liberty that holds its own cells and no other (finding R17 of the design review).

Method
------

The corners are read from each configuration. For the library they come from signoff/exsyl.limits.toml,
and each corner's ``lib`` entry names the file that the characteriser writes. signoff/central.limits.toml
has the same two corners, as ``--also signoff/central.toml`` requires.

=================== ============= ======== ================
Corner              Model section VDD (V)  Temperature (C)
=================== ============= ======== ================
typ_1p20V_25C       mos_tt        1.20     25
slow_1p08V_125C     mos_ss        1.08     125
=================== ============= ======== ================

Thresholds are copied from the kit's Liberty of the same corner. Delays are taken at 50% of VDD and slews from
20% to 80%, with slew_derate_from_library 1. The characteriser stops if the kit's thresholds differ by edge or
if its derate is not 1, because its decks measure between those thresholds as they stand.

Each table entry is one transient. The input rises and then falls, and the load is a capacitor from the output
to ground. The first window runs from the start of the rising input to the start of the falling one, and the
second from there to the end. The output must settle within 1% of its rail at the end of each window, or the
run stops. One transient gives cell_rise, cell_fall, rise_transition and fall_transition at its slew and load,
the internal energy of each output edge, and the input charge of each input edge.

=================== ==========================================================================================
Figure              Definition
=================== ==========================================================================================
Delay               input at 50% to output at 50%
Transition          output from 20% to 80% of the swing
Internal energy     VDD times the mean of the charge drawn from VDD and the charge returned to VSS over the
                    window, less half the load's C V\ :sup:`2` and the mean leakage over the window
Pin capacitance     input charge over a whole window divided by VDD, the median over the grid, with the
                    least and greatest as the range
Leakage             power of all sources at a DC operating point, with A low and with A high, and their mean
Area                width times height of the cell's LEF
=================== ==========================================================================================

Taking the energy as the mean of the two supplies' charge gives each edge its share of the switching inside the
cell, so rise_power and fall_power are alike, as in the kit's tables. Their sum is the energy drawn from VDD
over a whole cycle less C V\ :sup:`2` of the load, which is what the arcs check compares.

The slew index is the kit's seven points from 0.0186 to 2.5074 ns with one more, 0.0576 ns, halfway between the
first two. The load index of a cell of drive N follows the kit's rule, 0.001 pF and then 0.0234 to 0.3 pF times
N. Points spaced geometrically are added inside the first interval, two at drive 1 and as many as keep
neighbouring points within a ratio of 3 at larger drives. For a kit cell the kit's own index of that cell takes
the place of the rule. The kit's first interval holds the bend of the delay curve (finding R12 of the design
review). With two added points at every drive, as the plan first had them, the arcs check of ``signoff run
signoff/kitref.toml`` failed four items between grid points. The worst was sg13g2_inv_8's fall delay at the
slow corner, 7.7% below ngspice at 1.885 ns and 0.110 pF, a point in the last part of the first interval. With
neighbours within a ratio of 3 the same check passes all 234 items.

=================== ================ =========================================================
Drive               Points added     Load index (pF)
=================== ================ =========================================================
1                   2                0.001, 0.00286, 0.008181, 0.0234 ... 0.3
3                   3                0.001, 0.002895, 0.008379, 0.024252, 0.0702 ... 0.9
4                   4                0.001, 0.002479, 0.006145, 0.015232, 0.037759, 0.0936 ... 1.2
6                   4                0.001, 0.002688, 0.007227, 0.019428, 0.052227, 0.1404 ... 1.8
12                  5                0.001, 0.002559, 0.006548, 0.016757, 0.042881, 0.109731, 0.2808 ... 3.6
=================== ================ =========================================================

Each run has its own worker folder under build/characterize/NAME, with the kit's .spiceinit, which alone loads
the PSP models, and ``set num_threads=1``. A pool of as many workers as the process may use runs a fixed list
of runs, one per table point and one leakage run per cell and corner, and prints its progress as runs done out
of runs planned. The library's eight cells take 1,392 runs at both corners, 5 min 3 s on four cores, and the
central set's Liberty is written from the same runs, so its own 664 are not run again. The kit reference takes
1,570 runs. A run that fails, or a measure that finds no crossing, stops the build with the cell, corner and
table point, and its folder keeps the deck and the log. The failure stops the whole pool at once. The runs
under way are killed, no further run starts, and the error is printed before the command exits non-zero.
ngspice stopped with "timestep too small" at a few PWL corners on a step of 2 ps and not on a smaller one, so
such a run is repeated with 0.75 and then 0.5 of its step before it counts as failed.

The input edge
--------------

A straight ramp is not the edge that a cell sees in a block. With a straight ramp scaled to the index slew, the
characteriser gave the kit's sg13g2_inv_1 and sg13g2_buf_4 delays up to 12.6% and 17.2% below the kit's own
tables, and sg13g2_inv_1's error changed sign across the grid, from -12.6% to +8.5%. The input is therefore
driven with one fixed edge shape, scaled in time so that its 20% to 80% time is the index slew. A falling input is the same shape turned over in voltage. The shape is set as ``[models]
waveform`` in signoff/central.toml, signoff/exsyl.toml and signoff/kitref.toml, so that the arcs check of
``signoff`` re-simulates with the same edge, and tests/test_characterize.py holds the three equal.

The shape was chosen by ``python -m exsyl.edge``, which reads the kit's netlists that ``make kitref``
extracts into build/extracted, or the folder given by ``--netlists``. It samples the output of the kit's sg13g2_inv_1, extracted,
driven by a straight ramp of 0.0966 ns into a load of 1, 4, 8, 16, 32 or 64 of its own inputs at
typ_1p20V_25C. Each candidate then characterises sg13g2_inv_1 and sg13g2_buf_4 on the kit's 7 by 7 grid at both
corners, and the study keeps the candidate with the least median absolute error of the four delay and
transition tables against the kit's. The table below is that run's output, on commit 4239736.

=========================================== =============== ================= ======
Shape                                       typ_1p20V_25C   slow_1p08V_125C   both
=========================================== =============== ================= ======
straight ramp                               4.87%           3.77%             4.25%
sg13g2_inv_1 rising output, fanout 1        6.08%           5.03%             5.50%
sg13g2_inv_1 rising output, fanout 4        3.54%           2.56%             2.95%
sg13g2_inv_1 rising output, fanout 8        2.19%           1.80%             1.97%
sg13g2_inv_1 rising output, fanout 16       2.22%           1.88%             2.08%
sg13g2_inv_1 rising output, fanout 32       2.22%           1.87%             2.08%
sg13g2_inv_1 rising output, fanout 64       2.22%           1.87%             2.08%
sg13g2_inv_1 falling output, fanout 4       5.84%           4.80%             5.28%
=========================================== =============== ================= ======

The rising output into eight inputs was kept. Past a fanout of 8 the shape hardly changes. With it,
sg13g2_inv_1's median delay error is within 1.84% at both corners. sg13g2_buf_4 stays at least 4.4% fast in
median delay with every shape, so its error is not the edge's. The chosen shape, in units of its 20% to 80%
time from its first point, is::

    waveform = [[0, 0], [0.1073, 0.02], [0.2379, 0.05], [0.3805, 0.1], [0.4862, 0.15], [0.5735, 0.2],
                [0.7186, 0.3], [0.859, 0.4], [1.0073, 0.5], [1.1678, 0.6], [1.3494, 0.7], [1.5735, 0.8],
                [1.7186, 0.85], [1.9118, 0.9], [2.2257, 0.95], [2.6263, 0.98], [3.222, 1]]

Kit reference
-------------

signoff/kitref.toml is a configuration of kind models. It lists the nine kit cells of the library table,
sg13g2_inv_1, inv_2, inv_4, inv_8, inv_16, buf_2, buf_4, buf_8 and buf_16, with ``parasitics = "c"``, so that
``signoff`` re-simulates the kit's layouts extracted in the same way. ``make kitref`` extracts them with
``signoff extract signoff/kitref.toml`` and characterises them on each cell's own kit index plus the added
points. ``make check`` runs ``signoff run signoff/kitref.toml`` whole, and CI fails when it fails (finding R14),
because only its reference median would see an edge shape that moved our delays and the re-simulation's alike.
Its corners repeat those of signoff/central.limits.toml, because a configuration of kind models cannot include
a limits file of kind cells, and a test holds them equal.

In ``make check`` on commit 4239736, run with ``.ci/run`` on a clean clone, ``signoff run signoff/kitref.toml``
ended SIGNOFF PASS. Liberty, logic and arcs passed, 234 arcs items among them, and the reference check passed
at both corners. The medians below were printed by ``python -m exsyl.report characterisation`` from that run's
build/signoff/kitref/models files. Each compares every entry of our four timing tables, at every point of our
index, with the kit's table at that point. Error is ours less the kit's, over the kit's.

=================== =============== ====== ================ =====================
Corner              Table           Points Median error (%) Median abs. error (%)
=================== =============== ====== ================ =====================
typ_1p20V_25C       all             3104   -1.22            2.94
typ_1p20V_25C       cell_rise       776    -0.99            3.20
typ_1p20V_25C       cell_fall       776    -1.67            4.16
typ_1p20V_25C       rise_transition 776    -1.08            2.41
typ_1p20V_25C       fall_transition 776    -1.38            2.63
slow_1p08V_125C     all             3104   -0.65            2.29
slow_1p08V_125C     cell_rise       776    -0.12            3.11
slow_1p08V_125C     cell_fall       776    -0.87            3.01
slow_1p08V_125C     rise_transition 776    -0.69            2.10
slow_1p08V_125C     fall_transition 776    -0.64            1.62
=================== =============== ====== ================ =====================

``signoff`` holds the median absolute error to 10% for extracted netlists. Its report.json of that run gives
kit_median_error_typ_1p20V_25C_extracted_pct = 2.94 and kit_median_error_slow_1p08V_125C_extracted_pct = 2.29.

Checks that stand beside the re-simulation
------------------------------------------

The arcs check of ``signoff`` re-simulates each delay and slew table at one grid point and at sharp bends, and
compares pin capacitance, leakage and energy within a factor of 1.35 only. Each kind of figure is therefore also
compared at one point with a second simulation or a hand calculation, tightly enough to catch a factor of 2 or
an exchanged rise and fall. Each is a test of tests/test_cross_checks.py, and the figures below are those that
``pytest -s tests/test_cross_checks.py`` printed in the clean clone of commit 4239736.

============================== ========================================================= ============ ============ ===========
Figure                         Second simulation or hand calculation                     Ours         Liberty      Difference
============================== ========================================================= ============ ============ ===========
cell_rise, exsyl_buf_6, slow   benches/cross_buf_6_slow.sp at 2.5074 ns and 1.8 pF       1.85038 ns   1.8504 ns    -0.001%
cell_fall, same point          the same deck                                             1.64524 ns   1.64525 ns   -0.001%
rise_transition, same point    the same deck                                             1.87144 ns   1.87144 ns   0.000%
fall_transition, same point    the same deck                                             1.50021 ns   1.50021 ns   0.000%
leakage, exsyl_inv_3, A high   operating point of the same netlist, typical              235.543 pW   235.543 pW   0.000%
pin capacitance, exsyl_inv_1   gate area of the extracted devices by the kit's model     3.721 fF     3.029 fF     +22.9%
                               cards, overlap, and the wiring on A
energy, exsyl_inv_1            C V\ :sup:`2` of the 2.951 fF switched on Y, at 0.0186 ns  4.249 fJ     3.540 fJ     +20.0%
                               and 0.001 pF, rise plus fall
============================== ========================================================= ============ ============ ===========

The second deck was written apart from the characteriser, with its own PWL and measures, and holds each table
within 2%. The two hand figures are held within 25%, which still catches a factor of 2. The gate capacitance
uses the effective gate length of the kit's model cards for extracted devices, about 37 nm for NMOS and 25 nm
for PMOS, because the drawn 0.13 um gives 4.96 fF, 64% above the Liberty. Rise and fall pin capacitance are
equal, and the energy comparison sums both edges, so neither hand figure can see an exchange of rise and fall.
The second deck sees it in every table.

The midpoint test of tests/test_characterize.py simulates exsyl_inv_1 halfway between neighbouring points of both
first intervals, at the smallest and largest value of the other index, at both corners, and holds the table's
bilinear interpolation to 5% or 2 ps. ``pytest -s tests/test_characterize.py -k table_holds`` prints each
point. Its worst case was cell_rise at slow_1p08V_125C, 2.5074 ns and 0.0158 pF, 2.79% below the simulation
and 56% of the allowance. At the kit's own midpoint, 0.0122 pF, the delays were 1.2 to 2.8% off, where finding
R12 had 8.5 to 12.7% without the added points.

Our cells beside the kit's
--------------------------

The tables below compare the eight drawn cells with the kit cells of the library table at an input slew of
0.0966 ns and a load of 0.0234 pF times the drive. Our figures come from the Liberty committed in lib/, which
the rebuilt check holds equal to every rebuild, and the kit's from build/kitref, which ``make kitref`` writes.
``python -m exsyl.report characterisation`` printed them in the work tree with the eight cells in lib/. The
rows of the four central cells are the same as those that the central set's Liberty gave at commit 4239736.
Where two kit cells bracket a drive, delay and transition are interpolated in 1/drive, because they go as load
over drive, and the other figures linearly in drive. Energy is rise_power plus fall_power, leakage the cell's
mean, and pin capacitance the mean of rise and fall.

typ_1p20V_25C

============================== ========= ========= ========= ============== ============== =========== ============ ======== ==========
Cell                           Load (fF) Rise (ps) Fall (ps) Rise slew (ps) Fall slew (ps) Energy (fJ) Leakage (pW) Pin (fF) Area (um2)
============================== ========= ========= ========= ============== ============== =========== ============ ======== ==========
exsyl_inv_1                    23.4      130.2     116.9     115.1          90.6           3.82        58           3.03     5.44
sg13g2_inv_1                   23.4      129.7     116.5     114.4          90.1           3.55        58           3.09     5.44
exsyl_inv_3                    70.2      128.8     115.7     113.5          89.4           9.51        174          8.83     9.07
sg13g2_inv_2 and sg13g2_inv_4  70.2      126.9     113.9     113.3          89.1           9.08        174          9.10     9.07
exsyl_inv_6                    140.4     128.2     115.2     112.9          89.0           17.43       348          17.47    14.52
sg13g2_inv_4 and sg13g2_inv_8  140.4     126.6     113.6     113.2          89.0           17.95       348          18.01    14.52
exsyl_inv_12                   280.8     127.7     114.4     112.5          88.2           34.87       701          34.76    25.40
sg13g2_inv_8 and sg13g2_inv_16 280.8     126.4     113.4     113.1          88.9           34.80       696          35.25    26.31
exsyl_buf_3                    70.2      161.8     159.2     104.0          82.6           25.38       230          3.35     14.52
sg13g2_buf_2 and sg13g2_buf_4  70.2      170.4     153.7     105.2          82.3           26.63       239          3.59     11.79
exsyl_buf_6                    140.4     157.9     156.8     103.2          82.4           48.59       464          6.01     19.96
sg13g2_buf_4 and sg13g2_buf_8  140.4     162.4     153.2     104.1          82.5           50.90       474          6.66     19.05
exsyl_buf_12                   280.8     156.9     155.4     102.7          81.5           96.59       933          11.79    34.47
sg13g2_buf_8 and sg13g2_buf_16 280.8     154.4     152.1     103.4          82.3           100.50      957          13.46    34.47
exsyl_clkbuf_4                 93.6      168.5     167.4     90.1           86.1           35.93       322          3.74     18.14
sg13g2_buf_4                   93.6      175.8     152.9     105.1          81.7           33.57       310          4.13     14.52
============================== ========= ========= ========= ============== ============== =========== ============ ======== ==========

slow_1p08V_125C

============================== ========= ========= ========= ============== ============== =========== ============ ======== ==========
Cell                           Load (fF) Rise (ps) Fall (ps) Rise slew (ps) Fall slew (ps) Energy (fJ) Leakage (pW) Pin (fF) Area (um2)
============================== ========= ========= ========= ============== ============== =========== ============ ======== ==========
exsyl_inv_1                    23.4      179.2     163.3     166.0          135.6          3.28        303          2.91     5.44
sg13g2_inv_1                   23.4      178.2     162.4     164.7          134.5          3.01        303          2.98     5.44
exsyl_inv_3                    70.2      176.9     161.3     163.2          133.4          8.06        910          8.47     9.07
sg13g2_inv_2 and sg13g2_inv_4  70.2      175.0     159.3     163.4          133.4          7.60        910          8.74     9.07
exsyl_inv_6                    140.4     176.0     160.4     162.1          132.5          14.67       1820         16.76    14.52
sg13g2_inv_4 and sg13g2_inv_8  140.4     174.6     159.0     163.3          133.3          15.03       1820         17.30    14.52
exsyl_inv_12                   280.8     175.4     159.0     161.6          131.0          29.34       3683         33.33    25.40
sg13g2_inv_8 and sg13g2_inv_16 280.8     174.3     158.7     163.1          133.1          29.12       3641         33.83    26.31
exsyl_buf_3                    70.2      238.1     234.0     161.1          134.8          20.50       1195         3.23     14.52
sg13g2_buf_2 and sg13g2_buf_4  70.2      248.9     226.6     162.4          134.0          21.45       1255         3.46     11.79
exsyl_buf_6                    140.4     230.2     230.3     159.5          134.2          39.03       2427         5.78     19.96
sg13g2_buf_4 and sg13g2_buf_8  140.4     237.0     225.7     160.8          134.3          40.91       2487         6.41     19.05
exsyl_buf_12                   280.8     228.7     227.8     158.9          132.5          77.51       4897         11.31    34.47
sg13g2_buf_8 and sg13g2_buf_16 280.8     225.3     223.9     159.7          134.0          80.63       5006         12.92    34.47
exsyl_clkbuf_4                 93.6      246.5     246.2     139.4          140.9          28.96       1740         3.60     18.14
sg13g2_buf_4                   93.6      256.3     225.0     162.4          133.2          26.99       1637         3.99     14.52
============================== ========= ========= ========= ============== ============== =========== ============ ======== ==========

The inverters match the kit's within 1.6% in delay and transition at both corners. exsyl_inv_1 and
exsyl_inv_3 carry 5 to 9% more internal energy, while exsyl_inv_6 and exsyl_inv_12 lie within 3% of the kit's
interpolated energy. exsyl_inv_12 takes 3.4% less area than the kit's interpolated area, and the other
inverters take the same area as the kit's.

The plain buffers' transitions lie within 1.1% of the kit's. Their rise delay is 2.8 to 5.0% shorter than the
kit's at drives 3 and 6 and 1.5 to 1.6% longer at drive 12, and their fall delay is 1.7 to 3.6% longer at every
drive. They take 3.9 to 4.7% less energy per cycle, 2.1 to 4.8% less leakage and 6.6 to 12.5% less pin
capacitance. exsyl_buf_3 takes 23% more area than the kit's interpolated area, exsyl_buf_6 4.8% more, and
exsyl_buf_12 the same.

The clock buffer's delays differ by 0.7% at typ_1p20V_25C and its edges by 4.5%, where sg13g2_buf_4's differ by 14%
and 25%. It pays for this with 25% more area and 7% more energy per cycle.

Verilog models
--------------

``python -m exsyl.verilog`` reads the typical Liberty with liberty-parser and writes verilog/CELL.v. Each model
holds the function as gate primitives, VDD and VSS as ports under ```ifdef USE_POWER_PINS``, and one specify path
per arc. Its rise and fall delays are the cell_rise and cell_fall entries at an input slew of 0.0966 ns and a load of 0.0234 pF
times the drive, both points of every index, so no value is interpolated. tests/test_verilog.py recomputes each
delay from the committed Liberty with its own reader and compares it with the committed model. The delays of
the models in verilog/, written from the typical Liberty in lib/ that the tables above read, are these.

=============== =============== ================ ================
Cell            Load (pF)       Rise (ns)        Fall (ns)
=============== =============== ================ ================
exsyl_inv_1     0.0234          0.130215         0.116933
exsyl_inv_3     0.0702          0.128799         0.11573
exsyl_inv_6     0.1404          0.12822          0.11524
exsyl_inv_12    0.2808          0.127713         0.114422
exsyl_buf_3     0.0702          0.16184          0.15917
exsyl_buf_6     0.1404          0.157879         0.156792
exsyl_buf_12    0.2808          0.156874         0.155387
exsyl_clkbuf_4  0.0936          0.168479         0.167436
=============== =============== ================ ================
