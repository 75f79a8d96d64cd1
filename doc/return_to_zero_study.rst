=====================================
rz_pixel return-to-zero study
=====================================

1. Result
=========

rz_pixel carries two subpixels, A and B, each the analog part of led_pixel, and one
sky130_fd_sc_hd__a211o_2 a subpixel, so that CTRL_A = DATA + FORCE_A and CTRL_B = DATA + FORCE_B.
The boost of the forced-OFF subpixel is a second source t1b (2 × 7.8 µm / 0.5 µm) from node A to a
switch at its source, with its gate on a static line VBOOST. The switch (a 5 µm / 0.5 µm thick-oxide
PMOS) ties t1b's source to VDDA while the subpixel is forced OFF. Its gate SEL comes from one
cross-coupled pair that lifts the complementary FORCE_A and FORCE_B to VDDA, so no t1 gate moves and
no line of the cell swings with the pattern. The generator rz_bias is led_bias with one more output,
VBOOST, from two diode replicas of t1b that carry IREF / 2 each, held at VDDA by the power-up hold.
The cell keeps led_pixel's devices except Ccomp, which is 2 × 10 µm / 11.0 µm in place of 11.5 µm
because the boost leaves node A higher at the end of the forced-OFF symbol.

The cell is drawn whole (64.28 µm by 37.27 µm, 2395.7 µm²) and signed off on signoff's extraction
with wiring resistance, the generator on its merged extraction. After extraction it meets every
binding row at tt, ss_cold and ff_hot except supply and power_up, and it misses alternation_on and
settling at ff, 85 °C with VCORE at 1.71 V (sections 7 and 8). The table gives the worst of the
cell alone and at a row edge, extracted from ``signoff run -j 2 signoff/rz_pixel.toml`` at commit
ab85c5d, and on the schematic from ``signoff sim -j 4 signoff/rz_pixel.toml dc settle rz supply
powerup --schematic`` at commit ab85c5d.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row (figure)
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - on_current (dc.ion_ua), extracted / schematic
     - 393.73 / 404.77
     - 374.18 / 403.98
     - 395.21 / 405.73
     - 345.6 to 422.4 µA
   * - off_current (dc.ioff_na)
     - 199.94 / 199.95
     - 199.94 / 199.95
     - 199.93 / 199.94
     - at most 200 nA
   * - settling (settle.err_3ns_pct)
     - 3.04 / 1.72
     - 4.38 / 3.77
     - 5.22 / 4.29
     - at most 10 %
   * - overshoot (settle.overshoot_pct)
     - 1.02 / 1.72
     - 4.38 / 4.14
     - 1.39 / 1.81
     - at most 10 %
   * - alternation_on (rz.on_err_pct)
     - 4.73 / 1.11
     - 8.09 / 5.95
     - 7.68 / 3.67
     - at most 10 %
   * - alternation_off (rz.off_residue_pct)
     - 0.103 / 0.099
     - 0.114 / 0.099
     - 0.103 / 0.099
     - at most 10 %
   * - supply (supply.ion_shift_pct)
     - 1.93 / 2.21
     - 2.39 / 2.33
     - 2.03 / 2.95
     - at most 2 %
   * - power_up (powerup.junction_max_na)
     - 302.27 / 297.55
     - 349.33 / 200.13
     - 305.46 / 326.18
     - at most 200 nA
   * - isi_step (rz.step_err_pct), stretch
     - -58.39 / -41.49
     - -59.07 / -41.64
     - -57.67 / -41.65
     - none
   * - isi_hold (rz.hold_err_pct), stretch
     - -43.88 / -28.91
     - -32.76 / -18.99
     - -45.63 / -30.99
     - none

The mismatch row gives a sigma/mean of 1.05 % extracted and 1.23 % on the schematic over 30 samples
at tt (at most 2 %). The supply row is met at tt after extraction (1.93 %) and missed at ss_cold and
ff_hot. The powerup bench runs its dc sweeps on Sparse 1.3 (section 5).

The cell abuts on every side. In the same run, rz_array, 2 by 2 cells at their pitch, is DRC clean
on the kit's deck and Magic's rules and matches its schematic in LVS. Before commit fc284be a 2 by 2
array failed Magic's rules twice: the outer VSS buses of two cells side by side came 0.12 µm apart
(met4.2), and the met3 track that joined COL across the cell at 0.48 µm lay 0.82 µm above the MIM
plates of the cell below (capm.11, 1.34 µm). The buses now keep 0.15 µm from the sides, and COL
crosses on met2. Three runs of the new drawing (the run above and the clean-clone CI of dd9fd80 and
of 79728d4) gave supply from 2.39 % to 2.45 % at ss_cold, against 2.41 % to 2.45 % in three runs of the
earlier one, and the other rows moved by less, so the change lies within the spread between two
extractions of one drawing.

The ON symbol means are far below the final current (isi_step about -42 % on the schematic) because the mean is taken
over the whole 3 ns symbol from the logic edge, and the junction current needs about 1.5 ns to rise
(ss_cold). The
same means of led_pixel's isi bench (extracted) read -57.3 % to -54.8 % for a 01 step, and an 11 hold
there differed from a step by about 56 points, against 12 to 26 points here after extraction, because every ON symbol of
the cell starts from a forced-OFF symbol.

2. Benches
==========

