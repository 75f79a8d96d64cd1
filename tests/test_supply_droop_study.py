# ==========================================================================
# test_supply_droop_study.py : bias-line study scripts of the droop
# ==========================================================================

import pytest

from scout_pixel.waves import MeasureError
from study.supply_droop import causes, decks
from test_supply_figures import symbol, write_table

REFERENCE_UA = 400.0


def one_run(folder, shifts, log=None):
    write_table(folder / "supply.txt", shifts, REFERENCE_UA)
    (folder / "run.log").write_text(log if log is not None else f"ion_op_ua = {REFERENCE_UA}\n")
    return folder


@pytest.mark.parametrize("first, second", [(-2.53, 0.51), (0.51, -2.53)])
def test_worst_symbol_in_both_orders(tmp_path, first, second):
    found = causes.figures(one_run(tmp_path, {symbol(53): first, symbol(54): second}))
    assert found["ion_shift_pct"] == pytest.approx(2.53, abs=1e-3)
    assert found["shift_droop_pct"] == pytest.approx(-2.53, abs=1e-3)


def test_just_past_the_limit(tmp_path):
    assert causes.figures(one_run(tmp_path, {symbol(53): -2.01}))["ion_shift_pct"] > 2


def test_missing_reference_fails(tmp_path):
    with pytest.raises(MeasureError, match="ion_op_ua"):
        causes.figures(one_run(tmp_path, {}, log="Circuit: supply\n"))


def test_garbled_waveform_fails(tmp_path):
    one_run(tmp_path, {})
    path = tmp_path / "supply.txt"
    path.write_text(path.read_text().replace("2.2 1.5", "2.2", 1))
    with pytest.raises(MeasureError, match="columns"):
        causes.figures(tmp_path)


def test_decoupling_scaled_on_both_lines_only():
    cells = ("Xdec_s VDDA VSOURCE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 m=16 mult=16\n"
             "Xdec_c VDDA VCASC VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 m=16 mult=16\n"
             "Xrep A VSOURCE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=7.8 l=0.5 m=48 mult=48\n")
    scaled = causes.decoupled(cells, 8).splitlines()
    assert scaled[0].endswith("m=128 mult=128") and scaled[1].endswith("m=128 mult=128")
    assert scaled[2].endswith("m=48 mult=48")


def test_ideal_line_feeds_the_victim():
    deck = ("xbias vdda vcore vss vcore iref vsource vcasc led_bias\n"
            "xdut vdda vcore vss voff vsource vcasc row row_prev col anode led_pixel\n"
            "vsense_c0 vcasc acas0 0\n"
            "fcopy_c   vcasc     0         vsense_c0 30\n")
    edited = causes.ideal(deck, "vcasc", 1.8)
    assert "bvcasc_id vcasc_id 0 v = v(vdda) - 1.8000000" in edited
    assert "xdut vdda vcore vss voff vsource vcasc_id row" in edited
    assert "vsense_c0 vcasc_id acas0 0" in edited
    assert edited.splitlines()[-1].startswith("fcopy_c   vcasc_id")


def test_deck_writer_refuses_the_two_run_bench(tmp_path, monkeypatch):
    bench = tmp_path / "supply.sp"
    bench.write_text("* supply\nalterparam toggling = 1\n")
    monkeypatch.setattr(decks, "SOURCE", bench)
    with pytest.raises(SystemExit, match="toggling"):
        decks.main()


def test_deck_toggles_the_aggressors():
    text = "* supply.sp : x\nvagg_col  agg_col   0         pwl(0n 0 10n 0)\nwrdata x v(vdda) v(agg_col)\n"
    written = decks.deck(text, "supply_on", "10n")
    assert "pulse(0 {vcore} 10n 50p 50p 2.95n 6n)" in written
    assert "pwl(" not in written
