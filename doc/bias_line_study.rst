=====================================
led_pixel bias-line study
=====================================

1. Result
=========

The circuit below, called the remedy's point here, was the design point of its time, with t1 at
12 × 10 µm and t2 at 18 × 10 µm. The signed-off design point is the refined point (sizing study,
section 3), which keeps this circuit with t1 at 12 × 7.8 µm and t2 at 18 × 11.25 µm. Drawn and
extracted, the remedy's point meets the supply row (ion_shift_pct at most 2 % with 31 neighbours
switching on both lines and a 5 % VDDA droop) at all three corners, with 1.99 % at ss_cold as its
worst figure, and every other binding row except power_up (section 7). Before
it was drawn, the row was met in the scratch supply deck of section 2 at all three corners: 1.50 %
at tt, 1.50 % at ss_cold and 1.77 % at ff_hot (attempt 4). The project's supply bench (benches/supply.sp,
which arrived while the study ran) gives the figures below for the same circuit.

The project's bench was run as ``signoff sim signoff/led_pixel.toml supply --corner CORNER --schematic``
on the study branch (commit 840ecbc, 2026-12-22, IREF 390.8 µA from the remedy's point).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure of benches/supply.sp
     - tt
     - ss_cold
     - ff_hot
   * - ion_shift_pct
     - 1.16
     - 1.50
     - 1.66
   * - largest shift beside the aggressors
     - -1.16
     - -1.02
     - +1.66
   * - droop and recovery symbols
     - -1.08, +0.56
     - -1.50, +0.83
     - -1.12, +0.57
   * - operating point (µA)
     - 391.49
     - 390.44
     - 392.70

Three changes act together, and none of them reaches the row alone.

- Each pixel drives the gate of t2 from its own node CL. CL is fed from the VCASC line through a
  high-resistance poly resistor, held against VSS by a MIM capacitor, and neutralised by a second MIM
  capacitor from CTRL, which cancels the drain step of t2.
- t1 runs at an overdrive of about 0.3 V (12 fingers instead of 26), which more than halves its
  gate-drain capacitance, the path by which node A of every neighbour kicks VSOURCE.
- led_bias is made stiffer. The replica carries 24 copies of t1 and t2 instead of 4, the VCASC branch
  carries twice IREF instead of a quarter, and each line has four times the decoupling.

VSOURCE is not isolated in the pixel. The gate of t1 must follow VDDA within about 2 mV during the
droop, and any series resistor lets the gate-drain capacitance of t1 hold it back (section 4.2).

The devices that the chosen circuit adds or changes are listed below, as entered in the remedy's point.
The signed-off refined point has t1 at 12 × 7.8 µm and t2 at 18 × 11.25 µm, with the replicas following
them, cn at 5.66 µm, which follows t2, and mp_casc at 10.75 µm (sizing study, section 3.1).

.. list-table::
   :header-rows: 1
   :widths: 14 34 10 10 6 6 20

   * - Entry
     - Model
     - w (µm)
     - l (µm)
     - nf
     - copies
     - Between
   * - pixel.t1
     - sky130_fd_pr__pfet_g5v0d10v5
     - 10.0
     - 0.5
     - 12
     - 
     - VDDA, gate VSOURCE, node A
   * - pixel.t2
     - sky130_fd_pr__pfet_g5v0d10v5
     - 10.0
     - 0.5
     - 18
     - 
     - node A, gate CL, node D
   * - pixel.rc
     - sky130_fd_pr__res_xhigh_po_0p35
     - 0.35
     - 0.71
     - 1
     - 
     - VCASC to CL, body on VSS (about 5 kΩ)
   * - pixel.ccl
     - sky130_fd_pr__cap_mim_m3_1
     - 9.85
     - 9.85
     - 1
     - 
     - CL (top plate) to VSS (about 200 fF)
   * - pixel.cn
     - sky130_fd_pr__cap_mim_m3_1
     - 5.33
     - 5.33
     - 1
     - 
     - CL (top plate) to CTRL (about 60 fF)
   * - bias.rep1
     - sky130_fd_pr__pfet_g5v0d10v5
     - 10.0
     - 0.5
     - 12
     - 24
     - replica of t1
   * - bias.rep2
     - sky130_fd_pr__pfet_g5v0d10v5
     - 10.0
     - 0.5
     - 18
     - 24
     - replica of t2
   * - bias.mn_out
     - sky130_fd_pr__nfet_g5v0d10v5
     - 10.0
     - 2.0
     - 1
     - 96
     - output mirror, 24 × IREF
   * - bias.mn_casc, bias.mp_casc
     - nfet / pfet_g5v0d10v5
     - 10.0 / 10.36
     - 2.0 / 4.0
     - 1 / 4
     - 8
     - VCASC branch, 2 × IREF
   * - bias.dec_source, bias.dec_casc
     - sky130_fd_pr__pfet_g5v0d10v5
     - 10.0
     - 10.0
     - 1
     - 16
     - decoupling to VDDA
   * - bias.dec_iref
     - sky130_fd_pr__nfet_g5v0d10v5
     - 10.0
     - 10.0
     - 1
     - 96
     - mirror gate to VSS, about 28 pF (section 7.3)
   * - bias.gate_source, bias.gate_casc
     - sky130_fd_pr__nfet_g5v0d10v5
     - 10.0
     - 0.5
     - 24 / 2
     - 
     - sink gates, a finger for each IREF (section 7.2)

The generator then draws 27 × IREF (about 10.6 mA, with the reference branch) instead of about
5.3 × IREF (2.1 mA), close to the 12.3 mA of the 32 pixels it feeds. No specification row limits it,
but the column tile and the chip's supply will see it. It is the price of holding VSOURCE without a
resistor in the pixel, and the first thing to revisit (section 6).

2. Scratch supply bench
=======================

The project's supply bench was not yet in the main branch while the study ran, so the figures come
from scratch decks written by /work/scratch/study/study.py on the study's machine. That folder is not
part of the repository, and its decks were not committed. They follow architecture section 7 as
listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Scratch deck
   * - Victim
     - ROW and ROW_PREV low, COL toggling every 3 ns, CTRL low
   * - Aggressor
     - one real pixel, ROW low, ROW_PREV high, driven through COL; its VSOURCE and VCASC pin currents
       sensed by 0 V sources and copied 30 times into the lines by F elements
   * - Aggressor sequence
     - from 20 ns: eight symbols alternating, then 60 ns OFF, ON, OFF, ON, OFF, ON (404 ns in all)
   * - Droop
     - VDDA of both pixels, led_bias and IREF from 3.3 V to 3.135 V from 246 ns to 247 ns (inside one
       symbol, 22 ns into an ON hold), back from 306 ns to 307 ns (22 ns into an OFF hold)
   * - Figure
     - largest absolute 3 ns mean of the victim's junction current on the 3 ns grid from 20 ns, against
       the operating point of the same deck; other symbols are not excluded
   * - Supplies and LED
     - VSS at 5.3 mV, VOFF at 0 V, IREF ideal at 394.2 µA, LED lines as in benches/dc.sp
   * - Models
     - the corner's section of sky130.lib.spice through its own .include lines, as signoff writes them
       (/work/scratch/study/models/)

The settle figures come from the same scripts: OFF for 10 ns, then ROW falls and the pixel stays ON for
30 ns. err_3ns_pct runs from 3 ns after CTRL crosses VCORE/2 to 25 ns, overshoot_pct from 10 ns to
25 ns, and the current 25 ns after the crossing is given beside the operating point. In the row-edge
case the pixel's own VSOURCE and VCASC pin currents are copied 31 more times into the lines. The
mismatch figure is sigma/mean of 30 operating points at tt with MC_MM_SWITCH = 1 and seeds 1 to 30.
The headroom is the smallest source-drain voltage of t1 and t2 of the victim between the droop edge and
3 ns after recovery, beside the saturation voltage of an operating point at VDDA = 3.135 V with IREF
scaled for about 422 µA.

Every run was made on 2026-12-22 with ngspice 45 on the schematic netlists, without line resistance.
A run writes runs/NAME_CANDIDATE_CORNER.sp and .log under /work/scratch/study/, and
``python3 full.py CANDIDATE`` there reruns all figures of a candidate (candidates are defined in
explore.py). The equation point reproduced the architecture's figures in this deck:
+35.3 % and -34.6 % while the 31 aggressors alternate (runs/supply_base31_tt.sp), and +3.5 % and
-3.8 % on the droop symbols with one aggressor (runs/supply_base1_tt.sp).

3. Mechanisms and hand estimates
================================

The victim's current moves by four routes. Each is given with the estimate used to pick the attempts.
The small-signal figures are those of the equation point at tt (op_probe.sp): gm of t1 4.0 mS, gds of
t1 190 µS (0.48 /V at l = 0.5 µm), overlap capacitance 0.216 fF/µm for pfet_g5v0d10v5
(cgdo + cgdl + cf, scaled by 1/tox with the corner).

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Route
     - Size
     - Estimate
   * - VSOURCE, from node A of each aggressor through Cgd1
     - Cgd1 = 56 fF, node A falls 1.2 V at turn-off and recovers in about 3 ns, 31 × 67 fC
     - The victim's error goes as Cgd1 / (K · gm1) · gm1, so as W1 / K. The run with VCASC held locally
       gave ±9.4 % at K = 4 and W1 = 260 µm.
   * - VCASC, drain step of t2 through Cgd2
     - Cgd2 = 39 fF × 2.3 V = 90 fC per aggressor, permanent until the generator restores the line
     - Cancelled by a capacitor from CTRL (1.8 V step) of 1.28 · Cgd2, about 50 fF, 60 fF drawn.
   * - VCASC, node A through Cgs2
     - about 110 fF × 1.2 V per aggressor, returns within about 3 ns
     - Kept on the aggressor's own CL by the series resistor.
   * - VDDA droop
     - Ccomp × 0.165 V = 105 fC if node A follows VDDA (9.1 % of a symbol); gds1 × 0.165 V = 31 µA
       (8 %) if node A stays
     - With node A following VDDA through a first-order lag τ, the error current is
       0.165 V · e^(-t/τ) · (Ccomp/τ - gds1), which vanishes for τ = Ccomp/gds1 = 3.4 ns.

The droop sets a second constraint that the estimates of the first attempt missed. If the gate of t1
sits behind a resistor, its only fast references are Cgs1 to VDDA and Cgd1 to node A, so while node A
lags the gate lags too, by 0.165 V · Cgd1 / C_gate. Through gm1 this adds gm1 · Cgd1 / C_gate to gds1,
about 0.9 mS with 250 fF on the gate, and it relaxes only with the gate's own slow time constant. The
gate of t1 must therefore stay on the stiff line.

Candidate 3 of architecture section 4.1 alone (smaller t1) cannot reach the row, because the run with
VSOURCE ideal still moved by +24.7 % and -19.5 % through VCASC. Candidate 4 alone (stiffer generator)
cannot either, because the run with VCASC ideal still moved by +10.1 %, and the D step of 31 pixels
would need several hundred picofarads on the VCASC line. Neither counts as an attempt. Both are parts of
attempts 2 to 4.

4. Attempts
===========

4.1 Attempt 1: both lines isolated in the pixel
-----------------------------------------------

Both gates are fed through xhigh_po resistors. VSOURCE: 100 kΩ (l = 13.6 µm) and 500 fF of MIM to VDDA.
VCASC: 12 kΩ (l = 1.65 µm), 200 fF of MIM to VSS and 60 fF of MIM from CTRL (candidate c_12k). The
generator is unchanged.

Estimate: with both lines isolated, the architecture's ideal run kept the victim within +0.1 % to
+2.7 % beside 31 aggressors, and the neutraliser removes the D step that was left there. CL held
against VSS, with τ = 12 kΩ × about 300 fF ≈ 3.6 ns near Ccomp/gds1, cancels the droop to within about
1 %.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ion_shift_pct (worst symbol)
     - 7.06 (droop)
     - 7.03 (9 ns after an ON edge)
     - 7.90 (droop)
   * - while the aggressors alternate
     - 0.68
     - 1.81
     - 0.71
   * - err_3ns_pct / overshoot_pct, alone
     - 2.14 / 0.00
     - 4.20 / 4.94
     - 6.23 / 0.00
   * - err_3ns_pct / overshoot_pct, row edge
     - 1.11 / 1.11
     - 6.66 / 7.25
     - 5.11 / 0.00
   * - current 25 ns after turn-on, against dc (µA)
     - 386.99 / 395.59
     - 386.88 / 394.37
     - 387.70 / 397.15
   * - t1, t2 source-drain minimum at the droop (V)
     - 0.411, 0.399
     - 0.340, 0.475
     - 0.462, 0.330
   * - saturation voltage of t1, t2 at about 420 µA and 3.135 V (V)
     - 0.159, 0.206
     - 0.136, 0.169
     - 0.174, 0.234
   * - OFF current (nA)
     - 199.947
     - 199.951
     - 199.944
   * - mismatch sigma/mean, 30 samples
     - 1.29 %
     - 
     - 

The aggressors are held off, but the droop symbols read -6.6 % and -7.1 % and relax only over tens of
nanoseconds. Two things hold node A and the gate of t1 back: the 32 pixels' capacitance to VSS on CL
now loads the VCASC line, whose generator (IREF/4, about 1.5 kΩ) follows VDDA only with a time constant
of about 15 ns, and the gate of t1 follows node A through Cgd1 (section 3). A companion run with
VSOURCE at 100 kΩ and 200 fF and VCASC at 30 kΩ (candidate v1) gave 9.39 % at tt, 9.74 % at ss_cold
and 10.46 % at ff_hot, every worst symbol on a droop edge, and a mismatch sigma of 1.29 % (30 samples).

4.2 Attempt 2: VCASC isolated, small t1, K = 16
-----------------------------------------------

VSOURCE stays on the line. CL as in attempt 1 with 11 kΩ. t1 has 12 fingers (overdrive about 0.3 V),
led_bias has 16 replica copies, the VCASC branch at IREF and 16 decoupling devices on each line
(candidate v03_12_k16).

Estimate: the alternating aggressors gave ±9.4 % through VSOURCE at K = 4 with 26 fingers. Scaling by
W1/K gives 9.4 % × 12/26 × 4/16 = 1.1 %. The stiffer VCASC branch brings the line's lag to VDDA near
Ccomp/gds1, which leaves the droop near 1 %.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ion_shift_pct (worst symbol)
     - 1.86 (droop)
     - 2.53 (droop)
     - 1.93 (OFF edge in the droop)
   * - while the aggressors alternate
     - 1.56
     - 1.51
     - 1.84

The row fails at ss_cold. The droop symbols read -1.2 %, -1.9 %, -1.1 % at tt and -1.5 %, -2.5 %,
-1.4 % at ss_cold: node A still follows VDDA too slowly, so gds1 wins over Ccomp. The other figures of
this candidate were not run, because attempt 3 replaced it.

4.3 Attempt 3: as attempt 2 with 5 kΩ and the VCASC branch at 2 × IREF
-----------------------------------------------------------------------

Candidate d3: the circuit of section 1 with 16 replica copies instead of 24.

Estimate: halving the resistor and doubling the VCASC branch current shortens the lag of node A to
about 1.5 ns plus the line's share, close to Ccomp/gds1, which brings the droop symbols under 1 %. The
alternating aggressors stay at about 1.1 % to 1.6 %.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ion_shift_pct (worst symbol)
     - 1.99 (OFF edge in the droop)
     - 1.81 (OFF edge in the droop)
     - 2.32 (OFF edge in the droop)
   * - while the aggressors alternate
     - 1.57
     - 1.44
     - 2.16
   * - droop symbols, down and up
     - -0.8, +0.2
     - -1.2, +0.6
     - -0.8, +0.2
   * - err_3ns_pct / overshoot_pct, alone
     - 1.14 / 0.00
     - 3.05 / 4.20
     - 2.89 / 0.00
   * - err_3ns_pct / overshoot_pct, row edge
     - 0.52 / 0.00
     - 3.64 / 4.97
     - 2.45 / 0.00
   * - current 25 ns after turn-on, against dc (µA)
     - 394.85 / 394.85
     - 393.78 / 393.78
     - 396.10 / 396.10
   * - t1, t2 source-drain minimum at the droop (V)
     - 0.402, 0.349
     - 0.324, 0.437
     - 0.463, 0.269
   * - saturation voltage of t1, t2 at about 420 µA and 3.135 V (V)
     - 0.223, 0.206
     - 0.192, 0.169
     - 0.244, 0.235
   * - OFF current (nA)
     - 199.947
     - 199.951
     - 199.944
   * - mismatch sigma/mean, 30 samples
     - 1.09 %
     - 
     - 

The row fails at ff_hot. The worst symbol at every corner is the one after the aggressors turn OFF
while VDDA is low (symbol 89, 284 ns), not the droop edge itself, and at ff_hot the alternating
aggressors alone reach 2.16 %, so the VSOURCE route needs more margin.

4.4 Attempt 4: as attempt 3 with K = 24
---------------------------------------

Candidate d5, the chosen circuit of section 1.

Estimate: the VSOURCE route scales as 1/K, so the alternating aggressors fall from 1.57 % to about
1.05 % at tt and from 2.16 % to about 1.45 % at ff_hot. The droop route is unchanged at about 1 %, and
the two meet in the same symbol only when the aggressors switch during the droop.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ion_shift_pct (worst symbol)
     - 1.50 (OFF edge in the droop)
     - 1.50 (droop)
     - 1.77 (OFF edge in the droop)
   * - while the aggressors alternate
     - 1.13
     - 0.99
     - 1.61
   * - droop symbols, down and up
     - -1.1, +0.6
     - -1.5, +0.9
     - -1.1, +0.6
   * - err_3ns_pct / overshoot_pct, alone
     - 1.15 / 0.00
     - 3.04 / 4.19
     - 2.89 / 0.00
   * - err_3ns_pct / overshoot_pct, row edge
     - 0.61 / 0.00
     - 3.55 / 4.84
     - 2.54 / 0.00
   * - current 25 ns after turn-on, against dc (µA)
     - 394.85 / 394.85
     - 393.78 / 393.78
     - 396.10 / 396.10
   * - t1, t2 source-drain minimum at the droop (V)
     - 0.404, 0.350
     - 0.326, 0.435
     - 0.465, 0.270
   * - saturation voltage of t1, t2 at about 420 µA and 3.135 V (V)
     - 0.223, 0.206
     - 0.191, 0.169
     - 0.244, 0.235
   * - OFF current (nA)
     - 199.947
     - 199.951
     - 199.944
   * - mismatch sigma/mean, 30 samples
     - 1.33 %
     - 
     - 

The row-edge case no longer loads the victim's own turn-on: the current 25 ns after turn-on equals the
operating point within 0.2 µA at every corner (finding 15), because the neutraliser cancels the drain
step and the local time constant is short.

5. Budgets of the chosen circuit
================================

5.1 Area
--------

The estimate below was made before the layout writer placed the new devices. The drawn pixel measures
30.83 × 38.20 µm (1177.6 µm², section 7), against 1139.2 µm² for the equation point.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Item
     - Change (µm²)
     - Basis
   * - t1 from 26 to 12 fingers
     - about -120
     - 14 fingers at a 0.79 µm pitch and 11 µm of height
   * - rc, xhigh_po 0.35 µm × 0.71 µm
     - about +11
     - body with its 2.16 µm heads, 0.48 µm to diffusion on every side
   * - ccl and cn, MIM of 97 µm² and 28 µm²
     - 0 if stacked
     - metal3 and capm over t1 and t2 (about 260 µm² of device), which needs metal3 and metal4 free
       there; cap_mim_m3_2 is the alternative if metal4 carries VDDA
   * - Total
     - about -110
     - against 1187 µm² measured on the first drawing

The MIM capacitors are the only way to place 260 fF at no footprint. As MOS capacitors they would need
about 90 µm² of thick oxide.

5.2 Headroom
------------

With CL held against VSS, node A does not follow the droop at once, so t1 takes the droop for a few
nanoseconds instead of t2. In attempt 4 its source-drain voltage fell to 0.404 V (tt), 0.326 V
(ss_cold) and 0.465 V (ff_hot), against saturation voltages of 0.223 V, 0.191 V and 0.244 V at about
420 µA, which leaves 0.13 V or more. t2 is the tight one at ff_hot: 0.270 V against 0.235 V, a margin of
35 mV, and in the steady droop at about 420 µA it sits at 0.257 V against the same 0.235 V. At tt and
ss_cold t2 keeps 0.14 V and 0.27 V. The kick raises node A into t1's margin, and the settle bench, which
has no droop, shows no loss at turn-on.

5.3 Mismatch
------------

t1 at 60 µm² and an overdrive of about 0.3 V with a replica of 24 copies gives 1.09 % by the budget of
architecture section 3.5 (scout_pixel equations). The 30 samples of attempt 3 gave 1.09 %, those of
attempt 4 1.33 % (run full_d5, seeds 1 to 30). Both are inside the 2 % row.

6. Open points
==============

- The margin is 0.23 points at ff_hot in the scratch deck. The project's supply bench (benches/supply.sp)
  arrived while the study ran. It places the droop 70 ns after the last aggressor edge, so its figure
  holds no aggressor edge inside the droop, the worst case of the scratch deck. Its figures (section 1) are
  below those of the scratch deck at every corner.
- The generator current (section 1) is the main cost. A buffered VSOURCE at lower current, or a pixel
  whose gate of t1 can be isolated without lagging VDDA, would need an architecture change.
- The figures of sections 1 to 5 are on the schematic without line resistance. Section 7 gives the
  extracted figures of the drawn circuit.
- The neutralising capacitor is MIM, which moves with the cap corner (about ±12 %) while the overlap
  capacitance of t2 moves with tox (about ±4.5 %). A drawn thick-oxide overlap structure that tracks
  would need about 78 µm of nfet_g5v0d10v5 width, about 110 µm², which the area does not allow.
- The droop cancellation depends on Ccomp/gds1 and on the generator's VCASC impedance, so a shorter
  droop edge or a different line length moves the optimum.

7. State in the design
======================

This section keeps the extracted runs of the remedy as it was drawn. The figures of the signed-off
point are given in the datasheet of led_pixel and led_bias.

7.1 First drawing
-----------------

The chosen circuit of attempt 4 was drawn by the layout writer and passed DRC, LVS and extraction with
wiring resistance (30.83 × 38.20 µm, 1177.6 µm²). Its extracted sign-off run at tt, ss_cold and
ff_hot (signoff 1.6c, ``signoff run signoff/led_pixel.toml --only lock,spec`` at commit a8513da,
2026-12-22) gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Row
     - Extracted figure, worst corner
     - State
   * - on_current
     - 340.06 µA at ff_hot (340.06 to 346.33 µA)
     - missed, below 345.6 µA
   * - settling
     - 6.87 % at ff_hot, row edge included
     - met
   * - overshoot
     - 5.76 % at ss_cold
     - met
   * - mismatch
     - 1.02 % (30 samples at tt)
     - met
   * - supply
     - 5.17 % at ff_hot (3.58 to 5.17 %)
     - missed
   * - power_up
     - 347.27 nA at ss_cold
     - missed

7.2 Sinks of the generator
--------------------------

Both misses came from led_bias, not from the pixel's wiring. The sink gate on VSOURCE (the enable
switch between the line and the output mirror) kept the four fingers of the equation point, sized for
4 × IREF, while the replica at 24 copies passes 24 × IREF (9.4 mA) through it. At ff_hot it dropped
1.72 V (VSOURCE 2.254 V, sink node 0.531 V), so the output mirror left saturation and the replica got
about 6 % less than 24 × IREF. Each sink gate now has a finger for each IREF that its sink carries (24
on VSOURCE, 2 on VCASC). The runs below were made with ``signoff sim`` on the remedy branch.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure at ff_hot
     - 4 fingers (a8513da)
     - 24 fingers (ce21826)
   * - dc, near and far pixel, schematic (µA)
     - 367.46 / 354.24
     - 391.31 / 377.71
   * - dc, near and far pixel, extracted (µA)
     - 352.50 / 340.06
     - 
   * - supply ion_shift_pct, extracted
     - 5.17
     - 1.61

