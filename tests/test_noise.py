# ---------------------------------------------------------------------------
# test_noise.py   tests of the in-band noise estimate
# ---------------------------------------------------------------------------

import math

import pytest

import measure
import noise


def test_weighted_noise_equal_shares():
    value = noise.weighted_noise([10e-12, 20e-12, 10e-12, 20e-12], [0.25] * 4)
    assert value == pytest.approx(math.sqrt(250) * 1e-12)


def test_weighted_noise_unequal_shares_both_orders():
    first = noise.weighted_noise([10e-12, 30e-12], [0.75, 0.25])
    second = noise.weighted_noise([30e-12, 10e-12], [0.75, 0.25])
    assert first == pytest.approx(math.sqrt(0.75 * 100 + 0.25 * 900) * 1e-12)
    assert second == pytest.approx(math.sqrt(0.75 * 900 + 0.25 * 100) * 1e-12)


def test_weighted_noise_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        noise.weighted_noise([], [])
    with pytest.raises(measure.MeasureError):
        noise.weighted_noise([1e-12, 2e-12], [0.5])
    with pytest.raises(measure.MeasureError):
        noise.weighted_noise([1e-12, float("nan")], [0.5, 0.5])
    with pytest.raises(measure.MeasureError):
        noise.weighted_noise([1e-12, 1e-12], [0.5, 0.6])


def test_inband_known_value():
    # 250 pA/sqrt(Hz) against 450 uA/rad is the -110 dBc/Hz target
    assert noise.inband_dbc_hz(250e-12, 450e-6) == pytest.approx(-110.05, abs=0.01)


def test_inband_doubles_with_noise():
    low = noise.inband_dbc_hz(100e-12, 450e-6)
    high = noise.inband_dbc_hz(200e-12, 450e-6)
    assert high - low == pytest.approx(20 * math.log10(2))


def test_inband_rejects_non_positive():
    with pytest.raises(measure.MeasureError):
        noise.inband_dbc_hz(0.0, 450e-6)
    with pytest.raises(measure.MeasureError):
        noise.inband_dbc_hz(1e-12, -450e-6)


def test_thermal_ratio_of_ideal_resistor():
    density = math.sqrt(4 * noise.BOLTZMANN * 300.15 * 10e3)
    assert noise.thermal_ratio(density, 10e3, 27.0) == pytest.approx(1.0)
    assert noise.thermal_ratio(density, 40e3, 27.0) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        noise.thermal_ratio(density, 0.0, 27.0)


def test_current_gain_known_value():
    assert noise.current_gain(90e-12, 100e-12) == pytest.approx(0.9)
    with pytest.raises(measure.MeasureError):
        noise.current_gain(0.0, 100e-12)
    with pytest.raises(measure.MeasureError):
        noise.current_gain(90e-12, float("nan"))


def test_worst_point_picks_the_noisier_vctrl_in_both_orders():
    quiet, loud = (0.3, 200e-12, 1.0), (0.9, 400e-12, 1.0)
    for points in ([quiet, loud], [loud, quiet]):
        level, vctrl, _, _ = noise.worst_point(points, 450e-6, 1.0)
        assert vctrl == 0.9
        assert level == pytest.approx(noise.inband_dbc_hz(400e-12, 450e-6))


def test_worst_point_counts_a_lower_gain_against_k_pd():
    # equal noise, but half the OTA gain halves K_PD there: 6 dB worse
    full, half = (0.3, 200e-12, 1.0), (0.9, 200e-12, 0.5)
    for points in ([full, half], [half, full]):
        level, vctrl, _, _ = noise.worst_point(points, 450e-6, 1.0)
        assert vctrl == 0.9
        assert level - noise.inband_dbc_hz(200e-12, 450e-6) == pytest.approx(20 * math.log10(2))


def test_worst_point_rejects_empty_input():
    with pytest.raises(measure.MeasureError):
        noise.worst_point([], 450e-6, 1.0)
    with pytest.raises(measure.MeasureError):
        noise.worst_point([(0.6, 200e-12, 1.0)], 450e-6, 0.0)
