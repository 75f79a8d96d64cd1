# scout-pixel

scout-pixel sizes and draws the pixel of a binary micro-LED emitter on SKY130, together with the bias
generator at the edge of the matrix, and signs both off over corners, mismatch and extraction. The
pixel led_pixel drives six common-cathode GaN micro-LEDs from one anode at 384 µA, switched by
CTRL = ROW + ROW_PREV·COL, with a compensation capacitor that kicks the LED capacitance at turn-on.
The generator led_bias gives the gate voltages VSOURCE and VCASC to every pixel from one reference
current. The return-to-zero cell rz_pixel pairs two such subpixels, and the column tile column_tile
stacks 32 pixels with the supply straps that feed them.

## 1. Commands

Two commands cover the work.

| Command      | What it does                                                                      |
|--------------|-----------------------------------------------------------------------------------|
| `make`       | writes the first sizes from the equations, then netlists, benches and layouts of the committed design point, runs signoff |
| `make check` | runs the tests, rebuilds every view from the committed design point, runs the benches whose rows are met on the schematic, runs signoff, writes the datasheets of led_pixel, rz_pixel and column_tile into build/datasheet |

`make check` is what CI runs (.ci/run), and it does not rerun the equations, so it judges the
committed design point.

## 2. Needed tools

The project needs the sign-off command `signoff`, Magic, Netgen, ngspice and KLayout on PATH, the
sky130A kit under PDK_ROOT, and a Python that imports klayout in PYTHON_EXE. Only a run of
`signoff run signoff/led_pixel.toml`, `signoff run signoff/rz_pixel.toml` or `signoff run
signoff/column_tile.toml` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item stands in signoff/pending with its reason.

The Python packages are numpy, scipy, jinja2, optuna, matplotlib and pytest, installed by
`pip install -e .`.

## 3. Flow

Each step of the tool writes a file that the next one reads.

