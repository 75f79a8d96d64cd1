# ==========================================================================
# test_refined.py : committed design point against its refinement
# ==========================================================================

from pathlib import Path

import pytest

from scout_pixel import batch, characterise, design, equations, refine, sweep

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def point():
    return design.load(ROOT / design.DESIGN)


@pytest.fixture(scope="module")
def record():
    return refine.load_record(ROOT / refine.RECORD)


def test_design_point_agrees_with_record(point, record):
    assert refine.agreement(point, record) == []


def test_design_point_is_the_first_sizes_with_the_chosen_values(point, record):
    first = design.load(ROOT / equations.FIRST_SIZES)
    chosen = {name: record["variables"][name]["chosen"] for name in refine.NAMES}
    assert batch.apply(first, chosen) == point


def test_record_starts_from_the_first_sizes(record):
    first = design.load(ROOT / equations.FIRST_SIZES)
    start = batch.start_values(first, refine.NAMES)
    assert {name: record["variables"][name]["start"] for name in refine.NAMES} == start


def test_record_follows_the_committed_search(record):
    assert record["seed"] == refine.SEED
    assert record["candidates"] == refine.POPSIZE * len(refine.NAMES) * (refine.GENERATIONS + 1)
    assert record["corners"] == list(refine.CORNERS)
    assert record["crossings"] == list(refine.CROSSINGS)
    assert record["crossing_rows"] == list(refine.CROSSING_ROWS)


def test_cn_tracks_t2(point):
    assert point["pixel"]["cn"] == equations.neutraliser(point["pixel"]["t2"])


def test_t1_within_the_remedy(point):
    t1 = point["pixel"]["t1"]
    assert t1["nf"] == 12 and t1["w"] <= 10.0


def test_every_row_holds_its_margin(record):
    rows = {row.name for row in refine.ROWS}
    for corner in refine.CORNERS:
        assert rows <= set(record["margins"][corner])
        for name, value in record["margins"][corner].items():
            assert value >= 0, f"{name} at {corner} misses its margin by {-value}"
    assert "mismatch" in record["margins"]["tt"]
    for crossing in refine.CROSSINGS:
        assert set(record["margins"][crossing]) == set(refine.CROSSING_ROWS)
        for name, value in record["margins"][crossing].items():
            assert value >= 0, f"{name} at {crossing} misses its margin by {-value}"


def test_record_reports_ccomp_beside_the_reference(record, point):
    ccomp = record["ccomp"]
    assert ccomp["reference_published_ff"] == pytest.approx(956.25)
    assert ccomp["ccomp0_ff"] == pytest.approx(637.5)
    assert ccomp["reference_tuned_ratio"] == pytest.approx(860 / 960, rel=1e-4)
    data = characterise.load(ROOT / characterise.RESULT)
    assert ccomp["chosen_ff"] == pytest.approx(refine.ccomp_ff(point, data), rel=1e-4)


def test_sweep_deck_matches_design_point(point):
    data = characterise.load(ROOT / characterise.RESULT)
    assert (ROOT / sweep.DECK).read_text() == sweep.render(point, data), \
        "benches/ccomp_sweep.sp is stale: run make sweep"


def test_chosen_ccomp_within_one_sweep_step(point):
    data = sweep.load(ROOT / sweep.RESULT)
    assert data["chosen_um"] == point["pixel"]["ccomp"]["l"]
    assert sweep.within_step(point["pixel"]["ccomp"]["l"], data)


def test_sweep_figures_agree_with_record_at_the_chosen_length(point, record):
    # ngspice's meas in the sweep and the tool's own measure, on the same point.
    # reltol 1e-3 lets the two decks' operating points differ by 0.1 %, which
    # moves either figure by about 0.1 point.
    data = sweep.load(ROOT / sweep.RESULT)
    for corner in refine.CORNERS + refine.CROSSINGS:
        row = data["chosen_rows"][corner]
        assert row["ccomp_l"] == point["pixel"]["ccomp"]["l"]
        figures = record["figures"][corner]
        assert row["err_3ns_pct"] == pytest.approx(figures["err_3ns_pct"], abs=0.15)
        assert row["overshoot_pct"] == pytest.approx(figures["overshoot_pct"], abs=0.15)


def test_benchmark_record_meets_its_bar():
    data = refine.load_benchmark(ROOT / refine.BENCHMARK)
    assert data["candidates"] == refine.BENCHMARK_COUNT and data["corner"] == "tt"
    assert data["ratio"] >= refine.SPEED_BAR