Every bench feeds the cell from rz_bias and gives each anode six LEDs. The row-edge cases draw the
cell's own currents on VSOURCE, VCASC and VBOOST 31 more times through current-controlled sources.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Bench
     - Stimulus
   * - dc
     - each subpixel ON in its data symbol with the other forced OFF at the boost, with its VDDA at the
       generator's and 5.3 mV lower, then each OFF by data; the forced-OFF current is read beside the
       ON one
   * - settle
     - data ON throughout; A ON, forced OFF for one 3 ns symbol, then ON for 15 ns; then the same for B
   * - rz
     - FORCE swapping every 3 ns from the start, data 0 1 1 0 1 1 1 0 0 1 and one OFF symbol
   * - supply
     - the rz data nine times over, once alone and once beside 31 neighbours (one real cell and 30
       copies of its line currents) that toggle every symbol, hold OFF and ON for 60 ns each, with a
       5 % VDDA droop of 1 ns edges at 170 ns and its recovery at 230 ns
   * - powerup
     - led_pixel's two supply orders and dc sweeps, FORCE_B high, both anodes watched

The copied row edge of the rz bench is compared with 32 real cells at tt, symbol by symbol with sign
(tests/test_rz_row_edge.py, ``make check-long``); section 6 gives the run.

3. Attempts
===========

Three boost schemes were tried (architecture, section 11.2). Schemes 1 and 2 move every t1 gate of the
row at every edge and count as one attempt, of which scheme 2 was built. Scheme 3 was built with the
switch on t1b's drain and then with the switch at t1b's source. Every figure in this section is the
worst of the alone and row-edge cases on the schematic, from ``signoff sim -j 2 CONFIG BENCHES
--schematic --corner CORNER`` with the product benches and figure code. The cell without any boost
(t1b's switch held OFF, led_pixel's Ccomp) is given as the reference.

The settings of each run are listed below. Entries not named are those of the committed design point.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Run
     - Cell
   * - 0
     - no boost: the drain-switch cell of commit 60589ef with the switch gate tied to VDDA
   * - 1
     - scheme 2 (study/scheme2, commit 9b041d5): t1's gate switched between VSOURCE and a static
       boost line by two thick-oxide PMOS (5 µm / 0.5 µm × 2) on FORCE_x and its complement; the
       boost line from a second replica branch of 24 copies at 1.5 IREF each
   * - 2a
     - scheme 3, switch on t1b's drain (commit 60589ef): pair NMOS 2 / 0.5, PMOS 0.5 / 1, Ccomp 11.5 µm
   * - 2b
     - 2a with the pair at NMOS 8 / 0.5 and PMOS 2 / 0.5
   * - 2c
     - 2b with Ccomp 10.5 µm
   * - 2d
     - 2c with t1b at 4 fingers (and its replicas) and the switch 10 µm wide
   * - 2e
     - 2c with three times the generator's long-channel decoupling on VSOURCE, VCASC and VBOOST
   * - 3a
     - scheme 3, switch at t1b's source, as 2c (commit 055fe57)
   * - 3b
     - 3a with led_pixel's Ccomp (11.5 µm)
   * - 3c
     - 3a with the generator's decoupling of VSOURCE, VCASC and VBOOST redrawn as 2 µm channels of
       the same area
   * - 3d
     - 3a with four times the current and the devices of the generator's VCASC diode (mn_casc and
       mp_casc at 32 copies)
   * - 3e
     - 3a with Ccomp 11.0 µm (the committed point, commit 0f841ed)

