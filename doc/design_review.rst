=====================================
led_pixel design review: findings
=====================================

1. Findings of the first review
===============================

The table below lists each finding of the first design review, the case that fails without its fix, the
severity, the fix that the design carries, and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The OFF current sits just under 200 nA, and a shared VSS under t4 and t7 adds 0.34 % per millivolt
       on the anode.
     - high
     - t4's source is on its own net VOFF. The dc bench holds VSS 5.3 mV above VOFF and prints the OFF
       anode voltage. The pixel is extracted with wiring resistance.
     - dc bench, row off_current, in the signoff run on the extracted pixel
   * - 2
     - A mismatch budget without the replica underestimates the spread of the ON current.
     - high
     - The budget is (2/Vov)·√(σ1² + σrep²) at 1.5 %, with a replica of K ≥ 4 copies of t1.
     - row mismatch (30 samples at tt), and the budget test in tests/test_budgets.py
   * - 3
     - A t1 narrowed in the design point also narrowed its replica, so the fault could not fail.
     - high
     - The replica devices of led_bias have entries of their own. Every design-point fault edits pixel
       entries only.
     - fault t1_narrowed (spec:on_current), and the test that led_bias.spice is unchanged under it
   * - 4
     - t2 at its minimum L cannot fail the supply row while the generator droops with the pixel.
     - medium
     - None, because the design is never weakened to catch a fault.
     - fault t2_min_length, run by signoff. The supply row is met without the fault (1.96 % at ss_cold
       extracted, clean-clone CI run of commit ff4b162 on 23 December 2026). t2 is already at its
       minimum length, so the patch leaves the circuit unchanged and its miss is listed in
       signoff/pending
   * - 5
     - Node A rises during the kick and takes t1 out of saturation.
     - medium
     - t1 gets 0.5 V of headroom and t2 is wide. The refinement limit on the peak of node A comes with
       the refinement step.
     - settle bench, which prints node_a_margin_mv (VDDA less the peak of node A): 324 mV at tt,
       290 mV at ss_cold and 349 mV at ff_hot for the pixel alone, extracted; the refinement limit is
       listed in signoff/pending
   * - 6
     - Node A of every pixel kicks VSOURCE through t1's gate-drain capacitance.
     - high
     - Decoupling from VSOURCE and VCASC to VDDA in led_bias. The aggressor bench comes with the supply bench.
     - supply bench with 31 aggressors (section 3, finding 13)
   * - 7
     - A VDDA that comes up before VCORE turns every pixel ON.
     - medium
     - led_bias holds VSOURCE and VCASC at VDDA while its enable input EN is low or VCORE is absent.
     - powerup bench, row power_up; the row misses (section 3, finding 20)
   * - 8
     - Ccomp halved may fail settling only narrowly.
     - medium
     - The fault runs at all three corners.
     - fault ccomp_halved, run by signoff and caught at the three corners with 44.80 % to 50.93 %
       settling error extracted against the 10 % limit (clean-clone CI run of commit ff4b162 on
       23 December 2026, README section 4)
   * - 9
     - The recharge time grows with VCORE.
     - medium
     - The recharge formula is T = Ccomp·VCORE/I1, and clean alternation every 3 ns stays a stretch row.
     - recharge test in tests/test_budgets.py; the alternate bench and the Ccomp sweep are listed in
       signoff/pending
   * - 10
     - A model load per candidate would make the refinement slow.
     - medium
     - Models are loaded from the corner's own .include lines.
     - the refinement record design/led_pixel.refine.json (275 model loads for 4820 simulations of
       1632 candidates), which tests/test_refined.py holds to the committed design point, the
       committed search and its margins (test_design_point_agrees_with_record,
       test_record_follows_the_committed_search, test_every_row_holds_its_margin), and the benchmark
       record, whose batch must be at least 5 times faster than the naive loop of one ngspice run a
       candidate (test_benchmark_record_meets_its_bar in the same file)

2. Cases of the second review
=============================

