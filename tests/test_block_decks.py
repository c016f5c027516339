# ---------------------------------------------------------------------------
# test_block_decks.py   shortened block decks against the present ones
# ---------------------------------------------------------------------------

import json
import pathlib
import re

import numpy as np
import pytest

import bands_post
import loop_ac
import measure
import pd_common as pd

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# resolutions
K_PD_SHARE      = 2.5e-3
LOCK_PHASE_DEG  = 0.05
DELAY_PS        = 1.5
POINT_VCTRL_V   = 4e-3
POINT_HZ        = 2.5e6
SETTLED_SHARE   = 0.98
EDGE_GHZ        = 0.5e-3
OVERLAP_PCT     = 0.5


def load(name):
    record = json.loads((CASES / name).read_text())
    assert "deck_cases.py" in record["generator"]
    assert record["corners"], f"{name} holds no corner"
    return record


# ---------------------------------------------------------------------------
# Detector gain
# ---------------------------------------------------------------------------

def test_detector_gain_uses_the_shortened_periods():
    for corner, case in load("detector_gain.json")["corners"].items():
        assert tuple(case["shortened"]["periods"]) == (pd.GAIN_SETTLE_PERIODS, pd.GAIN_AVERAGE_PERIODS)
        assert sum(case["shortened"]["periods"]) < sum(case["present"]["periods"])


def test_detector_gain_agrees_with_the_present_deck():
    record = load("detector_gain.json")
    assert {"tt", "ss_cold"} <= set(record["corners"])
    for corner, case in record["corners"].items():
        before, after = case["present"], case["shortened"]
        assert after["k_pd_ua_rad"] == pytest.approx(before["k_pd_ua_rad"], rel=K_PD_SHARE), corner
        assert after["lock_phase_deg"] == pytest.approx(before["lock_phase_deg"], abs=LOCK_PHASE_DEG), corner


def test_last_periods_mean_of_a_known_current():
    # 10 uA after two periods of 50 uA, averaged over the last period only
    t = np.linspace(-0.1 * pd.TREF, 3 * pd.TREF, 3101)
    table = {"x": t, "i": np.where(t < 2 * pd.TREF, 50e-6, 10e-6)}
    assert pd.last_periods_mean(table, 3 * pd.TREF, 1) == pytest.approx(10e-6, rel=1e-3)
    assert pd.last_periods_mean(table, 3 * pd.TREF, 3) == pytest.approx(110e-6 / 3, rel=1e-2)


def test_last_periods_mean_fails_on_a_run_that_stopped_early():
    t = np.linspace(0, 2 * pd.TREF, 2001)
    with pytest.raises(measure.MeasureError):
        pd.last_periods_mean({"x": t, "i": np.ones_like(t)}, 3 * pd.TREF, 1)


def test_ota_current_refuses_no_settling():
    with pytest.raises(pd.BenchError):
        pd.ota_current(None, 80.0, 0.6, "kpd", periods=(0, 1))


# ---------------------------------------------------------------------------
# Converter and detector delay
# ---------------------------------------------------------------------------

def test_delay_deck_uses_the_shortened_run():
    for case in load("loop_delay.json")["corners"].values():
        assert case["shortened"]["periods"] == loop_ac.DELAY_PERIODS < case["present"]["periods"]


def test_delays_agree_with_the_present_deck():
    record = load("loop_delay.json")
    assert {"tt", "ss_cold"} <= set(record["corners"])
    for corner, case in record["corners"].items():
        for name in ("converter_delay_ps", "detector_step_delay_ps"):
            assert case["shortened"][name] == pytest.approx(case["present"][name], abs=DELAY_PS), (corner, name)


# ---------------------------------------------------------------------------
# Band curves
# ---------------------------------------------------------------------------

def bands_deck_stop():
    text = (pathlib.Path(pd.BANDS_DECK)).read_text()
    found = re.findall(r"(?m)^\s*tran\s+2p\s+(\S+)n\s+0\s+2p\s*$", text)
    assert len(found) == 1, "bands.sp must hold one tran at a 2 ps step"
    return float(found[0]) * 1e-9


def test_band_curves_use_the_shortened_deck():
    for case in load("band_curves.json")["corners"].values():
        after = case["shortened"]
        assert after["stop_s"] == pytest.approx(bands_deck_stop())
        assert [tuple(plateau) for plateau in after["plateaus"]] == \
            [tuple(plateau) for plateau in bands_post.PLATEAUS]
        assert after["stop_s"] == pytest.approx(bands_post.PLATEAUS[-1][2])


