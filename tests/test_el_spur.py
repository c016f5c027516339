# ---------------------------------------------------------------------------
# test_el_spur.py   tests of the model's spur from edge and path errors
# ---------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import pytest

import el_model
import el_spur

FREF = 300e6
TREF = 1 / FREF
K_PD = 100e-6
PATH = math.pi * K_PD / 4


def parameters(**changes):
    values = dict(band_hz=[2.4e9] * 8, kvco_hz_v=130e6, k_pd=K_PD, i_max=1e-4, r1=1.5e3,
                  c1=35e-12, c2=10e-15, r3=400.0, c_vctrl=2.5e-12, pd_pole_hz=150e6)
    values.update(changes)
    return el_model.Parameters(**values)


def brute_phasor(errors, lag, k, points=2 ** 17):
    t = np.arange(points) / points * TREF
    current = el_spur.detector_current(t, errors, lag, K_PD, TREF)
    return 2 * np.mean(current * np.exp(-2j * np.pi * k * t / TREF))


# ---------------------------------------------------------------------------
# Detector current
# ---------------------------------------------------------------------------

def test_ideal_inputs_lock_at_90_with_no_ripple():
    errors = el_spur.Errors()
    assert el_spur.locked_lag(errors, K_PD, TREF) == pytest.approx(90.0, abs=1e-9)
    mean, phasors = el_spur.harmonics(errors, 90.0, K_PD, TREF)
    assert mean == pytest.approx(0.0, abs=1e-15)
    assert all(abs(phasor) < 1e-15 for phasor in phasors.values())


def test_mean_current_slope_is_k_pd():
    errors = el_spur.Errors()
    low = el_spur.harmonics(errors, 80.0, K_PD, TREF, orders=())[0]
    high = el_spur.harmonics(errors, 100.0, K_PD, TREF, orders=())[0]
    assert (high - low) / math.radians(20.0) == pytest.approx(K_PD, rel=1e-9)
    assert high > 0 > low


def test_duty_error_gives_known_fref_component():
    # a 1% wider div I gives two opposite 2I pulses of T/200 half a period
    # apart, so the peak at fref is 8 I (T/200) / T
    errors = el_spur.Errors(duty_div_i_pct=1.0)
    _, phasors = el_spur.harmonics(errors, 90.0, K_PD, TREF)
    assert abs(phasors[1]) == pytest.approx(8 * PATH * 0.005, rel=1e-3)
    assert abs(phasors[1]) > 10 * abs(phasors[2])


def test_fourier_sum_agrees_with_sampled_waveform():
    errors = el_spur.Errors(duty_ref_i_pct=0.4, duty_div_q_pct=-0.3, quad_ref_deg=1.2,
                            quad_div_deg=-0.7, path_gain_pct=2.0, path_skew_ps=3.0)
    lag = el_spur.locked_lag(errors, K_PD, TREF)
    _, phasors = el_spur.harmonics(errors, lag, K_PD, TREF)
    for k in el_spur.HARMONICS:
        assert phasors[k] == pytest.approx(brute_phasor(errors, lag, k), abs=2e-3 * PATH)


def test_reference_quadrature_error_moves_the_lock_by_half():
    errors = el_spur.Errors(quad_ref_deg=2.0)
    assert el_spur.locked_lag(errors, K_PD, TREF) == pytest.approx(91.0, abs=1e-6)
    _, phasors = el_spur.harmonics(errors, 91.0, K_PD, TREF)
    assert abs(phasors[1]) < 1e-12 and abs(phasors[2]) > 1e-7


def test_gain_mismatch_gives_square_at_2fref():
    # the sum steps by +-(I_main - I_aux) each quarter period: 4/pi times that at 2fref
    errors = el_spur.Errors(path_gain_pct=2.0)
    _, phasors = el_spur.harmonics(errors, 90.0, K_PD, TREF)
    assert abs(phasors[2]) == pytest.approx(4 / math.pi * 0.02 * PATH, rel=1e-9)
    assert abs(phasors[1]) < 1e-15


