# ---------------------------------------------------------------------------
# test_spur.py   tests of the spur measurements
# ---------------------------------------------------------------------------

import json
import math
import pathlib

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


def test_ripple_takes_every_harmonic_over_the_same_reference_periods():
    # five periods: a third harmonic taken over five of its own periods would
    # pick up a third of the fundamental
    t = np.linspace(0, 40e-9, 40001)
    v = 0.6 + 1e-3 * np.sin(2 * np.pi * FREF * t) + 0.05e-3 * np.sin(6 * np.pi * FREF * t + 0.3)
    amplitudes = spur.ripple(t, v, 10e-9, 5, FREF)
    assert amplitudes[1] == pytest.approx(1e-3, rel=0.01)
    assert amplitudes[2] < 0.005e-3
    assert amplitudes[3] == pytest.approx(0.05e-3, rel=0.02)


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


def test_next_guess_steps_by_slope_then_secant():
    assert spur.next_guess([(90.0, 2e-6)], 1e-6) == pytest.approx(88.0)
    assert spur.next_guess([(90.0, 2e-6), (88.0, 1e-6)], 1e-6) == pytest.approx(86.0)
    assert spur.next_guess([(90.0, 2e-6), (88.0, -2e-6)], 1e-6) == pytest.approx(89.0)
    with pytest.raises(measure.MeasureError):
        spur.next_guess([(90.0, 2e-6)], 0.0)


def test_next_guess_keeps_the_least_step_towards_zero():
    assert spur.next_guess([(90.0, 0.1e-6)], 11e-6, 0.5) == pytest.approx(89.5)
    assert spur.next_guess([(90.0, -0.1e-6)], 11e-6, 0.5) == pytest.approx(90.5)
    assert spur.next_guess([(90.0, 22e-6)], 11e-6, 0.5) == pytest.approx(88.0)


# ---------------------------------------------------------------------------
# Phase search and K_PD
# ---------------------------------------------------------------------------

def line(zero_deg, slope_a_deg):
    return lambda phase: slope_a_deg * (phase - zero_deg)


def test_local_gain_skips_a_pair_too_close_to_divide():
    current = line(91.3, 12e-6)
    # the two nearest points lie 0.01 degrees apart with 50 nA of averaging noise
    points = [(90.0, current(90.0)), (91.25, current(91.25)), (91.26, current(91.26) + 50e-9)]
    # the close pair alone would give 17 uA/deg
    slope = spur.local_gain(points, 0.5)
    assert slope == pytest.approx(12e-6 * 180 / math.pi, rel=0.01)


def test_local_gain_rejects_one_point_or_a_falling_slope():
    with pytest.raises(measure.MeasureError):
        spur.local_gain([(90.0, 1e-6)], 0.5)
    with pytest.raises(measure.MeasureError):
        spur.local_gain([(90.0, 1e-6), (91.0, -1e-6)], 0.5)


class SearchBench:
    def __init__(self, current):
        self.current = current
        self.phases = []


def search(monkeypatch, current, start=90.0):
    bench = SearchBench(current)

    def ota_current(bench, phase, hold_v, tag, static_aux=False, ref_q_skew_deg=0.0, periods=None):
        bench.phases.append(phase)
        return bench.current(phase)

    monkeypatch.setattr(spur.pd, "ota_current", ota_current)
    return spur.lock_and_gain(bench, 0.45, start), bench.phases


@pytest.mark.parametrize("zero, slope", [(91.3, 12e-6), (88.2, 8e-6), (90.0, 11e-6)])
def test_lock_phase_finds_zero_and_slope_of_a_line(monkeypatch, zero, slope):
    (phase, current, k_pd, points), phases = search(monkeypatch, line(zero, slope))
    assert abs(current) < spur.SEARCH_TOLERANCE_A
    assert phase == pytest.approx(zero, abs=spur.SEARCH_TOLERANCE_A / slope)
    assert k_pd == pytest.approx(slope * 180 / math.pi, rel=1e-6)
    assert 2 <= len(points) == len(phases) <= 3
    assert abs(phases[1] - phases[0]) >= spur.SEARCH_STEP_DEG * 0.999


def test_lock_phase_from_detector_gain_runs_stops_at_tolerance(monkeypatch):
    bench = SearchBench(line(91.3, 12e-6))
    monkeypatch.setattr(spur.pd, "ota_current",
                        lambda bench, phase, *args, **options: bench.phases.append(phase) or bench.current(phase))
    phase, current, points = spur.lock_phase(bench, 0.6, 91.3, 12e-6 * 180 / math.pi)
    assert len(points) == 1 and phase == 91.3 and abs(current) < 1e-12


