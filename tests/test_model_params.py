# ---------------------------------------------------------------------------
# test_model_params.py   known-answer tests of the parameter extraction
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

import measure
import model_params

FREQUENCIES = (model_params.FILTER_LOW_HZ, model_params.FILTER_MID_HZ, model_params.FILTER_HIGH_HZ)


def impedances(r1, c1, c2, r3, wire=15e-15):
    open_z, short_z = [], []
    for f in FREQUENCIES:
        s = 2j * math.pi * f
        open_z.append(1 / (1 / (r1 + 1 / (s * c1)) + s * c2))
        short_z.append(1 / (1 / r3 + s * wire))
    return np.array(open_z), np.array(short_z)


def test_filter_values_are_recovered():
    r1, c1, c2, r3 = model_params.filter_values(*impedances(1.5e3, 35e-12, 25e-15, 100.0))
    assert r1 == pytest.approx(1.5e3, rel=0.02)
    assert c1 == pytest.approx(35e-12, rel=0.02)
    assert c2 == pytest.approx(25e-15, rel=0.05)
    assert r3 == pytest.approx(100.0, rel=0.02)


def test_filter_values_tell_r1_from_r3():
    r1, _, _, r3 = model_params.filter_values(*impedances(300.0, 35e-12, 25e-15, 2e3))
    assert r1 == pytest.approx(300.0, rel=0.02)
    assert r3 == pytest.approx(2e3, rel=0.02)


def test_filter_values_refuse_a_garbled_run():
    open_z, short_z = impedances(1.5e3, 35e-12, 25e-15, 100.0)
    with pytest.raises(measure.MeasureError):
        model_params.filter_values(-open_z, short_z)


def test_gate_relaxation_of_a_high_pass():
    f = np.logspace(4, 8, 401)
    tau = 150e-9
    s = 2j * np.pi * f
    follow = 0.14 * s * tau / (1 + s * tau)
    share, found = model_params.gate_relaxation(f, follow)
    assert share == pytest.approx(0.14, rel=0.01)
    assert found == pytest.approx(tau, rel=0.05)
    doubled = model_params.gate_relaxation(f, 0.14 * s * 2 * tau / (1 + s * 2 * tau))[1]
    assert doubled == pytest.approx(2 * tau, rel=0.05)


def test_gate_relaxation_without_a_corner_fails():
    f = np.logspace(4, 8, 41)
    with pytest.raises(measure.MeasureError):
        model_params.gate_relaxation(f, np.full(f.shape, 0.1))
