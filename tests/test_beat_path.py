# ---------------------------------------------------------------------------
# test_beat_path.py   beat path of the model and its block run
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

import el_model
import el_params
import measure
import model
import pd_common as pd

TREF = 1 / 300e6


def parameters(**changes):
    values = dict(band_hz=[2.4e9] * 8, kvco_hz_v=110e6, k_pd=660e-6, i_max=225e-6)
    values.update(changes)
    return el_model.Parameters(**values)


def drive(path, lags, width=1 / 40):
    """Advance a one-case path through lags, one per step; returns the levels after each."""
    levels = []
    for step, lag in enumerate(lags):
        path.advance(np.array([lag]), step * width, width)
        levels.append(path.level[:, 0].copy())
    return np.array(levels)


# ---------------------------------------------------------------------------
# XOR shares
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("lag, duty", [(0.0, 0.0), (0.1, 0.2), (0.25, 0.5), (0.5, 1.0), (0.8, 0.4)])
def test_xor_duty_is_a_triangle(lag, duty):
    assert el_model.xor_duty(lag) == pytest.approx(duty)


def test_xor_high_time_follows_the_waveform():
    lag = 0.1
    # ref I XOR div I is high for the first 0.1 of each half cycle
    assert el_model.xor_high_time(lag, 0.05) == pytest.approx(0.05)
    assert el_model.xor_high_time(lag, 0.3) == pytest.approx(0.1)
    assert el_model.xor_high_time(lag, 0.55) == pytest.approx(0.15)


def test_pair_shares_of_the_circuit():
    # at the locked lag the F pair sits at half and the Q pair is always high
    assert el_model.pair_share(0.25, 0.0, 1.0) == pytest.approx(0.5)
    assert el_model.pair_share(0.5, 0.0, 1.0) == pytest.approx(1.0)
    # a short step sees the waveform, not the mean: only ref I XOR div I is high here
    assert el_model.pair_share(0.1, 0.0, 0.05) == pytest.approx(0.5)
    assert el_model.pair_share(0.1, 0.15, 0.05) == pytest.approx(0.0)


def test_ideal_beats_at_the_circuit_phases():
    beatf, beatq = el_model.beats(np.array([0.1, 0.3, 0.6, 0.9]))
    assert list(beatf) == [False, True, True, False]
    assert list(beatq) == [True, True, False, False]


# ---------------------------------------------------------------------------
# Averages and latches
# ---------------------------------------------------------------------------

def test_average_relaxes_with_its_own_time_constant():
    tau = 6e-9
    path = el_model.BeatPath(parameters(beat_tau=(tau, 2 * tau)), 0.25)
    steps = int(round(tau / TREF * 40))
    drive(path, [0.5] * steps)
    # F steps from a duty of 0.5 to 1, Q from 1 to 0.5, over one F time constant
    assert path.average[0, 0] == pytest.approx(1 - 0.5 / math.e, abs=0.01)
    assert path.average[1, 0] == pytest.approx(0.5 + 0.5 * math.exp(-0.5), abs=0.01)


def test_latch_switches_at_each_threshold_with_the_slow_sense():
    # a slow drift, so that the averages follow the duty within a few thousandths of lag
    p = parameters(beat_tau=(3e-9, 3e-9), beat_high=(0.8, 0.7), beat_low=(0.2, 0.3))
    path = el_model.BeatPath(p, 0.25)
    lags = 0.25 + np.arange(40 * 1000) * 0.5 / (40 * 1000)
    levels = drive(path, lags)
    rise_f = lags[np.argmax(levels[:, 0])]
    fall_q = lags[np.argmax(~levels[:, 1])]
    # F rises at a duty of 0.8, lag 0.4; Q falls at a duty of 0.3, lag 0.85 less 0.25
    assert rise_f == pytest.approx(0.4, abs=0.015)
    assert fall_q == pytest.approx(0.6, abs=0.015)
    # a slow VCO has BEATQ high at the rising BEATF edge
    assert levels[np.argmax(levels[:, 0]), 1]


def test_latch_holds_between_its_thresholds():
    path = el_model.BeatPath(parameters(beat_tau=(1e-12, 1e-12)), 0.45)
    assert path.level[0, 0]
    drive(path, [0.3] * 40)
    assert path.level[0, 0]
    drive(path, [0.05] * 40)
    assert not path.level[0, 0]


def test_beat_path_refuses_crossed_thresholds():
    with pytest.raises(ValueError):
        el_model.BeatPath(parameters(beat_high=(0.2, 0.8), beat_low=(0.8, 0.2)), 0.25)
    with pytest.raises(ValueError):
        el_model.BeatPath(parameters(beat_tau=(0.0, 1e-9)), 0.25)


# ---------------------------------------------------------------------------
# Block run sources and figures
# ---------------------------------------------------------------------------

def test_drifting_square_lags_as_asked():
    segments, end = el_params.beat_segments()
    points = el_params.drifting_square_points(segments, end, 0.7, 0.5)
    times = np.array([point[0] for point in points])
    assert np.all(np.diff(times) > 0)
    rises = [points[index][0] - pd.EDGE_S / 2 for index in range(1, len(points))
             if points[index][1] == 0.7 and points[index - 1][1] == 0.5]
    for rise in rises[1:]:
        cycle = rise / pd.TREF
        assert cycle % 1.0 == pytest.approx(el_params.lag_at(cycle, segments) % 1.0, abs=1e-6)