The second review of the plan raised the four cases below. Each line says what was simulated and
where the case now stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Case
     - Finding and fix
     - Covered by
   * - 1
     - The VCORE detector has no release window between 1.71 V and full current.
     - Fixed. led_bias takes an enable input EN, level-shifted to VDDA, that holds while EN is low or
       VCORE is absent. The powerup bench keeps ROW as the rules of the datasheet give it.
     - powerup bench, row power_up
   * - 2
     - With VSOURCE held, Ccomp still pushes VCORE·Ccomp into the LED at power-up.
     - Held, but the suggested fix is not enough (section 3, finding 16). VCASC is held with VSOURCE, the
       system rules keep node B low while VCORE comes up, and the bench ramps VCORE in 100 ns.
     - powerup bench, row power_up, still open for another cause (section 3, finding 20)
   * - 3
     - 31 pixels turning OFF together move VSOURCE far more than one aggressor.
     - Held, on both lines. The supply bench carries 31 aggressors and moved the equation point by
       35.37 % at tt on the schematic.
     - supply bench, row supply, listed in signoff/pending until the remedy is drawn
   * - 4
     - The far pixel of a column sees its VDDA 5.3 mV below the generator's.
     - Held. A schematic run of the dc bench at tt with the first placeholder sizes gave 375.2 µA next
       to the generator and 357.3 µA at the far end, 4.8 % less. The dc bench now prints both, and
       ion_ua is the one nearer a limit, chosen from the currents without mismatch so that every Monte
       Carlo sample reports the same pixel. The choice is made after the run by scout_pixel.figures.dc. The equation point centres the ON current between the two (395.6 µA and 374.9 µA
       at tt on the schematic).
     - dc bench, row on_current, and the choice tests in tests/test_figures.py

3. Findings on the matrix around the pixel
==========================================

The second review of the plan gave the findings below on the pixel among its line neighbours and at
power-up. Each row gives the case, the fix that the plan carries, and the run or test that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - A VCORE-good detector has no threshold that passes full current at 1.71 V and none below it.
     - high
     - led_bias takes an enable input EN, level-shifted to VDDA, that holds when low or when VCORE is
       absent. The system raises EN once VCORE is valid and ROW is high.
     - powerup bench, row power_up
   * - 12
     - Holding VSOURCE alone leaves Ccomp free to push VCORE·Ccomp into the LEDs at power-up.
     - high
     - VCASC is held at VDDA with VSOURCE. Finding 16 shows that this is not enough on its own.
     - powerup bench, row power_up
   * - 13
     - 31 line neighbours switching together move a steady pixel far past the supply row, while one
       neighbour moves it by under 2 %.
     - high
     - The supply bench carries one real aggressor and 30 copies of its line currents. The pixel must
       keep its switching charge off the shared lines or cancel it.
     - supply bench: 35.37 % at tt, 37.97 % at ss_cold, 34.45 % at ff_hot on the schematic of the
       equation point (`signoff sim ... supply --schematic`); 1.62 %, 1.99 % and 1.63 % extracted
       with the bias-line remedy (bias-line study, section 7.4); the 32-pixel comparison in
       tests/test_supply_line.py
   * - 14
     - The far pixel of a column sees its VDDA 5.3 mV below the generator's.
     - medium
     - The dc bench measures both pixels and reports the one nearer a limit.
     - dc bench, row on_current (section 2, case 4)
   * - 15
     - Per-pixel isolation alone lets the pixel's own node D step hold its current low after turn-on.
     - medium
     - Neutralise the step on the local VCASC node, or keep the local time constant short against the
       symbol.
     - the bias-line study (doc/bias_line_study.rst, four attempts), whose remedy is in the design
       point: the current 25 ns after turn-on equals the operating point, and settle meets its rows
   * - 16
     - With ROW low at power-up, node B rises with VCORE and Ccomp lifts node A above VDDA, so holding
       VCASC does not stop the charge.
     - high
     - System rules: ROW high while VCORE is below 1.71 V, EN raised after that and lowered first at
       power-down, and no VCORE ramp faster than 100 ns.
     - powerup bench, both orders up and down under the rules
   * - 17
     - The droop pushes charge through Ccomp into the LEDs, and a window that starts after the droop
       hides it.
     - high
     - The supply figure is taken over the whole run, the droop and recovery symbols included, with the
       1 ns edge as a stated worst case.
     - supply bench, which prints the droop and recovery parts apart: +1.05 % and -1.05 % at tt on the
       schematic, against a hand estimate of 9.1 % that the run did not reproduce
   * - 18
     - At a row edge the whole line switches with the pixel, which then turns ON with VCASC high.
     - high
     - settle, alternate and isi run a row-edge case. The supply aggressors are driven through COL and
       hold each state for 60 ns after toggling.
     - supply bench for the aggressors; settle, alternate and isi for the row edge, whose settling
       error was 58.88 % at tt extracted on the equation point and is 6.29 % at ss_cold with the
       bias-line remedy
   * - 19
     - Two of the four remedies cannot reach the supply row alone, and the area budget has no room for
       the other two.
     - high
     - Only configurations that a hand estimate shows able to reach 2 % count as attempts, and the study
       budgets area and headroom together.
     - the bias-line study (doc/bias_line_study.rst, four attempts), whose fourth attempt is in the
       design point
   * - 20
     - The power-up figure was zero by construction in the VCORE-first order and blind at power-down.
     - medium
     - junction_max_na is taken whenever EN is low or a supply is outside its range, in both orders up
       and down.
     - powerup bench: 309.97 nA at tt and 449.47 nA at ff_hot extracted on the equation point, and
       297.47 nA to 346.95 nA with the bias-line remedy, because the VDDA ramp with VCORE absent lifts
       node D through the n-well junctions and t4 has no gate drive (listed in signoff/pending)

