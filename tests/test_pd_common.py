# ---------------------------------------------------------------------------
# test_pd_common.py   tests of the shared detector bench helpers
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

import measure
import pd_common as pd


def test_slope_and_zero_known_line():
    # 7 uA per degree through zero at 91 degrees
    slope, zero = pd.slope_and_zero(81.0, -70e-6, 101.0, 70e-6)
    assert slope == pytest.approx(7e-6 * 180 / math.pi, rel=1e-9)
    assert zero == pytest.approx(91.0, abs=1e-9)


def test_slope_and_zero_any_order():
    forward = pd.slope_and_zero(80.0, -50e-6, 100.0, 30e-6)
    backward = pd.slope_and_zero(100.0, 30e-6, 80.0, -50e-6)
    assert forward == pytest.approx(backward)
    assert forward[1] == pytest.approx(92.5)


def test_slope_and_zero_sign_kept():
    slope, _ = pd.slope_and_zero(80.0, 50e-6, 100.0, -50e-6)
    assert slope < 0


def test_slope_and_zero_rejects_flat_or_equal():
    with pytest.raises(measure.MeasureError):
        pd.slope_and_zero(80.0, 1e-6, 100.0, 1e-6)
    with pytest.raises(measure.MeasureError):
        pd.slope_and_zero(90.0, -1e-6, 90.0, 1e-6)


def test_square_points_edges_and_duty():
    delay = pd.TREF / 4
    stop = 6 * pd.TREF
    points = np.array(pd.square_points(delay, stop, 0.7, 0.5))
    t, v = points[:, 0], points[:, 1]
    assert v[0] == pytest.approx(0.6) and v[1] == pytest.approx(0.6)
    rises = measure.crossings(t, v, 0.6, "rise")
    falls = measure.crossings(t, v, 0.6, "fall")
    # rising edges sit on delay plus whole periods
    phase = ((rises[1:] - delay) / pd.TREF) % 1.0
    assert np.all(np.minimum(phase, 1 - phase) < 1e-6)
    high = np.mean(falls[falls > rises[1]][:3] - rises[1:4])
    assert high == pytest.approx(pd.TREF / 2, rel=1e-6)


def test_square_points_lag_moves_edges_later():
    early = np.array(pd.square_points(0.0, 3 * pd.TREF, 1.0, 0.0))
    late = np.array(pd.square_points(pd.TREF / 8, 3 * pd.TREF, 1.0, 0.0))
    first_early = measure.crossings(early[:, 0], early[:, 1], 0.5, "rise")[-1]
    first_late = measure.crossings(late[:, 0], late[:, 1], 0.5, "rise")[-1]
    assert (first_late - first_early) % pd.TREF == pytest.approx(pd.TREF / 8, rel=1e-6)


def test_pwl_line_format():
    line = pd.pwl("vx", "node", [(0.0, 0.6), (1e-9, 0.7)])
    assert line.startswith("vx node 0 pwl(")
    assert "1.000000e-09 0.7" in line


def test_nearest_band_either_side():
    assert pd.nearest_band({3: 2.349e9, 4: 2.404e9}) == 4
    assert pd.nearest_band({4: 2.404e9, 3: 2.349e9}) == 4
    assert pd.nearest_band({5: 2.43e9, 4: 2.38e9}) == 4


def test_nearest_band_rejects_empty():
    with pytest.raises(measure.MeasureError):
        pd.nearest_band({})


def test_predicted_band_from_two_neighbours():
    # 50 MHz a band, band 3 at 2.25 GHz puts 2.40 GHz on band 6
    assert pd.predicted_band({3: 2.25e9, 4: 2.30e9}) == 6
    assert pd.predicted_band({4: 2.30e9, 3: 2.25e9}) == 6
    assert pd.predicted_band({3: 2.55e9, 4: 2.60e9}) == 0


