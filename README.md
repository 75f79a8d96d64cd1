# scout-pixel

scout-pixel sizes and draws the pixel of a binary micro-LED emitter on SKY130, together with the bias
generator at the edge of the matrix, and signs both off over corners, mismatch and extraction. The
pixel led_pixel drives six common-cathode GaN micro-LEDs from one anode at 384 µA, switched by
CTRL = ROW + ROW_PREV·COL, with a compensation capacitor that kicks the LED capacitance at turn-on.
The generator led_bias gives the gate voltages VSOURCE and VCASC to every pixel from one reference
current.

## 1. Commands

Two commands cover the work.

| Command      | What it does                                                                      |
|--------------|-----------------------------------------------------------------------------------|
| `make`       | sizes from the equations, writes netlists and benches, draws the pixel, runs signoff |
| `make check` | runs the tests, rebuilds every view from the committed design point, runs signoff  |

`make check` is what CI runs (.ci/run), and it does not rerun the equations, so it judges the
committed design point.

## 2. Needed tools

The project needs the sign-off command `signoff`, Magic, Netgen, ngspice and KLayout on PATH, the
sky130A kit under PDK_ROOT, and a Python that imports klayout in PYTHON_EXE. Only a run of
`signoff run signoff/led_pixel.toml` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item stands in signoff/pending with its reason.

The Python packages are numpy, scipy, jinja2, optuna, matplotlib and pytest, installed by
`pip install -e .`.

## 3. Flow

Each step of the tool writes a file that the next one reads.

