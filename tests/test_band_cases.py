# ---------------------------------------------------------------------------
# test_band_cases.py   short band-curve deck against the 31 ns deck
# ---------------------------------------------------------------------------

import json
import pathlib
import sys

import numpy as np
import pytest

import bands_post

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT  = CASES.parents[1]

sys.path.insert(0, str(CASES))

import band_cases  # noqa: E402

CORNERS = {"tt", "ss_cold", "ss_hot", "ff_cold"}

# resolutions, figures through the three-point fits at other Vctrl looser
POINT_MHZ      = 0.2
EDGE_MHZ       = 0.3
KVCO_SHARE     = 0.02
MARGIN_DEG     = 0.3
CROSSOVER_MHZ  = 0.2


def record_of(name, generator):
    record = json.loads((CASES / name).read_text())
    assert generator in record["generator"]
    return record


def load():
    record = record_of("band_curves.json", "band_cases.py")
    assert set(record["corners"]) == CORNERS
    return record


def rows(case, name):
    found = case[name]
    assert len(found) == bands_post.BANDS * len(bands_post.PLATEAUS)
    return found


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def test_bands_deck_is_the_short_deck():
    # The present deck is the short deck with the trapezoidal rule at 4 ps,
    # checked against the short gear deck in band_method.json.
    body = (ROOT / "benches" / "bands.sp").read_text()
    assert "kick.inc" not in body
    gear = {case["decks"]["gear"]["sha256"] for case in load_method()["corners"].values()}
    assert len(gear) == 1
    record = load()
    for corner, case in record["corners"].items():
        assert case["short_deck_sha256"] in gear, corner
        assert case["stop_ns"]["short"] == pytest.approx(bands_post.PLATEAUS[-1][2] * 1e9)
        assert case["stop_ns"]["long"] == pytest.approx(31.0)
        assert case["cpu_s"]["short"] < case["cpu_s"]["long"], corner
    for corner, case in record["loop_ac"].items():
        assert case["after_deck_sha256"] in gear, corner


# ---------------------------------------------------------------------------
# Points and figures
# ---------------------------------------------------------------------------

def test_short_deck_agrees_where_the_long_deck_was_at_amplitude():
    compared = 0
    for corner, case in load()["corners"].items():
        for row in rows(case, "short_against_long"):
            if row["long_full"]:
                compared += 1
                assert abs(row["f_shift_mhz"]) < POINT_MHZ, (corner, row)
    assert compared >= 80


def test_short_deck_agrees_with_the_kicked_long_deck_everywhere():
    for corner, case in load()["corners"].items():
        for row in rows(case, "short_against_kicked"):
            assert abs(row["f_shift_mhz"]) < POINT_MHZ, (corner, row)


def test_kicked_long_deck_agrees_where_the_long_deck_was_at_amplitude():
    for corner, case in load()["corners"].items():
        for row in rows(case, "kicked_against_long"):
            if row["long_full"]:
                assert abs(row["f_shift_mhz"]) < POINT_MHZ, (corner, row)


def test_band_edges_agree_with_the_kicked_long_deck():
    for corner, case in load()["corners"].items():
        figures = case["figures"]
        for name in ("f_low_ghz", "f_high_ghz", "hold_ghz"):
            assert figures["short"][name] == pytest.approx(figures["kicked"][name], abs=EDGE_MHZ * 1e-3), (corner, name)
        assert figures["short"]["hold_band"] == figures["kicked"]["hold_band"], corner


def test_kvco_agrees_with_the_kicked_long_deck():
    for corner, case in load()["corners"].items():
        figures = case["figures"]
        names = [name for name in figures["short"] if name.startswith("kvco_")]
        assert len(names) == 3 * bands_post.BANDS
        for name in names:
            assert figures["short"][name] == pytest.approx(figures["kicked"][name], rel=KVCO_SHARE), (corner, name)


