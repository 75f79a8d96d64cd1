==================================
led_pixel sizing study
==================================

The sizing tool takes the pixel and its generator from the first sizes of the equations to the design
point in three steps of its own: characterise, refine and a brute sweep of Ccomp beside the refinement.
Every figure below comes from ngspice 45 with the kit's sky130 models, one thread a run, on the schematic
netlists with an ideal IREF. The refinement and the sweep add to every kit device the diffusion areas that
the layout writer's extraction gives (section 3.1). Each figure names the command and the committed file
that hold it.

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
design point, the netlists, the refinement record, the sweep and the benchmark record together.

Models come from the corner's section of libs.tech/combined/sky130.lib.spice. The tool reads the section
and writes its .param and .include lines into the deck, following any .lib line inside it. A corner with
res and cap high or low takes the lines that the hh or ll section changes against tt, so ss_cold reads the
ss devices with the resistors and capacitors of hh, which is the header that signoff writes.

2. Characterisation
===================

The characterisation measures the first sizes at the three corners of the limits file. Ccomp is one kit
device with its gate on node A and its diffusions and n-well on node B, swept from 0.9 V to 2.7 V in 0.1 V
steps with a 1 MHz AC source. t1 and t2 are biased at 384 µA with their planned source-drain voltages
(0.50 V and 0.51 V, t2's n-well 0.5 V above its source). The saturation voltage is the model's own vdsat
at that point, and Cgd of t1 is the gate current for an AC drain voltage. The table gives the results of
``make characterise`` (design/characterise.json) beside the hand figures of the test.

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
     - 153
     - 129
     - 170
     - square-law Vov 196 mV at tt
   * - t1 Cgd, fF
     - 55.3
     - 53.2
     - 57.5
     - cgdo·W = 0.194 fF/µm × 260 µm = 50.5 fF
   * - t2 Vdsat, mV
     - 190
     - 161
     - 211
     - square-law Vov 235 mV at tt

The accumulation capacitance stays within 4 % over the swing and within 1 % over the corners, at
2.75 fF/µm² to 2.87 fF/µm². The mean over the swing at tt, 2.81 fF/µm², converts Ccomp's length to
capacitance everywhere below. The model's saturation voltage is about 0.8 of the square-law overdrive.
A Cgd of 55 fF with node A falling by about 1.2 V at turn-off moves about 66 fC onto VSOURCE.

3. Refinement
=============

3.1 Search
----------

The refinement varies the entries below. Finger counts stay as the equations set them, so the netlist
keeps its instance counts, and the generator's replicas follow t1 and t2. The search is scipy's
differential evolution with a fixed seed and a fixed count of candidates: seed 20240611, 4 × 7 = 28 candidates a batch, 81 batches and 2268 candidates, none of which failed to simulate (0 failures). The best candidate's 128 neighbours on the 0.05 µm grid (every combination of the grid points below and above each value) are then run, and the cheapest becomes the design point, so that rounding cannot give away a margin.

.. list-table::
   :header-rows: 1
   :widths: 22 22 14 14 14 14

   * - Entry
     - Device
     - Low, µm
     - High, µm
     - First size, µm
     - Chosen, µm
   * - t1_w
     - t1 finger width
     - 4
     - 12
     - 10
     - 5.6
   * - t1_l
     - t1 length
     - 0.5
     - 1.5
     - 0.5
     - 0.5
   * - t2_w
     - t2 finger width
     - 4
     - 14
     - 10
     - 12.85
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
     - 4.2
   * - ccomp_l
     - Ccomp length
     - 5.4
     - 15.52
     - 11.55
     - 9.2
   * - mpcasc_w
     - mp_casc finger width
     - 5
     - 25
     - 10.43
     - 12.1

Ccomp's range is 0.5 × 607 fF (Ccomp0 at 1.89 V) to 1.3 × 671 fF (Ccomp0 at 1.71 V), over the
characterised 2.81 fF/µm². Every figure of section 3.3 comes from the chosen point on the grid.

Each batch runs one ngspice process for each corner, at most two at a time. A process loads the models
once and steps through the batch with alterparam and reset. Each candidate gets the ON operating point
of the near pixel and of the far pixel (VDDA 5.3 mV lower), two operating points at the droop (VDDA
3.135 V at generator and pixel, IREF scaled so that the pixel carries 422.4 µA), and the settle transient:
OFF for 10 ns, then CTRL falls and stays low for 15 ns. err_3ns_pct and overshoot_pct are measured as the
settle bench defines them, against the near pixel's operating-point current of the same deck.

Identical kit devices in parallel (the fingers of one device, and the replica copies of the generator) are
one instance with m = count in the batch decks. They share every node and every parameter, so it is the
same circuit with 25 instances to expand at each reset instead of 289. The chosen point is run on both
netlists at every corner, and the refinement stops if any figure differs by more than its tolerance.
At the chosen point the largest difference between the two was 7.6e-09 in any figure and
corner (design/led_pixel.refine.json, merged_against_full).

The schematic netlists carry no diffusion areas. A scratch run of the first refined point, whose decks had
none either, rose from 8.0 % to 15.1 % of err_3ns_pct at tt once every finger was given the diffusion that the
layout writer's extraction gives (ad = 0.145 µm × W, pd = W + 0.29 µm), so the batch and sweep decks now add
those areas to every kit device of the two cells.

3.2 Rows and margins
--------------------

The cost holds each row below at every corner with the margin shown, and then minimises the gate area of
the pixel with Ccomp. A candidate that misses a margin costs one plus the scaled shortfall on top of its
area, so that any candidate that holds every row costs less than any that does not. The OFF row is not in
the cost, because its margin belongs to the LED model.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Row
     - Held
     - Margin
   * - on_current
     - near and far ON current between 345.6 µA and 422.4 µA
     - 2 % of each limit
   * - settling
     - err_3ns_pct under 10 %
     - 2 points (8 %)
   * - overshoot
     - overshoot_pct under 10 %
     - 2 points (8 %)
   * - kick (finding 5)
     - peak of node A after CTRL falls below VDDA minus t1's Vdsat at the ON point
     - 25 mV
   * - t2 at the droop
     - t2's VSD above its Vdsat at VDDA 3.135 V and 422.4 µA
     - 25 mV
   * - mismatch (tt)
     - (2/Vov)·√(σ1² + σ1²/4) of the equations, with the candidate's own Vov and gate area
     - none, the 1.5 % budget itself

3.3 Result
----------

The table gives the margin of every row of the chosen point at each corner, from the full netlist, as
written by ``make refine`` (design/led_pixel.refine.json). A positive margin is held.

.. list-table::
   :header-rows: 1
   :widths: 28 24 16 16 16

   * - Row
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - on_current
     - µA
     - 20.36
     - 21.15
     - 19.41
   * - settling
     - points
     - 0.86
     - 1.29
     - 1.17
   * - overshoot
     - points
     - 7.61
     - 7.60
     - 7.60
   * - kick
     - mV
     - 22.0
     - 34.3
     - 8.0
   * - t2_droop
     - mV
     - 85.3
     - 198.5
     - 1.5
   * - mismatch
     - points
     - 0.15
     - not run
     - not run

The figures behind the margins are these.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ON current, near pixel, µA
     - 393.6
     - 392.8
     - 394.5
   * - ON current, far pixel, µA
     - 378.0
     - 375.3
     - 379.7
   * - err_3ns_pct, %
     - 7.14
     - 6.71
     - 6.83
   * - overshoot_pct, %
     - 0.39
     - 0.40
     - 0.40
   * - peak of node A, V
     - 3.046
     - 3.062
     - 3.040
   * - t1 Vdsat, mV
     - 207
     - 178
     - 227
   * - t1 VSD at the ON point, mV
     - 470
     - 396
     - 526
   * - t2 VSD at the droop, mV
     - 295
     - 375
     - 237
   * - t2 Vdsat at the droop, mV
     - 184
     - 152
     - 210

The gate area of the pixel with Ccomp falls from 533.0 µm² at the first sizes to 413.8 µm².
The binding rows are those whose margins above are near zero. t1 and t2 end at the minimum length of 0.5 µm.
t1 keeps the mismatch budget through a higher overdrive on a smaller gate, and t3 is narrower than the
equations' 40 mV drop asks, which the t2 row at the droop accepts.

The signoff settle and dc benches were run on the schematic of the chosen point (``signoff sim`` with
``--schematic``, three corners, 30 samples of dc at tt). The pixel alone gave err_3ns_pct of 4.51 %, 3.98 % and
4.51 % and overshoot_pct of 0.40 %, 0.41 % and 0.39 % at tt, ss_cold and ff_hot, below the refinement's own
figures because the schematic has no diffusion areas. The row-edge case gave 53.1 %, 66.7 % and 46.3 % of
err_3ns_pct and up to 9.80 % of overshoot_pct at ss_cold. The ON current was 392.8 µA to 394.6 µA, the OFF
current 199.95 nA and the mismatch sigma 1.19 % of the mean.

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
   * - chosen, 10 µm × 9.2 µm × 2 at 2.81 fF/µm²
     - 517.0 fF
     - 0.811
   * - reference's tuned ratio, 860 fF / 960 fF
     - 
     - 0.896

The chosen Ccomp lies below Ccomp0 because t1 charges the LED during the 3 ns as well, as it does in the
reference, and because the area is minimised once the settling row holds its margin.

5. Brute Ccomp sweep
====================

benches/ccomp_sweep.sp is one plain deck, rendered from its template with the design point's other sizes
and committed. It holds no models and no standard cell. ``make sweep`` puts each corner's model lines and
the logic cell in front and runs it, and a .control loop steps Ccomp's length with alterparam and reset,
with no Python in the loop. It prints err_3ns_pct and overshoot_pct for every length, measured by ngspice's
meas over the same window as the refinement. The best point is the shortest length whose two figures are
under 8 % at every corner, which is the refinement's own rule for Ccomp. The centred point has the least
worst-corner figure. The table gives a part of the sweep of ``make sweep`` (design/ccomp_sweep.json), which
runs 5.25 µm to 15.75 µm in 0.25 µm steps (14.1 fF a step).

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Length, µm
     - Ccomp, fF
     - tt err / over, %
     - ss_cold err / over, %
     - ff_hot err / over, %
     - Point
   * - 8.25
     - 463.7
     - 11.72 / 0.34
     - 11.59 / 0.34
     - 11.17 / 0.34
     - 
   * - 8.5
     - 477.7
     - 10.42 / 0.35
     - 10.22 / 0.35
     - 9.93 / 0.35
     - 
   * - 8.75
     - 491.8
     - 9.19 / 0.36
     - 8.92 / 0.37
     - 8.77 / 0.36
     - 
   * - 9
     - 505.8
     - 8.02 / 0.37
     - 7.67 / 0.38
     - 7.67 / 0.37
     - 
   * - 9.25
     - 519.9
     - 6.93 / 0.39
     - 6.48 / 0.40
     - 6.64 / 0.39
     - best
   * - 9.5
     - 533.9
     - 5.88 / 0.40
     - 5.32 / 0.41
     - 5.67 / 0.40
     - 
   * - 9.75
     - 548.0
     - 4.89 / 0.41
     - 4.22 / 0.43
     - 4.76 / 0.41
     - 
   * - 11
     - 618.2
     - 0.53 / 0.53
     - 0.95 / 0.95
     - 0.83 / 0.50
     - centred

The refinement chose 9.2 µm, 0.05 µm from the sweep's best point of 9.25 µm, which is
within the one step that the test allows. The deck also runs the chosen length itself, and its err_3ns_pct
there (7.15 %, 6.71 % and 6.85 % at tt, ss_cold and ff_hot) agrees with the
refinement's own measure within 0.05 points. The centred point at 11 µm keeps every figure under
0.95 % at every corner for 36 µm² more gate area.

6. Run time
===========

The refinement of ``make refine`` ran 7194 candidate simulations (a candidate at one corner) in
252 ngspice runs, each of which loaded the models once, for 36.0 minutes of ngspice time at
one thread a run: 200 simulations per core-minute. The machine was shared with
other sign-off runs at the time.

``make benchmark`` (design/led_pixel.benchmark.json) runs the same 8 candidates at tt three ways, one
after the other, and compares their figures. The table gives the times of that run.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Way
     - Time, s
     - Naive over this
   * - the tool's batch: one ngspice run, models from the expanded section, merged netlist
     - 2.0
     - 52.8
   * - the same batch on the full netlist
     - 27.8
     - 3.9
   * - naive: one ngspice run a candidate, models through .lib, full netlist
     - 107.9
     - 1.0

The tool's batch is 53 times faster than the naive loop, against a bar of 5. Loading the section's own
files instead of .lib and stepping with alterparam give 3.9 of it, and merging the parallel devices
the rest, because a reset expands every kit instance again. The largest difference in any figure between
the naive loop and either batch was 3e-06.

7. Limits of the study
======================

The study holds the rows that one pixel's turn-on can judge. The items below are outside it.

* The row-edge case of the settle bench, with the pixel's own line currents copied 31 more times, is not in
  the cost. It belongs to the bias-line remedy, and the settling row fails in that case at every size.
* The supply, power-up and alternation rows are not in the cost.
* The diffusion areas are those of the layout writer's extraction of the first sizes. Wiring capacitance,
  the n-well of Ccomp on node B and the extracted resistance are not in the decks, so the extracted
  figures will differ. The settling margin at the chosen point is small, and the refinement should be rerun
  on an extracted view once the layout writer draws the chosen point.
* The search is a fixed count of candidates. Two runs of the same flow with other settings ended at other
  sizes within a few per cent of the same area, so the landscape is flat near the optimum and the point is
  a good one rather than the best.