The figures of each run follow; a dash marks a bench not run at that corner. The scheme 2 figures of
settle and rz are taken against the dc bench's ON current, because the operating point of that deck
stopped about 26 mV off on the local cascode gate and read its final current 3 µA low (the raw figures
are 1 to 1.8 points worse at tt and the same at ss_cold and ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 8 23 23 23 23

   * - Run
     - err_3ns / overshoot, tt · ss_cold · ff_hot
     - on_err, tt · ss_cold · ff_hot
     - ion_shift, tt · ss_cold · ff_hot
     - Kept or dropped
   * - 0
     - 3.60/0.91 · 3.76/5.01 · 6.47/1.35
     - 3.73 · 1.81 · 4.97
     - 2.37 · 1.77 · 3.19
     - reference
   * - 1
     - 3.13/6.11 · 8.15/14.98 · 2.61/2.60
     - 5.42 · 12.35 · 2.43
     - 2.27 · 2.27 · 2.73
     - dropped
   * - 2a
     - 2.61/5.89 · 6.23/14.38 · 1.73/1.89
     - 5.05 · 11.82 · 1.83
     - 2.84 · 3.04 · 3.22
     - dropped
   * - 2b
     - — · 6.64/9.70 · 2.29/2.29
     - — · 11.42 · 1.42
     - —
     - dropped
   * - 2c
     - 2.92/2.92 · 6.77/6.77 · 4.44/2.31
     - 0.81 · 7.00 · 3.85
     - 2.23 · 2.65 · 2.86
     - dropped
   * - 2d
     - 2.10/2.05 · 6.90/6.90 · —
     - 0.77 · 7.17 · —
     - 2.16 · 2.55 · —
     - dropped
   * - 2e
     - —
     - —
     - 2.16 · 2.54 · —
     - dropped
   * - 3a
     - 3.22/1.74 · 3.83/3.83 · 4.79/1.81
     - 2.84 · 3.83 · 5.39
     - 2.11 · 2.25 · 2.83
     - dropped after extraction
   * - 3b
     - 1.69/1.83 · 4.79/8.72 · 4.33/1.80
     - 2.63 · 8.09 · 2.03
     - 2.23 · 2.32 · 3.08
     - dropped
   * - 3c
     - —
     - —
     - — · 2.24 · 2.82
     - dropped
   * - 3d
     - —
     - —
     - — · — · 2.71
     - dropped
   * - 3e
     - 1.72/1.72 · 3.77/4.14 · 4.29/1.81
     - 1.11 · 5.95 · 3.67
     - 2.17 · 2.29 · 2.96
     - kept

3.1 Scheme 2
------------

Scheme 2 puts on each line about 11 fC a cell at every edge (10.4 fC at ss_cold, 12.3 fC at ff_hot,
net charge of the sensed line current over each symbol of the rz bench at tt), which is 0.38 pC a row.
The hand figure of the architecture, 0.2 pF × 67 mV, gives 13.4 fC. The measured charge corresponds to
0.14 pF of t1 gate and to the 84 mV that the boost line must sit away from VSOURCE at tt. Each data
symbol then starts with t1's gate still settling, which gives 15 % overshoot and 12.3 % on_err at
ss_cold, and three times wider switches made both worse (14.3 % and 17.2 %). Its supply figure is the
lowest of any boost, but still over 2 % at every corner, and the boost line needs a second replica
branch of 36 IREF (about 14.6 mA) in the generator. It was dropped.

3.2 Scheme 3 with the switch on the drain
-----------------------------------------

With the switch between t1b's drain and node A, the first pair (2a) released the switch about 0.8 ns
after the data symbol began at ss_cold, and t1b went on charging node A into the kick: 14.4 %
overshoot against 5.0 % without the boost. A stronger pair (2b) cut this to 9.7 %, and a shorter
Ccomp (2c) to 6.8 %, with 7.0 % on_err. The switch sits in series with t1b between node A and VDDA,
where only about 0.4 V is left, so t1b runs in triode (its drain at 3.05 V while node A is at 2.87 V
at ss_cold) and its current follows VDDA. The droop therefore cost more with this boost than without
it at ss_cold (2.65 % against 1.77 %). A larger t1b and switch (2d) and more long-channel decoupling
(2e) each moved the supply figure by about 0.1 point. The scheme was dropped for the source switch.

3.3 Scheme 3 with the switch at the source
------------------------------------------

With the switch at t1b's source, t1b's drain stays on node A, the switch is fully on from VDDA, and
the charge left on the switched node no longer lands on node A when the switch opens. At ss_cold this
halved the error left by the boost (3.83 % against 6.77 % for 2c) and met every transient row with at
least 4.6 points of margin at the three corners. With led_pixel's Ccomp (3b) the overshoot at ss_cold
rose to 8.7 % on the schematic. The switch node swings to VDDA every symbol in each cell, so
VBOOST moves more than with the drain switch (150 mV peak to peak at ff_hot with 31 neighbours against
51 mV for 2c at ss_cold), but t1b only conducts while its subpixel is forced OFF.

3.4 Net line charge of the kept scheme
--------------------------------------

In the rz bench at tt, the cell alone takes from VSOURCE a net charge of about -0.1 fC a symbol and
from VBOOST under 0.1 fC, against 11 fC on each line for scheme 2. The Miller charge that returns
within the symbol is larger: up to 18 fC on VSOURCE, 34 fC on VCASC and 7 fC on VBOOST at its largest
running value over a symbol (integral of the sensed current from the symbol edge, against the current
just before it), and it is the same in kind as led_pixel's.

3.5 After extraction
--------------------

Drawn and extracted, run 3a lost part of its kick at ff_hot, as led_pixel does through the extracted
resistance of its kick path (study:pex_contacts in signoff/pending): settle.err_3ns_pct 8.25 % and
rz.on_err_pct 10.64 % at ff_hot, against 4.04 % on_err and 2.30 % overshoot at ss_cold
(``signoff run -j 2 signoff/rz_pixel.toml`` at commit cd64326, whose supply and powerup runs did not
finish). Ccomp was therefore lengthened again. At 11.5 µm the drawing left an n-well of VDDA
unconnected and LVS failed, and at 11.0 µm (3e) it matched, and every transient row is met after
extraction with 1.96 points of margin at worst (alternation_on at ss_cold, section 1).

4. Supply row
=============

The supply row is not met: 2.39 % at ss_cold after extraction and 2.95 % at ff_hot on the schematic
for the kept point (3e), with 2.27 % on the schematic as the best of any boost (scheme 2). The figure compares ON-symbol means, and those are set by the
turn-on transient, so they move with anything that moves the kick, unlike the steady ON current that
led_pixel's supply row holds (1.29 % at worst on the schematic). Split by the part of the supply run
(3a):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Part of the run
     - tt
     - ss_cold
     - ff_hot
   * - neighbours toggling
     - -1.94 to +1.80
     - -1.37 to +1.19
     - -2.95 to +2.65
   * - droop, neighbours ON
     - -2.11 to -1.44
     - -2.24 to -1.27
     - -2.25 to -1.50
   * - recovery, neighbours ON
     - -0.29 to +0.21
     - -0.10 to +0.32
     - -0.61 to +0.31

The droop alone (the same run with the neighbours idle, 2c at ss_cold) gives -1.97 % at worst. The
neighbours move VSOURCE by 62 mV and VCASC by 171 mV peak to peak at ff_hot. Three times the
long-channel decoupling (2e) cut the swings at ss_cold by about a fifth (VCASC from 114 mV to 90 mV),
and the same area in 2 µm channels (3c) left them at 62.2 mV and 171.1 mV at ff_hot, so at these
speeds the lines are held mostly by the conductance of the generator's diode replicas. By hand, the 24
replicas of t1 give VSOURCE about 17 Ω, which with 5 pF is a time constant of about 85 ps. Four times
the current in the VCASC diode (3d, 6 IREF more in the generator) took the figure at ff_hot only from
2.83 % to 2.71 %. The remedies left are a stiffer VSOURCE (more replica current in the generator) or a cell
whose ON-symbol mean depends less on the kick. Neither was tried, and the row stands in
signoff/pending with its best figure.

5. Power-up
===========

The power_up row asks that the junction current of either anode stays at or under 200 nA whenever EN
is low or a supply is out of range. The LED draws the 200 nA limit itself with its anode at VOFF, and
in the OFF state t4 holds the anode 70 µV to 80 µV below VOFF, so the cell has about 0.05 nA of margin
in the dark (bias-line study, section 8.1). The committed cell gives the figures below on the
schematic, the largest of both anodes in each supply order of the powerup bench. The dc sweeps stay
under the limit (56.3 nA to 74.9 nA with VCORE absent, 199.95 nA with VCORE valid).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - junction_max_na
     - tt
     - ss_cold
     - ff_hot
   * - order a (VDDA first)
     - 297.5544
     - 200.1322
     - 202.2246
   * - order b (VCORE first)
     - 200.0996
     - 200.1003
     - 326.1815

These come from ``signoff sim signoff/rz_pixel.toml powerup --schematic --corner
tt,ss_cold,ff_hot -j 2`` at commits a630de7 and 5534c50, which hold the same cell, and the run of
section 1 at commit ab85c5d gave the same. The extracted cell gives 302.27 nA at tt, 349.33 nA at
ss_cold and 305.46 nA at ff_hot (section 1).

5.1 Paths into the anodes
-------------------------

The paths were traced on copies of the run decks in which every terminal of t1, t2, t3, t4, t7,
Ccomp, t1b, the switch, t5, t6, rc, ccl and cn reaches its net through a 0 V source (``python3 -m
study.rz_power_up.trace RUN_FOLDER OUT`` at commit 5534c50). The copies read up to 0.14 nA apart
from the bench, because the added sources change the time steps. They are the paths of led_pixel
(bias-line study, section 8.2), one for each order and corner.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Corner
     - Order
     - Path at the largest figure
   * - tt
     - a
     - Node D, at 121.2 ns with VDDA at 3.3 V and VCORE absent. While CL follows VCASC up, t2 puts
       about 1.8 µA into node D through its gate overlap and drain junction, and t3 passes about
       2.0 µA into the anode during the ramp and 346 nA at the peak. CTRL sits at 0.54 V to 0.60 V, so
       t4 sinks only 45 nA to 97 nA and the anode rises to 118 mV.
   * - tt, ss_cold
     - b
     - t3's drain junction on its VDDA well, at 140.8 ns as VDDA starts its ramp (25 mV). It drives
       584 nA (tt) and 620 nA (ss_cold) into the anode, t4 takes 394 nA and 431 nA, and the anode
       rises to +151 µV.
   * - ss_cold
     - a
     - The VCORE ramp, at 215.2 ns with VCORE at 1.29 V. While CTRL is below t4's threshold, t4 cannot
       supply the LED's current and the anode falls to -31.6 mV. t4 then recharges it (5.7 µA at
       212.8 ns) and still puts 50 nA into the anode at the peak while CTRL rises, so the anode
       overshoots VOFF by 0.2 mV.
   * - ff_hot
     - a
     - t3's drain junction on its VDDA well and its channel from node D (0.76 V), at the end of the
       VDDA ramp: 305 nA into the anode, of which t4 at a CTRL of 0.62 V sinks 105 nA.
   * - ff_hot
     - b
     - Ccomp emptied at power-down, at 677 ns with both supplies at 0 V. Node A holds 2.65 V when
       VDDA starts to fall, t2 conducts as CL falls with VCASC, and t3 carries up to 3.3 µA into the
       floating anode (CTRL at -0.46 V). Anode A reaches 326.18 nA and anode B 286.57 nA.

