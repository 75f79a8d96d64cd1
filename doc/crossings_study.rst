=====================================
led_pixel crossings study
=====================================

1. Result
=========

The locked limits sign off led_pixel and led_bias at three corners only. This study runs the two
shortest benches, dc and settle, on the extracted cells at the crossings that the operating range
allows, and holds each figure against the same limits. The pixel is the one with the local cascode gate
CL (branch remedy, commit ce21826). Section 7 repeats the study on the refined design point of the
sizing study (commit be007b2), whose refinement holds the settle rows at the two crossings that this
run found nearest the limit.

Every row holds at every crossing except settling. ON current stays between 353.67 µA and 362.16 µA
(limit 345.6 µA to 422.4 µA), OFF current at or below 199.952 nA (200 nA), and overshoot at or below
8.04 % (10 %, at ss_cold_rchigh_3300_1890). Settling misses at four crossings, all with ff devices and
VCORE at 1.71 V, a pairing that the sign-off corners never make. The largest error is 13.49 % at
ff_hot_rclow_3135_1710 (85 °C, resistors and capacitors low, both supplies low), one of the crossings
that the study had to hold.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Crossing
     - err_3ns_pct, alone
     - err_3ns_pct, row edge
     - Limit
   * - ff_hot_rclow_3135_1710
     - 13.31 %
     - 13.49 %
     - 10 %
   * - ff_hot_rclow_3300_1710
     - 11.38 %
     - 11.55 %
     - 10 %
   * - ff_hot_rchigh_3135_1710
     - 10.67 %
     - 10.34 %
     - 10 %
   * - ff_cold_rclow_3135_1710
     - 9.85 %
     - 10.06 %
     - 10 %

The miss is an under-kick, not a ringing. At ff_hot_rclow_3135_1710 the junction current reaches
325 µA of its final 373 µA 3 ns after CTRL crosses VCORE/2 and rises monotonically to it, without
overshoot. The kick charge VCORE·Ccomp is 10 % smaller at 1.71 V than at 1.89 V, and at ff the
error grows from 4.92 % to 11.55 % for that change alone (ff_hot against ff_hot_rclow_3300_1710).
Resistors and capacitors low add about 3 points at ff (8.74 % with them high at the same point), and
the low VDDA about 2 points. The design review's plan, which centres the kick between ss_cold at 1.71 V
and ff_hot at 1.89 V, therefore leaves out the settling worst case, which is ff at the low VCORE.

2. Crossings
============

The operating range is -40 °C to 85 °C, VDDA 3.3 V with the 5 % droop to 3.135 V, and VCORE 1.8 V ±5 %
(1.71 V to 1.89 V). The sign-off corners of the locked limits are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 16 12 12

   * - Corner
     - Devices
     - Temperature
     - Resistors and capacitors
     - VDDA
     - VCORE
   * - tt
     - tt
     - 27 °C
     - nominal
     - 3.3 V
     - 1.8 V
   * - ss_cold
     - ss
     - -40 °C
     - high
     - 3.3 V
     - 1.71 V
   * - ff_hot
     - ff
     - 85 °C
     - low
     - 3.3 V
     - 1.89 V

The study runs these three, then every combination of the range's ends for ss and ff devices, which is
16 crossings for each. A crossing is named PROCESS_TEMPERATURE_rcCORNER_VDDA_VCORE with both supplies in
millivolts, so ff_hot_rclow_3135_1710 is ff devices at 85 °C with resistors and capacitors low, VDDA at
3.135 V and VCORE at 1.71 V. The four crossings that the study must hold at the least are among them, as
the table below shows.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Case
     - Crossing
   * - ss devices, -40 °C, low supplies
     - ss_cold_rchigh_3135_1710 (and ss_cold_rclow_3135_1710)
   * - ff devices, 85 °C, low supplies
     - ff_hot_rclow_3135_1710 (and ff_hot_rchigh_3135_1710)
   * - ff devices with resistors and capacitors high, hot
     - ff_hot_rchigh_3300_1890, and the seven other ff_hot_rchigh crossings
   * - ss devices with resistors and capacitors low, cold
     - ss_cold_rclow_3300_1710, and the seven other ss_cold_rclow crossings