The extracted pixel still loses about 5 mV between its VDDA pin and the sources of t1 (13 Ω at
352 µA, from an operating point of the extracted dc deck), which costs about 3.4 % of ON current at
t1's overdrive of 0.3 V. No row needs it back.

7.3 Droop after extraction
--------------------------

With the sinks mended, the extracted supply bench at commit ce21826 gave 1.86 % at tt (droop symbol),
2.29 % at ss_cold (droop symbol) and 1.61 % at ff_hot (first aggressor edge), so ss_cold missed on the
droop, against 1.50 % on the schematic. The droop symbol is followed by a tail of -1.2 % to -1.4 % for
about 10 ns. Scratch runs at ss_cold on copies of the extracted bench deck split the causes. Each ran
to 200 ns and reports the 3 ns means of the droop symbol (169 ns) and the next one (172 ns).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Deck at ss_cold
     - 169 ns (%)
     - 172 ns (%)
   * - both cells extracted
     - -2.29
     - -1.25
   * - extracted pixel, schematic generator
     - -2.19
     - -0.92
   * - schematic pixel, extracted generator
     - -0.94
     - -1.56
   * - extracted pixel without its wiring capacitance, schematic generator
     - -1.74
     - -0.82
   * - both extracted, 35 fF more from CL to VDDA in every pixel
     - -2.02
     - -1.22
   * - both extracted, 10 pF on the mirror gate
     - -2.06
     - -0.33
   * - both extracted, 30 pF on the mirror gate
     - -1.98
     - +0.11