The boost parts add no path of their own. At the peaks t1b carries at most 155 nA of junction and
overlap current into node A, and the switch and the level shifter connect to neither node D nor an
anode. A copy
of the cell without t1b, the switch and the level shifter (variant noboost below) gives the same
figures within 0.011 nA, except at ff_hot in order b, where it gives 348.06 nA against 326.18 nA.
t1b's drain junction on its VDDA well takes part of Ccomp's charge into the falling VDDA, so the boost
slightly reduces the power-down path. Since VBOOST, VSOURCE and VCASC are all held at VDDA together,
the trace showed no part of the cell that could hold the anodes where led_pixel cannot, and the third
attempt goes after the two paths that led_pixel's best attempt leaves.

5.2 Attempts
------------

Each attempt brings the generator's hold node HOLD to the cell as a new port of rz_bias and rz_pixel,
on thick-oxide NMOS clamps (w 1 µm, l 0.5 µm). HOLD sits at VDDA while EN is low or VCORE is absent.
The powerup bench of every attempt loads HOLD with the clamp gates of 31 more cells (124 clamps). The
attempts and the steps taken towards attempt 3 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Variant
     - Change
   * - noboost
     - the committed cell without t1b, the switch and the level shifter (trace only)
   * - 1
     - clamps from node D and node A to VSS in each subpixel (led_pixel's attempt 2)
   * - 2
     - attempt 1, with t3 in an n-well of its own on node D (its junction to the substrate as a kit
       n-well diode of 180 µm² and 56 µm on node D) and t7 at eight fingers in place of two
       (led_pixel's attempt 6)
   * - 3a
     - attempt 2, with t4 at one finger in place of two
   * - 3b
     - 3a, with t4 2.5 µm wide
   * - 3c
     - attempt 2, with a third clamp from each anode to VOFF (186 clamps on the hold line)
   * - 3d
     - attempt 1, with t4 at one finger
   * - 3e
     - attempt 2 with t7 at two fingers and t4 at one
   * - 3f
     - attempt 2 with t7 at sixteen fingers
   * - 3g
     - attempt 2 with t7 at sixteen fingers and t4 at one
   * - 3
     - attempt 2 with t7 at twelve fingers and t4 at one

The table below gives junction_max_na of each order at each corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Variant
     - tt, a
     - tt, b
     - ss_cold, a
     - ss_cold, b
     - ff_hot, a
     - ff_hot, b
   * - committed
     - 297.5544
     - 200.0996
     - 200.1322
     - 200.1003
     - 202.2246
     - 326.1815
   * - noboost
     - 297.5439
     - 200.0996
     - 200.1322
     - 200.1003
     - 202.2238
     - 348.0610
   * - 1
     - 199.9839
     - 200.0996
     - 200.0081
     - 200.1003
     - 201.8540
     - 200.0980
   * - 2
     - 199.9840
     - 200.0046
     - 200.0387
     - 200.0442
     - 199.9839
     - 199.9932
   * - 3a
     - 199.9322
     - 200.0096
     - 199.9370
     - 200.0243
     - 199.9297
     - 199.9881
   * - 3b
     - 199.8226
     - 200.0048
     - 199.8328
     - 200.0251
     - 199.8173
     - 199.9685
   * - 3c
     - 200.2166
     - 200.0049
     - 200.4726
     - 200.0442
     - 200.0505
     - 199.9959
   * - 3d
     - 199.9323
     - 200.1933
     - 199.9371
     - 200.1925
     - 199.9298
     - 200.1902
   * - 3e
     - 199.9322
     - 200.3848
     - 199.9371
     - 200.4177
     - 199.9298
     - 200.2740
   * - 3f
     - 199.9974
     - 200.0008
     - 200.0743
     - 200.0801
     - 199.9839
     - 199.9839
   * - 3g
     - 199.9321
     - 199.9523
     - 199.9370
     - 199.9637
     - 199.9297
     - 199.9419
   * - 3
     - 199.9321
     - 199.9713
     - 199.9370
     - 199.9838
     - 199.9297
     - 199.9574

The costs of the three attempts are given below at tt, ss_cold and ff_hot, against the committed
cell. The areas are estimates for the whole cell, because no attempt was drawn. They take a
thick-oxide finger of 0.79 µm pitch at l 0.5 µm (as the layout writer places it) and w + 0.5 µm high,
3 µm² a clamp, and 35 µm² of well spacing and tap a subpixel for t3's own well (bias-line study,
section 8.3). The committed drawing leaves 4.3 µm² under the 2400 µm² area row.

.. list-table::
   :header-rows: 1
   :widths: 10 13 12 12 12 12 12 10 7

   * - Variant
     - ion_ua
     - ioff_na
     - err_3ns_pct
     - overshoot_pct
     - on_err_pct
     - off_residue_pct
     - ion_shift_pct
     - Area added
   * - committed
     - 404.77, 403.98, 405.73
     - 199.95, 199.95, 199.94
     - 1.72, 3.77, 4.29
     - 1.72, 4.14, 1.81
     - 1.11, 5.95, 3.67
     - 0.099, 0.099, 0.099
     - 2.21, 2.33, 2.95
     -
   * - 1
     - 404.77, 403.98, 405.72
     - 199.95, 199.95, 199.94
     - 1.71, 3.76, 4.29
     - 1.71, 4.09, 1.80
     - 1.13, 5.93, 3.69
     - 0.099, 0.099, 0.099
     - 2.21, 2.33, 2.95
     - 12 µm² and the HOLD track
   * - 2
     - 404.82, 404.03, 405.79
     - 199.95, 199.95, 199.94
     - 7.36, 6.99, 9.89
     - 4.26, 6.99, 4.01
     - 4.21, 2.02, 7.34
     - 0.099, 0.099, 0.099
     - 1.90, 1.69, 2.76
     - about 135 µm²
   * - 3
     - 404.82, 404.03, 405.79
     - 199.90, 199.90, 199.89
     - 7.65, 8.38, 17.70
     - 5.46, 8.38, 5.05
     - 3.95, 3.85, 7.90
     - 0.104, 0.125, 0.102
     - 1.86, 1.71, 2.66
     - about 160 µm²

What each attempt showed:

1. The clamps remove the node-D path of order a at tt and ss_cold, and the clamp on node A empties
   Ccomp while the hold is on, so the power-down dump at ff_hot falls from 326.18 nA to 200.10 nA. The
   VDDA-ramp path of order b (200.10 nA at tt and ss_cold) is unchanged, because HOLD is low while VDDA
   ramps with EN high, and order a at ff_hot keeps 201.85 nA through t3's drain junction at the end of
   the VDDA ramp. The cost is nil on every row measured here.
2. t3's well on node D removes the VDDA-ramp path, and the power-up figure falls to 200.044 nA at worst.
   The trace of ss_cold puts both orders on the VCORE ramp, at VCORE of 1.32 V (order a) and 1.36 V
   (order b): t4, recovering the anode from below VOFF, puts 207 nA into it at the peak, and the
   anode overshoots to +61 µV. The extra t7 loads node D, and settling rises to 9.89 % at ff_hot
   against the 10 % row, as led_pixel's attempt 6 did. The supply figure improves to 1.69 % at
   ss_cold and 1.90 % at tt but stays at 2.76 % at ff_hot.
3. t4 at one finger doubles its on-resistance, so the OFF point moves further below VOFF and the
   OFF current of the dc bench falls from 199.95 nA to 199.90 nA. That margin absorbs the VCORE-ramp
   overshoot in order a (3a: 199.94 nA at ss_cold). The narrower t4 alone is not enough (3d), and
   neither is the anode clamp, which made order a worse at every corner (3c, not traced further).
   In order b, EN is raised before VDDA, so the generator releases into the OFF subpixels while VDDA
   is still at about 2.7 V. About 300 µA then reaches node D through t2 within 2 ns, node D steps by
   30 mV to 40 mV through t7, and t3's drain junction, now on the well of node D, carries 110 nA to
   160 nA of that step into the anode (3a: 200.024 nA at ss_cold). With t7 at two fingers the step is
   larger (3e: 200.42 nA). Twelve fingers keep it to 24 mV, and attempt 3 meets the row at every
   corner on the schematic, 199.9838 nA at worst (ss_cold, order b, still at the release). The price
   is the settling row at ff_hot (17.70 %, limit 10 %), because t7's drain adds capacitance on node D
   that the kick must move, and about 160 µm² of area, far over the 4.3 µm² left.

5.3 State
---------

Attempt 3 holds the power_up row on the schematic at tt, ss_cold and ff_hot, but it loses the settling
row at ff_hot on the schematic and, by estimate, the area row, so it does not meet the condition for
a change of the committed cell, and the cell is unchanged. Attempt 2, the best that loses no row
the committed cell meets, gives 200.044 nA at ss_cold and leaves 0.1 point of settling margin at
ff_hot. Attempt 1 is the cheapest large gain (200.10 nA at tt and ss_cold, 201.85 nA at ff_hot, at no
cost measured). What is left after attempt 2 is the release of the generator into the OFF subpixels
during the VDDA ramp of order b, with the VCORE-ramp overshoot at ss_cold. The release needs node D
held still without load on it, or a release kept back until VDDA is in range, which is a change of
the generator or of the power-up rules (architecture, section 4.2). Neither was tried.

None of the attempts was drawn, extracted or run through the mismatch row, and the 32-cell
comparison of section 2 was not run with the hold line. The hold line's load in the other benches is
that of one cell. The well diode's size (180 µm², 56 µm) is an estimate. A scratch run of attempt 3g
with 120 µm² and 44 µm at commit a630de7 moved no figure in the fourth decimal.

The variants are written by ``python3 -m study.rz_power_up.variants`` (netlists and benches under
build/var, scratch configurations signoff/var_NAME.toml), and their figures come from ``signoff sim
signoff/var_NAME.toml powerup --schematic --corner tt,ss_cold,ff_hot -j 2`` and ``signoff sim
signoff/var_NAME.toml dc settle rz supply --schematic --corner tt,ss_cold,ff_hot -j 2 --samples 0``,
both at commit 5534c50. The costs of the committed cell come from ``signoff sim
signoff/rz_pixel.toml dc settle rz supply --schematic --corner tt,ss_cold,ff_hot -j 2`` at commit
a630de7, which holds the same cell, and they equal those of section 1.

With KLU, the dc sweep of VDDA with VCORE absent fell back to a transient operating point at 62 of 68
points on the extracted cell, and at ss_cold ngspice reported an argument out of range for the power
in the body of the extracted xhigh_po resistor, after which gmin and source stepping failed. Since
commit 629cb7c the sweeps run on Sparse 1.3.

6. Runs
=======

The figures of section 1 come from the sign-off and the schematic run of the committed point. The scheme 2 figures and
its line charge come from study/scheme2 (netlists and decks written by ``python3 -m
study.scheme2.netlist``, configurations study/scheme2/signoff.toml and scheme3.toml). The other runs
were scratch configurations that point signoff at variant netlists rendered from the product templates
with the entries of section 3, and their decks were not kept. The 32-cell comparison of section 2
(``pytest -m long tests/test_rz_row_edge.py`` at commit 055fe57, 3 min 40 s with the two decks on two
threads) passed: the copied and the real row edge agreed within 5.6e-5 points on every symbol's mean
and within 2.3e-5 points on every symbol's end. Whether it would catch a miscounted copy was not
tried.

7. Crossings
============

The locked corners pair ff devices with VCORE at 1.89 V only, so the dc, settle and rz benches were run
once on the extracted cell and generator at nine crossings of the operating range, which cover the
cases that the specification names: ss at -40 °C with resistors and capacitors high at both VCORE
ends, ff at 85 °C with VCORE at 1.71 V at both VDDA ends and both resistor and capacitor corners, and
passives against transistors. Crossing names are those of the crossings study. The runs used a copy
of signoff/rz_pixel.toml with one [[corner]] entry a crossing (signoff/var_*.toml, not committed),
through ``signoff sim CONFIG dc settle rz --corner CROSSINGS --samples 0 -j 3`` on the cell of commit
3aa3ab8 (run C0). The sign-off corners come from ``signoff run -j 3 signoff/rz_pixel.toml --only
spec`` on the same cell (run S0).

The table gives the worse of the cell alone and at a row edge. Currents are in µA and nA, the other
figures in percent, and a figure past its limit is marked with an asterisk.

===========================  ======  =======  =======  =========  =======  ===========
Crossing                     ion_ua  ioff_na  err_3ns  overshoot  on_err   off_residue
===========================  ======  =======  =======  =========  =======  ===========
tt (S0)                      393.73   199.94     3.02       1.02     4.73        0.103
ss_cold (S0)                 374.18   199.94     4.37       4.37     8.04        0.114
ff_hot (S0)                  395.21   199.93     5.21       1.43     7.73        0.103
ss_cold_rchigh_3135_1710     372.58   199.94     3.40       3.40     6.63        0.114
ss_cold_rchigh_3135_1890     372.58   199.95     3.64       3.64     7.34        0.104
ss_cold_rchigh_3300_1890     374.18   199.95     4.73       4.73     8.38        0.104
ff_hot_rclow_3135_1710       392.99   199.93   12.04*       1.28   12.85*        0.105
ff_hot_rclow_3300_1710       395.21   199.93   10.20*       1.21   11.38*        0.104
ff_hot_rchigh_3135_1710      392.99   199.93     9.72       1.13   10.51*        0.105
ff_hot_rchigh_3300_1710      395.21   199.93     7.93       1.08     9.12        0.105
ss_cold_rclow_3300_1710      374.18   199.94     2.71       2.71     4.76        0.108
ff_hot_rchigh_3300_1890      395.21   199.93     6.06       1.24     6.00        0.103
===========================  ======  =======  =======  =========  =======  ===========

Every miss has ff devices at 85 °C with VCORE at 1.71 V, and each is an under-kick, with the
overshoot under 1.3 % while the error exceeds 10 %. The misses with resistors and
capacitors low are rows of signoff/rz_pixel.toml, on the ff_hot corner with ``at`` for VDDA and
VCORE, so that each runs its own bench at one point (alternation_on_ff_vcore_low,
alternation_on_ff_supplies_low and settling_ff_vcore_low). ff_hot_rchigh_3135_1710 would need a
corner of its own, which runs every locked row, and the row at VDDA 3.135 V with resistors and
capacitors low holds the same case with a larger error. In S0 the rz run of the first row took 23 s
and gave 10.78 % alone and 11.37 % at the row edge.

8. Kick window at the crossings
===============================

The kick charge VCORE·Ccomp is smallest at VCORE 1.71 V, and ff devices at 85 °C need the most of
it, while ss devices at -40 °C need the least. The window between these two ends decides the cell.
Two runs on copies of extracted netlists located the levers before anything was drawn (W1 and W2,
``signoff sim`` of a scratch configuration whose cell entry names the edited netlist as
``extracted``):

* W1, the cell of C0 with each of the eight t5 terminal resistors of 199 Ω to 221 Ω set to 41.8 Ω
  (585 Ω a cut over 14 cuts). The error at ff_hot_rclow_3300_1710 grew from 11.38 % to 13.80 % on the
  rz bench and at ff_hot_rclow_3135_1710 from 12.85 % to 15.14 %, while at ss_cold_rchigh_3300_1890
  it fell from 8.38 % to 3.19 %. The extracted kick path therefore delays the kick and helps the fast
  end, so it is not what fails the crossing. The gap to the schematic (4.69 % at
  ff_hot_rclow_3300_1710, ``signoff sim --schematic`` at commit 4430ddd) lies elsewhere in the
  extraction and was not traced.
* W2, the drawing of attempt 1 with both Ccomp instances set to 11.1 µm, 10.7 µm and 10.85 µm wide.
  At ff_hot_rclow_3135_1710 the rz error fell from 14.21 % to 8.06 %, 10.22 % and 9.40 %, and at
  ss_cold it rose from 3.86 % to 12.25 %, 9.25 % and 10.38 %, so a faster kick with more charge has a
  window of about 0.06 µm of Ccomp width, from 10.74 µm to 10.80 µm by interpolation.

The attempts below were each drawn and run after extraction, and DRC and LVS passed on rz_pixel,
rz_array and rz_bias (``signoff run -j 2 signoff/rz_pixel.toml --only drc,lvs``). Entries not named are those of commit 3aa3ab8.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Attempt
     - Change
   * - 1
     - t5 2 × 7 µm / 0.15 µm in place of 2 × 5 µm, the tallest that the a211o n-well holds without a
       taller cell
   * - 2
     - attempt 1 with Ccomp 2 × 10.78 µm / 11.0 µm in place of 2 × 10 µm
   * - 3
     - attempt 2 with the generator's VCASC diode at four times the current and devices (mn_casc and
       mp_casc at 32 copies, as run 3d of section 3)