| Step      | Command                            | Writes                                                        |
|-----------|------------------------------------|---------------------------------------------------------------|
| equations | `python3 -m scout_pixel equations` | design/led_pixel.toml                                         |
| netlist   | `python3 -m scout_pixel netlist`   | cells/led_pixel.spice, cells/led_bias.spice                   |
| benches   | `python3 -m scout_pixel benches`   | benches/*.sp, tests/cases/supply_32.sp, tests/cases/settle_32.sp |
| layout    | `python3 -m scout_pixel layout`    | build/magic/*.tcl, build/gds/led_pixel.gds, build/gds/led_bias.gds |

The design point, the netlists and the benches are generated and committed. Both layouts are drawn by
Magic from the Tcl that the tool writes, with the kit's sky130_fd_sc_hd__a21o read from PDK_ROOT at
build time. `make build` draws both layouts, and `make check` runs the guard-ring check
(`make guard-ring`, a KLayout script run with PYTHON_EXE) before signoff.

Each bench prints its raw figures, and `python3 -m scout_pixel.figures BENCH`, which signoff runs
after every run of the deck, computes the figures of the specification from the waveforms that the
deck writes into its run folder.

| Bench     | Stimulus                                                              | Figures                        |
|-----------|-----------------------------------------------------------------------|--------------------------------|
| dc        | operating points ON (near and far pixel) and OFF                      | ion_ua, ioff_na                |
| settle    | OFF 10 ns, then ON 15 ns, alone and at a row edge                     | err_3ns_pct, overshoot_pct     |
| alternate | CTRL alternating every 3 ns, alone and at a row edge                  | on_err_pct, off_residue_pct    |
| isi       | symbols 0 1 1 0 0, alone and at a row edge                            | step_err_pct, hold_err_pct     |
| powerup   | both power-up and both power-down orders under the rules of section 5 | junction_max_na                |
| supply    | steady pixel, 31 line aggressors, 5 % VDDA droop with 1 ns edges      | ion_shift_pct                  |

The supply bench holds one real aggressor pixel and copies its currents into VSOURCE and VCASC 30 more
times with current-controlled current sources. The same stimulus with 31 real aggressors,
tests/cases/supply_32.sp, is compared with it symbol by symbol by `make check-long`, which is not part
of `make check` because the 32-pixel deck runs for about 40 minutes on one thread. On the equation
point at tt (schematic, 93 symbols) the two agreed within 0.001 percentage points.

The row-edge case of the settle bench copies the pixel's own line currents 31 more times, so that the
whole line switches with it. tests/cases/settle_32.sp runs the same case with 32 real pixels and their
LEDs on the lines, and `make check-long` compares the two at tt on the schematic. err_3ns_pct and
overshoot_pct must agree within 0.5 percentage points, and the junction current within 1 % of the final
current at every sample from the turn-on to the end of the run. The two decks hold the same equations,
so only the solver's tolerances (reltol 0.1 %, truncation error up to 7 times that) can part them. In
the run at commit dbc59a7 (23 December 2026, design point of that commit) the test took 8 min 18 s,
the time of the 32-pixel deck on one thread, while the settle bench beside it took 2 min 27 s. Both
gave an err_3ns_pct of 0.7125 %, and their junction currents differed by at most 5e-9 % of the final
current. Both gave an overshoot_pct of 0 %, so that comparison was not exercised at tt. The
comparison cannot catch a miscounted line at this point either: a scratch run with 30 copies
instead of 31 moved err_3ns_pct by only 0.014 percentage points.

Two studies run outside `make check`. The bias-line study (doc/bias_line_study.rst) records how the
pixel keeps its switching charge off VSOURCE and VCASC. `make crossings` runs dc and settle on the
extracted cells at 40 crossings of the operating range and writes doc/crossings.json, which the
crossings study (doc/crossings_study.rst) reports.

## 4. Results

`signoff run signoff/led_pixel.toml` (signoff 1.6c) ends in SIGNOFF OPEN. The pixel and the generator
are DRC clean on the kit's KLayout deck and Magic's rules, match their schematics in LVS, and are
extracted with wiring resistance for the pixel. The pixel carries the bias-line remedy of the
bias-line study: a local cascode gate CL fed through an xhigh-po resistor, held by a MIM capacitor to
VSS and neutralised by a MIM capacitor from CTRL, with t1 at an overdrive of 0.3 V and a generator of 24
replica copies. The figures below are the worst corners of the full run at commit 3096c27 (2026-12-23).

| Row         | Figure                            | Limit             | State   |
|-------------|-----------------------------------|-------------------|---------|
| on_current  | 355.86 µA (ss_cold, far pixel)    | 345.6 to 422.4 µA | met     |
| off_current | 199.94 nA                         | at most 200 nA    | met     |
| mismatch    | 1.07 % (30 samples at tt)         | at most 2 %       | met     |
| area        | 1177.6 µm² (30.83 × 38.20 µm)     | at most 1200 µm²  | met     |
| overshoot   | 6.29 % (ss_cold, row edge)        | at most 10 %      | met     |
| settling    | 6.29 % (ss_cold, row edge)        | at most 10 %      | met     |
| supply      | 1.99 % (ss_cold, droop symbol)    | at most 2 %       | met     |
| power_up    | 346.95 nA (ss_cold)               | at most 200 nA    | open    |

The supply row holds at ss_cold by 0.01 points. The bias-line study (section 7.4) gives a shorter
resistor to CL that would leave 0.2 points, which is not drawn yet. The faults ccomp_halved (51 % to
57 % settling error), anode_short and guard_ring_open were caught in that run. t1_narrowed could not be
drawn there, because rc left the shorter row, and the layout writer now keeps rc inside it. In the
.ci/run of commit 819857f on a clean clone it was caught at 261.71 µA to 267.63 µA, against about
250 µA by the width ratio. t2_min_length cannot change the circuit, because t2 is already at its
minimum length. The crossings study finds settling over 10 % at ff
devices with VCORE at 1.71 V, a pairing outside the three sign-off corners. Every item not yet met or
not yet built stands in signoff/pending with its reason, which CI prints.

## 5. Conditions of use

The pixel is signed off only under the power sequence below, which the powerup bench runs.

| Rule                                                                                   |
|----------------------------------------------------------------------------------------|
| ROW is high whenever VCORE is below 1.71 V, at power-up and at power-down              |
| EN rises only after VCORE is at least 1.71 V and ROW is high                           |
| EN falls and ROW rises before VCORE falls below 1.71 V                                 |
| VCORE ramps no faster than 100 ns from 0 V to 1.71 V                                   |

IREF comes from the chip's trimmed reference, so the ON-current row covers the generator and the
pixel, not the tolerance of IREF.
