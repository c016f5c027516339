# ---------------------------------------------------------------------------
# test_el_params.py   known-answer tests of the parameter extraction
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

import el_params
import measure

FREQUENCIES = (el_params.FILTER_LOW_HZ, el_params.FILTER_MID_HZ, el_params.FILTER_HIGH_HZ)


def impedances(r1, c1, c2, r3, wire=15e-15):
    open_z, short_z = [], []
    for f in FREQUENCIES:
        s = 2j * math.pi * f
        open_z.append(1 / (1 / (r1 + 1 / (s * c1)) + s * c2))
        short_z.append(1 / (1 / r3 + s * wire))
    return np.array(open_z), np.array(short_z)


def test_filter_values_are_recovered():
    r1, c1, c2, r3 = el_params.filter_values(*impedances(1.5e3, 35e-12, 25e-15, 100.0))
    assert r1 == pytest.approx(1.5e3, rel=0.02)
    assert c1 == pytest.approx(35e-12, rel=0.02)
    assert c2 == pytest.approx(25e-15, rel=0.05)
    assert r3 == pytest.approx(100.0, rel=0.02)


def test_filter_values_tell_r1_from_r3():
    r1, _, _, r3 = el_params.filter_values(*impedances(300.0, 35e-12, 25e-15, 2e3))
    assert r1 == pytest.approx(300.0, rel=0.02)
    assert r3 == pytest.approx(2e3, rel=0.02)


def test_filter_values_refuse_a_garbled_run():
    open_z, short_z = impedances(1.5e3, 35e-12, 25e-15, 100.0)
    with pytest.raises(measure.MeasureError):
        el_params.filter_values(-open_z, short_z)


def test_gate_relaxation_of_a_high_pass():
    f = np.logspace(4, 8, 401)
    tau = 150e-9
    s = 2j * np.pi * f
    follow = 0.14 * s * tau / (1 + s * tau)
    share, found = el_params.gate_relaxation(f, follow)
    assert share == pytest.approx(0.14, rel=0.01)
    assert found == pytest.approx(tau, rel=0.05)
    doubled = el_params.gate_relaxation(f, 0.14 * s * 2 * tau / (1 + s * 2 * tau))[1]
    assert doubled == pytest.approx(2 * tau, rel=0.05)


def test_gate_relaxation_without_a_corner_fails():
    f = np.logspace(4, 8, 41)
    with pytest.raises(measure.MeasureError):
        el_params.gate_relaxation(f, np.full(f.shape, 0.1))


# ---------------------------------------------------------------------------
# Band curves
# ---------------------------------------------------------------------------

CURVE = [(0.1, 2.30e9), (0.2, 2.315e9), (0.6, 2.36e9), (1.0, 2.385e9), (1.1, 2.39e9)]


def test_shifted_curves_pass_through_the_given_hold_frequencies():
    import el_model
    curves = [CURVE, [(v, f + 50e6) for v, f in CURVE]]
    moved = el_params.shifted_curves(curves, [2.35e9, 2.38e9], 0.6)
    assert el_model.monotone_curve(moved[0], 0.6) == pytest.approx(2.35e9)
    assert el_model.monotone_curve(moved[1], 0.6) == pytest.approx(2.38e9)
    # the shape is kept: 25 MHz from 0.6 to 1.0 V in each band
    for points in moved:
        assert points[3][1] - points[2][1] == pytest.approx(25e6)
        assert [v for v, _ in points] == [v for v, _ in CURVE]


def test_shifted_curves_refuse_a_count_mismatch():
    with pytest.raises(measure.MeasureError):
        el_params.shifted_curves([CURVE, CURVE], [2.35e9], 0.6)


class FakeBench:
    header = "/runs/header.spice"
    netlist = "/runs/netlist.spice"
    deck_netlist = "/runs/cells_merged.spice"

    def __init__(self, cells):
        self.cells = cells

    def require(self, cells):
        missing = set(cells) - set(self.cells)
        if missing:
            raise el_params.pd.BenchError(f"missing {sorted(missing)}")


def test_bands_deck_is_the_bands_bench_with_this_run_s_merged_netlist():
    lines = el_params.pd.bands_deck(FakeBench(["el_vco", "el_div2"]))
    assert lines[0].startswith("escort-lock")
    assert lines[1:3] == [".include /runs/header.spice", ".include /runs/cells_merged.spice"]
    text = "\n".join(lines)
    assert "$ROOT" not in text and f"{el_params.pd.ROOT}/spice/el_coil.spice" in text
    assert ".end" not in [line.strip().lower() for line in lines]
    assert "wrdata bands_b{$code}.txt" in text


def test_bands_deck_needs_the_vco_and_divider():
    with pytest.raises(el_params.pd.BenchError):
        el_params.pd.bands_deck(FakeBench(["el_vco"]))


def test_proportional_step_known_answer():
    assert el_params.proportional_step(220e-6, 1.5e3) == pytest.approx(0.33, rel=1e-9)


def test_proportional_step_refuses_garbled_values():
    for i_max in (float("nan"), 0.0, -1e-4):
        with pytest.raises(measure.MeasureError):
            el_params.proportional_step(i_max, 1.5e3)
