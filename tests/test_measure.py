# ---------------------------------------------------------------------------
# test_measure.py   known-answer tests of the shared measurements
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

import measure


# ---------------------------------------------------------------------------
# Edges and frequency
# ---------------------------------------------------------------------------

def sine(frequency, amplitude=1.0, offset=0.0, phase=0.0, length=2e-8, points=20001):
    t = np.linspace(0, length, points)
    return t, offset + amplitude * np.sin(2 * np.pi * frequency * t + phase)


def test_frequency_of_a_sine():
    t, v = sine(2.4e9, offset=1.2)
    assert measure.frequency(t, v, 1.2) == pytest.approx(2.4e9, rel=1e-4)


def test_rise_and_fall_are_told_apart():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([0.5])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([2.5])


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, np.zeros_like(t), 0.5)


def test_phase_lag_sign():
    period = 1 / 300e6
    t, lead = sine(300e6, length=20 * period, points=40001)
    _, lag = sine(300e6, length=20 * period, points=40001, phase=-math.pi / 2)
    assert measure.phase_lag_deg(t, lead, lag, 0.0, period) == pytest.approx(90, abs=0.5)
    assert measure.phase_lag_deg(t, lag, lead, 0.0, period) == pytest.approx(270, abs=0.5)


# ---------------------------------------------------------------------------
# Swept tank
# ---------------------------------------------------------------------------

CURVE_HZ   = 2.35e9
CURVE_HZ_V = 180e6
CURVE_V    = 0.6


def curve(control):
    return CURVE_HZ + CURVE_HZ_V * (control - CURVE_V)


def swept(control, offset=0.0, length=4e-9, step=2e-12):
    """A tank that follows curve() as its control moves; control is a function of time."""
    t = np.arange(0.0, length, step)
    fine = np.linspace(0.0, length, 40 * len(t))
    rate = curve(control(fine))
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(fine))))
    return t, offset + 0.9 * np.sin(np.interp(t, fine, phase)), control(t)


@pytest.mark.parametrize("control", [
    lambda t: 0.55 + 40e6 * t,
    lambda t: 0.70 - 25e6 * t,
    lambda t: 0.62 - 0.08 * np.exp(-t / 0.7e-9),
])
def test_swept_point_lies_on_the_curve(control):
    t, v, c = swept(control)
    vctrl, frequency = measure.swept_point(t, v, c, 0.0, 1e-9, 3e-9)
    assert min(control(1e-9), control(3e-9)) < vctrl < max(control(1e-9), control(3e-9))
    assert frequency == pytest.approx(curve(vctrl), abs=5e3)


def test_swept_point_is_not_the_window_mean():
    t, v, c = swept(lambda t: 0.55 + 40e6 * t)
    _, frequency = measure.swept_point(t, v, c, 0.0, 1e-9, 3e-9)
    window = measure.span_mean(t, c, 1e-9, 3e-9)
    assert abs(frequency - curve(window)) > 50e3


def test_swept_point_ignores_an_offset():
    t, v, c = swept(lambda t: 0.55 + 40e6 * t, offset=0.3)
    vctrl, frequency = measure.swept_point(t, v, c, 0.0, 1e-9, 3e-9)
    assert frequency == pytest.approx(curve(vctrl), abs=5e3)


def test_span_mean_of_a_ramp():
    t = np.linspace(0.0, 1.0, 11)
    assert measure.span_mean(t, 2 * t, 0.25, 0.65) == pytest.approx(0.9)


def test_swept_point_refuses_a_short_window():
    t, v, c = swept(lambda t: 0.6 + 0 * t)
    with pytest.raises(measure.MeasureError):
        measure.swept_point(t, v, c, 0.0, 1e-9, 1.6e-9)
    with pytest.raises(measure.MeasureError):
        measure.swept_point(t, v, c, 0.0, 3e-9, 5e-9)