The tail is the mirror gate. The drain of every sink follows VSOURCE or VCASC, so the droop reaches the
gate through the gate-drain capacitance of 104 sink devices (and 91 fF of extracted wiring between the
gate and the sink node), and the gate relaxes with its own time constant of a few nanoseconds. The
design now holds the gate with 96 thick-oxide MOS capacitors of 10 × 10 µm (about 28 pF), which
grows led_bias from 329.5 × 131.4 µm to 329.5 × 177.7 µm. The droop symbol itself comes mostly from the
pixel. Removing its wiring capacitance gains 0.45 points and a capacitor from CL to VDDA about 0.27
points for 35 fF, which the drawn pixel has no room for.

7.4 Extracted sign-off
----------------------

The remedy's point, the design point of its time, carries the circuit of attempt 4 with the sinks of
section 7.2 and the mirror-gate capacitors of section 7.3. Its extracted sign-off run (signoff 1.6c,
``signoff run signoff/led_pixel.toml`` at commit 3096c27, 2026-12-23) gave the figures below, each at
its worst corner, with the pixel at 1177.6 µm² and led_bias at 329.5 × 177.7 µm. The signed-off design
point is the refined point, whose extracted figures are given in the sizing study, section 7.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Row
     - Extracted figure, worst corner
     - Limit
     - State
   * - on_current
     - 355.86 µA, far pixel at ss_cold (355.86 to 374.92 µA)
     - 345.6 to 422.4 µA
     - met
   * - off_current
     - 199.94 nA
     - 200 nA
     - met
   * - mismatch
     - 1.07 % (30 samples at tt)
     - 2 %
     - met
   * - settling
     - 6.29 % at ss_cold, row edge
     - 10 %
     - met
   * - overshoot
     - 6.29 % at ss_cold, row edge
     - 10 %
     - met
   * - supply
     - 1.62 % at tt, 1.99 % at ss_cold, 1.63 % at ff_hot
     - 2 %
     - met
   * - power_up
     - 346.95 nA at ss_cold (297.47 to 346.95 nA)
     - 200 nA
     - missed
   * - area
     - 1177.6 µm²
     - 1200 µm²
     - met

