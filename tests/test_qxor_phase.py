# ---------------------------------------------------------------------------
# test_qxor_phase.py   tests of the detector phase measurement
# ---------------------------------------------------------------------------

import math

import pytest

import measure
import qxor_phase


def test_offset_of_a_late_zero():
    # 10 uA per degree through zero at 92 degrees
    assert qxor_phase.zero_offset_deg(80.0, -120e-6, 100.0, 80e-6) == pytest.approx(2.0, abs=1e-9)


def test_offset_of_an_early_zero():
    assert qxor_phase.zero_offset_deg(80.0, -50e-6, 100.0, 150e-6) == pytest.approx(5.0, abs=1e-9)


def test_offset_same_in_either_order():
    forward = qxor_phase.zero_offset_deg(80.0, -120e-6, 100.0, 80e-6)
    backward = qxor_phase.zero_offset_deg(100.0, 80e-6, 80.0, -120e-6)
    assert forward == pytest.approx(backward)


def test_offset_catches_a_doubled_current():
    # doubling one end moves the zero from 92 to about 86.7 degrees
    assert qxor_phase.zero_offset_deg(80.0, -120e-6, 100.0, 160e-6) == pytest.approx(
        90 - (80 + 20 * 120 / 280), abs=1e-9)


def test_offset_rejects_a_reversed_gain():
    with pytest.raises(measure.MeasureError):
        qxor_phase.zero_offset_deg(80.0, 120e-6, 100.0, -80e-6)


def test_offset_rejects_missing_or_garbled_input():
    with pytest.raises(measure.MeasureError):
        qxor_phase.zero_offset_deg(80.0, math.nan, 100.0, 80e-6)
    with pytest.raises(measure.MeasureError):
        qxor_phase.zero_offset_deg(80.0, None, 100.0, 80e-6)
    with pytest.raises(measure.MeasureError):
        qxor_phase.zero_offset_deg(90.0, -1e-6, 90.0, 1e-6)
