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
     - fault t2_min_length, planted but not yet able to run, because the supply bench is not built
       (listed in signoff/pending)
   * - 5
     - Node A rises during the kick and takes t1 out of saturation.
     - medium
     - t1 gets 0.5 V of headroom and t2 is wide. The refinement limit on the peak of node A comes with
       the refinement step.
     - not covered yet: the settle bench and the refinement are listed in signoff/pending
   * - 6
     - Node A of every pixel kicks VSOURCE through t1's gate-drain capacitance.
     - high
     - Decoupling from VSOURCE and VCASC to VDDA in led_bias. The aggressor bench comes with the supply bench.
     - not covered yet: the supply bench is listed in signoff/pending
   * - 7
     - A VDDA that comes up before VCORE turns every pixel ON.
     - medium
     - The VCORE-good hold of led_bias is not built yet.
     - not covered yet: the powerup bench and row power_up are listed in signoff/pending
   * - 8
     - Ccomp halved may fail settling only narrowly.
     - medium
     - The fault runs at all three corners.
     - fault ccomp_halved, planted but not yet able to run, because the settle bench is not built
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
     - not covered yet: the refinement record comes with the refinement step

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
     - Not built yet. The hold of led_bias must be released by an enable input, level-shifted to VDDA and
       holding by default, and the powerup bench must keep ROW low during the VCORE ramp.
     - listed in signoff/pending with the powerup bench
   * - 2
     - With VSOURCE held, Ccomp still pushes VCORE·Ccomp into the LED at power-up.
     - Not built yet. The hold must take VCASC to VDDA together with VSOURCE, and the fastest allowed VCORE
       ramp must be stated and used in the powerup bench.
     - listed in signoff/pending with the powerup bench
   * - 3
     - 31 pixels turning OFF together move VSOURCE far more than one aggressor.
     - Not built yet. The supply bench must carry 31 aggressor pixels on the shared VSOURCE line, and
       led_bias's output stage and decoupling must be chosen against that load.
     - listed in signoff/pending with the supply bench
   * - 4
     - The far pixel of a column sees its VDDA 5.3 mV below the generator's.
     - Held. A schematic run of the dc bench at tt with the first placeholder sizes gave 375.2 µA next
       to the generator and 357.3 µA at the far end, 4.8 % less. The dc bench now prints both, and
       ion_ua is the one nearer a limit, chosen from the currents without mismatch so that every Monte
       Carlo sample reports the same pixel. The choice is made after the run by scout_pixel.figures.dc. The equation point centres the ON current between the two (395.6 µA and 374.9 µA
       at tt on the schematic).
     - dc bench, row on_current, and the choice tests in tests/test_figures.py
