==================================
led_pixel sizing study
==================================

The sizing tool takes the pixel and its generator from the first sizes of the equations to the design
point in three steps of its own: characterise, refine and a brute sweep of Ccomp beside the refinement.
The circuit is that of the bias-line study: each pixel drives the gate of t2 from its own node CL, fed
from VCASC through rc and held by ccl against VSS, with cn from CTRL cancelling the drain step of t2,
and t1 at 12 fingers beside a generator of 24 replica copies. Every figure below comes from ngspice 45
with the kit's sky130 models, one thread a run, on the schematic netlists with an ideal IREF, unless a
section says otherwise. The refinement and the sweep add to every transistor the diffusion areas that
the layout writer's extraction gives (section 3.1). Each figure names the command and the committed
file that hold it.

1. Flow
=======

Each step reads the file that the step before it wrote, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 34 40

   * - Command
     - Reads
     - Writes
   * - ``make design``
     - the specification and the LED points
     - design/led_pixel.equations.toml (first sizes)
   * - ``make characterise``
     - first sizes
     - design/characterise.json
   * - ``make refine``
     - first sizes, characterisation
     - design/led_pixel.refine.json, design/led_pixel.toml, then cells/ and benches/
   * - ``make sweep``
     - design point, characterisation
     - benches/ccomp_sweep.sp, design/ccomp_sweep.json
   * - ``make benchmark``
     - first sizes, characterisation
     - design/led_pixel.benchmark.json

None of these runs in ``make check``. CI rebuilds from the committed design point, and the tests hold the
design point, the netlists, the refinement record, the sweep and the benchmark record together. The run
folders go under build/ unless ``RUNS=folder`` is given to make. The characterisation and the benchmark
come from their runs with ``RUNS=/work/scratch/sizing``, and the refinement and the sweep from
``python3 -m scout_pixel refine --runs /work/scratch/s14/refine`` and ``python3 -m scout_pixel sweep
--runs /work/scratch/s14/sweep`` at commit 805c48d with the crossings of section 3.2 added (committed as
be007b2), on a machine shared with other sign-off runs.

Models come from the corner's section of libs.tech/combined/sky130.lib.spice. One reader, in the tool's
spice module, expands the section into its .param and .include lines, following any .lib line inside it.
A corner with res and cap high or low takes the lines that the hh or ll section changes against tt, so
ss_cold reads the ss devices with the resistors and capacitors of hh, which is the header that signoff
writes. The batches, the characterisation, the sweep and the 32-pixel supply test all use this reader.

2. Characterisation
===================