The full grid also holds the cases that a designer would try next. ss devices at 85 °C have the lowest
mobility in t1, t2 and t3 and so the least headroom at 3.135 V. ff devices at -40 °C give the fastest
kick inverter, which is the overshoot case, and the lowest threshold of t4 and t7.

The kit's sf and fs sections move the two device types apart. In sf the PMOS devices are slow
(pfet_01v8 threshold magnitude 37 mV higher and mobility 10 % lower, pfet_g5v0d10v5 80 mV and 10 %) while the NMOS
devices are fast, and fs is the reverse. t5, which lifts node B for the kick, and t1 to t3 are PMOS, so
sf at the low supplies with resistors and capacitors high is the weakest kick and the least headroom,
and fs at the high VCORE with them low is the strongest kick. Each is run at both temperatures, and fs
is run once more at 85 °C with the low supplies, because ff at that point gave the largest settling
error of the grid.

3. Run
======

The figures were made by the study step below, from the project root, after ``make build`` and
``signoff extract signoff/led_pixel.toml led_pixel led_bias``. ``make crossings`` runs the same three
steps. The step is not part of ``make check``.

.. code-block:: text

   python3 -m scout_pixel crossings --reuse --scratch /work/scratch/crossings/run

The conditions of the run are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Netlists
     - build/extracted/led_pixel.spice (Magic, wiring resistance "rc") and build/extracted/led_bias.spice
       (capacitance only), both written by signoff extract from the layouts of commit ce21826; every
       figure of this study comes from them
   * - Benches
     - benches/dc.sp and benches/settle.sp as committed, with the two .include lines of the cells
       pointed at the extracted netlists
   * - Models
     - the corner's section of sky130.lib.spice through its own .include lines, with the resistor and
       capacitor files of the crossing, by the project's runner scout_pixel/spice.py
   * - Simulator
     - ngspice 45, one process for each bench and crossing, two at a time
   * - Figures
     - the bench post scripts of scout_pixel/figures (dc: ion_ua of the near or far pixel; settle: the
       worse of the pixel alone and the row edge); ioff_na and the OFF anode voltage as printed by dc
   * - Results
     - doc/crossings.json, written by the step, with the commit and date of the run of every crossing

The step ran at commit 71fa271 from 22:28 UTC on 2026-12-22 and was restarted at commit 8b6c37a at
23:09 UTC with ``--reuse``, which changed only the skewed crossings. The 18 crossings finished before the
restart were taken from their saved run folders, because their decks were identical in every character,
and doc/crossings.json names the commit and start of the run of each crossing. Both commits carry the
netlists, benches and figure scripts of ce21826 unchanged. ss_cold_rchigh_3300_1710 and
ff_hot_rclow_3300_1890 are the sign-off corners ss_cold and ff_hot under grid names, and gave the same
figures in every digit.

4. Figures
==========

The table below gives the four rows of the dc and settle benches at every crossing, beside their
limits from the locked specification. The settling and overshoot rows take the worse of the pixel alone
and the row edge, and both are given. The node A margin is VDDA less the peak of node A during the kick,
and the OFF anode voltage is that of the dc bench.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15

   * - Row
     - Figure
     - Limit
   * - on_current
     - dc.ion_ua
     - 345.6 µA to 422.4 µA
   * - off_current
     - dc.ioff_na
     - at most 200 nA
   * - settling
     - settle.err_3ns_pct
     - at most 10 %
   * - overshoot
     - settle.overshoot_pct
     - at most 10 %

The figures of every crossing are listed below, with currents in µA and nA, errors in percent, the node A
margin in mV and the OFF anode voltage in mV.

