===============================
column_tile strap and fill study
===============================

1. Result
=========

column_tile holds 32 led_pixel cells in a column, each on its own row, with pixel 0 at the top edge,
where VDDA, VCORE, VSS, VOFF and COL enter. The pixels abut as drawn (37.245 µm pitch). Each pixel's
ROW, ROW_PREV, VSOURCE and VCASC are ports at the tile's left side on the pixel's met3 buses, and each
anode is a port on its met5 pad. The tile is 32.13 µm by 1191.84 µm (38,293.8 µm² against the
38,400 µm² of its area row): the pixel's 30.83 µm and a 1.3 µm margin at the right that carries
the VCORE strap on met5 and the widened VSS bus on met4.

The straps use the top metal that the pixel leaves free. VDDA takes met5 over the left of the column,
0.8 µm to 20.055 µm (19.255 µm wide), up to 1.6 µm from the anode pads, with via4 arrays onto the
pixel's own VDDA met4 in every row. VCORE takes a 2.075 µm met5 strip right of the pads for the whole
column and widens to 4.4 µm between the pads of two pixels, where via4 lands on the pixel's VCORE bus.
VSS widens the pixel's met4 bus into the margin, and VOFF and COL stay on the pixel's met4 buses. Fill
brings li, met1, met2 and met3 to 35 % in every density window.

The tile meets its dc rows after extraction at the three corners, with the lowest pixel at 362.95 µA
(at least 345.6 µA), the highest at 388.14 µA (at most 422.4 µA), the OFF current at 199.93 nA (at most
200 nA) and a Monte Carlo sigma of the last pixel's ON current of 1.01 % (at most 2 %). It misses
settling and overshoot at ss_cold (15.95 % against 10 %) and the supply row at every corner (3.94 % at
worst against 2 %), because the far pixels see VSS and VCORE move as 31 others switch (section 6). The
stretch rows are missed as the hand calculation of section 2 expects: 5.43 % of spread and 15.09 mV
of drop. These figures come from ``signoff run -j 2 signoff/column_tile.toml`` in the working tree of
23 December 2026 after commit 7cd5de3, which was DRC clean with density, LVS clean (2112 devices and
165 ports) and met the area row, and ended in SIGNOFF FAIL only because signoff/pending still listed
the rows that it met.

Up to commit ee9e810 the tile's configuration named no led_bias cell, so signoff fed every bench of
the tile the generator's schematic, and every figure of this study before that commit comes from such
runs, although section 5 said that the generator was on its merged extraction. Since ee9e810 it is.
In ``signoff run -j 2 signoff/column_tile.toml`` of ee9e810 in the working tree, the dc figures stayed
the same to the last digit printed, the Monte Carlo sigma went from 1.013 % to 1.023 %, settling at
ss_cold from 16.00 % to 15.88 % (15.88 %, 6.25 % and 2.14 % at ss_cold, tt and ff_hot) and supply from
3.95 % to 3.91 % (3.19 %, 3.91 % and 2.10 %), against the clean-clone CI of 79728d4.

2. Straps
=========

The pixel draws 384 µA from VDDA while ON and sends the same current into VSS through t7 while OFF,
and VCORE carries the kick, about Ccomp·VCORE = 637.5 fF × 1.8 V = 1.15 pC a pixel within a
nanosecond of turn-on. The anode pads of the bumps (6 µm squares on met5) and the kit's met5 density
(at most 76 % over the tile, so about 873 µm² a pitch) bound what met5 can carry, and met4 is already
at 55 % to 57 % in the pixel against a 60 % ceiling, so met5 serves the two straps with the largest
currents. Magic's extraction takes 29 mΩ a square for met5 and 47 mΩ for met4.

The table below gives each strap over one pixel pitch and over the column, from the drawing
(``python3 -m scout_pixel.straps``). The VDDA figure holds the met5 strap and the pixel's VDDA met4
in parallel. The VCORE figure takes the strip alone across the pad band (9.2 µm a pitch) and the
wider segment elsewhere, each beside the pixel's 0.8 µm VCORE bus.

.. list-table::
   :header-rows: 1
   :widths: 14 46 20 20

   * - Strap
     - Metal
     - Per pitch (Ω)
     - Column (Ω)
   * - VDDA
     - met5 19.255 µm, with the pixel's met4 (4.1 µm to 11.5 µm)
     - 0.0453
     - 1.45
   * - VCORE
     - met5 2.075 µm strip, 4.4 µm between pads, with the 0.8 µm met4 bus
     - 0.270
     - 8.64
   * - VSS
     - the pixel's 0.9 µm met4 bus, widened to 1.81 µm in the margin
     - 0.967
     - 30.95
   * - VOFF
     - the pixel's 1.0 µm met4 bus
     - 1.751
     - 56.0
   * - COL
     - the pixel's 0.4 µm met4 bus
     - 4.376
     - 140.0