The figures of each attempt follow, the worse of alone and row edge, with the committed cell of runs
S0 and C0 as the reference. Attempt 1 comes from ``signoff sim`` of dc, settle and rz at seven
corners and crossings (run A1). Attempt 2 comes from ``signoff run -j 3 signoff/rz_pixel.toml``
(run A2) and its crossings from ``signoff sim`` at twelve corners and crossings. Attempt 3 comes from
``signoff run -j 3 signoff/rz_pixel.toml`` (run A3), with ss_cold_rchigh_3300_1890 from ``signoff
sim`` at seven corners and crossings. The three crossing columns are
ff_hot_rclow_3300_1710, ff_hot_rclow_3135_1710 and ss_cold_rchigh_3300_1890.

.. list-table::
   :header-rows: 1
   :widths: 10 20 14 18 18 20

   * - Attempt
     - err_3ns / overshoot, tt · ss_cold · ff_hot
     - on_err, tt · ss_cold · ff_hot
     - on_err at the three crossings
     - err_3ns at the three crossings
     - ion_shift, tt · ss_cold · ff_hot
   * - committed
     - 3.02/1.02 · 4.37/4.37 · 5.21/1.43
     - 4.73 · 8.04 · 7.73
     - 11.38 · 12.85 · 8.38
     - 10.20 · 12.04 · 4.73
     - 1.96 · 2.44 · 2.04
   * - 1
     - 5.77/0.97 · 1.98/1.98 · 7.19/1.33
     - 7.12 · 3.86 · 9.26
     - 12.82 · 14.21 · 4.08
     - 11.96 · 13.70 · 1.18
     - not run
   * - 2
     - 1.27/0.96 · 3.87/3.87 · 4.71/1.32
     - 3.15 · 9.93 · 5.04
     - 8.44 · 9.79 · 9.71
     - 7.28 · 9.01 · 5.05
     - 2.09 · 2.52 · 2.23
   * - 3
     - 1.45/0.98 · 3.87/3.87 · 4.66/1.34
     - 3.15 · 9.93 · 5.17
     - 8.56 · 9.90 · 9.65
     - 7.51 · 9.22 · 5.04
     - 1.91 · 2.01 · 2.24