========================  ======  =======  =========  ========  ==========  =========  ========  =========
Crossing                  ion_ua  ioff_na  err alone  err edge  over alone  over edge  A margin  anode off
========================  ======  =======  =========  ========  ==========  =========  ========  =========
tt                        359.57   199.94       2.18      1.78        0.97       1.18       379     -0.093
ss_cold                   355.85   199.94       5.80      6.25        5.80       6.25       365     -0.086
ff_hot                    362.15   199.93       4.92      4.86        0.25       0.13       379     -0.096
ss_cold_rchigh_3135_1710  354.38   199.94       4.64      5.04        4.64       5.04       361     -0.086
ff_hot_rclow_3135_1710    360.28   199.93      13.31     13.49        0.18       0.12       402     -0.107
ff_hot_rchigh_3300_1890   362.15   199.93       2.65      2.10        0.00       0.32       432     -0.096
ss_cold_rclow_3300_1710   355.85   199.94       3.90      3.79        3.90       3.79       318     -0.086
ss_hot_rchigh_3135_1710   360.34   199.91       2.58      2.13        1.77       2.13       452     -0.123
ff_cold_rclow_3300_1890   355.25   199.95       2.51      2.49        0.46       0.33       291     -0.069
ss_cold_rclow_3135_1710   354.38   199.94       3.02      2.88        3.02       2.88       314     -0.086
ss_cold_rclow_3135_1890   354.38   199.95       3.72      3.84        3.72       3.84       286     -0.076
ss_cold_rclow_3300_1890   355.85   199.95       4.81      4.97        4.81       4.97       291     -0.076
ss_cold_rchigh_3135_1890  354.38   199.95       6.04      6.57        6.04       6.57       339     -0.076
ss_cold_rchigh_3300_1710  355.85   199.94       5.80      6.25        5.80       6.25       365     -0.086
ss_cold_rchigh_3300_1890  355.85   199.95       7.45      8.03        7.45       8.04       344     -0.076
ss_hot_rclow_3135_1710    360.34   199.91       5.83      5.80        1.29       1.16       406     -0.123
ss_hot_rclow_3135_1890    360.34   199.93       2.18      2.28        2.18       2.28       374     -0.109
ss_hot_rclow_3300_1710    362.10   199.91       3.65      3.59        2.02       1.95       411     -0.123
ss_hot_rclow_3300_1890    362.10   199.93       3.26      3.45        3.26       3.45       380     -0.109
ss_hot_rchigh_3135_1890   360.34   199.93       3.31      3.81        3.31       3.81       425     -0.109
ss_hot_rchigh_3300_1710   362.10   199.91       2.85      3.36        2.85       3.36       457     -0.123
ss_hot_rchigh_3300_1890   362.10   199.93       4.81      5.52        4.81       5.52       432     -0.109
ff_cold_rclow_3135_1710   353.67   199.95       9.85     10.06        0.25       0.15       311     -0.076
ff_cold_rclow_3135_1890   353.67   199.95       3.90      3.89        0.26       0.13       287     -0.069
ff_cold_rclow_3300_1710   355.25   199.95       8.22      8.42        0.31       0.17       314     -0.076
ff_cold_rchigh_3135_1710  353.67   199.95       6.80      6.55        0.00       0.00       360     -0.076
ff_cold_rchigh_3135_1890  353.67   199.95       1.31      0.95        0.26       0.49       341     -0.069
ff_cold_rchigh_3300_1710  355.25   199.95       5.23      4.95        0.00       0.02       364     -0.076
ff_cold_rchigh_3300_1890  355.25   199.95       0.84      1.16        0.84       1.16       346     -0.069
ff_hot_rclow_3135_1890    360.28   199.93       6.75      6.73        0.13       0.05       373     -0.096
ff_hot_rclow_3300_1710    362.15   199.93      11.38     11.55        0.23       0.12       407     -0.107
ff_hot_rclow_3300_1890    362.15   199.93       4.92      4.86        0.25       0.13       379     -0.096
ff_hot_rchigh_3135_1710   360.28   199.93      10.67     10.34        0.00       0.00       449     -0.107
ff_hot_rchigh_3135_1890   360.28   199.93       4.51      4.09        0.00       0.00       425     -0.096
ff_hot_rchigh_3300_1710   362.15   199.93       8.74      8.33        0.00       0.00       455     -0.107
sf_cold_rchigh_3135_1710  354.26   199.95       2.60      2.89        2.60       2.89       356     -0.074
sf_hot_rchigh_3135_1710   360.50   199.93       7.58      7.19        0.23       0.40       441     -0.105
fs_cold_rclow_3300_1890   355.21   199.95       1.27      1.29        1.27       1.29       298     -0.078
fs_hot_rclow_3300_1890    361.92   199.92       1.69      1.46        0.85       0.90       390     -0.111
fs_hot_rclow_3135_1710    360.06   199.91       8.54      8.52        0.22       0.08       417     -0.127
========================  ======  =======  =========  ========  ==========  =========  ========  =========