Fed from the top edge, the segment above pixel k carries the current of pixels k to 31, so the drop
at the last pixel is R·I·32·33/2 for equal currents I and a resistance R a pitch. This gives the
figures below.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Case
     - Hand calculation
   * - VDDA drop at the last pixel, all 32 ON at 384 µA
     - 9.19 mV
   * - VSS rise at the last pixel, the last OFF, the other 31 ON
     - 11.9 mV
   * - VSS rise at the last pixel, all 32 OFF
     - 196 mV
   * - VCORE Elmore delay to the last pixel, 637.5 fF a pixel
     - 91 ps
   * - VCORE kick charge of the column
     - 36.7 pC

The refined pixel loses 3.1 % of its ON current for 5.3 mV (architecture, section 12.1), so 9.19 mV
costs the last pixel about 5.4 %. The settle runs of section 4 gave 386.32 µA at pixel 0 and
367.01 µA at pixel 31 at tt, 5.0 % apart, which agrees with the hand calculation to about a tenth.
The lowest extracted ON current of the pixel alone is 371.8 µA (datasheet of led_pixel), so about
5 % of margin to the 345.6 µA of on_current_low remains at the last pixel, while the stretch rows
column_spread (2 %) and vdda_drop (5.3 mV) are out of reach with this strap. The reference holds
5.3 mV with two 3 µm lines of thick metal, which its narrower current and shorter column allow.

VSS carries the current that t7 steers away from the LED while a pixel is OFF, as much as VDDA
carries while it is ON, but it has no met5 strap. Its bus lies at the pixel's right edge 0.345 µm from
the VCORE bus, too narrow for a via4 landing on either side, and the two met5 channels past the anode
pads are taken by VDDA and VCORE, so a met5 strap cannot reach it without a change to the pixel. The
tile widens the bus on met4 into the margin, from 0.9 µm to 1.81 µm, which halves the rise with every
pixel OFF from 394 mV to 196 mV. The widening stops 0.45 µm short of the tile's edge, because the full
margin took met4 to 60.7 % in 8 of the 18 density windows against the kit's 60 %. Section 6 shows that
the VSS rise is what moves the far pixels at turn-on and under switching neighbours.

3. Fill and density
===================

signoff runs the kit's KLayout density deck on the tile (density = true), which bounds each metal over
the whole tile from above (li and met1 to met4 at most 60 %, met5 at most 76 %). The kit's Magic
density check also sets the lower bound of 35 % (45 % for met5) in its windows, which the fill tool
(``python3 -m scout_pixel.fill``) applies in windows of at most 70 µm, 18 of 32.13 µm by 66.2 µm over
the tile. In each window below the least density it places squares of 2 µm, then 1 µm, 0.5 µm and
(li only) 0.3 µm on the layer's fill datatype, clear of drawn shapes by 0.25 µm (li), 0.3 µm (met1,
met2) or 0.45 µm (met3, and 1.5 µm from the MIM layer), until the window reaches 35 %. A window at or
above the limit is left alone, and the build fails if any window ends outside the limits.

The densities of the build with the widened VSS bus (section 6), before and after fill, over the 18
windows, are given below. Only met4 differs from the build of commit 093f039, where it was drawn at
54.6 % to 56.9 %.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Layer
     - Drawn
     - After fill
   * - li1
     - 14.0 % to 16.8 %
     - 35.0 %
   * - met1
     - 17.2 % to 20.8 %
     - 35.0 % to 35.1 %
   * - met2
     - 5.5 % to 7.0 %
     - 35.0 % to 35.2 %
   * - met3
     - 16.8 % to 22.1 %
     - 35.0 % to 35.2 %
   * - met4
     - 57.5 % to 59.8 %
     - no fill
   * - met5
     - 74.1 % to 75.2 %
     - no fill

Magic's extraction leaves the fill out of the netlist, so it adds no node to the benches.

4. Bench cost and first turn-on
===============================

The extracted tile holds 2112 devices, 34,026 resistors and 14,222 capacitors. One settle transient,
all 32 pixels turning ON together (benches/column_tile/settle.sp), was timed at commit 093f039 with
``signoff sim -j 3`` on three cores, one corner a core, with the generator on its merged extraction
feeding every row line. Its operating point and 25 ns transient took 203 s at tt, 178 s at ss_cold
and 181 s at ff_hot, after 2 minutes of extraction. The tile's sign-off without benches (DRC with
density, LVS, extraction) took 2 min 7 s on 2 cores.