The characterisation measures the first sizes at the three corners of the limits file. Ccomp is one kit
device with its gate on node A and its diffusions and n-well on node B, swept from 0.9 V to 2.7 V in 0.1 V
steps with a 1 MHz AC source. t1 and t2 are biased at 384 µA with their planned source-drain voltages
(0.50 V and 0.51 V, t2's n-well 0.5 V above its source). The saturation voltage is the model's own vdsat
at that point, and Cgd is the gate current for an AC drain voltage. cn is the MIM of the first sizes with
an AC source across it. The table gives the results of ``make characterise`` (design/characterise.json)
beside the hand figures of the tests.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 30

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Hand figure
   * - Ccomp at 0.9 V, fF
     - 635.4
     - 637.9
     - 632.5
     - Cox·W·L = 2.939 fF/µm² × 231 µm² = 678.9 fF
   * - Ccomp at 2.7 V, fF
     - 661.1
     - 662.6
     - 659.7
     - as above
   * - t1 Vdsat, mV
     - 214
     - 181
     - 237
     - square-law overdrive, within 35 %
   * - t1 Cgd, fF
     - 25.5
     - 24.5
     - 26.5
     - cgdo·W = 0.194 fF/µm × 120 µm = 23.3 fF
   * - t2 Vdsat, mV
     - 190
     - 161
     - 211
     - square-law overdrive, within 35 %
   * - t2 Cgd, fF
     - 38.2
     - 36.7
     - 39.7
     - 0.216 fF/µm × 180 µm = 38.9 fF
   * - cn, fF
     - 60.1
     - 69.3
     - 51.6
     - 2 fF/µm² × (5.33 µm + 0.15 µm)² = 60.1 fF
   * - cn over t2 Cgd
     - 1.57
     - 1.89
     - 1.30
     - 1.54 by the formula of section 3.1

The accumulation capacitance stays within 4 % over the swing and within 1 % over the corners. The mean
over the swing at tt, 2.81 fF/µm², converts Ccomp's length to capacitance everywhere below. At 12
fingers t1 has less than half the gate-drain capacitance of the 26-finger t1 before the bias-line
remedy (55.3 fF at tt in the characterisation of the first study, commit 78031b1). cn follows the cap corner of the MIM and t2's overlap follows its oxide, so
their ratio moves from about 1.3 at ff_hot to about 1.9 at ss_cold. The formula of section 3.1 keeps
the ratio fixed at each corner as t2 changes, and cannot remove this spread.

3. Refinement
=============

3.1 Search
----------

The refinement varies the entries below. Finger counts stay as the equations set them, so the netlist
keeps its instance counts, and the generator's replicas follow t1 and t2. t1 keeps its 12 fingers and
its finger width stays at most 10 µm, because its gate-drain capacitance carries every neighbour's
turn-off onto VSOURCE and the supply bench is not in the cost. cn is not a variable. It follows the
width of t2 by the equations' neutraliser formula: cn = 1.543 × 0.216 fF/µm × W2, drawn as a square MIM
of side √(cn / 2 fF/µm²) - 0.15 µm. The factor 1.543 is the ratio that the bias-line study drew (60 fF
against 180 µm of t2), of which 2.3 V / 1.8 V = 1.28 is the drain step over the CTRL step. In the batch
decks the side of cn is a parameter expression of t2's finger width, so it moves with every alterparam.
The table gives the range, the first size and the chosen value of each entry, sizes in µm and IREF in µA.

.. list-table::
   :header-rows: 1
   :widths: 14 30 12 12 16 16

   * - Entry
     - Device
     - Low
     - High
     - First size
     - Chosen
   * - t1_w
     - t1 finger width (12 fingers)
     - 4
     - 10
     - 10
     - 7.8
   * - t1_l
     - t1 length
     - 0.5
     - 1.5
     - 0.5
     - 0.5
   * - t2_w
     - t2 finger width (18 fingers)
     - 4
     - 14
     - 10
     - 11.25
   * - t2_l
     - t2 length
     - 0.5
     - 1.2
     - 0.5
     - 0.5
   * - t3_w
     - t3 finger width
     - 4
     - 12
     - 10
     - 8.55
   * - ccomp_l
     - Ccomp length
     - 5.4
     - 15.52
     - 11.55
     - 11.5
   * - mpcasc_w
     - mp_casc finger width
     - 5
     - 25
     - 10.36
     - 10.75
   * - iref_ua
     - reference current, µA
     - 360
     - 440
     - 390.8
     - 405.8

Ccomp's range is 0.5 × 607 fF (Ccomp0 at 1.89 V) to 1.3 × 671 fF (Ccomp0 at 1.71 V), over the
characterised 2.81 fF/µm². IREF is set to 0.1 µA and the sizes to 0.05 µm.

The search is scipy's differential evolution with a fixed seed and a fixed count of candidates: seed
20240611, 32 candidates a batch and 51 batches (1632 candidates). The count of batches
was cut from the 81 of the first study so that the run fitted its time. Every candidate is first planned
by the layout writer, which draws nothing and takes milliseconds. A candidate that the writer cannot
place is given the cost of a failed simulation and is never simulated. 814 candidates of the
search and its last two steps were of that kind, and 0 of the others failed to simulate. The best candidate's
128 grid neighbours (every combination of the grid points below and above each size) are then
run, and the cheapest is kept, so that rounding cannot give away a margin. Because the drawn area does not
change with Ccomp's length inside the range, a last step runs 16 shorter lengths of Ccomp with every
other value held, and keeps the cheapest that still holds every row.

Each batch runs one ngspice process for each corner and crossing of section 3.2, five in all, at most
two at a time. A process loads the models
once and steps through the batch with alterparam and reset. Each candidate gets the ON operating point of
the near pixel and of the far pixel (VDDA 5.3 mV lower), two operating points at the droop (VDDA 3.135 V
at generator and pixel, IREF scaled so that the pixel carries 422.4 µA), and the settle transient twice:
OFF for 10 ns, then CTRL falls and stays low for 15 ns, once for the pixel alone and once at a row edge,
where the pixel's own currents into VSOURCE and VCASC are drawn 31 more times from the lines, as in the
settle bench. err_3ns_pct, overshoot_pct and the peak of node A are the worse of the two cases, measured
as the settle bench defines them against the near pixel's operating-point current of the same deck.

Identical kit devices in parallel are one instance with m = count in the batch and sweep decks. They share
every node and every parameter, so it is the same circuit with far fewer instances to expand at each reset.
The chosen point is run on both netlists at every corner, and the refinement stops if any figure differs
by more than its tolerance. At the chosen point the largest difference between the two was 1.5e-08
in any figure and corner (design/led_pixel.refine.json, merged_against_full).

3.2 Rows and margins
--------------------

The cost holds each row below at every corner with the margin shown, and then minimises the pixel's area
as the layout writer plans it. A candidate that misses a margin costs one plus the scaled shortfall on top
of its area, so that any candidate that holds every row costs less than any that does not. The drawn area
moves only when a row or a band of the floorplan grows, so a term of 0.1 × the gate area of the pixel with
Ccomp over its starting value breaks the ties. The OFF row is not in the cost, because its margin belongs
to the LED model.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Row
     - Held
     - Margin
   * - on_current
     - near and far ON current, less 3.4 % for the wiring, between 345.6 µA and 422.4 µA
     - 2 % of each limit
   * - settling
     - err_3ns_pct under 10 %, alone and at a row edge
     - 2 points (8 %)
   * - overshoot
     - overshoot_pct under 10 %, alone and at a row edge
     - 2 points (8 %)
   * - kick (finding 5)
     - peak of node A after CTRL falls below VDDA minus t1's Vdsat at the ON point
     - 25 mV
   * - t2 at the droop
     - t2's VSD above its Vdsat at VDDA 3.135 V and 422.4 µA
     - 25 mV
   * - mismatch (tt)
     - (2/Vov)·√(σ1² + σ1²/24) of the equations, with the candidate's own Vov and gate area
     - none, the 1.5 % budget itself
   * - area (tt)
     - the layout writer's floorplan under 1200 µm²
     - none, the floorplan is the drawing

The schematic has no wiring, while the extracted pixel loses about 3.4 % of its ON current to its own
VDDA wiring (about 5 mV over 13 Ω) and the far pixel another 3.5 % to the 5.3 mV strap. The batch already
runs the far pixel 5.3 mV down, so the ON row takes both schematic currents times 0.966 and holds them
2 % inside the row. IREF is a variable of the search, and since it moves the current and not the area, a
further term of 0.05 × the distance of the middle of that spread over the three sign-off corners from
384 µA, in units of the row's half-width (38.4 µA), centres the ON current. The chosen
point sits 0.008 of a half-width from the middle.

The cost also holds the settling and overshoot rows, with the same 2 points of margin, at two crossings of
the operating range that the sign-off corners leave out. The crossings study (section 1) found settling at
13.49 % on the extracted pixel of the bias-line remedy at ff_hot_rclow_3135_1710 (ff devices at 85 °C,
resistors and capacitors low, VDDA 3.135 V, VCORE 1.71 V), where the kick is smallest against the charge
that the fast devices need, and the largest overshoot at ss_cold_rchigh_3300_1890 (ss devices at -40 °C,
resistors and capacitors high, VDDA 3.3 V, VCORE 1.89 V), where the kick is largest. The two bound Ccomp
from both sides. The other rows are not held at the crossings, and the crossings do not enter the centring
term. The search found its first candidate that held every row in batch 45 of 51. A first Ccomp sweep of
the earlier refined point (Ccomp at 10.55 µm, a scratch run on the schematic at six crossings and at tt and
ss_cold) showed
why: with both crossings under 8 %, Ccomp's length must lie between about 11.5 µm and 11.75 µm, one
fortieth of its range.

3.3 Result
----------

The table gives the margin of every row of the chosen point at each corner and crossing, from the full
netlist, as written by ``make refine`` (design/led_pixel.refine.json). A positive margin is held. The
first sizes, which are the design point of the bias-line remedy, missed the t2 row at ff_hot by 6 mV and
the settling row at ff_hot_rclow_3135_1710 by 3.25 points in the same batch (the first candidate of the
run).

The crossings are written ff_low_3135_1710 for ff_hot_rclow_3135_1710 and ss_high_3300_1890 for
ss_cold_rchigh_3300_1890 in the tables.

.. list-table::
   :header-rows: 1
   :widths: 20 10 14 14 14 14 14

   * - Row
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - ff_low_3135_1710
     - ss_high_3300_1890
   * - on_current
     - µA
     - 22.9
     - 23.7
     - 22.0
     - not held
     - not held
   * - settling
     - points
     - 5.96
     - 5.40
     - 4.39
     - 0.20
     - 5.35
   * - overshoot
     - points
     - 8.00
     - 4.83
     - 7.99
     - 7.94
     - 2.61
   * - kick
     - mV
     - 70.6
     - 116.8
     - 25.9
     - not held
     - not held
   * - t2_droop
     - mV
     - 89.7
     - 206.5
     - 1.2
     - not held
     - not held
   * - mismatch
     - points
     - 0.31
     - at tt only
     - at tt only
     - at tt only
     - at tt only
   * - area
     - µm²
     - 51.7
     - at tt only
     - at tt only
     - at tt only
     - at tt only

The figures behind the margins are these. At the crossings the tool ran every figure, and only the two
settle rows enter the cost.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ff_low_3135_1710
     - ss_high_3300_1890
   * - ON current, near pixel, µA
     - 404.8
     - 404.0
     - 405.7
     - 403.4
     - 404.0
   * - ON current, far pixel, µA
     - 392.1
     - 389.9
     - 393.7
     - 391.5
     - 389.9
   * - the same less 3.4 % of wiring, near and far, µA
     - 391.0, 378.8
     - 390.2, 376.7
     - 391.9, 380.3
     - 389.7, 378.2
     - 390.2, 376.7
   * - err_3ns_pct, worse case, %
     - 2.04
     - 2.60
     - 3.61
     - 7.80
     - 2.65
   * - err_3ns_pct at the row edge, %
     - 1.54
     - 2.60
     - 3.29
     - 7.73
     - 2.65
   * - overshoot_pct, worse case, %
     - 0.00
     - 3.17
     - 0.01
     - 0.06
     - 5.39
   * - peak of node A, V
     - 2.958
     - 2.946
     - 2.978
     - 2.781
     - 2.978
   * - t1 Vdsat, mV
     - 247
     - 212
     - 271
     - 271
     - 212
   * - t1 VSD at the ON point, mV
     - 503
     - 424
     - 564
     - 554
     - 424
   * - t2 VSD at the droop, mV
     - 310
     - 392
     - 251
     - 250
     - 392
   * - t2 Vdsat at the droop, mV
     - 196
     - 161
     - 225
     - 224
     - 161

The planned area of the pixel falls from 1177.6 µm² at the first sizes to 1148.3 µm², and its gate area
with Ccomp from 462.9 µm² to 449.9 µm². The narrower t1 makes the upper row of the ring band lower,
which is where the area is saved. IREF rises so that the extracted ON current, after the wiring loss,
lands near 384 µA at every corner. The t2 row at ff_hot (1.2 mV) and the mismatch budget (0.31 points)
end nearest their margins, and the settling row at ff_hot_rclow_3135_1710 holds 7.80 % against the 8 %
bar. The kick row keeps 25.9 mV of margin at ff_hot, where the first sizes kept 36.9 mV in the first
candidate of the run.

The refinement before the crossings were held (commit 35a862f) chose t1 at 8.5 µm fingers, t2 at
10.25 µm, Ccomp at 10.55 µm and IREF at 404.5 µA, for 1139 µm². The scratch sweep named in section 3.2
gave that point 12.85 % at ff_hot_rclow_3135_1710 on the schematic, and its supply row on its
extracted netlists gave 1.63 %, 2.00 % and 1.34 % at tt, ss_cold and ff_hot (``signoff sim
signoff/led_pixel.toml supply --corner C -j 1`` at commit 805c48d, one run a corner), which holds
ss_cold by 0.0006 points.

4. Ccomp
========

The chosen Ccomp is set beside the reference's figures below. The reference's ratio is reported only and
is never a pass mark.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Over Ccomp0
   * - reference, 6 × 85 fF × 2.25 V / 1.2 V
     - 956.25 fF
     - 1.500
   * - Ccomp0, the same charge over VCORE = 1.8 V
     - 637.5 fF
     - 1.000
   * - chosen, 10 µm × 11.5 µm × 2 at 2.81 fF/µm²
     - 646.3 fF
     - 1.014
   * - reference's tuned ratio, 860 fF / 960 fF
     - 
     - 0.896

The chosen Ccomp lies 1.4 % above Ccomp0. t1 charges the LED during the 3 ns as well, as it does in
the reference, which alone would put Ccomp below Ccomp0 (the refinement without the crossings chose
0.930 × Ccomp0 at 10.55 µm). The under-kick at ff_hot_rclow_3135_1710 pulls it up, and the overkick at
ss_cold_rchigh_3300_1890 holds it from above.

5. Brute Ccomp sweep
====================

benches/ccomp_sweep.sp is one plain deck, rendered from its template with the design point's other sizes
and committed. It holds no models and no standard cell. ``make sweep`` puts each corner's model lines and
the logic cell in front and runs it, and a .control loop steps Ccomp's length with alterparam and reset,
with no Python in the loop. For every length it runs the pixel alone and at a row edge and prints the worse
err_3ns_pct and overshoot_pct, measured by ngspice's meas over the same window as the refinement. The best
point is the shortest length whose two figures are under 8 % at every corner, which is the refinement's
own rule for Ccomp, at the three sign-off corners and the two crossings of section 3.2. The centred
point has the least worst-case figure. The table gives a part of the sweep of ``make sweep``
(design/ccomp_sweep.json), which runs 5.25 µm to 15.75 µm in 0.25 µm steps (14.1 fF a step), with the
crossings written as in section 3.3.

.. list-table::
   :header-rows: 1
   :widths: 10 10 16 16 16 16 16

   * - Length, µm
     - Ccomp, fF
     - tt err / over, %
     - ss_cold err / over, %
     - ff_hot err / over, %
     - ff_low_3135_1710 err / over, %
     - ss_high_3300_1890 err / over, %
   * - 10.75
     - 604.1
     - 5.40 / 0.00
     - 1.64 / 0.00
     - 6.84 / 0.02
     - 11.53 / 0.07
     - 0.79 / 0.00
   * - 11
     - 618.2
     - 4.26 / 0.00
     - 0.36 / 0.15
     - 5.74 / 0.02
     - 10.26 / 0.06
     - 0.62 / 0.85
   * - 11.25
     - 632.2
     - 3.14 / 0.00
     - 1.32 / 1.38
     - 4.66 / 0.01
     - 9.01 / 0.06
     - 1.64 / 2.87
   * - 11.5
     - 646.3
     - 2.04 / 0.00
     - 2.60 / 3.17
     - 3.62 / 0.01
     - 7.79 / 0.06
     - 2.65 / 5.40
   * - 11.75
     - 660.4
     - 0.97 / 0.00
     - 3.88 / 5.34
     - 2.60 / 0.00
     - 6.59 / 0.06
     - 3.65 / 8.32
   * - 12
     - 674.4
     - 0.61 / 0.64
     - 5.16 / 7.76
     - 1.61 / 0.00
     - 5.42 / 0.06
     - 4.63 / 11.45
   * - 12.25
     - 688.5
     - 1.66 / 2.12
     - 6.43 / 10.42
     - 0.64 / 0.00
     - 4.27 / 0.05
     - 5.61 / 14.77

The refinement chose 11.5 µm, and the sweep's best point is 11.5 µm, which is also its centred point.
It is the only length of the sweep that holds the 8 % bar everywhere: at 11.25 µm the crossing
ff_hot_rclow_3135_1710 reads 9.01 %, and at 11.75 µm the overshoot at ss_cold_rchigh_3300_1890 reads
8.32 %. The deck also runs the chosen length itself, and its err_3ns_pct there (2.04 %,
2.60 %, 3.62 %, 7.79 % and 2.65 % in the order of the table) agrees with the
refinement's own measure (2.04 %, 2.60 %, 3.61 %, 7.80 % and 2.65 %) within 0.01 point. Below 11 µm the
kick falls short, most at the crossing with ff devices and VCORE at 1.71 V, and above 11.5 µm it
overshoots, most at ss_cold_rchigh_3300_1890.

6. Run time
===========

The refinement of ``make refine`` ran 4820 candidate simulations (a candidate at one corner or
crossing, both settle cases included) in 275 ngspice runs, each of which loaded the models once, for 52.4
minutes of ngspice time at one thread a run: 92 simulations per core-minute on the shared machine,
against 105 for the refinement without the crossings (commit 35a862f). Its 51 batches took 25.3 minutes
of wall time at two runs at a time, beside three extracted supply runs on the same 8 cores.

``make benchmark`` (design/led_pixel.benchmark.json) runs the same 8 candidates at tt three ways, one
after the other, and compares their figures. The table gives the times of that run.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Way
     - Time, s
     - Naive over this
   * - the tool's batch: one ngspice run, models from the expanded section, merged netlist
     - 3.3
     - 169.0
   * - the same batch on the full netlist
     - 342.6
     - 1.6
   * - naive: one ngspice run a candidate, models through .lib, full netlist
     - 555.9
     - 1.0

The tool's batch is 169 times faster than the naive loop, against a bar of 5. With 24 replica copies
the full netlist of led_bias holds 926 kit instances, and a reset expands every one of them again, so the batch on the full netlist gains little over reloading the models. Merging the parallel
devices gives most of the ratio. The largest difference in any figure between the naive loop and either
batch was 2.2e-08.

7. Drawn point
==============

This section keeps the run that chose the point. The figures of the signed-off point, before and
after extraction at every corner, are given in the datasheet of led_pixel and led_bias.

The chosen point was drawn by ``make layout`` and signed off whole by ``signoff run
signoff/led_pixel.toml`` (signoff 1.6c, commit be007b2, started 04:28 UTC on 2026-12-23 beside the
crossings run, 8 shared cores). DRC, LVS and extraction passed for both cells, and the pixel measures
30.83 µm × 37.245 µm (1148.3 µm²), as the floorplan of the refinement planned. The table gives the
extracted figures at each corner beside the equation point's extracted figures at tt, ss_cold and
ff_hot from its full run (bias-line study, section 7.4, commit 3096c27).

.. list-table::
   :header-rows: 1
   :widths: 26 11 11 11 15 26

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Equation point, tt / ss_cold / ff_hot
   * - on_current, far pixel (µA)
     - 375.38
     - 371.84
     - 377.71
     - 345.6 to 422.4
     - 359.57 / 355.86 / 362.14
   * - on_current, near pixel (µA)
     - 387.26
     - 384.79
     - 389.05
     - 345.6 to 422.4
     - 
   * - off_current (nA)
     - 199.94
     - 199.94
     - 199.93
     - at most 200
     - 199.94 at ss_cold
   * - settling, worse case (%)
     - 2.73
     - 9.23
     - 1.47
     - at most 10
     - 2.18 / 6.29 / 4.92
   * - overshoot, worse case (%)
     - 2.73
     - 9.23
     - 0.75
     - at most 10
     - 1.19 / 6.29 / 0.25
   * - supply (%)
     - 1.58
     - 1.96
     - 1.28
     - at most 2
     - 1.62 / 1.99 / 1.63
   * - power_up (nA)
     - 298.71
     - 357.47
     - 293.07
     - at most 200
     - 299.85 / 346.95 / 297.47
   * - mismatch, sigma/mean of 30 samples (%)
     - 1.09
     - 
     - 
     - at most 2
     - 1.07
   * - area (µm²)
     - 1148.3
     - 
     - 
     - at most 1200
     - 1177.6

Every row of the specification is met except power_up, which stands in signoff/pending as before. Against
the equation point the refined point holds more margin on the ON current (26.2 µA above the lower limit
against 10.3 µA), on the supply row at every corner and on the area, and about the same on mismatch and
OFF current. It holds less on overshoot at every corner and on settling at tt and ss_cold: 9.23 % at
ss_cold against 6.29 %. The refinement's batch deck gave 3.17 % overshoot at ss_cold for this point, so
extraction added 6.1 points of overkick there. It did about as much to the two other points that were
extracted: the equation point overshot by 0.59 % in the first candidate of the run and by 6.29 %
extracted, and the refinement without the crossings (commit 35a862f) turned an under-kick of 3.05 %
into an overshoot of 2.36 %, a shift of 5.4 points. At ss_cold the extracted pixel thus kicks 5.4 to
6.1 points harder than the batch decks, at all three points, while at ff_hot the shift lies between
-0.6 and +2.1 points. Sections 7.1 and 7.2 place the cause in the extracted resistance of the kick path,
which comes from how the extraction models the p-diffusion of t5 (design review finding 24). The
batch decks do not carry it, so the done mark of the sizing, more margin on every binding row at every
corner after extraction, is not reached; signoff/pending says so under study:refinement.

The faults were run in the same sign-off. ccomp_halved gave 44.80 % to 50.93 % settling error, and
anode_short and guard_ring_open were caught. t1_narrowed gave 183.7 µA to 184.4 µA, but its layout was
not the narrowed point: with t1 at 5.46 µm fingers the writer placed rc's upper head on the VSOURCE bus,
which shorted CL to VSOURCE, and raised the ring so far that the COL pad came within 0.14 µm of the
ROW_PREV bus (LVS and DRC rule m3.2 failed on a copy). The writer now lifts a short t1 in
its row until rc's head clears the bus, which leaves the design point's layout unchanged in every line of
its Tcl. Drawn so, the patched copy was DRC and LVS clean and gave 272.86 µA, 268.50 µA and 276.95 µA at
tt, ss_cold and ff_hot extracted (``signoff sim signoff/led_pixel.toml dc --corner C --samples 0``),
against 283.82 µA on the schematic at tt and about 270 µA from the width ratio (0.7 × 384 µA).

7.1 Kick after extraction
-------------------------

Scratch runs at ss_cold split the 6-point shift of the pixel-alone case on copies of the decks: the
batch deck of the chosen point, the settle bench on the schematic, and the settle bench on the cells
extracted from the layout of commit be007b2. Each changes one thing. The figures are err_3ns_pct and
overshoot_pct of the pixel alone, in percent, read with the refinement's measure; the wiring
resistors of the extracted pixel were shorted with 1 mΩ where the table says so, and the added
resistors of the schematic rows are ideal resistors of the scratch decks only.

.. list-table::
   :header-rows: 1
   :widths: 64 18 18

   * - Deck at ss_cold, pixel alone
     - err_3ns_pct
     - overshoot_pct
   * - batch deck (schematic with the diffusion areas)
     - 2.17
     - 2.65
   * - batch deck without the diffusion areas
     - 4.36
     - 7.88
   * - settle bench, schematic (no diffusion areas)
     - 4.29
     - 7.83
   * - settle bench, schematic, with the batch's diffusion areas
     - 2.13
     - 2.59
   * - the same with 50 Ω in each t5 source and drain (23 Ω on t6)
     - 3.56
     - 4.39
   * - the same with 200 Ω (95 Ω on t6)
     - 8.08
     - 9.37
   * - settle bench, extracted
     - 8.81
     - 8.81
   * - extracted, every wiring resistor of the pixel shorted
     - 0.77
     - 0.77
   * - extracted, the wiring resistors of VCORE and node B shorted
     - 2.04
     - 2.04
   * - extracted, only the wiring resistors of VCORE and node B kept
     - 7.55
     - 7.55
   * - extracted, the generator's schematic in place of its extraction
     - 8.80
     - 8.80
   * - extracted, the wiring capacitance of the pixel removed
     - 10.14
     - 10.56

The batch deck and the schematic bench differ only by the diffusion areas, which lower the overshoot by
about 5 points. The extracted pixel differs from both by its wiring resistance in the kick path: about
196 Ω to 225 Ω from the VCORE port to each of the two t5 sources, and about 199 Ω from the t5 drains to
the Ccomp terminals on node B. Node B then rises from 10 % to 90 % in 1.58 ns instead of 1.20 ns, the
junction current peaks about 3.1 ns after CTRL, and err_3ns_pct equals the overshoot. The extracted
generator and the wiring of VSOURCE and CL change the figure by less than 0.2 points. The same runs show
that the extracted VDDA wiring at the t1 sources, about 16 Ω, lowers the ON current from 403.0 µA to
384.8 µA at ss_cold and hides about 1.3 points of overshoot.

7.2 Contacts of the kick path
-----------------------------

The met1 from the VCORE via stack over the n-tap to the t5 source stripes is continuous, so the 200 Ω
had to lie in the devices. Small test layouts drawn with the same kit generator calls as the pixel, each
written to GDS and extracted by a copy of signoff's own Magic script (scratch runs under
/work/scratch/kickr, with copies of the technology file in which one resistance at a time was set to
1 mΩ), placed them in the p-diffusion contacts. The technology file gives 585 Ω a contact cut on
p-diffusion. The table gives the resistance from the met1 port to the device terminal of one stripe.

