# ---------------------------------------------------------------------------
# test_beats.py   tests of the beat edge measurements
# ---------------------------------------------------------------------------

import numpy as np
import pytest

import beats
import measure
import pd_common as pd

VDD = 1.2


def square_wave(period, high_share, start, count, points=200):
    """Sampled 0/VDD square with 1 ns edges, rising at start plus whole periods."""
    edges = []
    for k in range(count):
        rise = start + k * period
        edges += [(rise, 0.0), (rise + 1e-9, VDD),
                  (rise + high_share * period, VDD), (rise + high_share * period + 1e-9, 0.0)]
    t_edges, v_edges = zip(*edges)
    t = np.linspace(0.0, start + count * period, points * count)
    return t, np.interp(t, t_edges, v_edges, left=0.0)


# ---------------------------------------------------------------------------
# Gaps
# ---------------------------------------------------------------------------

def test_gaps_even_quadrature():
    # four edges a beat period of 51 cycles, a quarter apart
    period = 51 / pd.FREF
    rises_f = np.array([0.0, 1.0]) * period
    falls_f = rises_f + period / 2
    rises_q = rises_f + period / 4
    falls_q = rises_q + period / 2
    gaps = beats.gaps_cycles([rises_f, falls_f, rises_q, falls_q])
    assert gaps == pytest.approx([12.75] * 7, rel=1e-9)


def test_gaps_uneven_either_order():
    # the ss_hot failure: 12.7, 8.3, 12.7 and 17.3 cycles
    times = np.cumsum([0.0, 12.7, 8.3, 12.7, 17.3]) / pd.FREF
    forward = beats.gaps_cycles([times[::2], times[1::2]])
    backward = beats.gaps_cycles([times[1::2], times[::2][::-1]])
    for gaps in (forward, backward):
        assert gaps.max() == pytest.approx(17.3, rel=1e-9)
        assert gaps.min() == pytest.approx(8.3, rel=1e-9)
    reverse = np.cumsum([0.0, 17.3, 12.7, 8.3, 12.7]) / pd.FREF
    gaps = beats.gaps_cycles([reverse])
    assert gaps.max() == pytest.approx(17.3) and gaps.min() == pytest.approx(8.3)


def test_gaps_need_two_edges():
    with pytest.raises(measure.MeasureError):
        beats.gaps_cycles([np.array([1e-9]), np.array([])])


# ---------------------------------------------------------------------------
# Edges and duty
# ---------------------------------------------------------------------------

def test_duty_error_from_waveform():
    period = 170e-9
    t, v = square_wave(period, 0.59, 20e-9, 4)
    rises, falls = beats.beat_edges(t, v, VDD / 2, 10e-9)
    assert rises.size == 4 and falls.size == 4
    assert rises[1] - rises[0] == pytest.approx(period, rel=1e-3)
    assert beats.duty_error_pct(rises, falls) == pytest.approx(9.0, abs=0.1)


def test_duty_error_short_high_and_balanced():
    period = 170e-9
    t, v = square_wave(period, 0.41, 20e-9, 4)
    assert beats.duty_error_pct(*beats.beat_edges(t, v, VDD / 2, 10e-9)) == pytest.approx(9.0, abs=0.1)
    t, v = square_wave(period, 0.5, 20e-9, 4)
    assert beats.duty_error_pct(*beats.beat_edges(t, v, VDD / 2, 10e-9)) < 0.1


def test_duty_error_picks_worst_period_either_order():
    rises = np.array([0.0, 100.0, 200.0])
    falls = np.array([50.0, 160.0])
    assert beats.duty_error_pct(rises, falls) == pytest.approx(10.0)
    rises = np.array([0.0, 100.0, 200.0])
    falls = np.array([60.0, 150.0])
    assert beats.duty_error_pct(rises, falls) == pytest.approx(10.0)


def test_duty_error_rejects_chatter_and_short_runs():
    with pytest.raises(measure.MeasureError):
        beats.duty_error_pct(np.array([0.0, 100.0]), np.array([40.0, 45.0]))
    with pytest.raises(measure.MeasureError):
        beats.duty_error_pct(np.array([0.0]), np.array([50.0]))


def test_beat_edges_reject_missing_or_garbled():
    with pytest.raises(measure.MeasureError):
        beats.beat_edges(np.array([]), np.array([]), 0.6, 0.0)
    t = np.linspace(0, 1e-6, 100)
    v = np.full(100, 0.3)
    v[40] = np.nan
    with pytest.raises(measure.MeasureError):
        beats.beat_edges(t, v, 0.6, 0.0)
    with pytest.raises(measure.MeasureError):
        beats.beat_edges(t, np.zeros(99), 0.6, 0.0)
    with pytest.raises(measure.MeasureError):
        beats.beat_edges(t, np.zeros(100), 0.6, 2e-6)


# ---------------------------------------------------------------------------
# Sense
# ---------------------------------------------------------------------------

def test_sense_errors_slow_and_fast():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    beatq = np.array([VDD, VDD, 0.0, 0.0, VDD])
    rises_f = np.array([0.5, 2.5, 3.9])
    # beatq high, low, high at the three rises
    assert beats.sense_errors(rises_f, t, beatq, VDD / 2, slow=True) == 1
    assert beats.sense_errors(rises_f, t, beatq, VDD / 2, slow=False) == 2


def test_sense_errors_need_a_rise():
    with pytest.raises(measure.MeasureError):
        beats.sense_errors(np.array([]), np.array([0.0, 1.0]), np.array([0.0, VDD]), VDD / 2, True)


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

def test_square_points_period_and_delay():
    period = 1 / (pd.FREF - beats.BEAT_HZ)
    delay = period / 4
    points = np.array(pd.square_points(delay, 8 * period, 0.7, 0.5, period=period))
    t, v = points[:, 0], points[:, 1]
    assert v[0] == pytest.approx(0.6)
    rises = measure.crossings(t, v, 0.6, "rise")
    falls = measure.crossings(t, v, 0.6, "fall")
    assert np.diff(rises[1:]) == pytest.approx(np.full(rises.size - 2, period), rel=1e-9)
    phase = ((rises[1:] - delay) / period) % 1.0
    assert np.all(np.minimum(phase, 1 - phase) < 1e-6)
    assert falls[falls > rises[1]][0] - rises[1] == pytest.approx(period / 2, rel=1e-9)


def test_beat_frequency_from_the_vco_error():
    assert beats.beat_frequency(["beats.py"]) == beats.BEAT_HZ
    assert beats.beat_frequency(["beats.py", "400e6"]) == pytest.approx(50e6, rel=1e-12)
    assert beats.beat_frequency(["beats.py", "47e6"]) == pytest.approx(5.875e6, rel=1e-12)


def test_beat_frequency_refuses_garbled_errors():
    for text in ("fast", "0", "-400e6", "5e9"):
        with pytest.raises(measure.MeasureError):
            beats.beat_frequency(["beats.py", text])