Within the tile's 15 minutes on 2 cores, about 13 minutes, or 26 core-minutes, are left for benches
once DRC, LVS and extraction have run, and settle at the three corners takes about 9.5 of them. The
dc bench and its 30 Monte Carlo samples are operating points of the whole tile, whose cost was not
timed here. At the settle run's rate of about 7 s of transient a nanosecond, led_pixel's 289 ns supply
sequence run twice would take about 70 core-minutes a corner, so the tile's supply bench needs one
short transient a corner, held against the last pixel's own operating point, and no fault of the
tile may rerun a transient row.

The same runs give a first look at the turn-on, before any figure code exists. The worst error from 3
ns after the edge to the end, against each pixel's own final current, grows along the column.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Pixel
     - tt
     - ss_cold
     - ff_hot
   * - 0 (at the feed)
     - 3.78 %
     - 10.23 %
     - 2.93 %
   * - 15
     - 5.95 %
     - 17.84 %
     - 7.85 %
   * - 31 (last)
     - 7.60 %
     - 32.53 %
     - 10.09 %

At ss_cold the last pixel overshoots (478 µA against 362.9 µA final at 13.5 ns), and at ff_hot it is
still 10 % short at 3 ns. An earlier drawing of this session, with VCORE on 3.2 µm segments between
the pads and no strip (24.3 Ω over the column), gave 17.15 % at the last pixel at tt. Scaling one
supply's extracted resistors by 0.01 in that netlist (scratch runs at tt) left the last pixel at
15.95 % for VSS, 21.39 % for VDDA and 5.88 % for VCORE, and scaling VCORE's by 0.35 and 0.15 gave
7.69 % and 4.97 %. VCORE's resistance therefore sets the spread of the turn-on along the column, and
the drawn strip, about 0.35 of the first one, matches the 0.35 run at tt. The benches of the tile
must settle whether the settling and overshoot rows can be held at ss_cold, where the pixel alone
extracted already gives 9.23 % and the tile's first pixel 10.23 %.

5. Benches and figures
======================

The three benches share parts.sp.j2 with led_pixel's benches, and one generator, led_bias on its
merged extraction, feeds every row line from the tile's side. dc takes two operating points, every
pixel ON and then the last pixel OFF with the other 31 ON, and prints the generator's supply current
beside the pixels' (10.64 mA against 11.96 mA at tt). settle starts from the operating point with ROW
high on every pixel and turns all 32 ON together. Each pixel's error and overshoot are taken from its
own CTRL edge, so that the row line's delay along the tile does not count as settling. supply holds
the last pixel ON while the other 31 toggle every 3 ns symbol six times from 5 ns and end ON, and then
droops VDDA by 5 % with 1 ns edges. A second run keeps the other 31 toggling to the end, so that they
turn ON in the symbol of the droop edge and OFF in that of the recovery edge. The figure is the largest
shift of a symbol's mean from the last pixel's own operating point over both runs, as in led_pixel's
supply bench. The second run gave 1.63 % at tt, 3.45 % at ss_cold and 1.99 % at ff_hot, below the
first run's 3.19 %, 3.91 % and 2.10 % (``signoff sim`` of the supply bench in the tree committed as
228db7a), so the listed figure is still the first run's.

Because the one generator feeds the row lines of all 32 pixels, its VSOURCE and VCASC carry the
charge of 32 pixels switching together in settle and of 31 in supply, as the line of a matrix does
with its 31 neighbours. The tile's benches are therefore decks of 32 real pixels on one set of line
nets, and copy no currents. At tt, VSOURCE moved from 1.895 V to 2.073 V and VCASC from 1.387 V to
1.612 V during the supply run.

vdda_drop_mv is the feed's VDDA less the mean VDDA at the sources of the last pixel's t1, from the
operating point with every pixel ON. The drop at pixel 0 is 6.64 mV at tt, most of it inside the
pixel and its via4 arrays, and the growth from pixel 0 to pixel 31, 8.34 mV, is the strap's alone.
The ladder of section 2, fed with the 32 ON currents of the same run, gives 8.33 mV
(tests/test_tile_drop.py).