The supply row holds at ss_cold by 0.01 points only, on the droop symbol. A shorter rc buys margin. With
rc at 0.5 µm instead of 0.71 µm (about 3.6 kΩ instead of 5 kΩ), copies of the extracted bench decks of
this run gave 1.48 % at tt, 1.69 % at ss_cold (droop symbol) and 1.80 % at ff_hot (first aggressor
edge), because CL then follows the droop sooner while the aggressors reach the victim a little more.
That point was not drawn or signed off, so rc stays at 0.71 µm in the remedy's point and in the refined
point.

8. Power-up
===========

8.1 The row and its margin
--------------------------

power_up asks that the junction current stays at or under 200 nA whenever EN is low or a supply is out of
range, in both power-up orders and both power-down orders of the powerup bench (100 ns ramps, the rules of
README section 5). The limit is the OFF row's. In the OFF state t4 supplies the LED's own 200 nA from
VOFF, which holds the anode 70 µV to 80 µV below VOFF, and the LED draws 200 nA at about 3 µV above it.
Any current pushed into the anode beyond the LED's own therefore lifts the anode above the limit, whatever
the size of t4. A wider t4 lowers Ron4 and moves the OFF point up towards VOFF by the same factor, so it
loses margin rather than gaining it.

The design point misses the row after extraction at every corner (293.07 nA at ff_hot, 298.71 nA at tt and
357.47 nA at ss_cold, clean-clone CI run of commit ff4b162). These figures hold for a power-up from rest,
and a power-up soon after a power-down misses the row by more. The runs below are on the schematic netlists of
commit 84be248, which differ from the design point only in how the generator's fingers are written
(``signoff sim signoff/led_pixel.toml powerup --schematic --corner tt,ss_cold,ff_hot -j 2`` and ``signoff
sim ... dc settle --schematic --samples 0``, on copies of the project, one per attempt).