What each attempt showed:

1. A wider t5 speeds node B, as W1 does. The extraction still puts about 208 Ω between the VCORE port
   and each t5 branch at 7 µm, against 207 Ω at 5 µm, so the gain is the device's drive. The slow
   end gained more than 4 points and the fast end lost 1.4 points, which leaves room for more charge.
2. With the charge of a wider Ccomp added, every transient row holds at every corner and crossing
   (worst 9.93 % at ss_cold and 9.79 % at ff_hot_rclow_3135_1710). The supply row, met at tt before,
   rose to 2.09 % there. The ON-symbol means follow the kick (section 4), and the line swings were
   not measured. It was not kept.
3. The stiffer VCASC line brings the supply row at tt back under its limit (1.91 %), and every
   transient row still holds, with margins under 0.1 point on alternation_on at ss_cold (9.93 %) and
   at ff_hot_rclow_3135_1710 (9.90 %). The spread between extractions of one drawing was 0.04 point
   on the rz figure (11.342 % to 11.382 % over four runs of the first crossing row). The generator is then no
   longer led_bias with the boost outputs added, which tests/test_rz_views.py and
   tests/test_rz_bias_layout.py hold, its bounding box grows from 61977 µm² to 138970 µm², and its
   VCASC branch draws four times the current from VDDA. On the schematic every row holds, with 3.93 %,
   4.46 % and 4.65 % on the three crossing rows (``signoff sim -j 3 signoff/rz_pixel.toml dc settle
   rz --schematic``). It was not kept, and the choice is left open in signoff/pending.