4. Findings on the drawn remedy
===============================

Extracting the bias-line remedy and running the crossings study gave the findings below, and the refined
point of the sizing study gave finding 24.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 21
     - The sink gate of VSOURCE kept four fingers while the replica grew to 24 copies, so it dropped
       1.7 V and the output mirror left saturation: 6 % less ON current and 5.17 % on supply extracted.
     - high
     - Each sink gate has a finger for each IREF that its sink carries.
     - dc bench, row on_current; supply bench (bias-line study, section 7.2)
   * - 22
     - The sink drains follow the lines, so a droop or a line kick moves the mirror gate through the
       sinks' gate-drain capacitance and leaves a tail of about -1.3 % for 10 ns.
     - medium
     - About 28 pF of thick-oxide MOS holds the mirror gate.
     - supply bench (bias-line study, section 7.3)
   * - 23
     - The kick is centred between ss at 1.71 V and ff at 1.89 V, but ff devices at VCORE 1.71 V
       under-kick, a pairing that no sign-off corner makes.
     - medium
     - The refinement holds settling and overshoot at ff_hot_rclow_3135_1710 and
       ss_cold_rchigh_3300_1890 beside the sign-off corners (sizing study, section 3.2); Ccomp rose
       from 10.55 µm to 11.5 µm.
     - crossings study, section 7: 8.69 % at ff_hot_rclow_3135_1710 extracted, against 13.49 %
       before; the miss moved to the overshoot at ss (finding 24)
   * - 24
     - The extracted pixel kicks harder than the refinement's batch deck at ss: overshoot 9.23 %
       against 3.17 % at ss_cold and 11.21 % against 5.39 % at ss_cold_rchigh_3300_1890, a shift of
       5.4 to 6.1 points at ss_cold at each of the three extracted points, while ff_hot moves by -0.6
       to +2.1 points (sizing study, section 7). Split runs on copies of the decks (sizing study,
       section 7.1) place the cause in the wiring resistance of the kick path: the extraction puts
       about 196 Ω to 225 Ω between the VCORE port and each t5 source, and about 199 Ω between the t5
       drains and the Ccomp terminals on node B, so node B rises in 1.58 ns instead of 1.20 ns and the
       junction current peaks just past 3 ns.
     - medium
     - None yet. The kick path needs well under 50 Ω a branch: at 50 Ω in the schematic deck the
       overshoot already rises from 2.59 % to 4.39 %. The 200 Ω lie in the p-diffusion of t5 as the
       extraction models it (sizing study, section 7.2). The review of issue 18 measured that Magic's
       resistance extraction puts each source or drain terminal at one point on the gate edge and
       carries the current along the stripe through p-diffusion. A pfet_01v8 of 14 cuts then
       extracts at about 196 Ω whatever its width, against about 42 Ω for its 14 cuts of 585 Ω in
       parallel, while 15 cuts give about 47 Ω and 13 cuts 53 Ω (w 1.25 µm to 10 µm, signoff's own
       Magic commands), and an m2 strap over every cut changed nothing. A second contact column on
       each t5 stripe gave 34.9 Ω a branch in a cut-out of the kick path, but it needs about 1.4 µm
       more width and brings the t5 n-well within 1.67 µm of the Ccomp n-well (nwell.8 asks 2 µm),
       so it was not drawn.
       The extracted resistance stands in signoff/pending as a tool row (study:pex_contacts). Branch
       kick_contacts (commit 9316e9e, not in this design and not signed off) draws the second
       column with the two t5 sources sharing one, at 31.425 × 37.245 µm: 47.8 Ω a VCORE branch,
       and 5.08 % at ss_cold and 4.42 % at ff_hot on the settle bench extracted, but 10.93 % at
       ff_hot_rclow_3135_1710, so Ccomp must then be centred again by a new refinement.
     - crossings study, section 7; settle bench at ss_cold, 9.23 % extracted against the 10 %
       limit; listed in signoff/pending (study:crossings)

5. Findings on the return-to-zero cell, the column tile and the CI budget
==========================================================================