def synthetic_run(tau, rise_lag_f, fall_lag_f, vdd=1.2):
    """Beat path table with first-order averages after the step and beats switching at known lags."""
    segments, end = el_params.beat_segments()
    t = np.linspace(0, end * pd.TREF, 40000)
    step = segments[1][0] * pd.TREF
    after = np.clip(t - step, 0, None)
    table = {"x": t,
             "avg_f": np.where(t < step, 0.6, 1.1 - 0.5 * np.exp(-after / tau)),
             "avg_q": np.where(t < step, 1.1, 0.6 + 0.5 * np.exp(-after / tau))}
    lags = np.array([el_params.lag_at(time / pd.TREF, segments) for time in t])
    delayed = np.array([el_params.lag_at(time / pd.TREF - tau / pd.TREF, segments) for time in t])
    drift = t > segments[2][0] * pd.TREF
    beatf = np.where(drift & (delayed > fall_lag_f) & (delayed < rise_lag_f), 0.0, vdd)
    table["beatf"] = beatf
    table["beatq"] = np.where(drift & (delayed > fall_lag_f - 0.25) & (delayed < rise_lag_f - 0.25), 0.0, vdd)
    return table, lags


def test_beat_figures_of_a_known_run():
    table, _ = synthetic_run(5e-9, 1.38, 0.9)
    figures = el_params.beat_path_figures(table, 1.2)
    for beat in ("beatf", "beatq"):
        assert figures[beat]["tau_s"] == pytest.approx(5e-9, rel=0.01)
        # a rise at lag 1.38 is a duty of 0.76, a fall at 0.9 one of 0.2
        assert figures[beat]["high"] == pytest.approx(0.76, abs=0.01)
        assert figures[beat]["low"] == pytest.approx(0.2, abs=0.01)


def test_beat_figures_refuse_a_beat_with_swapped_edges():
    table, _ = synthetic_run(5e-9, 1.38, 0.9)
    table["beatf"] = 1.2 - table["beatf"]
    with pytest.raises(measure.MeasureError):
        el_params.beat_path_figures(table, 1.2)


def test_beat_figures_refuse_a_missing_or_short_run():
    table, _ = synthetic_run(5e-9, 1.38, 0.9)
    short = {name: values[: len(values) // 2] for name, values in table.items()}
    with pytest.raises(measure.MeasureError):
        el_params.beat_path_figures(short, 1.2)
    del table["avg_q"]
    with pytest.raises(measure.MeasureError):
        el_params.beat_path_figures(table, 1.2)


def test_relaxation_time_of_an_exponential_and_a_flat_line():
    t = np.linspace(0, 40e-9, 4001)
    v = 0.3 + 0.8 * np.exp(-np.clip(t - 5e-9, 0, None) / 4e-9)
    assert el_params.relaxation_time(t, v, 5e-9) == pytest.approx(4e-9, rel=0.01)
    assert el_params.relaxation_time(t, v, 5e-9) != pytest.approx(8e-9, rel=0.2)
    with pytest.raises(measure.MeasureError):
        el_params.relaxation_time(t, np.full_like(t, 0.6), 5e-9)


# ---------------------------------------------------------------------------
# Model bench sweep
# ---------------------------------------------------------------------------

def test_allowed_start_bands_follow_the_typical_table():
    assert model.allowed_start_bands(2.40e9) == [3, 4, 5]
    assert model.allowed_start_bands(2.48e9) == [5, 6, 7]
    assert model.allowed_start_bands(2.32e9) == [2, 3, 4]
    assert model.allowed_start_bands(2.10e9) == [0, 1]
    with pytest.raises(measure.MeasureError):
        model.allowed_start_bands(2.40e9, [])


def fake_record(settled_us, gaps, lasts):
    return {"vctrl_min": np.array([0.1] * len(gaps)), "vctrl_max": np.array([0.9] * len(gaps)),
            "beat_gap_closed": np.array(gaps, float), "last_edge_closed": np.array(lasts, float)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_largest_in_either_order(order):
    gaps, lasts, settled = [5.0, np.nan, 30.0][::order], [10.0, np.nan, 44.0][::order], [0.5, 0.7, 0.9][::order]
    record = fake_record(settled, gaps, lasts)
    bands = [4, 0, 5][::order]
    cases = [(band, 2.40e9, settled[index] * 1e-6, False, record, index) for index, band in enumerate(bands)]
    worst = model.worst_of(cases, rule=False)
    assert worst["search_time_us"] == pytest.approx(0.9)
    assert worst["beat_gap_closed_max_cycles"] == 30.0
    assert worst["last_edge_closed_max_cycles"] == 44.0
    # band 0 is no allowed start for 2.40 GHz
    ruled = model.worst_of(cases, rule=True)
    assert ruled["search_time_us"] == pytest.approx(0.9)
    assert len([case for case in cases if case[0] in model.allowed_start_bands(2.40e9)]) == 2


def test_worst_refuses_an_empty_selection():
    record = fake_record([0.5], [5.0], [10.0])
    with pytest.raises(measure.MeasureError):
        model.worst_of([(0, 2.40e9, 0.5e-6, False, record, 0)], rule=True)
