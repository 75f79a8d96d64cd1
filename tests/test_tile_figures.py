# ==========================================================================
# test_tile_figures.py : column_tile bench figures on synthetic outputs
# ==========================================================================

import math

import numpy as np
import pytest

from scout_pixel.figures import __main__ as figures_main
from scout_pixel import tile_benches
from scout_pixel.figures.column_tile import dc, settle, supply
from scout_pixel.waves import MeasureError

PIXELS = 32
NS     = 1e-9
VCORE  = 1.8
EDGE   = 10.1 * NS


# --------------------------------------------------------------------------
# dc: synthetic run folder
# --------------------------------------------------------------------------

EXTRACTED = """\
* column_tile, extracted
.subckt column_tile VDDA VCORE VSS VOFF COL ROW_0 ROW_PREV_0 VSOURCE_0 VCASC_0 ANODE_0
X1 xpixel_0_a__a_1 VSOURCE_0__label1 VDDA__label9xt1 VDDA__label9xt2 sky130_fd_pr__pfet_g5v0d10v5 w=7.8 l=0.5
X2 VDDA__label9xt3 VSOURCE_0 xpixel_0_a VDDA__label9xt2 sky130_fd_pr__pfet_g5v0d10v5 w=7.8 l=0.5
X3 xpixel_31_a__a_7 VSOURCE_31__label2 VDDA__label9xt7 VDDA__label9xt8 sky130_fd_pr__pfet_g5v0d10v5 w=7.8 l=0.5
X4 VDDA__label9xt9 VSOURCE_31__label2 xpixel_31_a__a_7 VDDA__label9xt8 sky130_fd_pr__pfet_g5v0d10v5 w=7.8 l=0.5
X5 xpixel_31_d VSOURCE_31 VDDA__label9xt5 VDDA__label9xt8 sky130_fd_pr__pfet_g5v0d10v5 w=7.8 l=0.5
X6 xpixel_3_a VSOURCE_3 VDDA__label9xt6 VDDA__label9xt8 sky130_fd_pr__pfet_g5v0d10v5 w=7.8 l=0.5
Rw1 VDDA VDDA__label9xt1 0.1
.ends
"""

SCHEMATIC = """\
.subckt column_tile VDDA VCORE VSS VOFF COL ROW_0 ROW_PREV_0 VSOURCE_0 VCASC_0 ANODE_0
Xpixel_0 VDDA VCORE VSS VOFF VSOURCE_0 VCASC_0 ROW_0 ROW_PREV_0 COL ANODE_0 led_pixel
.ends column_tile
"""

VOLTAGES = {"vdda": 3.3, "xtile.vdda__label9xt1": 3.299, "xtile.vdda__label9xt3": 3.297,
            "xtile.vdda__label9xt7": 3.29, "xtile.vdda__label9xt9": 3.288,
            "xtile.vdda__label9xt5": 3.0, "xtile.vdda__label9xt6": 3.0}


