# ---------------------------------------------------------------------------
# test_spur.py   tests of the spur measurements
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

import measure
import spur

FREF = 300e6


def test_spur_dbc_known_level():
    # 6 mV at fref with 100 MHz/V is the -60 dBc line
    assert spur.spur_dbc({1: 6e-3}, 100e6, FREF) == pytest.approx(-60.0, abs=1e-9)


def test_spur_dbc_divides_by_harmonic():
    assert spur.spur_dbc({2: 12e-3}, 100e6, FREF) == pytest.approx(-60.0, abs=1e-9)
    assert spur.spur_dbc({3: 6e-3}, 100e6, FREF) == pytest.approx(-60 - 20 * math.log10(3))


def test_spur_dbc_takes_worst_in_any_order():
    first = spur.spur_dbc({1: 1e-3, 2: 6e-3, 3: 1e-3}, 100e6, FREF)
    second = spur.spur_dbc({1: 6e-3, 2: 1e-3, 3: 1e-3}, 100e6, FREF)
    assert first == pytest.approx(20 * math.log10(100e6 * 6e-3 / (4 * FREF)))
    assert second == pytest.approx(-60.0)


def test_spur_dbc_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        spur.spur_dbc({}, 100e6, FREF)
    with pytest.raises(measure.MeasureError):
        spur.spur_dbc({1: 0.0}, 100e6, FREF)
    with pytest.raises(measure.MeasureError):
        spur.spur_dbc({1: float("nan")}, 100e6, FREF)


def test_ripple_separates_harmonics_and_drift():
    t = np.linspace(0, 40e-9, 40001)
    v = 0.6 + 1e-3 * np.sin(2 * np.pi * FREF * t) + 2e-3 * np.cos(4 * np.pi * FREF * t) \
        + 5e3 * t * 1e-3
    amplitudes = spur.ripple(t, v, 10e-9, 6, FREF)
    assert amplitudes[1] == pytest.approx(1e-3, rel=0.02)
    assert amplitudes[2] == pytest.approx(2e-3, rel=0.02)
    assert amplitudes[3] < 0.05e-3


def test_ripple_rejects_short_record():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasureError):
        spur.ripple(t, np.zeros_like(t), 5e-9, 6, FREF)


def test_next_phase_interpolates_between_signs():
    phase = spur.next_phase([(80.0, -70e-6), (100.0, 64e-6)])
    assert phase == pytest.approx(80 + 20 * 70 / 134)


def test_next_phase_uses_closest_bracket_in_any_order():
    points = [(80.0, -70e-6), (100.0, 64e-6), (91.0, 2e-6), (90.0, -4e-6)]
    expected = 90 + 4 / 6
    assert spur.next_phase(points) == pytest.approx(expected)
    assert spur.next_phase(points[::-1]) == pytest.approx(expected)


def test_next_phase_needs_a_sign_change():
    with pytest.raises(measure.MeasureError):
        spur.next_phase([(80.0, 10e-6), (100.0, 64e-6)])


def test_edge_count():
    t = np.linspace(0, 10e-9, 10001)
    v = (np.sin(2 * np.pi * 300e6 * t) > 0).astype(float)
    assert spur.edge_count(t, v, 0.5) == 6
    assert spur.edge_count(t, np.ones_like(t), 0.5) == 0


def test_next_phase_secant_beats_one_sided_steps():
    # curved characteristic: zero at 91.5, secant on the two nearest points
    points = [(80.0, -80e-6), (100.0, 69e-6), (90.725, -6.2e-6), (91.114, -3.04e-6)]
    phase = spur.next_phase(points)
    assert 91.3 < phase < 91.7


def test_next_phase_falls_back_inside_bracket():
    # the two nearest points would send the secant outside the bracket
    points = [(80.0, -10e-6), (100.0, 60e-6), (81.0, -9.9e-6)]
    phase = spur.next_phase(points)
    assert 81.0 < phase < 100.0