def test_lock_phase_fails_on_a_reversed_detector(monkeypatch):
    with pytest.raises((measure.MeasureError, spur.pd.BenchError)):
        search(monkeypatch, line(91.0, -11e-6))


# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

def band_curve(base_hz, slope_hz_v):
    return [(v, base_hz + slope_hz_v * v + 20e6 * v * v) for v in (0.1, 0.2, 0.6, 1.0, 1.1)]


def test_candidates_cover_the_three_targets():
    curves = [band_curve(2.18e9 + 50e6 * band, 100e6 + 10e6 * band) for band in range(8)]
    points = spur.operating_candidates(curves, 0.48)
    assert {point["target"] for point in points} == set(spur.TARGETS_HZ)
    with pytest.raises(measure.MeasureError):
        spur.operating_candidates([[(0.1, 2.3e9)]], 0.48)


def test_worst_point_weighs_kvco_by_impedance_in_any_order():
    steep = {"band": 6, "kvco": 130e6}
    loaded = {"band": 4, "kvco": 125e6}
    # the steeper band sits on a heavier load, so the other point is worse
    assert spur.worst_point([steep, loaded], [166.0, 190.0]) is loaded
    assert spur.worst_point([loaded, steep], [190.0, 166.0]) is loaded
    assert spur.worst_point([loaded, steep], [150.0, 166.0]) is steep


def test_worst_point_rejects_unpaired_or_bad_input():
    with pytest.raises(measure.MeasureError):
        spur.worst_point([{"kvco": 1e8}], [])
    with pytest.raises(measure.MeasureError):
        spur.worst_point([{"kvco": 1e8}], [math.nan])


def test_admittances_need_a_capacitive_load():
    table = {"x": np.array([3e8, 6e8, 9e8]), "re": np.zeros(3), "im": -np.array([1e-3, 2e-3, 3e-3])}
    loads = spur.admittances(table)
    assert loads[6e8] == pytest.approx(2e-3j)
    with pytest.raises(measure.MeasureError):
        spur.admittances(dict(table, im=-table["im"]))
    with pytest.raises(measure.MeasureError):
        spur.admittances({"x": table["x"][:2], "re": table["re"][:2], "im": table["im"][:2]})


# ---------------------------------------------------------------------------
# Converter edges
# ---------------------------------------------------------------------------

PERIOD = 1 / FREF


def square(t, centre, duty):
    offset = np.mod(t - centre + PERIOD / 2, PERIOD) - PERIOD / 2
    return np.where(np.abs(offset) < duty * PERIOD / 2, 0.3, -0.3)


def test_square_timing_finds_centre_and_duty():
    t = np.linspace(0, 8 * PERIOD, 80001)
    centre, duty = spur.square_timing(t, square(t, 0.7e-9, 0.503), PERIOD, 7 * PERIOD, PERIOD)
    assert centre == pytest.approx(0.7e-9, abs=0.2e-12)
    assert duty == pytest.approx(0.503, abs=1e-4)


def test_square_timing_rejects_a_flat_signal():
    t = np.linspace(0, 8 * PERIOD, 8001)
    with pytest.raises(measure.MeasureError):
        spur.square_timing(t, np.ones_like(t), PERIOD, 7 * PERIOD, PERIOD)


def test_edge_errors_give_quadrature_and_duty_with_sign():
    t = np.linspace(0, 8 * PERIOD, 160001)
    origin = 0.13e-9
    quarter = PERIOD / 4
    degree = PERIOD / 360
    signals = {
        "ref_i": square(t, origin + quarter, 0.5),
        "ref_q": square(t, origin + 2 * quarter + 1.5 * degree, 0.5),
        "div_i": square(t, origin + quarter + 92 * degree, 0.498),
        "div_q": square(t, origin + 2 * quarter + 92 * degree - 0.5 * degree, 0.504),
    }
    errors, lag, found = spur.edge_errors(t, signals, PERIOD, 7 * PERIOD, PERIOD)
    assert errors.quad_ref_deg == pytest.approx(1.5, abs=0.01)
    assert errors.quad_div_deg == pytest.approx(-0.5, abs=0.01)
    assert errors.duty_div_i_pct == pytest.approx(-0.2, abs=0.01)
    assert errors.duty_div_q_pct == pytest.approx(0.4, abs=0.01)
    assert errors.duty_ref_i_pct == pytest.approx(0.0, abs=0.01)
    assert lag == pytest.approx(92.0, abs=0.03)
    assert found == pytest.approx(origin, abs=0.1e-12)

    swapped = dict(signals, ref_i=signals["ref_q"], ref_q=signals["ref_i"])
    errors, _, _ = spur.edge_errors(t, swapped, PERIOD, 7 * PERIOD, PERIOD)
    assert errors.quad_ref_deg == pytest.approx(-181.5, abs=0.01)


