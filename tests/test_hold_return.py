# ---------------------------------------------------------------------------
# test_hold_return.py   known answers of the hold return figures
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

import hold_return
import measure

TAU = 0.34e-6


def decay(start_v, target_v=0.48, end=3e-6):
    t = np.linspace(0, end, 30001)
    return t, target_v + (start_v - target_v) * np.exp(-t / TAU)


def test_offset_at_the_first_decision():
    t, v = decay(0.0)
    expected = -0.48 * math.exp(-hold_return.DECISION_S / TAU)
    assert hold_return.offset_at(t, v, 0.48, hold_return.DECISION_S) == pytest.approx(expected, rel=1e-4)
    t, v = decay(1.2)
    assert hold_return.offset_at(t, v, 0.48, hold_return.DECISION_S) == pytest.approx(
        0.72 * math.exp(-hold_return.DECISION_S / TAU), rel=1e-4)


def test_return_time_from_either_side():
    t, v = decay(0.0)
    assert hold_return.return_time(t, v, 0.48, 10e-3) == pytest.approx(TAU * math.log(48), rel=1e-3)
    t, v = decay(1.2)
    assert hold_return.return_time(t, v, 0.48, 10e-3) == pytest.approx(TAU * math.log(72), rel=1e-3)


def test_return_time_takes_the_last_exit():
    # inside the band from 0.2 us, out again from 0.5 to 0.6 us
    t = np.linspace(0, 2e-6, 20001)
    v = np.where(t < 0.2e-6, 0.3, 0.48)
    v = np.where((t > 0.5e-6) & (t < 0.6e-6), 0.5, v)
    assert hold_return.return_time(t, v, 0.48, 10e-3) == pytest.approx(0.6e-6, abs=2e-10)


def test_no_return_within_the_run_fails():
    t, v = decay(0.0, end=0.5e-6)
    with pytest.raises(measure.MeasureError):
        hold_return.return_time(t, v, 0.48, 10e-3)


def test_garbled_waveforms_fail():
    t, v = decay(0.0)
    for bad_t, bad_v in ((t, v[:-1]), (t, np.where(t > 1e-6, np.nan, v)), (t[::-1], v), (t[:1], v[:1])):
        with pytest.raises(measure.MeasureError):
            hold_return.return_time(bad_t, bad_v, 0.48, 10e-3)
        with pytest.raises(measure.MeasureError):
            hold_return.offset_at(bad_t, bad_v, 0.48, 1e-7)
    with pytest.raises(measure.MeasureError):
        hold_return.offset_at(t, v, 0.48, 4e-6)


class FakeBench:
    vdd = 1.2
    vdd_hv = 3.3

    def preamble(self, title, cells):
        self.cells = cells
        return [title]

    def require(self, cells):
        assert set(cells) <= {"el_qxor", "el_ota", "el_loop_filter", "el_vco"}


def test_deck_disables_the_ota_and_starts_the_filter_at_the_given_level():
    bench = FakeBench()
    deck = "\n".join(hold_return.hold_deck(bench, 1.2, "out.txt"))
    assert "xota  pd_p pd_n vf 0 vdd vdd_hv 0 el_ota" in deck
    assert ".ic v(vf)=1.2 v(xfilter.zero)=1.2 v(vctrl)=1.2" in deck
    assert "xvco tank_p tank_n vctrl" in deck
    assert "wrdata out.txt v(vctrl)" in deck
    assert set(bench.cells) == {"el_qxor", "el_ota", "el_loop_filter", "el_vco"}