5. Rows at the crossings
========================

The worst crossing of each row and its margin to the limit are given below, as the step chose them.

.. list-table::
   :header-rows: 1
   :widths: 18 34 18 18 12

   * - Row
     - Worst crossing
     - Figure
     - Limit
     - State
   * - on_current
     - ff_cold_rclow_3135_1710
     - 353.67 µA
     - 345.6 µA to 422.4 µA
     - met
   * - off_current
     - ff_cold_rclow_3300_1890
     - 199.952 nA
     - at most 200 nA
     - met
   * - settling
     - ff_hot_rclow_3135_1710
     - 13.49 %
     - at most 10 %
     - missed at four crossings
   * - overshoot
     - ss_cold_rchigh_3300_1890
     - 8.04 %
     - at most 10 %
     - met

The ON current moves by less than 9 µA over all 40 runs, because t1 and the replica in led_bias follow
the same process and temperature. The low VDDA lowers it by about 1.5 µA. The OFF current keeps its
margin of about 0.05 nA at every crossing, which belongs to the LED model as the architecture says.
Overshoot is largest at ss with the high VCORE and resistors and capacitors high, and stays below 1.3 %
at every ff and fs crossing. The skewed crossings stay inside the limits, and sf_hot_rchigh_3135_1710
(7.58 %) and fs_hot_rclow_3135_1710 (8.54 %) come closest on settling, both hot at the low supplies.

6. Not covered
==============

The study ran only the dc and settle benches. The supply, alternate, isi and powerup benches and the
mismatch run were not run at the crossings. VDDA above 3.3 V was not run, because the range gives no
tolerance above it. IREF was the ideal 390.8 µA of the benches at every crossing. The study's runner
was compared with signoff's own run for the dc bench at tt only
(``signoff sim signoff/led_pixel.toml dc --corner tt``, extracted netlists, same commit, 2026-12-22),
which gave 359.566 µA, 199.936 nA and -0.092737 mV, the figures of the study's tt run in every
digit. The settle bench was not compared in this run (section 7 compares both).

7. Refined design point
=======================

The sizing study's refinement held settling and overshoot under 8 % at ff_hot_rclow_3135_1710 and
ss_cold_rchigh_3300_1890 on its batch decks, beside the sign-off corners, and chose t1 at 12 × 7.8 µm,
t2 at 18 × 11.25 µm, Ccomp at 11.5 µm and IREF at 405.8 µA (sizing study, section 3). The study step was
run again on that point, with the same crossings and figures, on the cells of commit be007b2 extracted by
``signoff extract signoff/led_pixel.toml led_pixel led_bias``:

.. code-block:: text

   python3 -m scout_pixel crossings --scratch /work/scratch/s14/crossings

