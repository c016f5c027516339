"""Parallel fingers of an extracted netlist merged into one device."""

import json
import pathlib

import pytest

import device_merge
import pd_common as pd

PAIR = """* extracted
.subckt el_ota pd_p pd_n vf vdd_hv vss
X0 tail pd_p left tail sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u
X1 left pd_p tail tail sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u
X2 tail pd_p left tail sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u
X3 tail pd_p left tail sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.45u
X4 tail pd_p left tail sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u m=2
X5 vss vss vss vss sg13_hv_nmos ad=4.76p pd=28.68u as=0 ps=0 w=14u l=1u
X6 vss vss vss rppd l=15.2u w=0.5u b=0
C0 left vss 1.2f
.ends el_ota
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_identical_fingers_become_one_device_with_their_multipliers_added():
    text, counts = device_merge.merge(PAIR)
    found = devices(text)
    # X0, X2 and X4 (m=2) share nets and parameters: 1 + 1 + 2
    assert found["X0"].endswith("w=10u l=0.45u m=4")
    assert "X2" not in found and "X4" not in found
    assert counts == {"merged": 2, "dropped": 1, "subckts": 1}


def test_swapped_terminals_and_other_parameters_stay_apart():
    found = devices(device_merge.merge(PAIR)[0])
    # drain and source swapped, and an edge finger with its own drain area
    assert found["X1"].split()[1:5] == ["left", "pd_p", "tail", "tail"]
    assert "m=" not in found["X1"]
    assert "ad=3.4p" in found["X3"] and "m=" not in found["X3"]


def test_a_tied_off_transistor_is_left_out_and_other_lines_stay():
    text = device_merge.merge(PAIR)[0]
    assert "X5" not in devices(text)
    # only kit transistors are merged or left out: the dummy resistor and capacitors stay
    assert "X6 vss vss vss rppd l=15.2u w=0.5u b=0" in text
    assert "C0 left vss 1.2f" in text
    assert text.startswith("* extracted\n.subckt el_ota")
    assert text.rstrip().endswith(".ends el_ota")


def test_continuation_lines_are_joined():
    text = PAIR.replace("X2 tail pd_p left tail sg13_hv_pmos ad=1.9p pd=10.38u",
                        "X2 tail pd_p left tail sg13_hv_pmos ad=1.9p pd=10.38u\n+")
    assert device_merge.merge(text)[1]["merged"] == 2


def test_a_netlist_without_changes_keeps_its_devices():
    text = ".subckt a d g s b\nXa d g s b sg13_lv_nmos w=1u l=0.13u\n.ends a\n"
    assert device_merge.merge(text) == (text, {"merged": 0, "dropped": 0, "subckts": 1})


@pytest.mark.parametrize("garbled", [
    "",
    "* no cells\n",
    ".subckt a d g s b\nXa d g s sg13_lv_nmos w=1u\n.ends\n",
    ".subckt a d g s b\nXa d g s b sg13_lv_nmos w=1u m=two\n.ends\n",
    ".subckt a d g s b\nXa d g s b sg13_lv_nmos w=1u junk\n.ends\n",
    ".subckt a d g s b\nXa d g s b sg13_lv_nmos w=1u\n",
    ".ends\n",
    "+ w=1u\n.subckt a\n.ends\n",
])
def test_garbled_netlists_fail(garbled):
    with pytest.raises(device_merge.MergeError):
        device_merge.merge(garbled)


def test_mismatch_headers_are_told_from_corner_headers():
    sample = (".lib /opt/pdk/x/cornerMOSlv.lib mos_tt_mismatch\n"
              ".lib /opt/pdk/x/cornerDIO.lib dio_tt\n")
    assert device_merge.is_mismatch_header(sample)
    assert not device_merge.is_mismatch_header(".lib /opt/pdk/x/cornerMOSlv.lib mos_tt\n* mismatch\n")


def bench_in(tmp_path, monkeypatch, header_text):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(header_text)
    netlist.write_text(PAIR)
    for key, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", header),
                       ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_VDD", 1.2),
                       ("SIGNOFF_VDD_HV", 3.3), ("SIGNOFF_TEMP", 27)):
        monkeypatch.setenv(key, str(value))
    return pd.Bench()


def test_a_corner_run_includes_the_merged_netlist(tmp_path, monkeypatch):
    bench = bench_in(tmp_path, monkeypatch, ".lib /k/cornerMOShv.lib mos_tt\n")
    assert bench.deck_netlist == tmp_path / pd.MERGED_NETLIST
    assert f".include {tmp_path / pd.MERGED_NETLIST}" in bench.preamble("t", ["el_ota"])
    written = bench.deck_netlist.read_text()
    assert "2 fingers merged, 1 tied-off devices left out" in written
    assert "X2 " not in written


def test_a_mismatch_sample_includes_every_finger(tmp_path, monkeypatch):
    bench = bench_in(tmp_path, monkeypatch, ".lib /k/cornerMOShv.lib mos_tt_mismatch\n")
    assert bench.deck_netlist == tmp_path / "cells.spice"
    assert not (tmp_path / pd.MERGED_NETLIST).exists()


def test_a_garbled_netlist_stops_the_bench(tmp_path, monkeypatch):
    bench = bench_in(tmp_path, monkeypatch, ".lib /k/cornerMOShv.lib mos_tt\n")
    bench.netlist.write_text(".subckt a d g s b\nXa d g s sg13_lv_nmos w=1u\n.ends\n")
    with pytest.raises(pd.BenchError):
        bench.deck_netlist


# ---------------------------------------------------------------------------
# The lock deck with every finger against merged fingers
# ---------------------------------------------------------------------------

CHECK = pathlib.Path(__file__).resolve().parent / "cases" / "device_merge_check.json"


def test_merged_lock_deck_follows_the_same_path_at_lower_cost():
    record = json.loads(CHECK.read_text())
    assert "make_device_merge_check.py" in record["generator"]
    assert record["slice_s"] >= 100e-9
    full, merged = record["runs"]["every_finger"], record["runs"]["merged"]
    # the same time points and Newton iterations, so the same numerical path
    assert merged["timepoints"] == full["timepoints"]
    assert merged["iterations"] == pytest.approx(full["iterations"], rel=0.01)
    assert merged["cpu_s"] < 0.8 * full["cpu_s"]
    assert record["merge"]["merged"] > 100
    signals = record["signals"]
    assert signals["vctrl"]["max_abs_difference"] < 10e-6
    # edges of 1.2 V squares within a small fraction of a step
    for name in ("tank", "div_i", "clk_ref", "beatf", "beatq"):
        assert signals[name]["max_abs_difference"] < 0.01 * max(signals[name]["max_abs"], 1.0), name