def test_loop_margin_at_tt_holds_with_the_short_deck():
    loop = load()["loop_ac"]
    assert {"tt", "ss_hot"} <= set(loop)
    tt = loop["tt"]
    assert tt["after"]["phase_margin_deg"] == pytest.approx(tt["long"]["phase_margin_deg"], abs=MARGIN_DEG)
    assert tt["after"]["crossover_mhz"] == pytest.approx(tt["long"]["crossover_mhz"], abs=CROSSOVER_MHZ)
    # a neighbour band within one beat-gap cycle of the nearest is a knife edge
    # of the search model, and 0.1 MHz at the hold voltage can move one point
    assert abs(tt["after"]["operating_points"] - tt["long"]["operating_points"]) <= 1


# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------

def test_deck_text_takes_out_the_run_lines():
    run = "title\n.include /x/header.spice\n.include /x/cells.spice\n.include /r/spice/el_coil.spice\n.end\n"
    assert band_cases.deck_text(run) == "title\n.include $ROOT/spice/el_coil.spice\n.end\n"
    with pytest.raises(band_cases.CaseError):
        band_cases.deck_text("title\n.include /r/spice/el_coil.spice\n.end\n")


def test_reference_reads_the_sweep_on_either_side():
    sweep = np.array([(vctrl, 2.3e9 + 100e6 * vctrl) for vctrl in (0.50, 0.52, 0.55, 0.57, 0.60)])
    value, method = band_cases.reference_at(sweep, (0.6, 2.36e9), 100e6, 0.56)
    assert method == "sweep" and value == pytest.approx(2.356e9, abs=1e3)
    value, method = band_cases.reference_at(sweep, (0.6, 2.36e9), 100e6, 0.62)
    assert method == "slope" and value == pytest.approx(2.362e9, abs=1e3)


# ---------------------------------------------------------------------------
# Integration method of the present deck
# ---------------------------------------------------------------------------

METHOD_POINT_MHZ = 0.05
METHOD_POINT_MV  = 0.05
METHOD_KVCO      = 0.002


def load_method():
    record = record_of("band_method.json", "band_method_cases.py")
    assert {"tt", "ss_cold"} <= set(record["corners"])
    return record


def test_present_deck_is_the_trapezoidal_deck_checked_against_the_short_gear_deck():
    body = (ROOT / "benches" / "bands.sp").read_text()
    short = {case["short_deck_sha256"] for case in load()["corners"].values()}
    for corner, case in load_method()["corners"].items():
        decks = case["decks"]
        assert decks["trap"]["sha256"] == band_cases.deck_digest(body), corner
        assert decks["gear"]["sha256"] in short, corner
        assert (decks["gear"]["method"], decks["gear"]["max_step"]) == ("gear", "2p")
        assert (decks["trap"]["method"], decks["trap"]["max_step"]) == ("trap", "4p")
        assert case["cpu_s"]["trap"] < 0.7 * case["cpu_s"]["gear"], corner


def test_trapezoidal_deck_gives_the_gear_deck_s_points_and_figures():
    for corner, case in load_method()["corners"].items():
        rows = case["points"]
        assert len(rows) == bands_post.BANDS * len(bands_post.PLATEAUS), corner
        assert max(abs(row["df_mhz"]) for row in rows) < METHOD_POINT_MHZ, corner
        assert max(abs(row["dv_mv"]) for row in rows) < METHOD_POINT_MV, corner
        for name, pair in case["figures"].items():
            if name.startswith("kvco_"):
                assert pair["trap"] == pytest.approx(pair["gear"], rel=METHOD_KVCO), (corner, name)
        for name in ("f_low_ghz", "f_high_ghz", "hold_ghz"):
            pair = case["figures"][name]
            assert abs(pair["trap"] - pair["gear"]) * 1e3 < METHOD_POINT_MHZ, (corner, name)
        assert case["figures"]["hold_band"]["trap"] == case["figures"]["hold_band"]["gear"]


def test_method_cases_refuse_a_folder_without_runs(tmp_path):
    import band_method_cases
    import measure
    with pytest.raises(measure.MeasureError):
        band_method_cases.corner_case(tmp_path, tmp_path)
    # a run whose log printed no figures
    for band in range(bands_post.BANDS):
        (tmp_path / f"bands_b{band}.txt").write_text("")
    with pytest.raises((band_method_cases.CaseError, measure.MeasureError)):
        band_method_cases.corner_case(tmp_path, tmp_path)