def test_swapped_duty_signs_change_phase_not_size():
    plus = el_spur.harmonics(el_spur.Errors(duty_ref_q_pct=0.5), 90.0, K_PD, TREF)[1][1]
    minus = el_spur.harmonics(el_spur.Errors(duty_ref_q_pct=-0.5), 90.0, K_PD, TREF)[1][1]
    assert abs(plus) == pytest.approx(abs(minus), rel=1e-9)
    assert plus == pytest.approx(-minus, rel=1e-9)


def test_balanced_lag_needs_a_sign_change():
    with pytest.raises(ValueError):
        el_spur.balanced_lag(el_spur.Errors(), K_PD, TREF, low=95.0, high=135.0)


def test_offset_moves_the_lock_only():
    errors = el_spur.Errors(duty_ref_i_pct=0.2, lag_offset_deg=1.5)
    balanced = el_spur.balanced_lag(errors, K_PD, TREF)
    assert el_spur.locked_lag(errors, K_PD, TREF) == pytest.approx(balanced + 1.5)


# ---------------------------------------------------------------------------
# Vctrl ripple and spur
# ---------------------------------------------------------------------------

def test_ripple_is_current_through_pole_and_filter():
    p = parameters()
    errors = el_spur.Errors(duty_div_i_pct=1.0)
    ripple = el_spur.ripple(errors, p)
    current = 8 * PATH * 0.005
    pole = abs(1 / (1 + 1j * FREF / p.pd_pole_hz))
    assert ripple[1] == pytest.approx(current * pole * abs(el_model.filter_impedance(p, FREF)),
                                      rel=1e-3)


def test_capacitive_load_gives_the_model_filter():
    p = parameters()
    loads = {k * FREF: 2j * math.pi * k * FREF * p.c_vctrl for k in el_spur.HARMONICS}
    for k in el_spur.HARMONICS:
        assert el_spur.filter_impedance(p, k * FREF, loads) == \
            pytest.approx(complex(el_model.filter_impedance(p, k * FREF)), rel=1e-12)
    # a larger load capacitance lowers the ripple
    heavier = {f: 2 * y for f, y in loads.items()}
    assert abs(el_spur.filter_impedance(p, FREF, heavier)) < abs(el_spur.filter_impedance(p, FREF, loads))
    with pytest.raises(ValueError):
        el_spur.filter_impedance(p, 4 * FREF, loads)


def test_spur_dbc_takes_the_largest_harmonic_in_either_order():
    low = el_spur.spur_dbc({1: 6e-3, 2: 1e-3, 3: 1e-3}, 100e6, FREF)
    high = el_spur.spur_dbc({1: 1e-3, 2: 6e-3, 3: 1e-3}, 100e6, FREF)
    assert low == pytest.approx(-60.0)
    assert high == pytest.approx(-66.0206, abs=1e-3)
    with pytest.raises(ValueError):
        el_spur.spur_dbc({}, 100e6, FREF)
    with pytest.raises(ValueError):
        el_spur.spur_dbc({1: 1e-3}, 0.0, FREF)


def test_fit_recovers_path_mismatch():
    p = parameters()
    truth = el_spur.Errors(duty_div_i_pct=0.2, quad_div_deg=0.4, path_gain_pct=1.5, path_skew_ps=-2.0)
    lag = el_spur.locked_lag(truth, K_PD, TREF)
    measured = el_spur.harmonics(truth, lag, K_PD, TREF, orders=(2,))[1][2] \
        * complex(el_spur.detector_pole(p, 2 * FREF))
    start = dataclasses.replace(truth, path_gain_pct=0.0, path_skew_ps=0.0)
    found = el_spur.fit_path_mismatch(start, measured, p, lag)
    assert found.path_gain_pct == pytest.approx(1.5, abs=1e-3)
    assert found.path_skew_ps == pytest.approx(-2.0, abs=1e-3)
    assert found.lag_offset_deg == pytest.approx(0.0, abs=1e-6)
    moved = el_spur.fit_path_mismatch(start, measured, p, lag + 0.8)
    assert moved.lag_offset_deg == pytest.approx(0.8, abs=0.05)