8.2 Paths into the anode
------------------------

Four paths were traced on copies of the run decks, with 0 V sources splitting the drain, source and bulk of
t2, t3, t4 and t7.

- Order a, VDDA first with VCORE absent. The hold lifts VCASC, and so CL, with VDDA. t2 puts about
  1.8 µA into node D through its gate overlap and its drain junction, and t3 passes it to the anode while
  CTRL reaches only 0.47 V to 0.60 V, so t4 sinks 50 nA to 95 nA.
- Order b, VCORE first and EN raised before VDDA. t3's drain junction sits on its n-well, which is tied to
  VDDA, so the VDDA ramp drives C·dVDDA/dt into the anode: 584 nA at the start of the ramp at tt, falling
  to 335 nA at its end, or 17.7 fF at 33 V/µs. CTRL is at VCORE and t4 is on, but the anode rises from
  -76 µV to +151 µV, and the junction current peaks at 200.10 nA at 140.8 ns, when VDDA is at 25 mV.
  t3's channel does not conduct, because both of its ends stay within 6 mV of its gate. The schematic
  devices carry no drain areas, so the extracted junction adds to this.
- Order b at ff_hot, at power-down. VCORE falls first, so t4 and t7 are off, while node A still holds
  Ccomp's charge at 2.64 V. As VDDA and CL fall, t2 turns on and empties Ccomp through node D and t3
  into the floating anode, which reaches 0.37 V: 692.5 nA on the schematic.
