# ---------------------------------------------------------------------------
# test_ota_limit_check.py   steered OTA limit runs against the present ones
# ---------------------------------------------------------------------------

import json
import pathlib

import pytest

import el_params
import pd_common as pd

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# The present runs still creep up by 0.3 to 1 uA a period, so the steered
# reading may lie above them by up to this share and never below.
I_MAX_SHARE = 0.015
STEP_V      = 0.005


class Corner:
    vdd = 1.2


def load():
    record = json.loads((CASES / "ota_limit_check.json").read_text())
    assert "make_ota_limit_check.py" in record["generator"]
    assert {"tt", "ss_cold"} <= set(record["runs"])
    return record["runs"]


def decks(phase_deg, periods):
    bench = Corner()
    bench.preamble = lambda title, cells: [title]
    return pd.phase_current_deck(bench, phase_deg, "run.txt", 0.48, periods=periods)


# ---------------------------------------------------------------------------
# Recorded runs
# ---------------------------------------------------------------------------

def test_steered_limit_agrees_with_the_present_runs():
    for corner, case in load().items():
        before, after = case["before"], case["after"]
        assert before["r1_kohm"] == after["r1_kohm"], corner
        assert after["i_max_ua"] >= before["i_max_ua"], corner
        assert after["i_max_ua"] <= before["i_max_ua"] * (1 + I_MAX_SHARE), corner
        assert after["proportional_step_v"] == pytest.approx(before["proportional_step_v"], abs=STEP_V)


def test_recorded_runs_are_the_shorter_setting():
    stop_ns = (pd.LIMITED_SETTLE_PERIODS + pd.LIMITED_AVERAGE_PERIODS) * pd.TREF * 1e9 + pd.START_S * 1e9
    for corner, case in load().items():
        for name, deck in case["after_setting"].items():
            assert deck["stop_ns"] == pytest.approx(stop_ns, abs=1e-3), (corner, name)
            assert deck["start_hold"], (corner, name)
            assert deck["cpu_s"] < case["before_setting"][name]["cpu_s"], (corner, name)
        for deck in case["before_setting"].values():
            assert deck["start_hold"] is None


# ---------------------------------------------------------------------------
# Bench setting
# ---------------------------------------------------------------------------

def test_ota_limit_runs_the_steered_periods(monkeypatch):
    calls = []

    def ota_current(bench, phase_deg, hold_v, tag, **options):
        calls.append((phase_deg, options.get("periods")))
        return 2e-4 if phase_deg > pd.LOCK_DEG else -2.2e-4

    monkeypatch.setattr(el_params.pd, "ota_current", ota_current)
    assert el_params.ota_limit(None, 0.48) == pytest.approx(2.1e-4)
    assert sorted(calls) == [(20.0, (3, 1)), (160.0, (3, 1))]
    assert (pd.LIMITED_SETTLE_PERIODS, pd.LIMITED_AVERAGE_PERIODS) == (3, 1)


def test_limited_runs_start_steered_to_their_side():
    above, _ = decks(160.0, (3, 1))
    below, _ = decks(20.0, (3, 1))
    assert ".ic v(pd_p)=1.2 v(pd_n)=0.6" in above
    assert ".ic v(pd_p)=0.6 v(pd_n)=1.2" in below


def test_runs_near_lock_start_balanced():
    for phase_deg in (80.0, 90.0, 100.0, 90.0 + pd.LIMITED_DEG - 1):
        lines, _ = decks(phase_deg, (3, 1))
        assert not [line for line in lines if line.startswith(".ic")], phase_deg
