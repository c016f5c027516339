# ---------------------------------------------------------------------------
# test_loop_ac.py   tests of the open-loop measurements
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

import loop_ac
import measure


def test_pole_frequency_single_pole():
    f = np.logspace(4, 10, 241)
    response = 3.0 / (1 + 1j * f / 180e6)
    assert loop_ac.pole_frequency(f, response) == pytest.approx(180e6, rel=0.01)


def test_pole_frequency_two_poles_lower_than_either():
    f = np.logspace(4, 10, 241)
    response = 1 / ((1 + 1j * f / 200e6) * (1 + 1j * f / 200e6))
    # two equal poles give 0.644 of the pole frequency
    assert loop_ac.pole_frequency(f, response) == pytest.approx(0.6436 * 200e6, rel=0.01)


def test_pole_frequency_rejects_flat_and_garbled():
    f = np.logspace(4, 8, 41)
    with pytest.raises(measure.MeasureError):
        loop_ac.pole_frequency(f, np.ones(41))
    with pytest.raises(measure.MeasureError):
        loop_ac.pole_frequency(f, np.ones(40))
    bad = np.ones(41, complex)
    bad[5] = np.nan
    with pytest.raises(measure.MeasureError):
        loop_ac.pole_frequency(f, bad)


def test_open_loop_known_point():
    f = np.array([1e6, 10e6])
    impedance = np.array([2300.0, 2300.0], complex)
    gain = loop_ac.open_loop(f, impedance * 0.5, 0.5, 450e-6, 110e6, 0.0)
    # K_PD * R * Kvco / (N f) with the integrator at -90 degrees
    assert abs(gain[1]) == pytest.approx(450e-6 * 2300 * 110e6 / (8 * 10e6), rel=1e-9)
    assert math.degrees(np.angle(gain[1])) == pytest.approx(-90.0, abs=1e-9)


def test_open_loop_delay_costs_phase():
    f = np.array([10e6])
    gain = loop_ac.open_loop(f, np.array([1000.0 + 0j]), 1.0, 1e-3, 1e8, 1e-9)
    # 1 ns at 10 MHz is 3.6 degrees more lag
    assert math.degrees(np.angle(gain[0])) == pytest.approx(-93.6, abs=1e-6)


def test_open_loop_margin_of_type_two_loop():
    f = np.logspace(5, 9, 801)
    s = 2j * np.pi * f
    r1, c1 = 2300.0, 20e-12
    impedance = r1 + 1 / (s * c1)
    gain = loop_ac.open_loop(f, impedance, 1.0, 450e-6, 110e6, 0.0)
    crossover, margin = measure.loop_margins(f, gain)
    # solve |G| = 1 by hand for the same loop
    k = 450e-6 * 110e6 * 2 * np.pi / 8
    magnitude = np.abs(k * impedance / s)
    expected = f[np.argmin(np.abs(magnitude - 1))]
    assert crossover == pytest.approx(expected, rel=0.02)
    zero = 1 / (2 * np.pi * r1 * c1)
    assert margin == pytest.approx(math.degrees(math.atan(crossover / zero)), abs=0.2)


def test_open_loop_rejects_missing_current():
    with pytest.raises(measure.MeasureError):
        loop_ac.open_loop(np.array([1e6]), np.array([1.0]), 0.0, 1e-3, 1e8, 0.0)


def square(t, delay, period, invert=False):
    wave = (((t - delay) % period) < period / 2).astype(float)
    return 1 - wave if invert else wave


def test_edge_delays_known_delay_both_senses():
    t = np.linspace(0, 20e-9, 200001)
    source = square(t, 1e-9, 4e-9)
    target = square(t, 1.1e-9, 4e-9)
    assert loop_ac.edge_delays(t, source, target, 0.5, 0.5) == pytest.approx(100e-12, abs=1e-12)
    inverted = square(t, 1.1e-9, 4e-9, invert=True)
    assert loop_ac.edge_delays(t, source, inverted, 0.5, 0.5) == pytest.approx(100e-12, abs=1e-12)


def test_edge_delays_means_unequal_edges():
    t = np.linspace(0, 20e-9, 200001)
    source = square(t, 1e-9, 4e-9)
    # rising edges 100 ps late, falling edges 300 ps late
    target = ((((t - 1.1e-9) % 4e-9) < 2.2e-9)).astype(float)
    assert loop_ac.edge_delays(t, source, target, 0.5, 0.5) == pytest.approx(200e-12, abs=2e-12)


def test_edge_delays_rejects_silent_target():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(measure.MeasureError):
        loop_ac.edge_delays(t, square(t, 1e-9, 4e-9), np.zeros_like(t), 0.5, 0.5)


def test_latch_delays_known_delay():
    t = np.linspace(0, 10e-9, 100001)
    clock = np.sin(2 * np.pi * 1.2e9 * t)
    # output toggles 80 ps after every rising clock crossing
    output = np.where(((t - 80e-12) * 1.2e9) % 2 < 1, 1.0, -1.0)
    assert loop_ac.latch_delays(t, clock, output) == pytest.approx(80e-12, abs=1e-12)