def test_current_phasor_phase_follows_origin():
    t = np.linspace(0, 10 * PERIOD, 40001)
    i = 2e-6 * np.cos(4 * np.pi * FREF * (t - 0.5e-9))
    assert spur.current_phasor(t, i, 2, 0.5e-9, PERIOD, 6, FREF) == pytest.approx(2e-6, abs=1e-9)
    assert abs(spur.current_phasor(t, i, 1, 0.5e-9, PERIOD, 6, FREF)) < 1e-9


# ---------------------------------------------------------------------------
# Detector and OTA response
# ---------------------------------------------------------------------------

def test_detector_transfer_reads_a_known_pole():
    f = np.logspace(4, 9.5, 221)
    pole = 2e7 / (1 + 1j * f / 274.5e6)
    table = {"x": f, "re": pole.real, "im": pole.imag}
    response = spur.detector_transfer(table, [3e8, 6e8, 9e8])
    for frequency, value in response.items():
        assert value == pytest.approx(1 / (1 + 1j * frequency / 274.5e6), rel=2e-3)


def test_detector_transfer_rejects_short_or_garbled_tables():
    f = np.logspace(4, 8, 50)
    table = {"x": f, "re": np.ones_like(f), "im": np.zeros_like(f)}
    with pytest.raises(measure.MeasureError):
        spur.detector_transfer(table, [3e8, 6e8, 9e8])
    f = np.logspace(4, 9.5, 50)
    garbled = {"x": f, "re": np.full_like(f, math.nan), "im": np.zeros_like(f)}
    with pytest.raises(measure.MeasureError):
        spur.detector_transfer(garbled, [3e8, 6e8, 9e8])


# ---------------------------------------------------------------------------
# Kvco run
# ---------------------------------------------------------------------------

class VcoBench:
    vdd = 1.2

    def __init__(self, stop_s):
        self.stop_s = stop_s
        self.decks = {}

    def preamble(self, title, cells):
        return [title]

    def run(self, name, lines):
        self.decks[name] = lines

    def table(self, name, columns):
        t = np.arange(0.0, self.stop_s, 2e-12)
        return {"x": t, columns[0]: np.sin(2 * np.pi * 2.39e9 * t),
                columns[1]: np.sin(2 * np.pi * 2.42e9 * t)}


def test_kvco_run_is_shortened_and_reads_both_points():
    bench = VcoBench(spur.KVCO_RUN_S)
    assert spur.kvco_at(bench, 4, 0.45) == pytest.approx(30e6 / 0.2, rel=1e-3)
    runs = [line for line in bench.decks["vco_kvco"] if line.startswith("tran ")]
    assert runs == [f"tran 1p {spur.KVCO_RUN_S:.3e} 0 2p"]
    assert spur.KVCO_RUN_S < spur.pd.VCO_RUN_S


def test_kvco_run_that_ends_early_fails():
    with pytest.raises(measure.MeasureError):
        spur.kvco_at(VcoBench(0.5 * spur.KVCO_RUN_S), 4, 0.45)


# ---------------------------------------------------------------------------
# Shorter runs against the earlier setting
# ---------------------------------------------------------------------------

CHECK = pathlib.Path(__file__).resolve().parent / "cases" / "spur_check.json"

