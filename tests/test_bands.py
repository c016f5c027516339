# ---------------------------------------------------------------------------
# test_bands.py   band table, overlap and Kvco measurements
# ---------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import bands_post
import measure


def line(slope, offset):
    """Points of a band that tunes linearly with Vctrl."""
    return [(vctrl, offset + slope * vctrl) for vctrl in (0.61, 0.24, 0.12, 0.95, 1.11)]


def record(frequency, vctrl, gate, step=1e-12):
    t = np.arange(0.0, bands_post.PLATEAUS[-1][2] + 1e-9, step)
    return {
        "x": t,
        "tank": np.sin(2 * np.pi * frequency * t),
        "vctrl": np.full_like(t, vctrl),
        "gate": np.full_like(t, gate),
        "ivco": np.full_like(t, 5e-3),
    }


# ---------------------------------------------------------------------------
# Local fit
# ---------------------------------------------------------------------------

def test_fit_recovers_a_quadratic_and_its_slope():
    points = [(v, 2.3e9 + 100e6 * v - 40e6 * v * v) for v in (0.12, 0.24, 0.61, 0.95, 1.11)]
    frequency, slope = bands_post.local_fit(points, 0.2)
    assert frequency == pytest.approx(2.3e9 + 20e6 - 1.6e6)
    assert slope == pytest.approx(100e6 - 16e6)


def test_fit_keeps_the_sign_of_a_falling_band():
    _, slope = bands_post.local_fit(line(-80e6, 2.4e9), 0.6)
    assert slope == pytest.approx(-80e6)


def test_fit_refuses_too_few_or_coincident_points():
    with pytest.raises(measure.MeasureError):
        bands_post.local_fit([(0.2, 2.3e9), (0.6, 2.35e9)], 0.4)
    with pytest.raises(measure.MeasureError):
        bands_post.local_fit([(0.2, 2.3e9), (0.2, 2.31e9), (0.6, 2.35e9)], 0.4)


# ---------------------------------------------------------------------------
# Plateaus from a record
# ---------------------------------------------------------------------------

def test_points_take_frequency_from_crossings_and_vctrl_less_gate():
    points = bands_post.band_points(record(2.35e9, 0.60, 0.05))
    assert len(points) == len(bands_post.PLATEAUS)
    for effective, frequency in points:
        assert effective == pytest.approx(0.55)
        assert frequency == pytest.approx(2.35e9, rel=1e-5)


def test_points_stay_on_the_curve_while_vctrl_settles():
    # vctrl settles towards each plateau while the gate mean creeps up
    length = bands_post.PLATEAUS[-1][2] + 1e-9
    t = np.arange(0.0, length, 2e-12)
    fine = np.linspace(0.0, length, 20 * len(t))
    vctrl = np.full_like(fine, 0.6)
    for (level, start, _), (previous, _, _) in zip(bands_post.PLATEAUS[1:], bands_post.PLATEAUS):
        step = start - 1.4e-9
        vctrl += np.where(fine > step, (level - previous) * (1 - np.exp(-(fine - step) / 0.8e-9)), 0.0)
    gate = 0.02 + 1e6 * fine
    rate = 2.2e9 + 90e6 * (vctrl - gate) + 30e6 * (vctrl - gate) ** 2
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(fine))))
    table = {
        "x": t,
        "tank": 0.9 * np.sin(np.interp(t, fine, phase)),
        "vctrl": np.interp(t, fine, vctrl),
        "gate": np.interp(t, fine, gate),
        "ivco": np.full_like(t, 5e-3),
    }
    points = bands_post.band_points(table)
    for (nominal, _, _), (effective, frequency) in zip(bands_post.PLATEAUS, points):
        assert abs(effective - nominal) < 0.15
        assert frequency == pytest.approx(2.2e9 + 90e6 * effective + 30e6 * effective**2, abs=50e3)


def test_points_fail_on_a_record_that_stops_early():
    table = record(2.35e9, 0.6, 0.0)
    short = {name: values[table["x"] < bands_post.PLATEAUS[-2][2]] for name, values in table.items()}
    with pytest.raises(measure.MeasureError):
        bands_post.band_points(short)


def test_points_fail_on_a_silent_tank():
    table = record(2.35e9, 0.6, 0.0)
    table["tank"] = np.zeros_like(table["x"])
    with pytest.raises(measure.MeasureError):
        bands_post.band_points(table)


# ---------------------------------------------------------------------------
# Overlap and figures
# ---------------------------------------------------------------------------

def test_overlap_is_a_share_of_the_narrower_band_and_picks_the_worst():
    # 50 MHz of 100 MHz, then 50 MHz of the narrower 70 MHz (71%)
    assert bands_post.overlap_pct([2.20e9, 2.25e9, 2.33e9], [2.30e9, 2.38e9, 2.40e9]) == pytest.approx(50.0)
    # 40 MHz of the narrower 70 MHz (57%), then 50 MHz of 100 MHz
    assert bands_post.overlap_pct([2.20e9, 2.23e9, 2.28e9], [2.27e9, 2.33e9, 2.38e9]) == pytest.approx(50.0)


def test_overlap_is_negative_for_a_gap():
    assert bands_post.overlap_pct([2.2e9, 2.4e9], [2.3e9, 2.5e9]) == pytest.approx(-100.0)


def test_overlap_refuses_a_band_that_does_not_tune():
    with pytest.raises(measure.MeasureError):
        bands_post.overlap_pct([2.2e9, 2.3e9], [2.2e9, 2.4e9])


def test_figures_for_linear_bands():
    bands = [line(100e6, 2.2e9 + 50e6 * band) for band in range(8)]
    figures = bands_post.figures_for(bands, 0.6)
    assert figures["f_low_ghz"] == pytest.approx(2.22)
    assert figures["f_high_ghz"] == pytest.approx(2.2 + 0.35 + 0.1)
    assert figures["overlap_min_pct"] == pytest.approx(37.5)
    assert figures["kvco_b3_v06"] == pytest.approx(100.0)
    # 2.2 + 0.05 b + 0.06 is nearest 2.40 GHz for b = 3
    assert figures["hold_band"] == 3
    assert figures["pull_up_mhz"] == pytest.approx(50.0)
    assert figures["pull_down_mhz"] == pytest.approx(50.0)
    assert figures["step_max_mhz"] == pytest.approx(50.0)


def test_hold_band_follows_the_hold_voltage():
    bands = [line(100e6, 2.2e9 + 50e6 * band) for band in range(8)]
    assert bands_post.figures_for(bands, 0.6)["hold_band"] == 3
    assert bands_post.figures_for(bands, 1.1)["hold_band"] == 2
