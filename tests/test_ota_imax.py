# ---------------------------------------------------------------------------
# test_ota_imax.py   known-answer tests of the OTA limit figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

import ota_imax_post
from measure import MeasureError


def limited(sourced, sunk, state=2e-6, points=4001):
    t = np.linspace(0, 2 * state, points)
    return t, np.where(t <= state, sourced, -sunk)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_limits_and_mean():
    t, current = limited(220e-6, 200e-6)
    sourced, sunk, mean = ota_imax_post.output_limit(t, current)
    assert sourced == pytest.approx(220e-6, rel=1e-3)
    assert sunk == pytest.approx(200e-6, rel=1e-3)
    assert mean == pytest.approx(210e-6, rel=1e-3)


def test_early_settling_is_not_averaged():
    t, current = limited(150e-6, 150e-6)
    current[t < 0.5e-6] = 0.0
    _, _, mean = ota_imax_post.output_limit(t, current)
    assert mean == pytest.approx(150e-6, rel=1e-3)


def test_r1_from_its_source_current():
    t = np.linspace(0, 4e-6, 401)
    assert ota_imax_post.r1_ohm(t, np.full_like(t, -1 / 1527.6)) == pytest.approx(1527.6, rel=1e-6)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_swapped_output_sign_fails():
    t, current = limited(220e-6, 200e-6)
    with pytest.raises(MeasureError):
        ota_imax_post.output_limit(t, -current)


def test_dead_output_fails():
    t = np.linspace(0, 4e-6, 401)
    with pytest.raises(MeasureError):
        ota_imax_post.output_limit(t, np.zeros_like(t))


def test_short_run_fails():
    t, current = limited(220e-6, 200e-6)
    keep = t < 3e-6
    with pytest.raises(MeasureError):
        ota_imax_post.output_limit(t[keep], current[keep])


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        ota_imax_post.main()


def test_garbled_table_fails(tmp_path, monkeypatch):
    (tmp_path / "ota_imax.txt").write_text("0 1e-4\nnot numbers\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        ota_imax_post.main()