def test_band_points_keep_their_control_voltage():
    for corner, case in load("band_curves.json")["corners"].items():
        for before, after in zip(case["present"]["points"], case["shortened"]["points"]):
            assert len(before) == len(after) == len(bands_post.PLATEAUS)
            for (v_before, _), (v_after, _) in zip(before, after):
                assert v_after == pytest.approx(v_before, abs=POINT_VCTRL_V), corner


def test_band_points_agree_where_the_present_tank_had_its_amplitude():
    record = load("band_curves.json")
    assert {"tt", "ss_hot"} <= set(record["corners"])
    for corner, case in record["corners"].items():
        before, after = case["present"], case["shortened"]
        compared = 0
        for band in range(bands_post.BANDS):
            for point, (old, new) in enumerate(zip(before["points"][band], after["points"][band])):
                if before["amplitude_v"][band][point] < SETTLED_SHARE * after["amplitude_v"][band][point]:
                    continue
                compared += 1
                assert new[1] == pytest.approx(old[1], abs=POINT_HZ), (corner, band, point)
        assert compared >= 10, corner


def test_band_figures_agree_at_tt():
    before, after = (load("band_curves.json")["corners"]["tt"][key]["figures"] for key in ("present", "shortened"))
    for name in ("f_low_ghz", "f_high_ghz"):
        assert after[name] == pytest.approx(before[name], abs=EDGE_GHZ)
    assert after["overlap_min_pct"] == pytest.approx(before["overlap_min_pct"], abs=OVERLAP_PCT)
    assert after["hold_band"] == before["hold_band"]


def test_shortened_tank_reaches_its_amplitude_in_the_first_plateau():
    # every band within 25% of its last plateau's amplitude from the first plateau on
    for corner, case in load("band_curves.json")["corners"].items():
        for amplitudes in case["shortened"]["amplitude_v"]:
            assert amplitudes[0] == pytest.approx(amplitudes[-1], rel=0.25), corner


# ---------------------------------------------------------------------------
# Runs each bench needs
# ---------------------------------------------------------------------------

def fake_loop_runs(monkeypatch):
    runs = []
    curve = [(0.1, 2.38e9), (0.6, 2.40e9), (1.1, 2.42e9)]
    monkeypatch.setattr(pd, "detector_gain", lambda bench: runs.append("kpd") or (600e-6, 91.0))
    monkeypatch.setattr(pd, "band_curves", lambda bench: runs.append("band_curves") or [curve, curve])

    def small_signal(bench, band, vctrl, kvco):
        runs.append("loop_ac")
        return {"band": band, "vctrl": vctrl, "kvco": kvco, "f": np.array([1e6]), "pd_pole": 300e6,
                "follow": np.array([0.1]), "vctrl_cap": 2.6e-12}

    monkeypatch.setattr(loop_ac, "small_signal", small_signal)
    monkeypatch.setattr(loop_ac, "loop_delay", lambda bench, pole: runs.append("delay") or (340e-12, 170e-12, 0.0))
    monkeypatch.setattr(loop_ac, "margins", lambda point, k_pd, delay: (11e6, 51.0))
    return runs


class FakeBench:
    vdd = 1.2


def test_loop_parameters_without_delays_runs_no_delay_deck(monkeypatch):
    runs = fake_loop_runs(monkeypatch)
    loop = loop_ac.loop_parameters(FakeBench(), extremes=False, delays=False)
    assert runs == ["kpd", "band_curves", "loop_ac"]
    assert loop["delay"] is None and loop["margin"] is None and loop["k_pd"] == 600e-6


def test_loop_parameters_with_delays_runs_each_deck_once(monkeypatch):
    runs = fake_loop_runs(monkeypatch)
    loop = loop_ac.loop_parameters(FakeBench(), extremes=False)
    assert runs == ["kpd", "band_curves", "loop_ac", "delay"]
    assert loop["delay"] == pytest.approx(510e-12) and loop["margin"] == 51.0


def test_loop_parameters_refuses_extremes_without_delays(monkeypatch):
    fake_loop_runs(monkeypatch)
    with pytest.raises(ValueError):
        loop_ac.loop_parameters(FakeBench(), extremes=True, delays=False)
