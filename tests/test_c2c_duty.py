# ---------------------------------------------------------------------------
# test_c2c_duty.py   known-answer tests of the converter duty figure
# ---------------------------------------------------------------------------

import numpy as np
import pytest

import c2c_duty_post
from measure import MeasureError


def square(duty, period=1e-9, cycles=6, points_per_cycle=1000):
    t = np.linspace(0, cycles * period, cycles * points_per_cycle + 1)
    phase = (t / period) % 1.0
    return t, np.where(phase < duty, 1.2, 0.0)


def table(duties):
    t, _ = square(0.5)
    columns = {"x": t}
    for name, duty in duties.items():
        columns[name] = square(duty)[1]
    return columns


# ---------------------------------------------------------------------------
# Worst output
# ---------------------------------------------------------------------------

def test_error_of_one_output_in_percent():
    error, name = c2c_duty_post.worst_duty_error(table({"a": 0.48}), ["a"], 0.6, 0.5e-9, 5.9e-9)
    assert name == "a"
    assert error == pytest.approx(2.0, abs=0.2)


def test_short_and_long_outputs_count_alike():
    error, _ = c2c_duty_post.worst_duty_error(table({"a": 0.53}), ["a"], 0.6, 0.5e-9, 5.9e-9)
    assert error == pytest.approx(3.0, abs=0.2)


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_worst_is_found_in_either_order(order):
    columns = table({"a": 0.49, "b": 0.46})
    error, name = c2c_duty_post.worst_duty_error(columns, order, 0.6, 0.5e-9, 5.9e-9)
    assert name == "b"
    assert error == pytest.approx(4.0, abs=0.2)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_no_outputs_fail():
    with pytest.raises(MeasureError):
        c2c_duty_post.worst_duty_error(table({}), [], 0.6, 0.5e-9, 5.9e-9)


def test_a_stuck_output_fails():
    columns = table({"a": 0.5})
    columns["b"] = np.zeros_like(columns["x"])
    with pytest.raises(MeasureError):
        c2c_duty_post.worst_duty_error(columns, ["a", "b"], 0.6, 0.5e-9, 5.9e-9)


def test_a_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        c2c_duty_post.main()


def test_a_garbled_table_fails(tmp_path, monkeypatch):
    (tmp_path / "c2c_duty.txt").write_text("0 1 0 x\n1e-9 1 1e-9\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        c2c_duty_post.main()