# Each limit is two to three times the largest shift that dropping one
# averaging period of the earlier ripple run gave at tt, at ff_cold and in the
# first two mismatch samples. The edge errors keep a floor of 0.01 (0.1 to
# 0.3 ps) and the path skew one of 0.05 ps. The phases are held to twice the
# search tolerance over K_PD.
RESOLUTION = {
    "spur_dbc":            ("dB",  0.1),
    "a1_mv":               ("rel", 0.01),
    "a2_mv":               ("rel", 0.05),
    "a3_mv":               ("rel", 0.04),
    "spur_model_dbc":      ("dB",  0.3),
    "spur_model_full_dbc": ("dB",  0.15),
    "div_lag_deg":         ("deg", 0.05),
    "duty_ref_i_pct":      ("%",   0.01),
    "duty_ref_q_pct":      ("%",   0.01),
    "duty_div_i_pct":      ("%",   0.01),
    "duty_div_q_pct":      ("%",   0.01),
    "quad_ref_deg":        ("deg", 0.01),
    "quad_div_deg":        ("deg", 0.01),
    "path_gain_pct":       ("%",   0.01),
    "path_skew_ps":        ("ps",  0.05),
    "lag_offset_deg":      ("deg", 0.05),
    "detector_div_i_pct":  ("%",   0.01),
    "detector_div_q_pct":  ("%",   0.01),
}
LOCK_PHASE_DEG = 0.05
KVCO_MHZ_V     = 0.3
DROPPED        = ("kpd_", "loop_ac_delay", "loop_ac_divider", "loop_ac_cap")


def check_runs():
    runs = json.loads(CHECK.read_text())["runs"]
    assert {"tt", "tt_sample_1", "tt_sample_2"} <= set(runs) and len(runs) >= 4
    return runs


def test_check_covers_nominal_samples_and_a_corner():
    runs = check_runs()
    for run in runs.values():
        assert run["before_run"] != run["after_run"]


def assert_within_resolution(runs, name, before_key):
    unit, limit = RESOLUTION[name]
    for run, pair in runs.items():
        before, after = pair[before_key][name], pair["after"][name]
        miss = abs(after / before - 1) if unit == "rel" else abs(after - before)
        assert miss <= limit, f"{name} at {run}: {before} before, {after} after"


@pytest.mark.parametrize("name", sorted(RESOLUTION))
def test_shorter_runs_keep_every_figure(name):
    assert_within_resolution(check_runs(), name, "before_recomputed")


def test_shorter_runs_keep_lock_phase_and_kvco():
    for run, pair in check_runs().items():
        before, after = pair["before"], pair["after"]
        assert abs(after["lock_phase_deg"] - before["lock_phase_deg"]) <= LOCK_PHASE_DEG, run
        assert abs(after["kvco_mhz_v"] - before["kvco_mhz_v"]) <= KVCO_MHZ_V, run


def test_bench_uses_the_shorter_setting():
    ripple_stop = (spur.RIPPLE_SETTLE + spur.RIPPLE_PERIODS) * spur.pd.TREF + spur.pd.START_S
    for run, pair in check_runs().items():
        old, new = pair["before_setting"], pair["after_setting"]
        assert new["ripple_stop_s"] == pytest.approx(ripple_stop, rel=1e-6), run
        assert new["ripple_stop_s"] < old["ripple_stop_s"]
        assert new["vco_kvco_stop_s"] == pytest.approx(spur.KVCO_RUN_S, rel=1e-6), run
        assert new["vco_kvco_stop_s"] < old["vco_kvco_stop_s"]
        assert not [deck for deck in new["cpu_s"] if deck.startswith(DROPPED)], run
        assert new["cpu_total_s"] < 0.8 * old["cpu_total_s"]


# ---------------------------------------------------------------------------
# Four-period phase search runs
# ---------------------------------------------------------------------------

SEARCH_CHECK = pathlib.Path(__file__).resolve().parent / "cases" / "spur_search_check.json"


def search_runs():
    runs = json.loads(SEARCH_CHECK.read_text())["runs"]
    assert {"tt", "ff_cold"} <= set(runs)
    return runs


@pytest.mark.parametrize("name", sorted(RESOLUTION))
def test_shorter_search_keeps_every_figure(name):
    assert_within_resolution(search_runs(), name, "before")


def test_shorter_search_keeps_lock_phase_and_gain():
    for run, pair in search_runs().items():
        before, after = pair["before"], pair["after"]
        assert abs(after["lock_phase_deg"] - before["lock_phase_deg"]) <= LOCK_PHASE_DEG, run
        assert abs(after["k_pd_ua_rad"] / before["k_pd_ua_rad"] - 1) <= 0.005, run


def test_search_runs_are_the_detector_gain_length():
    assert spur.SEARCH_PERIODS == (spur.pd.GAIN_SETTLE_PERIODS, spur.pd.GAIN_AVERAGE_PERIODS)
    for run, pair in search_runs().items():
        old = [s for name, s in pair["before_setting"]["cpu_s"].items() if name.startswith("locked_")]
        new = [s for name, s in pair["after_setting"]["cpu_s"].items() if name.startswith("locked_")]
        assert len(new) == len(old), run
        assert sum(new) < 0.8 * sum(old), run