def test_predicted_band_rejects_falling_bands():
    with pytest.raises(measure.MeasureError):
        pd.predicted_band({3: 2.40e9, 4: 2.35e9})


def test_front_end_static_aux_ties_only_the_q_inputs():
    class Corner:
        vdd = 1.08

    normal = pd.front_end_lines(Corner())
    static = pd.front_end_lines(Corner(), static_aux=True)
    detector = [line for line in normal if line.startswith("xqxor")][0].split()
    held = [line for line in static if line.startswith("xqxor")][0].split()
    # ref_q ref_qb and div_q div_qb are ports 3, 4, 7 and 8
    assert [held[i] for i in (3, 4, 7, 8)] == ["aux_high"] * 4
    assert [held[i] for i in (1, 2, 5, 6)] == [detector[i] for i in (1, 2, 5, 6)]
    assert "vaux_high aux_high 0 1.08" in static
    assert not any("aux_high" in line for line in normal)


def test_varactor_temperature_lines():
    lines = pd.varactor_temperature("xunit2.xvco.")
    assert len(lines) == 5
    assert lines[0] == "alter @d.xunit2.xvco.xvar1.dsubw[temp] = 27"
    assert lines[-1] == "alter @d.xunit2.xvco.xvar5.dsubw[temp] = 27"


def test_bench_requires_cells_from_the_netlist(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text(".subckt el_ota a b\n.ends\n.SUBCKT el_qxor a b\n.ends\n")
    for key, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", header),
                       ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_VDD", 1.2),
                       ("SIGNOFF_VDD_HV", 3.3), ("SIGNOFF_TEMP", 27)):
        monkeypatch.setenv(key, str(value))
    bench = pd.Bench()
    bench.require(["el_ota", "el_qxor"])
    with pytest.raises(pd.BenchError):
        bench.require(["el_ota", "el_vco"])
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(pd.BenchError):
        pd.Bench()


def test_ref_q_skew_moves_only_ref_q():
    plain = pd.drive_lines(90.0, 5e-9)
    skewed = pd.drive_lines(90.0, 5e-9, ref_q_skew_deg=2.0)
    changed = [line.split()[0] for line, other in zip(plain, skewed) if line != other]
    assert changed == ["vref_q_p", "vref_q_n"]
    high, low = pd.SOURCE_CM + pd.SOURCE_SWING / 4, pd.SOURCE_CM - pd.SOURCE_SWING / 4
    late = pd.square_points(pd.TREF * 92 / 360, 5e-9, high, low)
    assert skewed[4] == pd.pwl("vref_q_p", "sref_q_p", late)


def test_runs_cpu_adds_every_listed_run(tmp_path):
    pd.record_cpu(tmp_path, "band_curves", 61.5)
    pd.record_cpu(tmp_path, "kpd_80p000", 12.0)
    assert pd.runs_cpu_s(tmp_path) == pytest.approx(73.5)
    assert "band_curves" in (tmp_path / pd.RUNS_FILE).read_text()


def test_runs_cpu_is_zero_without_runs_and_refuses_a_garbled_line(tmp_path):
    assert pd.runs_cpu_s(tmp_path) == 0.0
    (tmp_path / pd.RUNS_FILE).write_text("band_curves 61.5 extra\n")
    with pytest.raises(pd.BenchError):
        pd.runs_cpu_s(tmp_path)


def test_bench_run_simulates_every_deck_it_is_given(tmp_path, monkeypatch):
    calls = []

    def simulate(self, deck_path):
        calls.append(deck_path.name)
        return "ran\n"

    monkeypatch.setattr(pd.Bench, "simulate", simulate)
    bench = pd.Bench.__new__(pd.Bench)
    bench.folder = tmp_path
    for _ in range(2):
        assert bench.run("step", ["title", "r1 a 0 1k"]) == "ran\n"
    assert calls == ["step.sp", "step.sp"]
    assert (tmp_path / "step.sp").read_text().endswith(".end\n")