The third review read the plan of the two new blocks and the CI budget against the requirements and the
signed-off pixel. Each row gives the case, the fix that the plan or the design carries, and the run or
test that covers it now, or says plainly that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 25
     - Three blocks cannot each take the whole CI budget. The sign-off of the refined pixel alone took
       39 min 59 s on 2 cores (commit 84be248, ``signoff run -j 2`` on a clean clone), most of it the
       supply bench on the 1022 instances of the extracted generator with ngspice's Sparse solver.
     - high
     - The 60 minutes on 2 cores are divided into 20 minutes for led_pixel and led_bias and 15 for each
       new block. The generator is simulated on its merged extraction (finding 28) and every
       simulation uses KLU, so the supply bench fell from about 400 s to about 50 s a corner.
     - clean-clone ``.ci/run`` of commit ff4b162 pinned to 2 cores: 7 min 33 s in all, of which
       ``signoff run -j 2`` took about 6 min 15 s and the schematic runs about 61 s (README section 3)
   * - 26
     - The supply rows of the new blocks have no steady victim: in the return-to-zero sequence and in a
       tile where every pixel switches, a 3 ns mean against the operating-point current reads about
       100 % with no droop at all.
     - high
     - The tile holds its last pixel ON while the other 31 switch. rz_pixel compares each ON symbol with
       the same symbol of the sequence run without the droop and the neighbours' currents.
     - rz_pixel: the supply bench (benches/rz_pixel/supply.sp) runs the sequence twice and compares
       symbol with symbol, with the figure code tested in tests/test_rz_figures.py; signoff run of
       signoff/rz_pixel.toml at commit 0f841ed gives 1.96 % to 2.44 % after extraction, listed as unmet.
       The tile has no bench yet.
   * - 27
     - One tile figure cannot serve the ON and mismatch rows, because the pixel nearest a limit changes
       from sample to sample.
     - medium
     - Two ON rows on ion_min_ua and ion_max_ua, and mismatch on ion_last_ua alone.
     - none yet, because the tile has no dc bench
   * - 28
     - A generator cut to a few instances by wider fingers would shift t1's current by a systematic
       offset that Monte Carlo cannot see, and fewer replica copies would raise the output resistance
       that holds the supply row.
     - high
     - The layout keeps all 24 replica copies with the pixel's own fingers. The generator is signed off
       on the project's Magic extraction of the flattened layout with parallel devices merged (18
       instances), each with ``m=`` and ``mult=`` so that the kit's mismatch term sees the merged area.
     - ``make check-long`` (tests/test_bias_merged.py) at commit ff4b162: ON current 375.38 µA merged
       and full, ion_shift_pct 1.57510 % merged against 1.57540 % full at tt
   * - 29
     - Local selection of the bias in each subpixel puts as much charge on the lines as swapped lines,
       about 0.43 pC a row at every edge, so it is not a second scheme.
     - medium
     - Schemes 1 and 2 count as one attempt, and the return-to-zero study includes at least one scheme
       that leaves every t1 gate still.
     - return-to-zero study, sections 3.1 and 3.4: scheme 2 built and run at the three corners, 11 fC a
       cell on each line at every edge (0.38 pC a row), against a net charge under 0.1 fC for the
       kept scheme 3, which leaves every t1 gate still

6. Findings after sign-off
==========================

These cases were found on the signed-off blocks by runs outside the committed benches, and they are
numbered after the findings on the pixel sized for its column (30 to 34). Each row gives
the case, the fix or the reason for none, and the run or test that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 35
     - The supply bench held the line still at the droop. A droop edge meeting the line's turn-on
       gives 2.53 % at ss_cold.
     - high
     - A second run toggles through it. Three attempts, row open.
     - supply bench, bias-line study, section 9
   * - 36
     - No locked corner pairs ff devices with VCORE at 1.71 V, where rz_pixel under-kicks (11.37 %).
     - high
     - None kept. Three drawn attempts, one meeting every row by redesigning rz_bias.
     - three crossing rows of signoff/rz_pixel.toml, listed open
   * - 37
     - The over-kick at ss, -40 °C, VCORE 1.89 V was put on the extraction, but the schematic
       overshoots more (12.37 %).
     - low
     - Attribution withdrawn and the miss listed. DATA switches with FORCE. Power-up figures hold from rest.
     - crossings study, section 7
   * - 40
     - rz_pixel's datasheet gave settling and alternation_on as met and named none of its crossing
       misses at ff, 85 °C, VCORE 1.71 V.
     - low
     - One sentence under its table gives the misses and their figures.
     - rz_pixel datasheet, section 4