def write_raw(path, voltages):
    names = list(voltages)
    lines = ["Title: synthetic", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{voltages[names[0]]}"]
    lines += [f"\t{voltages[name]}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def dc_folder(folder, ion=None, ioff=150.0, netlist=EXTRACTED, voltages=None, drop=None):
    currents = ion or [380.0 - 0.4 * index for index in range(PIXELS)]
    lines = [f"ion_{index}_ua = {value}" for index, value in enumerate(currents)]
    lines += ["generator_ua = 10640", f"ioff_na = {ioff}"]
    for name in drop or ():
        lines = [line for line in lines if not line.startswith(name)]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text(netlist)
    write_raw(folder / "dc_on.raw", voltages or VOLTAGES)
    return folder


def test_dc_against_hand_figures(tmp_path):
    found = dc.figures(dc_folder(tmp_path))
    assert found["ion_min_ua"] == pytest.approx(380.0 - 0.4 * 31)
    assert found["ion_max_ua"] == pytest.approx(380.0)
    assert found["ion_last_ua"] == pytest.approx(380.0 - 0.4 * 31)
    assert found["spread_pct"] == pytest.approx(0.4 * 31 / 380.0 * 100)
    # last pixel: t1 sources at 3.290 V and 3.288 V, both orders of drain and source
    assert found["vdda_drop_mv"] == pytest.approx(11.0)
    assert found["vdda_drop_first_mv"] == pytest.approx(2.0)
    assert found["ioff_na"] == 150.0
    assert found["pixels_ua"] == pytest.approx(sum(380.0 - 0.4 * index for index in range(PIXELS)))


@pytest.mark.parametrize("low, high", [(5, 20), (20, 5)])
def test_dc_least_and_greatest_in_both_orders(tmp_path, low, high):
    ion = [384.0] * PIXELS
    ion[low], ion[high] = 345.5, 422.5
    found = dc.figures(dc_folder(tmp_path, ion=ion))
    assert found["ion_min_ua"] == 345.5
    assert found["ion_max_ua"] == 422.5


@pytest.mark.parametrize("value, inside", [(345.5, False), (345.7, True)])
def test_dc_lowest_pixel_at_the_limit(tmp_path, value, inside):
    ion = [384.0] * PIXELS
    ion[7] = value
    found = dc.figures(dc_folder(tmp_path, ion=ion))
    assert (found["ion_min_ua"] >= 345.6) == inside


@pytest.mark.parametrize("value, inside", [(422.5, False), (422.3, True)])
def test_dc_highest_pixel_at_the_limit(tmp_path, value, inside):
    ion = [384.0] * PIXELS
    ion[0] = value
    found = dc.figures(dc_folder(tmp_path, ion=ion))
    assert (found["ion_max_ua"] <= 422.4) == inside


@pytest.mark.parametrize("first, last, spread", [(400.0, 392.0, 2.0), (392.0, 400.0, 2.0408)])
def test_dc_spread_in_both_senses(tmp_path, first, last, spread):
    ion = [396.0] * PIXELS
    ion[0], ion[-1] = first, last
    assert dc.figures(dc_folder(tmp_path, ion=ion))["spread_pct"] == pytest.approx(spread, rel=1e-4)


@pytest.mark.parametrize("value, inside", [(200.01, False), (199.99, True)])
def test_dc_off_current_at_the_limit(tmp_path, value, inside):
    found = dc.figures(dc_folder(tmp_path, ioff=value))
    assert (found["ioff_na"] <= 200) == inside


def test_dc_drop_is_zero_on_the_schematic(tmp_path):
    assert dc.figures(dc_folder(tmp_path, netlist=SCHEMATIC))["vdda_drop_mv"] == 0.0


def test_dc_missing_pixel_fails(tmp_path):
    with pytest.raises(MeasureError, match="ion_12_ua"):
        dc.figures(dc_folder(tmp_path, drop=["ion_12_ua"]))


def test_dc_missing_off_current_fails(tmp_path):
    with pytest.raises(MeasureError, match="ioff_na"):
        dc.figures(dc_folder(tmp_path, drop=["ioff_na"]))


def test_dc_negative_current_fails(tmp_path):
    ion = [384.0] * PIXELS
    ion[3] = -1.0
    with pytest.raises(MeasureError, match="not positive"):
        dc.figures(dc_folder(tmp_path, ion=ion))


def test_dc_netlist_without_the_last_t1_fails(tmp_path):
    netlist = "\n".join(line for line in EXTRACTED.splitlines() if "xpixel_31_a" not in line)
    with pytest.raises(MeasureError, match="no t1 of pixel 31"):
        dc.figures(dc_folder(tmp_path, netlist=netlist))


def test_dc_netlist_without_the_tile_fails(tmp_path):
    with pytest.raises(MeasureError, match="no column_tile"):
        dc.figures(dc_folder(tmp_path, netlist=".subckt other A B\n.ends\n"))


def test_dc_missing_node_voltage_fails(tmp_path):
    voltages = {name: value for name, value in VOLTAGES.items() if not name.endswith("xt9")}
    with pytest.raises(MeasureError, match="xt9"):
        dc.figures(dc_folder(tmp_path, voltages=voltages))


def test_dc_garbled_operating_point_fails(tmp_path):
    folder = dc_folder(tmp_path)
    text = (folder / "dc_on.raw").read_text().replace("No. Variables: 7", "No. Variables: 9")
    (folder / "dc_on.raw").write_text(text)
    with pytest.raises(MeasureError, match="not a variable"):
        dc.figures(folder)


def test_dc_missing_operating_point_fails(tmp_path):
    folder = dc_folder(tmp_path)
    (folder / "dc_on.raw").unlink()
    with pytest.raises(MeasureError, match="no operating point"):
        dc.figures(folder)


def write_table(path, columns, drop=None):
    # wrdata with wr_vecnames and wr_singlescale, less the vectors in drop
    names = [name for name in columns if name not in (drop or ())]
    rows = np.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    path.write_text(text + "\n")


# --------------------------------------------------------------------------
# settle: synthetic turn-on of every pixel
# --------------------------------------------------------------------------

def turn_on(time, start, final, tau=1 * NS, peak=0.0):
    # an exponential rise of time constant tau, or with peak a fast rise
    # whose excess of peak times final decays with tau
    after = np.clip(time - start, 0, None)
    if peak:
        shape = final * (1 - np.exp(-after / (0.1 * NS))) * (1 + peak * np.exp(-after / tau))
    else:
        shape = final * (1 - np.exp(-after / tau))
    return np.where(time < start, 0.0, shape)


def settle_folder(folder, shapes=None, finals=None, delays=None, drop=None):
    time = np.linspace(0, 25 * NS, 2501)
    finals = finals or [380e-6 - 0.4e-6 * index for index in range(PIXELS)]
    columns = {"time": time}
    for index in range(PIXELS):
        start = EDGE + (delays or {}).get(index, 0.2 * NS)
        tau, peak = (shapes or {}).get(index, (1 * NS, 0.0))
        columns[f"i(vjunction_{index})"] = turn_on(time, start, finals[index], tau, peak)
    for index in range(PIXELS):
        start = EDGE + (delays or {}).get(index, 0.2 * NS)
        ramp = np.clip(0.5 - (time - start) / (50e-12), 0.0, 1.0)
        columns[f"v(xtile.xpixel_{index}.ctrl)"] = VCORE * ramp
    columns["v(vcore)"] = np.full_like(time, VCORE)
    write_table(folder / "settle.txt", columns, drop)
    log = [f"ifinal_{index}_ua = {value * 1e6}" for index, value in enumerate(finals)]
    (folder / "run.log").write_text("\n".join(log) + "\n")
    return folder


def test_settle_exponential_against_hand_figure(tmp_path):
    # tau = 1 ns from each CTRL fall: exp(-3) of the step at 3 ns
    found = settle.figures(settle_folder(tmp_path))
    assert found["err_3ns_pct"] == pytest.approx(100 * math.exp(-3), rel=1e-3)
    assert found["overshoot_pct"] == 0.0


@pytest.mark.parametrize("left, inside", [(0.1001, False), (0.0999, True)])
def test_settle_error_at_the_limit(tmp_path, left, inside):
    shapes = {31: (3 * NS / math.log(1 / left), 0.0)}
    found = settle.figures(settle_folder(tmp_path, shapes=shapes))
    assert (found["err_3ns_pct"] <= 10) == inside
    assert found["worst_pixel"] == 31


@pytest.mark.parametrize("first, second", [(4, 27), (27, 4)])
def test_settle_worst_pixel_in_both_orders(tmp_path, first, second):
    shapes = {first: (1.5 * NS, 0.0), second: (1.2 * NS, 0.0)}
    found = settle.figures(settle_folder(tmp_path, shapes=shapes))
    assert found["worst_pixel"] == first
    assert found["err_3ns_pct"] == pytest.approx(100 * math.exp(-2), rel=1e-3)


@pytest.mark.parametrize("first, second", [(2, 30), (30, 2)])
def test_settle_largest_overshoot_in_both_orders(tmp_path, first, second):
    shapes = {first: (1 * NS, 0.2), second: (1 * NS, 0.05)}
    found = settle.figures(settle_folder(tmp_path, shapes=shapes))
    assert found["overshoot_pct"] > 10
    assert found["overshoot_pct"] == pytest.approx(settle.figures(
        settle_folder(tmp_path, shapes={first: (1 * NS, 0.2)}))["overshoot_pct"])


def test_settle_measures_from_each_pixel_own_ctrl(tmp_path):
    # a pixel whose CTRL falls 1 ns late, with its current 1 ns late too
    found = settle.figures(settle_folder(tmp_path, delays={9: 1.2 * NS}))
    assert found["err_3ns_pct"] == pytest.approx(100 * math.exp(-3), rel=1e-3)


def test_settle_reads_the_extracted_ctrl_name(tmp_path):
    folder = settle_folder(tmp_path)
    text = (folder / "settle.txt").read_text().replace("xpixel_5.ctrl", "xpixel_5_ctrl")
    (folder / "settle.txt").write_text(text)
    assert settle.figures(folder)["err_3ns_pct"] == pytest.approx(100 * math.exp(-3), rel=1e-3)


def test_settle_missing_ctrl_fails(tmp_path):
    with pytest.raises(MeasureError, match="xpixel_5.ctrl"):
        settle.figures(settle_folder(tmp_path, drop=["v(xtile.xpixel_5.ctrl)"]))


def test_settle_missing_final_fails(tmp_path):
    folder = settle_folder(tmp_path)
    text = "\n".join(line for line in (folder / "run.log").read_text().splitlines()
                     if not line.startswith("ifinal_8_"))
    (folder / "run.log").write_text(text)
    with pytest.raises(MeasureError, match="ifinal_8_ua"):
        settle.figures(folder)


def test_settle_ctrl_that_never_falls_fails(tmp_path):
    folder = settle_folder(tmp_path, delays={3: 30 * NS})
    with pytest.raises(MeasureError, match="no fall"):
        settle.figures(folder)


def test_settle_garbled_row_fails(tmp_path):
    folder = settle_folder(tmp_path)
    lines = (folder / "settle.txt").read_text().splitlines()
    lines[10] = lines[10] + " 1.0"
    (folder / "settle.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="columns"):
        settle.figures(folder)


# --------------------------------------------------------------------------
# supply: the last pixel's symbol means against its operating point
# --------------------------------------------------------------------------

def supply_table(path, bumps, stop, drop):
    # 380 uA steady, each bump (symbol index, fraction) lifting one symbol
    time = np.linspace(0, stop, int(round(stop / (10e-12))) + 1)
    current = np.full_like(time, 380e-6)
    for index, fraction in bumps:
        start = (tile_benches.T_START + index * tile_benches.SYMBOL) * NS
        inside = (time >= start) & (time <= start + tile_benches.SYMBOL * NS)
        current[inside] *= 1 + fraction
    columns = {"time": time, "i(vjunction_31)": current, "v(vsource)": time * 0 + 1.9,
               "v(vcasc)": time * 0 + 1.4, "v(vdda)": time * 0 + 3.3, "v(row)": time * 0}
    write_table(path, columns, drop)


def supply_folder(folder, bumps=(), stop=tile_benches.T_STOP * NS, drop=None, log=True, toggling=()):
    supply_table(folder / "supply.txt", bumps, stop, drop)
    supply_table(folder / "supply_toggling.txt", toggling, tile_benches.T_STOP * NS, None)
    (folder / "run.log").write_text("ion_op_ua = 380\n" if log else "\n")
    return folder


@pytest.mark.parametrize("fraction, inside", [(0.0201, False), (0.0199, True)])
def test_supply_shift_at_the_limit(tmp_path, fraction, inside):
    found = supply.figures(supply_folder(tmp_path, bumps=[(3, fraction)]))
    assert found["ion_shift_pct"] == pytest.approx(fraction * 100, rel=2e-3)
    assert (found["ion_shift_pct"] <= 2) == inside


@pytest.mark.parametrize("first, second", [(0.015, -0.018), (-0.018, 0.015)])
def test_supply_largest_shift_in_both_orders(tmp_path, first, second):
    found = supply.figures(supply_folder(tmp_path, bumps=[(2, first), (9, second)]))
    assert found["ion_shift_pct"] == pytest.approx(1.8, rel=2e-3)


def test_supply_droop_and_switching_parts(tmp_path):
    found = supply.figures(supply_folder(tmp_path, bumps=[(1, 0.01), (10, -0.015)],
                                         toggling=[(2, 0.005), (7, -0.012)]))
    assert found["shift_switching_pct"] == pytest.approx(1.0, rel=2e-3)
    assert found["shift_droop_pct"] == pytest.approx(-1.5, rel=2e-3)
    assert found["shift_switching_toggling_pct"] == pytest.approx(0.5, rel=2e-3)
    assert found["shift_droop_toggling_pct"] == pytest.approx(-1.2, rel=2e-3)


@pytest.mark.parametrize("held, toggling", [(0.018, -0.021), (-0.021, 0.018)])
def test_supply_worse_run_in_both_orders(tmp_path, held, toggling):
    found = supply.figures(supply_folder(tmp_path, bumps=[(7, held)], toggling=[(7, toggling)]))
    assert found["ion_shift_pct"] == pytest.approx(2.1, rel=2e-3)


def test_supply_toggling_run_turns_on_at_the_droop_and_off_at_the_recovery():
    # ROW of the others starts OFF (high) at T_START and changes every
    # symbol in the toggling run, so they are ON in odd symbols
    def index(edge):
        return int((edge - tile_benches.T_START) // tile_benches.SYMBOL)

    assert index(tile_benches.T_DROOP) % 2 == 1
    assert index(tile_benches.T_RECOVER) % 2 == 0


def test_supply_missing_toggling_run_fails(tmp_path):
    folder = supply_folder(tmp_path)
    (folder / "supply_toggling.txt").unlink()
    with pytest.raises(MeasureError):
        supply.figures(folder)


def test_supply_run_ending_early_fails(tmp_path):
    with pytest.raises(MeasureError, match="before the last symbol"):
        supply.figures(supply_folder(tmp_path, stop=(tile_benches.T_STOP - 2) * NS))


def test_supply_missing_reference_fails(tmp_path):
    with pytest.raises(MeasureError, match="ion_op_ua"):
        supply.figures(supply_folder(tmp_path, log=False))


def test_supply_missing_vector_fails(tmp_path):
    with pytest.raises(MeasureError, match="vjunction_31"):
        supply.figures(supply_folder(tmp_path, drop=["i(vjunction_31)"]))


@pytest.mark.parametrize("bench", ["column_tile.dc", "column_tile.settle", "column_tile.supply"])
def test_missing_folder_fails(tmp_path, bench, capsys):
    assert figures_main.main([bench, str(tmp_path / "none")]) == 1