It ran from 04:30 UTC on 2026-12-23, two crossings at a time, beside a whole sign-off run of the same
commit, and doc/crossings.json now holds its figures; the run of sections 3 to 5 is that file at commit
366a9ad. Its tt, ss_cold and ff_hot runs gave the figures of signoff's own dc and settle runs of the same
commit to the digits that signoff prints (for example err_3ns_pct 9.2328 % at ss_cold), so the study's
runner agrees with signoff on both benches at this point.

.. list-table::
   :header-rows: 1
   :widths: 18 34 18 18 12

   * - Row
     - Worst crossing
     - Figure
     - Limit
     - State
   * - on_current
     - ff_cold_rclow_3135_1710
     - 369.48 µA
     - 345.6 µA to 422.4 µA
     - met
   * - off_current
     - ff_cold_rclow_3300_1890
     - 199.952 nA
     - at most 200 nA
     - met
   * - settling
     - ss_cold_rchigh_3300_1890
     - 10.57 %
     - at most 10 %
     - missed at one crossing
   * - overshoot
     - ss_cold_rchigh_3300_1890
     - 11.21 %
     - at most 10 %
     - missed at one crossing

The under-kick at ff with VCORE at 1.71 V is gone: ff_hot_rclow_3135_1710 reads 8.69 % against 13.49 %,
and no ff or fs crossing exceeds it. The miss has moved to the other side. At ss_cold_rchigh_3300_1890
(ss devices at -40 °C, resistors and capacitors high, VDDA 3.3 V, VCORE 1.89 V) the kick overshoots
by 11.21 % at the row edge, where the refinement's batch deck gave 5.39 % for the same point.

The committed settle bench on the schematic pixel and generator misses the overshoot row at this
crossing too, and by more than after extraction: overshoot 11.65 % alone and 12.37 % at the row edge,
with settling at 3.69 % and 4.12 % (``signoff sim signoff/led_pixel.toml settle --corner ss_cold --at
vcore=1.89 --schematic`` at commit 3aa3ab8). The same command on the extracted cells gave overshoot
10.68 % and 11.22 % and settling 10.06 % and 10.57 %. The over-kick at ss
devices with VCORE at 1.89 V therefore belongs to the circuit, and the extraction does not cause it.

The extracted pixel overshoots more than the batch deck at every ss crossing: at ss_cold, 9.23 % against
3.17 %. The batch decks carry the diffusion areas of the drawing but not its wiring, and a scratch run of
the ss_cold batch deck with the 17 largest wiring capacitances of the extracted pixel between its nodes
gave 1.91 %, less than without them, so the wiring capacitance alone does not explain the shift. The
shift comes from the wiring resistance of the kick path, most of it the extraction's count of the
p-diffusion contacts of t5 (design review finding 24; sizing study, sections 7.1 and 7.2). The ON current rises by 15 µA to 17 µA against section 5, because the refinement
raised IREF to 405.8 µA.

The figures of every crossing of this run are listed below, in the units of section 4.