def test_fit_recovers_detector_duty():
    p = parameters()
    truth = el_spur.Errors(duty_ref_i_pct=0.05, quad_ref_deg=0.3, path_gain_pct=0.5,
                           detector_div_i_pct=0.08, detector_div_q_pct=-0.03)
    lag = el_spur.locked_lag(truth, K_PD, TREF)
    measured = el_spur.harmonics(truth, lag, K_PD, TREF, orders=(1,))[1][1] \
        * complex(el_spur.detector_pole(p, FREF))
    found = el_spur.fit_detector_duty(el_spur.without_detector(truth), measured, p, lag)
    assert found.detector_div_i_pct == pytest.approx(0.08, abs=1e-4)
    assert found.detector_div_q_pct == pytest.approx(-0.03, abs=1e-4)
    with pytest.raises(ValueError):
        el_spur.fit_detector_duty(truth, complex(0, math.inf), p, lag)


def test_detector_duty_adds_to_the_converter_duty():
    both = el_spur.Errors(duty_div_i_pct=0.1, detector_div_i_pct=0.2)
    alone = el_spur.Errors(duty_div_i_pct=0.3)
    assert both.duty("div_i") == pytest.approx(alone.duty("div_i"))
    assert both.duty("ref_i") == 0.0


def test_fit_rejects_a_garbled_phasor():
    with pytest.raises(ValueError):
        el_spur.fit_path_mismatch(el_spur.Errors(), complex(math.nan, 0), parameters(), 90.0)


# ---------------------------------------------------------------------------
# Monte-Carlo
# ---------------------------------------------------------------------------

def test_monte_carlo_repeats_with_its_seed_and_grows_with_spread():
    p = parameters()
    centre = el_spur.Errors(duty_div_i_pct=0.1)
    small = el_spur.monte_carlo(centre, {"duty_ref_i_pct": 0.1}, p, 130e6, 200, 7)
    again = el_spur.monte_carlo(centre, {"duty_ref_i_pct": 0.1}, p, 130e6, 200, 7)
    large = el_spur.monte_carlo(centre, {"duty_ref_i_pct": 0.4}, p, 130e6, 200, 7)
    assert np.array_equal(small, again)
    assert np.median(large) > np.median(small) + 6


def test_percentiles_order_and_bad_input():
    levels = el_spur.percentiles(np.arange(1000.0))
    assert levels["median"] < levels["p95"] < levels["p99_7"] < levels["worst"] == 999.0
    reversed_levels = el_spur.percentiles(np.arange(1000.0)[::-1])
    assert reversed_levels == levels
    with pytest.raises(ValueError):
        el_spur.percentiles([1.0])
    with pytest.raises(ValueError):
        el_spur.percentiles([1.0, math.nan, 2.0])


def test_complex_newton_solves_a_linear_pair():
    def model(first, second):
        return (1 + 2j) * first + (3 - 1j) * second
    first, second = el_spur.complex_newton(model, model(0.7, -0.2), 0.1)
    assert first == pytest.approx(0.7) and second == pytest.approx(-0.2)
    # swapped unknowns give the swapped answer
    first, second = el_spur.complex_newton(model, model(-0.2, 0.7), 0.1)
    assert first == pytest.approx(-0.2) and second == pytest.approx(0.7)


def test_complex_newton_refuses_a_model_without_two_directions():
    with pytest.raises(np.linalg.LinAlgError):
        el_spur.complex_newton(lambda first, second: (1 + 1j) * (first + second), 1.0 + 1.0j, 0.1)
