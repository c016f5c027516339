# ---------------------------------------------------------------------------
# test_chain.py   known-answer tests of the chain bench figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

import chain_post
from measure import MeasureError


def square(duty, period=1e-9, cycles=6, points_per_cycle=1000):
    t = np.linspace(0, cycles * period, cycles * points_per_cycle + 1)
    phase = (t / period) % 1.0
    return t, np.where(phase < duty, 1.2, 0.0)


# ---------------------------------------------------------------------------
# Duty cycle
# ---------------------------------------------------------------------------

def test_duty_of_a_narrow_pulse():
    t, v = square(0.3)
    assert chain_post.duty_cycle(t, v, 0.6, 0.5e-9, 5.9e-9) == pytest.approx(0.3, abs=2e-3)


def test_duty_of_the_complement():
    t, v = square(0.3)
    assert chain_post.duty_cycle(t, 1.2 - v, 0.6, 0.5e-9, 5.9e-9) == pytest.approx(0.7, abs=2e-3)


def test_duty_needs_two_rising_edges():
    t, v = square(0.5, cycles=1)
    with pytest.raises(MeasureError):
        chain_post.duty_cycle(t, v, 0.6, 0.0, 1e-9)


def test_duty_refuses_a_flat_line():
    t = np.linspace(0, 5e-9, 501)
    with pytest.raises(MeasureError):
        chain_post.duty_cycle(t, np.zeros_like(t), 0.6, 0.0, 5e-9)


# ---------------------------------------------------------------------------
# Stack margin
# ---------------------------------------------------------------------------

def test_margin_ignores_a_device_while_it_is_off():
    ids = np.array([1e-3, 1e-3, 1e-5, 1e-5])
    vsat = np.array([0.15, 0.12, -0.30, -0.30])
    assert chain_post.stack_margin(vsat, ids) == pytest.approx(0.12)


def test_margin_counts_the_conducting_samples():
    ids = np.array([1e-3, 0.6e-3, 1e-5])
    vsat = np.array([0.15, 0.05, 0.40])
    assert chain_post.stack_margin(vsat, ids) == pytest.approx(0.05)


def test_margin_refuses_a_dead_device():
    with pytest.raises(MeasureError):
        chain_post.stack_margin(np.array([0.1, 0.1]), np.array([0.0, 0.0]))


def test_margin_refuses_unequal_records():
    with pytest.raises(MeasureError):
        chain_post.stack_margin(np.array([0.1, 0.1]), np.array([1e-3]))


def stack_table(worst_device, worst_value):
    table = {"x": np.linspace(0, 1e-9, 20)}
    for stage in chain_post.STAGES:
        for device in chain_post.DEVICES:
            name = f"{stage}.{device}"
            table[name + ".ids"] = np.full(20, 1e-3)
            table[name + ".vsat"] = np.full(20, worst_value if name == worst_device else 0.2)
    return table


@pytest.mark.parametrize("device", ["x1.xmmt", "x3.xmshn"])
def test_worst_margin_finds_the_device(device):
    margin, name = chain_post.worst_margin(stack_table(device, 0.08), 0.0, 1e-9)
    assert margin == pytest.approx(0.08)
    assert name == device


# ---------------------------------------------------------------------------
# Self-oscillation
# ---------------------------------------------------------------------------

def free_stages(frequencies, length=20e-9, points=40001):
    t = np.linspace(0, length, points)
    stages = [(np.sin(2 * np.pi * f * t), -np.sin(2 * np.pi * f * t)) for f in frequencies]
    return t, stages


def test_self_oscillation_ratio_of_each_stage():
    # 1.5 GHz free against 2.4 GHz in is 1.25, and 0.9 GHz against 1.2 GHz is 1.5
    t, stages = free_stages([1.5e9, 0.9e9, 0.5e9])
    ratio = chain_post.self_oscillation_ratio(t, stages, 2.4e9, 2e-9)
    assert ratio == pytest.approx(1.25, rel=1e-3)


def test_self_oscillation_ratio_in_the_other_order():
    t, stages = free_stages([1.8e9, 0.9e9, 0.35e9])
    ratio = chain_post.self_oscillation_ratio(t, stages, 2.4e9, 2e-9)
    assert ratio == pytest.approx(1.1667, rel=1e-3)


def test_self_oscillation_refuses_a_dead_stage():
    t, stages = free_stages([1.5e9, 0.9e9, 0.5e9])
    stages[2] = (np.zeros_like(t), np.zeros_like(t))
    with pytest.raises(MeasureError):
        chain_post.self_oscillation_ratio(t, stages, 2.4e9, 2e-9)


# ---------------------------------------------------------------------------
# Bench files
# ---------------------------------------------------------------------------

def test_missing_tables_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        chain_post.figures(str(tmp_path))


def test_garbled_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    (tmp_path / "chain_signals.txt").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(MeasureError):
        chain_post.figures(str(tmp_path))