def test_latch_delays_rejects_stopped_output():
    t = np.linspace(0, 10e-9, 10001)
    with pytest.raises(measure.MeasureError):
        loop_ac.latch_delays(t, np.sin(2 * np.pi * 1e9 * t), np.full_like(t, 0.2))


# ---------------------------------------------------------------------------
# Operating range
# ---------------------------------------------------------------------------

VCTRL_POINTS = (0.1, 0.35, 0.6, 0.85, 1.1)


def linear_curve(f_hold, kvco, hold=0.6):
    return [(v, f_hold + kvco * (v - hold)) for v in VCTRL_POINTS]


def test_settle_vctrl_known_answer():
    curve = linear_curve(2.30e9, 100e6)
    assert loop_ac.settle_vctrl(curve, 2.35e9) == pytest.approx(1.1, abs=1e-6)
    assert loop_ac.settle_vctrl(curve, 2.25e9) == pytest.approx(0.1, abs=1e-6)
    assert loop_ac.settle_vctrl(curve, 2.20e9) is None
    assert loop_ac.settle_vctrl(curve, 2.40e9) is None


def test_operating_points_follow_each_accepted_band():
    # 20 and 20.5 MHz off, so the beat gaps are within a cycle and either band can win
    curves = [linear_curve(2.30e9, 100e6), linear_curve(2.3405e9, 200e6), linear_curve(2.45e9, 100e6)]
    points, unreachable = loop_ac.operating_points(curves, 0.6, targets=(2.32e9,))
    assert unreachable == 0
    by_band = {point["band"]: point for point in points}
    # the third band is 130 MHz off and never accepted
    assert sorted(by_band) == [0, 1]
    assert by_band[0]["vctrl"] == pytest.approx(0.8, abs=1e-6)
    assert by_band[1]["vctrl"] == pytest.approx(0.4975, abs=1e-6)
    assert by_band[0]["kvco"] == pytest.approx(100e6, rel=1e-6)
    assert by_band[1]["kvco"] == pytest.approx(200e6, rel=1e-6)


def test_operating_points_count_unreachable_targets():
    # accepted 30 MHz low, but the band tunes only 25 MHz above the hold point
    curves = [linear_curve(2.29e9, 50e6), linear_curve(2.50e9, 50e6)]
    assert loop_ac.el_model.accepted_bands([2.29e9, 2.50e9], 2.32e9) == [0]
    points, unreachable = loop_ac.operating_points(curves, 0.6, targets=(2.32e9, 2.50e9))
    assert unreachable == 1
    assert [point["band"] for point in points] == [1]


def test_kvco_extremes_in_both_orders():
    points = [{"kvco": 150e6, "band": 2}, {"kvco": 60e6, "band": 5}, {"kvco": 90e6, "band": 3}]
    for ordered in (points, points[::-1]):
        low, high = loop_ac.kvco_extremes(ordered)
        assert (low["band"], high["band"]) == (5, 2)


def test_operating_range_rejects_missing_and_garbled():
    with pytest.raises(measure.MeasureError):
        loop_ac.kvco_extremes([])
    with pytest.raises(measure.MeasureError):
        loop_ac.operating_points([[(0.1, 2.3e9), (0.6, 2.35e9)], linear_curve(2.4e9, 1e8)], 0.6)
    with pytest.raises(measure.MeasureError):
        loop_ac.operating_points([linear_curve(2.0e9, 1e8), linear_curve(2.1e9, 1e8)], 0.6)
    with pytest.raises(measure.MeasureError):
        loop_ac.operating_points([linear_curve(2.32e9, -1e8), linear_curve(2.6e9, 1e8)], 0.6,
                                 targets=(2.33e9,))


# ---------------------------------------------------------------------------
# Divider deck integration method
# ---------------------------------------------------------------------------

def test_divider_deck_runs_the_checked_method():
    import json
    import pathlib
    record = json.loads((pathlib.Path(__file__).parent / "cases" / "divider_method.json").read_text())
    assert "make_divider_method_check.py" in record["generator"]
    corners = {case["corner"] for case in record["folders"].values()}
    assert {"tt", "ff_cold"} <= corners
    for name, case in record["folders"].items():
        gear, trap = case["gear2"], case["trap4"]
        assert len(gear["delays_ps"]) == len(trap["delays_ps"]) == len(loop_ac.STAGES), name
        # each stage within half a picosecond, the sum within 0.2%
        for old, new in zip(gear["delays_ps"], trap["delays_ps"]):
            assert abs(new - old) < 0.5, name
        assert sum(trap["delays_ps"]) == pytest.approx(sum(gear["delays_ps"]), rel=2e-3)
        assert trap["cpu_s"] < 0.7 * gear["cpu_s"], name