| Step         | Command                               | Writes                                                     |
|--------------|---------------------------------------|------------------------------------------------------------|
| equations    | `python3 -m scout_pixel equations`    | design/led_pixel.equations.toml (first sizes)              |
| characterise | `python3 -m scout_pixel characterise` | design/characterise.json                                   |
| refine       | `python3 -m scout_pixel refine`       | design/led_pixel.toml, design/led_pixel.refine.json        |
| sweep        | `python3 -m scout_pixel sweep`        | benches/ccomp_sweep.sp, design/ccomp_sweep.json            |
| benchmark    | `python3 -m scout_pixel benchmark`    | design/led_pixel.benchmark.json                            |
| netlist      | `python3 -m scout_pixel netlist`      | cells/led_pixel.spice, cells/led_bias.spice, cells/rz_pixel.spice, cells/rz_bias.spice, cells/rz_array.spice, cells/column_tile.spice |
| benches      | `python3 -m scout_pixel benches`      | benches/*.sp, benches/rz_pixel/*.sp, benches/column_tile/*.sp, tests/cases/supply_32.sp, tests/cases/settle_32.sp, tests/cases/rz_pixel/rz_32.sp |
| layout       | `python3 -m scout_pixel layout`       | build/magic/*.tcl, build/gds/led_pixel.gds, build/gds/rz_pixel.gds, build/gds/rz_array.gds, build/gds/led_bias.gds, build/gds/rz_bias.gds |
| tile         | `python3 -m scout_pixel tile`         | build/gds/column_tile.gds with its fill, build/fill/column_tile.json |
| extract      | `python3 -m scout_pixel extract`      | build/merged/led_bias.spice, build/merged/rz_bias.spice    |
| datasheet    | `python3 -m scout_pixel datasheet`    | build/datasheet/led_pixel.rst, rz_pixel.rst and column_tile.rst with their plots (`--out doc` for the committed ones) |

The design point, the netlists and the benches are generated and committed. The sizing steps between
the equations and the netlists take minutes to an hour of ngspice and are run by `make characterise`,
`make refine`, `make sweep` and `make benchmark`, never by `make check`; the tests hold the committed
design point, the refinement record, the sweep and the benchmark record together. The sizing study
(doc/sizing_study.rst) reports them. In its benchmark (`make benchmark`, commit b6725a9, 8 candidates
at tt, one thread each, one after the other) the naive loop of one ngspice run a candidate through
`.lib` took 555.9 s on the full netlist. The tool's batch took 342.6 s on the same netlist, 1.62 times
faster, and 3.3 s with the parallel fingers merged into single devices, 169 times faster, so the batch
alone gives 1.62 times and the merge the rest. Both layouts are drawn by
Magic from the Tcl that the tool writes, with the kit's sky130_fd_sc_hd__a21o read from PDK_ROOT at
build time. `make build` draws both layouts, and `make check` runs the guard-ring check
(`make guard-ring`, a KLayout script run with PYTHON_EXE) before signoff.

The layout writer (scout_pixel/layout) is split by device group into devices, ring, routing,
placement and cell modules, which led_pixel, led_bias and rz_pixel share. The placement of
one subpixel's devices takes an origin and a mirror flag, so that rz_pixel can hold two mirrored
subpixels, and led_pixel places its one subpixel unmirrored. `make test` compares the Tcl of both
layouts with the digests in tests/fixtures/layout_split.json. `make check-long` draws both layouts
with Magic from the tree before the split and from the current tree and XORs them layer by layer with
KLayout, and it XORs a mirrored led_pixel with the mirror image of led_pixel. At the split neither
XOR found a differing shape.

The pixel is signed off on signoff's own extraction with wiring resistance. The generator is signed off
on the project's extraction (`extracted` in its cell entry), which Magic writes from the flattened
layout with the same capacitance rules and with its parallel fingers and capacitor units merged
(`ext2spice merge conservative`): 18 instances in place of 1022, and 6371.7 fF of wiring, as in
signoff's extraction. Each merged instance carries `m=` for the simulator and the same count as
`mult=`, because the kit divides its mismatch term by sqrt(l·w·mult) and ngspice's m= alone would give
the whole replica the mismatch of one finger. The schematic of the generator is written the same way,
one kit instance a device, while its layout still draws every finger. `make check-long` compares the
merged netlist with Magic's full one on the dc and supply benches at tt: at commit ff4b162 (23 December
2026) both gave an ON current of 375.38 µA, and ion_shift_pct was 1.57510 % merged against 1.57540 %
full, against the limits of 0.1 % and 0.05 points.

`make check` also runs `signoff sim` on the schematics of the benches whose rows are all met (dc,
settle and isi) at the three corners, with the 30 Monte Carlo samples of dc, because `signoff
run` judges only the extracted netlists once a layout exists. alternate waits for alternation_on, a
stretch row missed at ff_hot, powerup for the power_up row and supply for the supply row.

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
| supply    | steady pixel, 31 line aggressors held, then toggling, through a 5 % VDDA droop with 1 ns edges | ion_shift_pct |

The supply bench holds one real aggressor pixel and copies its currents into VSOURCE and VCASC 30 more
times with current-controlled current sources. It runs twice. In the first run the aggressors toggle,
hold OFF and ON for 60 ns each, and stay ON through the droop and the recovery. In the second they
toggle every symbol to the end, so that they turn ON in the symbol of the droop edge, and VDDA
recovers one symbol later than in the first run, in a symbol in which they turn OFF. ion_shift_pct is
the larger of the two runs. The same stimulus with 31 real aggressors,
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
instead of 31 moved err_3ns_pct by only 0.014 percentage points. On the refined design point
(commit a581319, 23 December 2026) `make check-long` passed both comparisons in 45 min 7 s. With the generator written as merged kit instances, `make check-long` of commit b6063af on a clean
clone, pinned to 2 cores, passed the two comparisons and the merged-extraction comparison in 19 min 18 s.

Three studies run outside `make check`. The sizing study (doc/sizing_study.rst) reports the
characterisation, the refinement, the Ccomp sweep and the benchmark. The bias-line study
(doc/bias_line_study.rst) records how the pixel keeps its switching charge off VSOURCE and VCASC. `make crossings` runs dc and settle on the
extracted cells at 40 crossings of the operating range and writes doc/crossings.json, which the
crossings study (doc/crossings_study.rst) reports. `make contacts`, which `make check` runs after signoff, repeats the
settle bench at ss_cold on copies of the signed-off extraction with each t5 terminal set to 585 Ω / 14
cuts plus its wiring, and writes build/contacts/contacts.json (signoff/pending, study:pex_contacts). It
takes about 5 s on 2 cores.

The sign-off of led_pixel and led_bias has 20 minutes of CI on 2 cores (architecture section 10).
Before the merged generator and KLU, `signoff run -j 2` of commit 84be248 on a clean clone, pinned to
2 cores of this machine with taskset, took 39 min 59 s with the build, of which spec took 1008 s and the
faults 1386 s. The whole `.ci/run` of commit ff4b162 on a clean clone with an empty HOME, pinned the
same way, took 7 min 33 s: about 61 s for the schematic runs and 6 min 15 s for `signoff run -j 2`
(spec 214 s, faults 159 s). Every case, corner, sample and fault still runs. The table gives the time of
each bench's extracted run, from its deck to its log, in those two runs.

| Bench     | 84be248, Sparse, full generator | ff4b162, KLU, merged generator |
|-----------|---------------------------------|--------------------------------|
| dc        | 6 s to 10 s                     | 1 s to 2 s                     |
| settle    | 23 s to 26 s                    | 3 s                            |
| alternate | 19 s to 22 s                    | 2 s                            |
| isi       | 14 s to 16 s                    | 2 s                            |
| powerup   | 45 s                            | 30 s to 65 s                   |
| supply    | 383 s to 426 s                  | 46 s to 52 s                   |

Every figure of the two runs agrees within 0.0006 percentage points and 0.01 µA, except the mismatch
row, 1.09 % before and 1.20 % after. The merged generator draws one mismatch value for each merged
device, scaled by its mult=, in place of one for each finger, so the 30 samples are new draws of the same
spread, and 30 samples leave about 13 % of sampling error on a sigma. A scratch run of the same samples
with mult= taken out of the merged netlist gave 3.96 %, close to the 3.9 % expected when the 288
replica fingers share one draw of a single finger's mismatch (σrep = √12·σ1 against σ1/√24).

### 3.1 Return-to-zero cell

rz_pixel holds two subpixels from the same template as led_pixel's analog part, each driven by a
sky130_fd_sc_hd__a211o_2 (CTRL = DATA + FORCE), and a boost source t1b in each subpixel on a static
line VBOOST, switched at its source to VDDA while the subpixel is forced OFF. design/rz_pixel.toml holds
the cell's own devices, and every other device comes from the pixel's design point. The generator
rz_bias is led_bias with the VBOOST output. The return-to-zero study (doc/return_to_zero_study.rst)
records the three boost schemes tried, why this one was kept, and the figures before and after
extraction. `signoff run signoff/rz_pixel.toml`, which `make check` runs after led_pixel's, signs off
the cell on signoff's extraction with wiring resistance and the generator on its merged extraction,
and `make check` also runs dc, settle and rz on the schematic.

rz_pixel is drawn by the layout writer (module rz). Subpixel B sits right of the cell's centre line and
A is its mirror image, both placed by the one placement routine, each with sw and t1b ahead of t1 in
the t1 row, its own guard ring and a kit sky130_fd_sc_hd__a211o_2 read from PDK_ROOT at build time. The
4.04 µm strip between them holds one half of the level shifter for each subpixel (the two lsp share
their VDDA stripe on the centre line) and the FORCE_A and FORCE_B buses on met4. VSOURCE, VCASC,
VBOOST, ROW and ROW_PREV run across the cell on met3, and the supplies, COL and the FORCE lines run
up it on met4. The cell is 64.28 µm by 37.27 µm (2395.7 µm²). `make guard-ring` checks the ring of
each subpixel (`--anode ANODE_A --anode ANODE_B`).

The cells abut into a matrix. The outer VSS buses keep 0.15 µm from the cell's sides, so two cells side
by side hold met4.2, and COL crosses from one subpixel to the other on met2, because met3 that low
would sit within capm.11 of the MIM plates of the cell abutted below. rz_array (module rz_array,
schematic cells/rz_array.spice) places 2 by 2 cells at their pitch, with the lines across a row, the
lines down a column and VSS common, and signoff checks it for DRC and LVS beside the cell. The columns'
VSS meet only through the substrate in the array, as they will meet at the matrix edge, so VSS is
labelled once a column.

rz_bias is drawn by led_bias's writer (scout_pixel/layout_bias.py), grown by the boost branch with
every finger drawn. mnboost is placed in the mirror row, gateb and holdb in the two EN_HV rows, and the
replica repb, in t1b's own 7.8/0.5 µm fingers, shares one more p-row with decb on their gate VBOOST.
The GDS measures 331.5 µm by 186.96 µm (61977 µm², against 57675 µm² for led_bias). `python3 -m
scout_pixel extract` writes its merged netlist, 23 instances, into build/merged/rz_bias.spice.

| Bench   | Stimulus                                                                        | Figures                        |
|---------|---------------------------------------------------------------------------------|--------------------------------|
| dc      | each subpixel ON with the other forced OFF, near and far, then OFF by data       | ion_ua, ioff_na                |
| settle  | one forced-OFF symbol, then ON for 15 ns, each subpixel, alone and at a row edge | err_3ns_pct, overshoot_pct     |
| rz      | data 0 1 1 0 1 1 1 0 0 1 in 3 ns symbols, FORCE swapping, alone and at a row edge | on_err_pct, off_residue_pct, step_err_pct, hold_err_pct |
| supply  | the rz data nine times, with and without the droop and 31 neighbours            | ion_shift_pct                  |
| powerup | led_pixel's supply orders, both anodes                                          | junction_max_na                |

The figure code is `python3 -m scout_pixel.figures rz_pixel.BENCH`. tests/cases/rz_pixel/rz_32.sp runs
the rz bench's row edge with 32 real cells, and `make check-long` compares it symbol by symbol with the
copied row edge at tt (tests/test_rz_row_edge.py, within 0.5 points on every symbol's mean and end).
At commit 055fe57 the two agreed within 5.6e-5 points, and the test took 3 min 40 s.
In the clean-clone `.ci/run` of commit ee9e810 (empty HOME, pinned to 2 cores with taskset), the
sign-off of rz_pixel, rz_array included, took 12 min 22 s and its schematic runs 84 s, 13 min 46 s in
all against the cell's 15 minutes (8 min 5 s and 71 s in that of dd9fd80, on the same drawing). The supply bench caps its step
at 50 ps since commit 629cb7c.

### 3.2 Column tile

column_tile stacks 32 led_pixel cells in a column, pixel 0 at the top edge, where the supplies and COL
enter. Each pixel's ROW, ROW_PREV, VSOURCE and VCASC are ports at the tile's left side and its anode
a port on its pad, so the tile has 165 ports (cells/column_tile.spice gives their order). The layout
writer (module tile) places the pixels from led_pixel's GDS and draws two met5 straps: VDDA over the
left of the column, 19.255 µm wide, with via4 arrays onto each pixel's VDDA met4, and VCORE as a 2.075
µm strip right of the anode pads in a 1.3 µm margin beside the pixels, 4.4 µm wide between the pads,
with via4 onto each pixel's VCORE bus. VSS runs on the pixels' met4 bus, widened from 0.9 µm to 1.81
µm into the margin, and VOFF and COL run on the pixels' own met4 buses. The tile is
32.13 µm by 1191.84 µm (38,293.8 µm² against 38,400 µm²), with an abutment box over the margin.

The fill tool (`python3 -m scout_pixel.fill`, run by the tile step) fills li, met1, met2 and met3 to
the kit's least density of 35 % in each of 18 windows of at most 70 µm and fails the build when a
window stays outside the kit's limits. signoff checks the tile with the kit's density deck
(density = true). The column tile strap and fill study gives the hand calculation of
the straps, the densities and the timed turn-on of the extracted tile; `python3 -m scout_pixel.straps`
prints the strap resistances and drops from the drawing.

`signoff run signoff/column_tile.toml`, which `make check` runs after rz_pixel's, signs off the tile
on signoff's extraction with wiring resistance, and `make check` also runs dc on the schematic. One
generator, led_bias on its merged extraction, feeds the row lines of every pixel from the tile's side,
and the supplies enter at the top edge only. The benches come from templates in
scout_pixel/templates/column_tile, and `python3 -m scout_pixel.figures column_tile.BENCH` gives their
figures.

| Bench  | Stimulus                                                                          | Figures |
|--------|-----------------------------------------------------------------------------------|---------|
| dc     | every pixel ON, then the last pixel OFF with the other 31 ON                      | ion_min_ua, ion_max_ua, ion_last_ua, spread_pct, vdda_drop_mv, ioff_na |
| settle | all 32 pixels turning ON together, from their own CTRL edges                      | err_3ns_pct, overshoot_pct of the worst pixel |
| supply | the last pixel held ON, the other 31 toggling then held ON through the 5 % droop, and in a second run toggling through it | ion_shift_pct |

dc also prints the generator's supply current beside the pixels' (10.64 mA against 11.96 mA at tt).
vdda_drop_mv is the feed's VDDA less the mean VDDA at the last pixel's t1 sources, read from the
operating point, and tests/test_tile_drop.py holds its growth from the first to the last pixel of one
extracted run to the straps' ladder within 10 %.

In the clean-clone `.ci/run` of commit ee9e810, the first whose tile benches take the generator's
merged extraction (led_bias is now a cell of the tile's configuration, checked and extracted there),
the sign-off of column_tile took 15 min 53 s (signoff reports DRC 101 s, LVS 57 s, extraction 171 s,
benches 776 s and the fault 177 s, partly side by side), and dc on the schematic with its 30 samples
2 min 33 s, 18 min 26 s in all against the tile's 15 minutes. That run was slow throughout: led_pixel's
sign-off took 8 min 52 s against 7 min 20 s in the run of dd9fd80, and the whole `.ci/run` 43 min 46 s
of its 60 (36 min 2 s for dd9fd80, 37 min 3 s for 79728d4). In the run of 79728d4, with the
operating-point hints and before the generator's extraction, the tile took 13 min 27 s and 2 min 19 s,
and in that of dd9fd80, before the hints (column tile study, section 7), 13 min 39 s and 3 min 39 s.
The tile's share stands in signoff/pending as study:tile_ci_share.

## 4. Results

`signoff run signoff/led_pixel.toml` (signoff 1.6c) ends in SIGNOFF OPEN. The pixel and the generator
are DRC clean on the kit's KLayout deck and Magic's rules, match their schematics in LVS, and meet every
binding row before and after extraction at the three corners except power_up and supply. The datasheet,
doc/led_pixel.rst, gives every row over the corners before and after extraction, the Monte Carlo figure,
the faults and the waveforms, each from a named clean-clone run, and `make check` writes the same
datasheet of its own run into build/datasheet, beside those of rz_pixel and column_tile.

`signoff run signoff/rz_pixel.toml` ends in SIGNOFF OPEN as well. rz_pixel, rz_array and rz_bias are
DRC and LVS clean, and the cell meets every binding row after extraction at the three corners except supply
and power_up, with 2395.7 µm² against the 2400 µm² of its area row. Three rows of its configuration
run the rz and settle benches at ff, 85 °C with VCORE at 1.71 V, a crossing that the corners never make,
and the cell misses them after extraction. The return-to-zero study gives
the figures before and after extraction, and the datasheet "rz_pixel and rz_bias: datasheet" gives
the rows, the faults and the rz waveforms of a named clean-clone run.

`signoff run signoff/column_tile.toml` ends in SIGNOFF OPEN. The tile is DRC clean with the kit's
density rules and LVS clean, meets its area row, and meets on_current_low, on_current_high,
off_current and mismatch after extraction at the three corners and on the schematic. Settling,
overshoot and supply are missed, because the far pixels see VSS and VCORE move with their neighbours'
switching, and the column tile strap and fill study (sections 5 and 6) gives the figures, the analysis
and the four drawings tried. The datasheet "column_tile: datasheet" gives the rows, the fault
and the settle waveforms of a named clean-clone run.

The clean-clone `.ci/run` of commit 8dc3833 (empty HOME, pinned to 2 cores with taskset) took 48 min
44 s. The table gives each block's sign-off and its schematic runs against its share of CI
(architecture section 10). led_pixel's and column_tile's supply benches run twice since commit
228db7a, and rz_pixel runs three crossing rows since commit 4430ddd.

| Block       | Sign-off    | Schematic runs | Total       | Share  |
|-------------|-------------|----------------|-------------|--------|
| led_pixel   | 14 min 37 s | 35 s           | 15 min 12 s | 20 min |
| rz_pixel    | 12 min 3 s  | 1 min 43 s     | 13 min 46 s | 15 min |
| column_tile | 15 min 55 s | 2 min 34 s     | 18 min 29 s | 15 min |

The items below are not met, and each stands in signoff/pending with its reason, which CI prints.

| Item                    | Figure                                  | Limit               | Reason                                  |
|-------------------------|-----------------------------------------|---------------------|-----------------------------------------|
| power_up                | 357.47 nA at ss_cold, from rest         | at most 200 nA      | bias-line study, section 8              |
| settling, overshoot at ss, -40 °C, VCORE 1.89 V | settling 10.57 %, overshoot 11.21 % extracted | at most 10 % | crossings study, section 7 |
| footprint_width         | 30.83 µm                                | 19 µm, stretch      | the published pixel's width             |
| footprint_height        | 37.245 µm                               | 28.5 µm, stretch    | the published pixel's height            |
| alternation_on          | 14.36 % at ff_hot                       | 10 %, stretch       | recharge of Ccomp in 3 ns (architecture section 3.3) |
| supply                  | 2.53 % at ss_cold extracted             | at most 2 %         | the droop edge meets the line's turn-on, bias-line study |
| fault t2_min_length     | supply row unchanged                    | must fail supply    | t2 is already at its minimum length     |
| rz_pixel supply         | 2.39 % to 2.45 % at ss_cold extracted   | at most 2 %         | return-to-zero study, section 4         |
| rz_pixel power_up       | 349.36 nA at ss_cold extracted          | at most 200 nA      | return-to-zero study, section 5         |
| rz_pixel alternation_on at ff, 85 °C, VCORE 1.71 V | 11.38 % at VDDA 3.3 V, 12.85 % at 3.135 V extracted | at most 10 % | return-to-zero study, sections 7 and 8 |
| rz_pixel settling at ff, 85 °C, VCORE 1.71 V | 10.20 % at VDDA 3.3 V, 12.04 % at 3.135 V extracted | at most 10 % | return-to-zero study, sections 7 and 8 |
| rz_pixel footprint      | 64.28 µm by 37.27 µm                    | 38 by 28.5 µm, stretch | the published double pixel's shape   |
| column_tile settling    | 15.88 % at ss_cold, pixel 30            | at most 10 %        | column tile study, section 6            |
| column_tile overshoot   | 15.88 % at ss_cold, pixel 30            | at most 10 %        | column tile study, section 6            |
| column_tile supply      | 3.91 % at ss_cold                       | at most 2 %         | column tile study, section 6            |
| column_tile spread      | 5.43 % at ss_cold                       | 2 %, stretch        | the VDDA strap, column tile study, section 2 |
| column_tile VDDA drop   | 15.09 mV at ff_hot                      | 5.3 mV, stretch     | the VDDA strap, column tile study, section 2 |
| fault vdda_strap_halved | lowest pixel 350.43 µA at ss_cold       | must fail on_current_low | the row keeps its margin, supply already fails |
| column_tile CI share    | 18 min 29 s in the CI of 8dc3833        | 15 min              | architecture section 10, column tile study, section 7 |

The power_up figures hold for a power-up from rest, and a power-up soon after a power-down misses the
row by more. power_up stays open because the LED draws the 200 nA limit itself with its anode at VOFF, so any charge
that the supply ramps push into the anode lifts it past the limit. Six attempts on the schematic came no
closer than 200.04 nA while keeping the other rows. rz_pixel's third attempt meets the row on the
schematic (199.98 nA at worst), but loses settling at ff_hot and, by estimate, the area row
(return-to-zero study, section 5). The history of the design point, the refined point
against the equation point and the kick after extraction are in the sizing study, and the remedy of the
bias lines in the bias-line study.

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
