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

| Step      | Command                          | Writes                                      |
|-----------|----------------------------------|---------------------------------------------|
| equations | `python3 -m scout_pixel equations` | design/led_pixel.toml                     |
| netlist   | `python3 -m scout_pixel netlist`   | cells/led_pixel.spice, cells/led_bias.spice |
| benches   | `python3 -m scout_pixel benches`   | benches/dc.sp                             |
| layout    | `python3 -m scout_pixel layout`    | build/magic/led_pixel.tcl, build/gds/led_pixel.gds |

The design point, the netlists and the benches are generated and committed. The layout is drawn by
Magic from the Tcl that the tool writes, with the kit's sky130_fd_sc_hd__a21o read from PDK_ROOT at
build time. The layout step is not yet part of `make build`, because its output has not passed DRC
or LVS, and the check of the guard ring between the anode devices and the logic is not built yet.

## 4. Results

The pixel has no layout in the build yet, so `signoff run signoff/led_pixel.toml` (signoff 1.6c, on
the equation point) ends in SIGNOFF OPEN and judges the dc rows on the schematic only. That run gave
the figures below at its worst corner.

| Row         | Figure                      | Limit            |
|-------------|-----------------------------|------------------|
| on_current  | 397.11 µA                   | 345.6 to 422.4 µA |
| off_current | 199.95 nA                   | at most 200 nA   |
| mismatch    | 1.41 % (30 samples at tt)   | at most 2 %      |

The fault t1_narrowed was caught in the same run at 261 µA to 266 µA, against a hand figure of
about 270 µA. Items not yet met or not yet built are listed in signoff/pending, which CI prints.
