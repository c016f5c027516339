# ---------------------------------------------------------------------------
# test_block_decks.py   shortened block decks against the present ones
# ---------------------------------------------------------------------------

import json
import pathlib

import numpy as np
import pytest

import loop_ac
import measure
import pd_common as pd

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# resolutions
K_PD_SHARE      = 2.5e-3
LOCK_PHASE_DEG  = 0.05
DELAY_PS        = 1.5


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