- Both orders at ss_cold. While VCORE ramps with ROW high, CTRL couples into the anode through t4's
  gate-drain overlap, and near 1.35 V of VCORE t4 is too weak to absorb it. This adds 0.003 nA to
  0.044 nA and is present in every attempt below.

8.3 Attempts
------------

Every attempt brings the generator's hold node HOLD to the pixel as a new port of both cells, on a
thick-oxide NMOS clamp (w 1 µm, l 0.5 µm). HOLD sits at VDDA while EN is low or VCORE is absent and at
128 mV to 137 mV once enabled. The attempts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - #
     - Change
   * - 1
     - a clamp from node D to VSS
   * - 2
     - attempt 1 and a clamp from node A to VSS, which empties Ccomp while the hold is on
   * - 3
     - attempt 1, with t3 in an n-well of its own on node D and that well's junction to the substrate
       on node D
   * - 4
     - attempt 1, with t4 at six fingers in place of two
   * - 5
     - attempt 2, with t3 at four of its fourteen fingers
   * - 6
     - attempt 2 and attempt 3's well on node D, with t7 at eight fingers in place of two

The table below gives junction_max_na of each order at each corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Attempt
     - tt, a
     - tt, b
     - ss_cold, a
     - ss_cold, b
     - ff_hot, a
     - ff_hot, b
   * - none
     - 299.0725
     - 200.0996
     - 200.1296
     - 200.1003
     - 202.0659
     - 692.5353
   * - 1
     - 199.9932
     - 200.0996
     - 200.0034
     - 200.1003
     - 201.7092
     - 302.5270
   * - 2
     - 199.9933
     - 200.0996
     - 200.0071
     - 200.1003
     - 201.7030
     - 200.0981
   * - 3
     - 199.9839
     - 200.1968
     - 200.0011
     - 200.2102
     - 199.9839
     - 200.1412
   * - 4
     - 200.5026
     - 200.4468
     - 200.5157
     - 200.5402
     - 200.8894
     - 325.5856
   * - 5
     - 199.9943
     - 199.9941
     - 200.0162
     - 200.0140
     - 199.9904
     - 199.9905
   * - 6
     - 199.9840
     - 200.0057
     - 200.0372
     - 200.0444
     - 199.9839
     - 199.9945

The costs of each attempt are given below, as the ON current and OFF current of the dc bench and
err_3ns_pct and overshoot_pct of the settle bench at tt, ss_cold and ff_hot, with the area added. The
areas are estimates, because no attempt was drawn.

.. list-table::
   :header-rows: 1
   :widths: 10 22 20 18 14 16

   * - Attempt
     - ion_ua
     - ioff_na
     - err_3ns_pct
     - overshoot_pct
     - Area added
   * - none
     - 404.77, 403.98, 405.73
     - 199.95, 199.95, 199.94
     - 0.699, 4.692, 1.416
     - 0.830, 8.399, 0
     -
   * - 1
     - 404.77, 403.98, 405.73
     - 199.95, 199.95, 199.94
     - 0.681, 4.676, 1.435
     - 0.802, 8.343, 0
     - 3 µm² and the HOLD track
   * - 2
     - 404.77, 403.98, 405.72
     - 199.95, 199.95, 199.94
     - 0.681, 4.676, 1.435
     - 0.803, 8.345, 0
     - 6 µm² and the HOLD track
   * - 3
     - 404.82, 404.03, 405.79
     - 199.95, 199.95, 199.94
     - 1.893, 2.018, 3.023
     - 0, 2.363, 0.015
     - about 35 µm² of well spacing and tap
   * - 4
     - 404.77, 403.98, 405.72
     - 199.98, 199.98, 199.98
     - 0.482, 5.039, 1.994
     - 0.506, 8.496, 0
     - about 30 µm²
   * - 5
     - 403.93, 403.31, 404.70
     - 199.95, 199.95, 199.94
     - 4.877, 8.075, 3.577
     - 21.46, 33.11, 15.64
     - about 70 µm² saved
   * - 6
     - 404.82, 404.03, 405.79
     - 199.95, 199.95, 199.94
     - 4.368, 0.354, 5.995
     - 0, 0.354, 0.072
     - about 60 µm²

What each attempt showed:

1. The clamp on node D removes order a at tt and ss_cold. Order b is unchanged, because HOLD is low while
   VDDA ramps with EN high. At ff_hot it halves the power-down dump, because the clamp holds node D only
   while VDDA still drives HOLD.