.. list-table::
   :header-rows: 1
   :widths: 60 16 24

   * - Test layout
     - Drawn cuts
     - Port to terminal (Ω)
   * - pfet_01v8 w = 5 µm, one finger, as t5
     - 14
     - 195.5
   * - the same at w = 5.25 µm
     - 15
     - 46.6
   * - the same at w = 4.5 µm
     - 13
     - 53.5
   * - w = 5 µm with a second contact column outside the stripe
     - 28
     - 34.7
   * - pfet_g5v0d10v5 w = 10 µm, l = 11.5 µm, two fingers, as Ccomp
     - 29
     - 15.2 to 34.4

The review of issue 18 measured the cause. Magic's resistance extraction puts each source or drain
terminal at one point on the gate edge and carries the current along the stripe through p-diffusion.
With signoff's own Magic commands a pfet_01v8 of 14 cuts extracts at about 196 Ω whatever its width,
15 cuts at about 47 Ω and 13 cuts at 53 Ω, from w = 1.25 µm to 10 µm, and an m2 strap over every cut
changed nothing. The 14 drawn cuts in parallel would give about 42 Ω, so the extraction's 196 Ω a t5
branch is not the resistance of the drawn cuts, and signoff/pending lists it as a tool row
(study:pex_contacts). The design is not redrawn to an odd count of cuts to pass the extraction. A
second contact column on each t5 stripe gave 34.9 Ω a VCORE branch and 31.2 Ω from both t5 drains to
Ccomp in a cut-out of the kick path, but it needs about 1.4 µm more width beside Ccomp, and Magic's DRC
on the cut-out put the t5 n-well 1.67 µm from the Ccomp n-well against the 2 µm of rule nwell.8, so it
was not drawn in the pixel.

