# ---------------------------------------------------------------------------
# test_restart.py   known-answer tests of the restart bench figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

import restart
from measure import MeasureError


def reset_pulse(release, vdd=1.2, length=10e-9, points=10001):
    # start pulse until 0.5 ns, then the restart pulse from 1 ns
    t = np.linspace(0, length, points)
    rst = np.where((t < 0.5e-9) | ((t > 1e-9) & (t < release)), vdd, 0.0)
    return t, rst


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def test_release_is_the_falling_edge_after_assertion():
    t, rst = reset_pulse(6e-9)
    assert restart.release_time(t, rst, 1.2, 0.8e-9) == pytest.approx(6e-9, abs=2e-12)


def test_release_refuses_a_missing_edge():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        restart.release_time(t, np.full_like(t, 1.2), 1.2, 0.8e-9)


def test_release_refuses_two_edges():
    t, rst = reset_pulse(6e-9)
    rst[(t > 7e-9) & (t < 8e-9)] = 1.2
    with pytest.raises(MeasureError):
        restart.release_time(t, rst, 1.2, 0.8e-9)


def test_rises_skip_edges_before_release():
    t = np.linspace(0, 10e-9, 100001)
    signal = np.sin(2 * np.pi * 300e6 * t)
    # rising zero crossings at 0, 3.333 and 6.667 ns
    edges = restart.rises_after(t, signal, 2e-9, 2)
    assert edges == pytest.approx([3.3333e-9, 6.6667e-9], abs=1e-12)


def test_rises_refuse_a_stuck_divider():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        restart.rises_after(t, np.full_like(t, -0.3), 4e-9, 1)


def test_rises_refuse_a_missing_second_edge():
    t = np.linspace(0, 10e-9, 100001)
    signal = np.sin(2 * np.pi * 300e6 * t)
    with pytest.raises(MeasureError):
        restart.rises_after(t, signal, 5e-9, 2)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

PERIOD = 1 / 300e6


def test_spread_and_delay_known_answer():
    releases = [10e-9, 10.1e-9]
    first = [10.4e-9, 10.9e-9]
    second = [edge + PERIOD for edge in first]
    spread, settled, delay = restart.restart_figures(releases, first, second, 300e6)
    # 0.5 ns at 300 MHz is 54 degrees; delays 0.4 and 0.8 ns
    assert spread == pytest.approx(54.0, rel=1e-6)
    assert settled == pytest.approx(54.0, rel=1e-6)
    assert delay == pytest.approx(0.6, rel=1e-6)


def test_spread_in_the_other_order():
    first = [10.9e-9, 10.4e-9]
    second = [edge + PERIOD for edge in first]
    spread, settled, delay = restart.restart_figures([10.1e-9, 10e-9], first, second, 300e6)
    assert spread == pytest.approx(54.0, rel=1e-6)
    assert delay == pytest.approx(0.6, rel=1e-6)


def test_capture_half_a_period_off_shows_in_the_settled_edge():
    releases = [10e-9 + index * 52e-12 for index in range(8)]
    first = [release + 0.3e-9 for release in releases]
    second = [edge + PERIOD for edge in first]
    second[5] += PERIOD / 2
    spread, settled, _ = restart.restart_figures(releases, first, second, 300e6)
    assert spread < 45.0
    assert settled > 180.0


def test_figures_refuse_an_edge_before_release():
    with pytest.raises(MeasureError):
        restart.restart_figures([10e-9, 10e-9], [9e-9, 10.5e-9], [12e-9, 13e-9], 300e6)


def test_figures_refuse_too_few_cases():
    with pytest.raises(MeasureError):
        restart.restart_figures([10e-9], [10.4e-9], [13.7e-9], 300e6)


def test_figures_refuse_a_missing_edge():
    with pytest.raises(MeasureError):
        restart.restart_figures([10e-9, 10e-9], [10.4e-9, 10.5e-9], [13.7e-9], 300e6)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def test_releases_step_by_one_eighth_of_a_vco_period():
    moments = np.array(restart.release_times())
    assert len(moments) == 8
    assert np.diff(moments) == pytest.approx(np.full(7, 1 / (2.4e9 * 8)))
    assert moments[0] == pytest.approx(4e-9 + 2 / 300e6)


def test_deck_runs_every_case():
    text = restart.deck("header.spice", "cells.spice", "el_c2c.spice")
    assert text.count("alterparam trelease") == 8
    assert text.count("wrdata restart_") == 8


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        restart.main()


def test_fast_passives_swaps_both_sections():
    header = (".lib /kit/cornerRES.lib res_wcs\n.lib /kit/cornerCAP.lib cap_wcs\n"
              ".lib /kit/cornerMOSlv.lib mos_ss\n")
    swapped = restart.fast_passives(header)
    assert "res_bcs" in swapped and "cap_bcs" in swapped
    assert "wcs" not in swapped and "mos_ss" in swapped


def test_fast_passives_refuses_a_typical_header():
    with pytest.raises(restart.MeasureError):
        restart.fast_passives(".lib /kit/cornerRES.lib res_typ\n.lib /kit/cornerCAP.lib cap_typ\n")
