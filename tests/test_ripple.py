# ---------------------------------------------------------------------------
# test_ripple.py   tests of the ripple record
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

import measure
import ripple

FREF = 300e6


def test_record_rows_resamples_each_record():
    t_fine = np.linspace(0, 30e-9, 30001)
    t_coarse = np.linspace(0, 30e-9, 9001)
    both = 0.6 + 1e-3 * np.sin(2 * np.pi * FREF * t_fine)
    main = 0.5 + 4e-3 * np.cos(4 * np.pi * FREF * t_coarse)
    start = 10e-9
    grid, columns = ripple.record_rows([(t_fine, both), (t_coarse, main)], start, 4, 200, FREF)
    assert len(grid) == 800
    assert grid[0] == 0.0
    assert grid[-1] == pytest.approx(4 / FREF * 799 / 800)
    assert columns[0] == pytest.approx(0.6 + 1e-3 * np.sin(2 * np.pi * FREF * (grid + start)),
                                       abs=1e-6)
    assert columns[1] == pytest.approx(0.5 + 4e-3 * np.cos(4 * np.pi * FREF * (grid + start)),
                                       abs=2e-6)


def test_record_rows_rejects_short_or_garbled_records():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasureError):
        ripple.record_rows([(t, np.zeros_like(t))], 5e-9, 4, 200, FREF)
    bad = np.zeros_like(t)
    bad[3] = np.nan
    with pytest.raises(measure.MeasureError):
        ripple.record_rows([(t, bad)], 0.0, 1, 200, FREF)
    with pytest.raises(measure.MeasureError):
        ripple.record_rows([(t, np.zeros(10))], 0.0, 1, 200, FREF)
    with pytest.raises(measure.MeasureError):
        ripple.record_rows([], 0.0, 1, 200, FREF)


def test_write_record_round_trip(tmp_path):
    grid = np.array([0.0, 1e-9, 2e-9])
    path = tmp_path / "ripple.csv"
    ripple.write_record(path, grid, [np.array([0.6, 0.61, 0.62]), np.array([0.5, 0.4, 0.3])],
                        ["both", "main"])
    lines = path.read_text().splitlines()
    assert lines[0] == "time_ns,vctrl_both_v,vctrl_main_v"
    table = np.loadtxt(path, delimiter=",", skiprows=1)
    assert table[:, 0] == pytest.approx([0.0, 1.0, 2.0])
    assert table[:, 1] == pytest.approx([0.6, 0.61, 0.62])
    assert table[:, 2] == pytest.approx([0.5, 0.4, 0.3])


def test_write_record_rejects_unnamed_column(tmp_path):
    with pytest.raises(measure.MeasureError):
        ripple.write_record(tmp_path / "x.csv", np.zeros(2), [np.zeros(2)], ["both", "main"])


def test_cancellation_known_value_and_sign():
    assert ripple.cancellation_db(10e-3, 1e-3) == pytest.approx(20.0)
    assert ripple.cancellation_db(1e-3, 10e-3) == pytest.approx(-20.0)
    assert ripple.cancellation_db(2e-3, 1e-3) == pytest.approx(20 * math.log10(2))


def test_cancellation_rejects_non_positive():
    with pytest.raises(measure.MeasureError):
        ripple.cancellation_db(0.0, 1e-3)
    with pytest.raises(measure.MeasureError):
        ripple.cancellation_db(1e-3, -1e-3)