8. Limits of the study
======================

The study holds the rows that one pixel's turn-on and its operating points can judge. The items below
are outside it.

* The supply, power-up and alternation rows are not in the cost. t1 is held at or below the gate-drain
  capacitance of the bias-line remedy and cn follows t2, so the refinement does not add to the coupling
  that the supply row measures, but no supply figure of the search exists. The sign-off run of section 7
  is the only supply figure of the chosen point.
* The wiring loss of 3.4 % is one figure from the extraction of the bias-line remedy, applied at every
  corner. The diffusion areas are those of the layout writer's drawing. Wiring capacitance, the n-well of
  Ccomp on node B and the extracted resistance are not in the decks, so the extracted figures differ
  (section 7). The kick is where they differ most: the extracted pixel overshoots 6.1 points more than
  the batch deck at ss_cold and 5.8 points more at ss_cold_rchigh_3300_1890. The cause is the extracted
  resistance of about 200 Ω in each branch of the kick path, which comes from how the extraction models
  the p-diffusion of t5 (sections 7.1 and 7.2, design review finding 24). The batch decks do not carry
  it, so the Ccomp that the refinement centres on its decks is not the centre of the extracted window,
  and the crossing ss_cold_rchigh_3300_1890 misses after extraction (crossings study, section 7).
* The crossings hold only the settle rows, and only the two crossings that the crossings study of the
  bias-line remedy found nearest the limit. The other 38 crossings are judged after extraction only.
* The search is a fixed count of candidates, cut to fit its time. The point is a good one rather than the
  best, and several margins (t2 at the droop at ff_hot, the mismatch budget, settling at
  ff_hot_rclow_3135_1710) end near zero.
* The sign-off run of section 7 took 82 minutes on 8 shared cores, 27 of them for the benches and 55 for
  the faults. With the generator on its merged extraction and KLU, the whole CI of commit ff4b162 took
  7 min 33 s on 2 cores (README section 3), within the 20 minutes of the pixel's share.