def test_swept_point_refuses_garbled_records():
    t, v, c = swept(lambda t: 0.6 + 0 * t)
    noisy = v + np.where(np.abs(v) < 0.05, 0.1 * (-1.0) ** np.arange(len(v)), 0.0)
    bad_time = t.copy()
    bad_time[500] = bad_time[499]
    not_finite = c.copy()
    not_finite[700] = np.nan
    for record in [(t, noisy, c), (bad_time, v, c), (t, v, not_finite), (t, v[:-1], c),
                   (t, np.zeros_like(v), c)]:
        with pytest.raises(measure.MeasureError):
            measure.swept_point(*record[:2], record[2], 0.0, 1e-9, 3e-9)


# ---------------------------------------------------------------------------
# Fourier components and cycle means
# ---------------------------------------------------------------------------

def test_fourier_picks_each_harmonic():
    fref = 300e6
    t = np.linspace(0, 12 / fref, 60001)
    v = 0.6 + 6e-3 * np.cos(2 * np.pi * fref * t) + 2e-3 * np.sin(2 * np.pi * 3 * fref * t)
    assert measure.fourier_amplitude(t, v, fref, 2 / fref, 8) == pytest.approx(6e-3, rel=1e-3)
    assert measure.fourier_amplitude(t, v, 2 * fref, 2 / fref, 16) == pytest.approx(0, abs=1e-6)
    assert measure.fourier_amplitude(t, v, 3 * fref, 2 / fref, 24) == pytest.approx(2e-3, rel=1e-3)


def test_fourier_window_outside_record_fails():
    t = np.linspace(0, 1e-8, 101)
    with pytest.raises(measure.MeasureError):
        measure.fourier_amplitude(t, np.zeros_like(t), 300e6, 5e-9, 4)


def test_cycle_means_remove_ripple():
    period = 1 / 300e6
    t = np.linspace(0, 10 * period, 20001)
    v = 0.5 + 1e6 * t + 0.1 * np.sin(2 * np.pi * t / period)
    means = measure.cycle_means(t, v, period, 0, 10 * period)
    expected = 0.5 + 1e6 * period * (np.arange(10) + 0.5)
    assert means == pytest.approx(expected, abs=1e-5)


# ---------------------------------------------------------------------------
# Open loop
# ---------------------------------------------------------------------------

def test_loop_margins_of_a_known_loop():
    # type-2 loop with a zero a quarter of the crossover: margin is atan(4)
    f = np.logspace(5, 9, 4001)
    s = 2j * np.pi * f
    zero = 2 * np.pi * 14e6 / 4
    gain = (1 + s / zero) / s**2
    gain *= 1 / abs(gain[np.argmin(abs(f - 14e6))])
    crossover, margin = measure.loop_margins(f, gain)
    assert crossover == pytest.approx(14e6, rel=0.01)
    assert margin == pytest.approx(math.degrees(math.atan(4)), abs=0.3)


def test_loop_margins_extra_pole_lowers_margin():
    f = np.logspace(5, 9, 4001)
    s = 2j * np.pi * f
    gain = 1e15 * (1 + s / 2e7) / s**2
    slow = gain / (1 + s / (2 * np.pi * 80e6))
    assert measure.loop_margins(f, slow)[1] < measure.loop_margins(f, gain)[1] - 3


def test_loop_without_crossing_fails():
    f = np.logspace(5, 9, 101)
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(f, np.full(f.shape, 0.5 + 0j))


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def test_load_table_reads_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1 0 5\n1 2 1 6\n2 3 2 7\n")
    table = measure.load_table(path, ["a", "b"])
    assert list(table["b"]) == [5, 6, 7]


@pytest.mark.parametrize("text", ["", "0 1 0\n1 2 1\n", "0 1 0 nan\n1 2 1 3\n", "0 x 0 1\n1 2 1 3\n"])
def test_load_table_refuses_garbled(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.load_table(path, ["a", "b"])


def test_load_table_refuses_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load_table(tmp_path / "none.txt", ["a"])