========================  ======  =======  =========  ========  ==========  =========  ========  =========
Crossing                  ion_ua  ioff_na  err alone  err edge  over alone  over edge  A margin  anode off
========================  ======  =======  =========  ========  ==========  =========  ========  =========
tt                        375.38   199.94       2.45      2.73        2.45       2.73       396     -0.093
ss_cold                   371.84   199.94       8.81      9.23        8.81       9.23       381     -0.086
ff_hot                    377.71   199.93       1.47      1.43        0.75       0.66       398     -0.096
ss_cold_rchigh_3135_1710  370.26   199.94       7.45      7.83        7.45       7.83       377     -0.086
ff_hot_rclow_3135_1710    375.69   199.93       8.51      8.69        0.25       0.12       419     -0.107
ff_hot_rchigh_3300_1890   377.71   199.93       1.24      1.68        1.24       1.68       453     -0.096
ss_cold_rclow_3300_1710   371.84   199.94       5.92      5.85        5.92       5.85       332     -0.086
ss_hot_rchigh_3135_1710   375.87   199.91       3.87      4.19        3.87       4.19       472     -0.123
ff_cold_rclow_3300_1890   371.15   199.95       1.19      1.11        1.19       1.11       305     -0.069
ss_cold_rclow_3135_1710   370.26   199.94       4.85      4.76        4.85       4.76       328     -0.086
ss_cold_rclow_3135_1890   370.26   199.95       5.75      5.91        5.75       5.91       302     -0.076
ss_cold_rclow_3300_1890   371.84   199.95       7.02      7.21        7.02       7.21       306     -0.076
ss_cold_rchigh_3135_1890  370.26   199.95       8.82      9.29        9.08       9.57       357     -0.076
ss_cold_rchigh_3300_1710  371.84   199.94       8.81      9.23        8.81       9.23       381     -0.086
ss_cold_rchigh_3300_1890  371.84   199.95      10.06     10.57       10.68      11.21       362     -0.076
ss_hot_rclow_3135_1710    375.87   199.91       2.60      2.52        2.60       2.52       425     -0.123
ss_hot_rclow_3135_1890    375.87   199.93       3.90      4.03        3.90       4.03       394     -0.109
ss_hot_rclow_3300_1710    377.80   199.91       3.68      3.64        3.68       3.64       430     -0.123
ss_hot_rclow_3300_1890    377.80   199.93       5.33      5.54        5.33       5.54       400     -0.109
ss_hot_rchigh_3135_1890   375.87   199.93       5.79      6.16        5.79       6.16       448     -0.109
ss_hot_rchigh_3300_1710   377.80   199.91       5.37      5.89        5.37       5.89       478     -0.123
ss_hot_rchigh_3300_1890   377.80   199.93       7.74      8.40        7.76       8.43       454     -0.109
ff_cold_rclow_3135_1710   369.48   199.95       5.80      6.00        0.40       0.18       323     -0.076
ff_cold_rclow_3135_1890   369.48   199.95       1.01      1.02        0.71       0.59       301     -0.069
ff_cold_rclow_3300_1710   371.15   199.95       4.35      4.54        0.57       0.30       327     -0.076
ff_cold_rchigh_3135_1710  369.48   199.95       2.76      2.54        0.26       0.36       375     -0.076
ff_cold_rchigh_3135_1890  369.48   199.95       1.70      1.98        1.70       1.98       358     -0.069
ff_cold_rchigh_3300_1710  371.15   199.95       1.39      1.13        0.69       0.85       379     -0.076
ff_cold_rchigh_3300_1890  371.15   199.95       2.62      2.95        2.62       2.95       363     -0.069
ff_hot_rclow_3135_1890    375.69   199.93       3.15      3.14        0.31       0.17       392     -0.096
ff_hot_rclow_3300_1710    377.71   199.93       6.73      6.90        0.38       0.16       424     -0.107
ff_hot_rclow_3300_1890    377.71   199.93       1.47      1.43        0.75       0.66       398     -0.096
ff_hot_rchigh_3135_1710   375.69   199.93       5.97      5.69        0.00       0.00       469     -0.107
ff_hot_rchigh_3135_1890   375.69   199.93       1.07      0.76        0.30       0.51       447     -0.096
ff_hot_rchigh_3300_1710   377.71   199.93       4.17      3.80        0.01       0.16       474     -0.107
sf_cold_rchigh_3135_1710  370.06   199.95       4.62      4.92        4.62       4.92       370     -0.074
sf_hot_rchigh_3135_1710   375.99   199.93       2.65      2.32        1.27       1.49       460     -0.105
fs_cold_rclow_3300_1890   371.18   199.95       2.75      2.84        2.75       2.84       314     -0.078
fs_hot_rclow_3300_1890    377.51   199.92       2.21      2.33        2.21       2.33       410     -0.111
fs_hot_rclow_3135_1710    375.50   199.91       3.77      3.76        0.58       0.41       436     -0.127
========================  ======  =======  =========  ========  ==========  =========  ========  =========