The cell is unchanged, and the three crossing rows stand in signoff/pending with these figures.
Attempt 3 is written in design/rz_pixel.toml as [pixel.t5] with w 7.0, [pixel.ccomp] with w 10.78, and
[bias.mn_casc] and [bias.mp_casc] with 32 copies each. Note that Ccomp grows in width here, because
study:rz_layout_sizes found the drawing unable to take a longer one.

The runs are listed below, all after extraction. S0 and C0 ran on the tree of commit 3aa3ab8 with
the first crossing row added, and the others on that of commit 4430ddd with the design entries given.

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Run
     - Command
     - Cell
   * - S0
     - ``signoff run -j 3 signoff/rz_pixel.toml --only spec``
     - committed (3aa3ab8), with the first crossing row
   * - C0
     - ``signoff sim`` of dc, settle and rz at the nine crossings
     - committed
   * - W1
     - ``signoff sim`` of settle and rz at three crossings
     - committed, t5 terminals at 41.8 Ω in a copy of the extracted netlist
   * - W2
     - ``signoff sim`` of settle and rz at seven corners and crossings, three runs
     - attempt 1, Ccomp width set in a copy of the extracted netlist
   * - A1
     - ``signoff sim`` of dc, settle and rz at seven corners and crossings
     - attempt 1
   * - A2
     - ``signoff run -j 3 signoff/rz_pixel.toml``, and ``signoff sim`` at twelve corners and crossings
     - attempt 2
   * - A3
     - ``signoff run -j 3 signoff/rz_pixel.toml``, and ``signoff sim`` at seven corners and crossings
     - attempt 3