The figures of the run of section 1 are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ion_min_ua (pixel 31)
     - 367.01
     - 362.95
     - 369.59
   * - ion_max_ua (pixel 0)
     - 386.32
     - 383.78
     - 388.14
   * - spread_pct
     - 5.00
     - 5.43
     - 4.78
   * - vdda_drop_mv
     - 14.98
     - 14.83
     - 15.09
   * - ioff_na
     - 199.93
     - 199.93
     - 199.93
   * - err_3ns_pct and overshoot_pct (pixel 30)
     - 6.32
     - 15.95
     - 2.19
   * - ion_shift_pct
     - 3.28
     - 3.94
     - 2.09

The 30 Monte Carlo samples at tt give 365.74 µA on average for the last pixel, with a sigma of
1.01 %. On the schematic (``signoff sim -j 2 signoff/column_tile.toml dc --schematic``, same tree),
where the straps have no resistance, every pixel gives 403.98 µA to 405.73 µA over the corners, the
OFF current 199.95 nA and the sigma 1.10 %.

6. Turn-on and switching neighbours along the column
====================================================

The error of the turn-on grows along the column (run of section 1).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Pixel
     - tt
     - ss_cold
     - ff_hot
   * - 0 (at the feed)
     - 3.22 %
     - 9.53 %
     - 1.26 %
   * - 15
     - 5.44 %
     - 13.93 %
     - 1.93 %
   * - 30
     - 6.32 %
     - 15.95 %
     - 2.19 %

Every error is an overshoot. At ss_cold, pixel 30 peaks at 420.9 µA against its final 362.99 µA.
While a pixel is OFF, t7 steers its current into VSS, so VSS at the far end sits up to 196 mV above
the feed with every pixel OFF (section 2) and falls as the pixels turn ON. At the same time the 32
kicks draw about 37 pC through VCORE. To find which strap moves the far pixels, the extracted tile with
the straps of commit 093f039 was run at ss_cold with the resistors of one net scaled by 0.01, on copies
of its settle run folder (scratch runs). The same was done for supply at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Resistors scaled by 0.01
     - settle, ss_cold
     - supply, tt
   * - none
     - 32.08 %
     - 4.24 %
   * - VSS
     - 12.33 %
     - 2.39 %
   * - VCORE
     - 21.90 %
     - 4.42 %
   * - VDDA
     - 33.91 %
     - 4.04 %
   * - VOFF
     - 31.94 %
     - not run
   * - VSS and VCORE
     - 3.26 %
     - not run
   * - VSS, VCORE and VDDA
     - not run
     - 1.33 %

VSS moves the far pixels most, and VCORE next. The first pixel gains as well (3.26 % against 10.23 %
at ss_cold with VSS and VCORE scaled), because the scaled VCORE includes the extracted terminals of t5
(study:pex_contacts in signoff/pending). Both rows need VSS and VCORE at about a hundredth of their
resistance, and supply needs VDDA low as well. The two met5 channels past the anode pads carry VDDA and
VCORE, VSS has no via4 landing (section 2), and met4 is near its 60 % ceiling, so the pixel's rails
bound what the tile can reach.

Four drawings were tried, each a full extraction.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Drawing
     - settle, ss_cold
     - supply, tt / ss_cold / ff_hot
   * - VCORE on 3.2 µm met5 segments between the pads, no strip (24.3 Ω)
     - not run (17.15 % at tt, pixel 31, from the row edge)
     - not run
   * - VCORE strip past the pads (8.64 Ω), commit 093f039
     - 32.08 %
     - 4.24 % / 4.82 % / 3.14 %
   * - VSS bus widened on met4 into the margin (30.95 Ω against 62.2 Ω), kept
     - 15.95 %
     - 3.28 % / 3.94 % / 2.09 %
   * - VCORE segments 7 µm wide, VDDA strap 2 µm narrower, not kept
     - 15.08 %
     - 3.25 % / 3.56 % / 2.02 %

The last drawing took the met5 for a wider VCORE from VDDA, so that met5 stays under the kit's 76 %.
It gained 0.9 points of settling and 0.4 points of supply at ss_cold, but it narrows the margin of
on_current_low and meets neither row, so it was not kept. settling, overshoot and supply therefore stay
in signoff/pending with these figures. Meeting them needs a pixel whose rails give VSS and VCORE
landings for met5 straps of their own, or a feed at both ends of the column, which the tile's
specification rules out.

The VDDA strap drawn at half its width (the fault vdda_strap_halved) takes the lowest pixel to 350.43
µA at ss_cold, still above the 345.6 µA of on_current_low, and supply, which it also moves, already
fails, so the fault is not caught and stands in signoff/pending with its figures.

7. Cost
=======