2. The clamp on node A empties Ccomp while the hold is on, so nothing is left to dump at ff_hot, at no
   cost in ON current or settling. Order b at tt and ss_cold and order a at ff_hot (201.70 nA, through
   t3's drain junction) remain.
3. The well on node D removes the VDDA-ramp path. A new order-b peak appears when the generator releases
   into the OFF pixel at VDDA of about 2.6 V: t7 takes 430 µA, node D rises by 0.2 V in about 4 ns, and
   0.93 µA reaches the anode through the same junction, now on node D.
4. A wider t4 makes every figure worse, as section 8.1 predicts, and raises the OFF current to 199.98 nA.
5. With four fingers, t3's drain junction injects less than the LED's own current, and order b holds at
   tt and ff_hot. The VCORE-ramp path still misses ss_cold by 0.016 nA, and the overshoot row is lost
   (33.1 % at ss_cold).
6. A t7 four times wider makes the step of node D at release 0.05 V. The VCORE-ramp path then sets ss_cold
   at 200.037 nA and 200.044 nA. err_3ns_pct rises to 6.0 % at ff_hot, and the area added is several
   times the 13 µm² left in the budget.

The new line was loaded in the powerup deck of attempt 2 with the gates of 31 more pixels (62 clamps),
which measured 105 fF (tt), 103 fF (ss_cold) and 106 fF (ff_hot), about 3.4 fF a pixel without the track.
HOLD then reaches 99 % of VDDA between 110.8 ns and 111.8 ns, against the end of the ramp at 110 ns, and
lags VDDA by up to 1.26 V early in the ramp, until the load device of the level shifter conducts. The
load moves junction_max_na by at most 0.12 nA.

8.4 State
---------

No attempt holds the row at every corner on the schematic, and none was drawn. Each of the three paths
that remain needs its own fix. The VDDA ramp drives t3's drain junction while its well is on VDDA, the
generator's release steps node D while the well is on node D, and the VCORE ramp drives t4's gate
overlap at ss_cold. A fix for the first two must keep C·dV/dt of the node under t3's well below about
200 nA, which is 11 V/µs for the present t3, and the third needs a change to t4's drive during the VCORE
ramp. The best schematic figure that keeps every other row measured here is attempt 6, 200.044 nA at
ss_cold. Attempt 2 is the cheapest large gain: it removes order a at tt and ss_cold and the power-down
dump at ff_hot, and leaves 201.70 nA at worst. The row stays open in signoff/pending with the extracted figure of the design point. The supply
and alternate benches and the extracted views were not run for any attempt.

9. Droop with the line toggling
===============================

9.1 Stimulus
------------

The supply bench of commit 3aa3ab8 stops its aggressors 130 ns before the droop. The runs of this
section keep the aggressors' COL toggling every 3 ns symbol through the droop and the recovery
(``pulse(0 {vcore} DELAY 50p 50p 2.95n 6n)`` in place of its PWL). Two phases are run. With a delay of
10 ns the 31 neighbours turn ON in the symbol that holds the droop edge (169 ns) and in the one that
holds the recovery edge (229 ns), and with 13 ns they turn OFF in both. Every 60 ns holds ten periods, so
no phase puts a turn-ON at one edge and a turn-OFF at the other. study/supply_droop/decks.py wrote the
two decks from benches/supply.sp of that commit, and study/supply_droop/signoff.toml runs them with the product's
figure code (``signoff sim study/supply_droop/signoff.toml supply -D supply_deck=...``). Every run of
this section was made on the views of commit 3aa3ab8 with the study's scripts beside them. The extracted
runs take signoff's extraction of the pixel and the merged extraction of led_bias from ``make build``.

The committed circuit gives the figures below (ion_shift_pct, turn-ON phase / turn-OFF phase). Each
extracted run took 74 s to 87 s from its deck to its log, three at a time on this machine, and each
schematic run about 30 s.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Netlists at 3aa3ab8
     - tt (%)
     - ss_cold (%)
     - ff_hot (%)
   * - schematic
     - 1.32 / 1.68
     - 1.35 / 1.35
     - 1.75 / 2.22
   * - extracted
     - 2.16 / 1.61
     - 2.53 / 2.01
     - 1.86 / 1.84

The row is missed after extraction at tt and ss_cold, and on the schematic at ff_hot in the turn-OFF
phase. There the worst symbol is the one after the recovery (232 ns to 235 ns, a neighbour turn-ON),
at -2.22 %.

The supply bench now runs the turn-ON phase as its second run, with the recovery one symbol later,
at 233 ns, so that it meets a neighbour turn-OFF. That run gave 2.16 % at tt, 2.53 % at ss_cold and
1.97 % at ff_hot extracted and 1.67 %, 1.35 % and 2.22 % on the schematic (``signoff sim`` of the supply
bench in the tree committed as 228db7a). The attempts below were run in the two phases above and not in
that one.

9.2 Causes at ss_cold
---------------------

The split below comes from plain ngspice copies of the extracted ss_cold run in the turn-ON phase
(``python3 -m study.supply_droop.causes``). An ideal line is a behavioural source at VDDA minus its
operating-point offset, which feeds the victim and the real aggressor. The table gives the 3 ns means
of the victim's junction current against its operating point, in the droop symbol and in the next one.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Extracted deck at ss_cold
     - 169 ns (%)
     - 172 ns (%)
   * - toggling through the droop (the issue's case)
     - -2.53
     - +0.51
   * - toggling, no droop
     - -0.65
     - +0.72
   * - droop, neighbours held OFF
     - -1.96
     - -0.19
   * - VSOURCE ideal
     - -1.46
     - -1.57
   * - VCASC ideal
     - -2.53
     - +1.02
   * - both lines ideal
     - -1.38
     - +0.96
   * - ccl to VDDA in place of VSS
     - +0.03
     - +1.79
   * - ccl split, half to VDDA
     - -1.26
     - +1.17

The means of the line and node voltages over the droop symbol, against their steady offsets to VDDA,
are given below. The extracted run and the schematic run agree on CL and node A within 1 mV, while
their current dips differ by 1.4 points.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Symbol 169 ns, ss_cold
     - VSOURCE - VDDA
     - VCASC - VDDA
     - CL - VDDA
     - A - VDDA
   * - extracted, toggling through the droop
     - +2.9 mV
     - +1.6 mV
     - +55.1 mV
     - +45.7 mV
   * - extracted, droop alone
     - +0.4 mV
     - +19.0 mV
     - +56.4 mV
     - +47.2 mV
   * - extracted, toggling alone
     - +2.4 mV
     - -17.1 mV
     - -1.3 mV
     - -1.5 mV
   * - schematic, toggling through the droop
     - +0.9 mV
     - +11.2 mV
     - +55.5 mV
     - +46.5 mV

The droop alone (-1.96 %) and the toggling alone (-0.65 %) add to about the dip of both (-2.53 %).
Three parts make up the dip.

1. t1's source-gate voltage. VSOURCE stays within 8 mV of its offset to VDDA from 169 ns to 172 ns
   (``python3 -m study.supply_droop.trace``). Its symbol mean lags by 2.9 mV, of which the neighbours'
   turn-ON gives 2.4 mV and the droop 0.4 mV. An ideal VSOURCE gains 1.07 points in the droop symbol,
   but the dip then moves to the next symbols (-2.18 % at 175 ns).
2. VCASC. The neighbours' turn-ON pulls VCASC 17 mV below its offset in the symbol, and the droop leaves
   it 19 mV to 58 mV high over four symbols, because its diode branch follows VDDA with a time constant
   of nanoseconds. An ideal VCASC alone leaves the droop symbol at -2.53 %. Both lines ideal remove the
   toggling (±0.06 %) and leave -1.38 %.
3. The pixel's own CL and Ccomp. ccl holds CL against VSS, so CL and node A lag the VDDA edge by 55 mV
   and 46 mV over the symbol, and stay 46 mV to 83 mV high for the next three symbols with VCASC.
   Ccomp then passes less charge at the edge and takes it back later. With ccl on VDDA the droop symbol
   moves by 2.56 points to +0.03 %, and the next symbol reads +1.79 %. The extraction adds 1.4 points at
   the same node voltages. The extracted pixel carries junction areas and wiring capacitance from nodes
   A, D and the anode to the VDDA well and wiring, which the schematic netlist does not. Junction areas
   alone, written into a copy of the schematic as the extraction gives them (0.145 µm of diffusion a
   side a finger), take the schematic's ss_cold figure in the turn-ON phase from 1.35 % to 1.66 %, and
   section 7.3 found 0.45 points of the droop symbol in the wiring capacitance.

The generator can therefore remove parts 1 and 2 only, down to 1.47 % at ss_cold (-1.38 % in the droop
symbol). On the schematic at ff_hot in the turn-OFF phase both lines ideal give 2.32 %, so there no
change of the generator alone meets the row.

9.3 Attempts
------------

Each attempt was first estimated from the scratch runs of section 9.2 and then run on the schematic
at the three corners in both phases, with dc (30 Monte Carlo samples at tt), settle, alternate and isi
on the schematic beside it. The extracted figures come from copies of the extracted runs of section 9.1
with the attempt's devices edited into the netlists (the decoupling's m= in the merged led_bias, the
split ccl and the longer rc in the extracted pixel), so the wiring of the new parts is missing. Each
extracted copy took 72 s to 89 s, three at a time. None was drawn.

1. Generator decoupling. The MOS capacitors from VSOURCE and from VCASC to VDDA (thick-oxide PMOS,
   10 × 10 µm) go from 16 to 128 units each, about 37 pF on each line. This adds 22,400 µm² of gate,
   about 29,000 µm² drawn by estimate, half the generator's area again. Both lines ideal give 1.47 % at
   ss_cold, and ×4 gave 2.36 % there, so ×8 was expected near 2 %. VSOURCE is held by the replica's
   conductance (about 13 Ω by hand) far more than by its capacitors, so the decoupling acts mostly on
   VCASC. rz_bias shares the decoupling entries and would grow with it.
2. ccl split. ccl becomes two MIM squares of 6.96 µm, one to VSS and one to VDDA, the same plate area,
   so that node A follows part of the edge and Ccomp gives its charge within the droop symbol. The
   estimate was the midpoint between ccl on VSS (-2.53 %) and on VDDA (+1.79 % in the next symbol). The
   split takes no device area but was not placed. Shares of 0.2 and 0.3 to VDDA were run on the schematic
   as variants.
3. Longer rc with a smaller split. rc goes from 0.71 µm to 1.42 µm, and ccl to squares of 8.22 µm to VSS
   and 5.33 µm to VDDA (0.3 of the plate to VDDA). On the schematic the longer rc alone took ff_hot to
   1.59 % and ss_cold to 2.53 %, and the split was added to win back ss_cold.

The attempts give the figures below (ion_shift_pct, turn-ON phase / turn-OFF phase).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Attempt and netlists
     - tt (%)
     - ss_cold (%)
     - ff_hot (%)
   * - 1, schematic
     - 1.51 / 2.05
     - 1.38 / 1.39
     - 2.00 / 2.55
   * - 1, extracted copy
     - 1.97 / 1.95
     - 2.12 / 1.52
     - 1.81 / 2.44
   * - 2, schematic
     - 2.38 / 1.89
     - 2.16 / 1.61
     - 2.77 / 2.37
   * - 2, extracted copy
     - 1.49 / 1.99
     - 1.38 / 1.64
     - 1.58 / 2.13
   * - 2 at share 0.2, schematic
     - 1.67 / 1.76
     - 1.35 / 1.36
     - 2.16 / 2.29
   * - 2 at share 0.3, schematic
     - 1.91 / 1.81
     - 1.62 / 1.38
     - 2.36 / 2.32
   * - 3, schematic
     - 1.62 / 1.58
     - 2.03 / 1.90
     - 1.77 / 1.61
   * - 3, extracted copy
     - 2.17 / 1.66
     - 2.21 / 1.75
     - 2.03 / 1.66

The other rows run on the schematic held at every corner for every attempt. The table gives the figure
at the worst corner, and mismatch as sigma/mean of the 30 samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 16 16 12

   * - Row, schematic
     - 3aa3ab8
     - Attempt 1
     - Attempt 2
     - Attempt 3
     - Limit
   * - on_current
     - 403.98 to 405.73 µA
     - 403.98 to 405.73 µA
     - 403.98 to 405.73 µA
     - 403.98 to 405.73 µA
     - 345.6 to 422.4 µA
   * - off_current
     - 199.95 nA
     - 199.95 nA
     - 199.95 nA
     - 199.95 nA
     - 200 nA
   * - mismatch
     - 0.92 %
     - 0.92 %
     - 0.92 %
     - 0.92 %
     - 2 %
   * - settling
     - 4.69 %
     - 4.58 %
     - 4.69 %
     - 5.74 %
     - 10 %
   * - overshoot
     - 8.40 %
     - 8.11 %
     - 8.38 %
     - 9.82 %
     - 10 %
   * - alternation_on (stretch)
     - 9.09 %
     - 8.72 %
     - 9.08 %
     - 9.23 %
     - 10 %

9.4 State
---------

No attempt meets the row at every corner in both phases on both views, so none was drawn and the
generator and the pixel stay as committed. Taken over both views, the best is attempt 3 at 2.21 %
(extracted copy, ss_cold, turn-ON phase; 2.03 % on the schematic), against 2.53 % for the committed
circuit. It takes the schematic overshoot at ss_cold to 9.82 %, which the extracted kick path
(study:pex_contacts) would likely push past 10 %. Attempt 1 moves the extracted ss_cold figure to
2.12 % at half the generator's area again and loses ff_hot on the schematic (2.55 %). Attempt 2 meets
the row on the extracted copy in the turn-ON phase at every corner (1.58 % at worst) but misses ff_hot
in the turn-OFF phase (2.13 %) and every corner on the schematic (2.77 % at ff_hot). Its best share
differs between the schematic and the extraction by more than the row allows, because the schematic
netlist carries neither junction areas nor wiring capacitance. With junction areas in the schematic copy
it still gives 2.18 % and 2.27 % at ff_hot in the two phases. The knobs act in opposite directions at ss_cold and ff_hot (a longer rc gains
ff_hot and loses ss_cold), so a mend needs the rc length, the ccl split and the generator's VCASC
branch refined together at the three corners, on the extracted pixel and in both phases.