The operating point of the whole tile does not converge by Newton from zero and ends in dynamic gmin
stepping. Up to commit dd9fd80 every bench set noopiter and went there at once, and the tt dc run took
24 s against 33 s with the same figures. Since commit 7a7a3f3 every bench instead sets nodesets at the
tt operating point with every pixel ON (VSOURCE 2.06 V, VCASC 1.54 V, IREF 1.46 V and each anode and
junction at 2.27 V, from the schematic dc run of the clean-clone CI of a630de7), with a pixel that the
bench turns OFF hinted at VOFF, and Newton converges at once. On copies of the run folders of that CI,
the extracted tt dc run took 13.5 s against 21.0 s, its operating point 1.4 s against 5.1 s, the settle
run at tt 26.5 s against 33.8 s and the supply run 68 s against 72 s, one run on one core each. Without
the hints on VSOURCE, VCASC and IREF the operating point took longer than with noopiter (10.6 s). On
the same netlists the hints moved ion by at most 0.012 µA (ion_31_ua at ff_hot, 0.001 µA in one Monte Carlo
sample), err_3ns_pct by 0.005 points at tt and the droop shift of the supply run by 0.002 points,
because the two operating points stop at different places within ngspice's tolerances. The figures of
``signoff run -j 2 signoff/column_tile.toml`` at commit 7a7a3f3 are within 0.003 points and 0.012 µA
of those of the clean-clone CI of dd9fd80, whose drawing is the same. settle starts its transient 2 ns before the edge in place of 10 ns and caps the
step at 100 ps in place of 20 ps. At the three corners, the step of 50 ps with the earlier edge gave
every figure of the first form within 0.01 points, and 100 ps those of 50 ps within 0.02 points
(scratch runs on copies of the run folders of the straps of 093f039 and of the clean-clone CI of
eb8c3f0). supply caps its step at 100 ps, which moved its figure by 0.0003 points at tt, 0.009 at
ss_cold and 0.007 at ff_hot against 50 ps, in 72 s against 105 s for the tt run. The same runs
of two extractions of one drawing differ by up to 0.05 points (section 1 against the CI of
eb8c3f0). Both extractions of the same drawing hold 36,006 resistors of the same total and
10,393 fF, but split into 14,193 and 14,314 capacitors and listed in another order.

``signoff run -j 2 signoff/column_tile.toml``, pinned to 2 cores with taskset, took 22 min 7 s before
these changes and 14 min 39 s after them with the 50 ps cap, in the working trees of section 1 with
other runs on other cores. In the second, signoff reported DRC 32 s, LVS 35 s, extraction 105 s, the
benches 736 s and the fault 141 s, partly side by side. In the clean-clone CI the sign-off took about
15 min 24 s at commit eb8c3f0 (50 ps), about 13 min 50 s at commit a444c04 (100 ps), 13 min 39 s at
commit dd9fd80 and 13 min 27 s with the hints at commit 79728d4, with settling at 15.95 % to 16.00 %
and supply at 3.95 % at ss_cold. With the dc bench on the schematic, which the tile's 15 minutes
(architecture section 10) also hold, the tile took 17 min 18 s at dd9fd80 and 15 min 46 s at 79728d4.
The second run was slower than the first in every step that did not change (extraction 139 s against
100 s), and the same two runs of 7a7a3f3 in the working tree, with no other run on their 2 cores, took
13 min 39 s in all. From commit ee9e810 the tile's configuration also checks and extracts led_bias, so
that the benches take its merged extraction, which added about a minute in the working tree (14 min
11 s for the sign-off). The clean-clone CI of ee9e810 then took 15 min 53 s and 2 min 33 s, 18 min
26 s in all, in a run that was 20 % to 55 % slower than that of dd9fd80 in the blocks that did not
change. The tile's share therefore stands open in signoff/pending (study:tile_ci_share).

Reading the extracted tile takes ngspice 8 s to 12 s before any analysis, against about 1.4 s for
each operating point with the hints. On copies of the tt dc run folder, the reading took 4.1 s without
the 2112 kit device instances, 5.7 s without the 36,006 resistors and 7.2 s without the 14,250
capacitors, against 8.3 s for the whole netlist in the same session, so the devices of the pixel and
its wiring resistors set most of each run's cost. A dc run takes about 20 s, and with the 50 ps cap a settle run took 43 s to 49 s and a
supply run about 110 s, so the 30 Monte Carlo samples of dc take the largest share. The extracted
tile holds 36,006 resistors, 18,082 of them on VSS, and 14,193 capacitors on 10,908 nodes. No node of
it joins only two resistors, and no two resistors join the same pair of nodes, so the netlist offers
no exact reduction.
