# ---------------------------------------------------------------------------
# test_results_table.py   worst-case pick of the README table
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc"))

import results_table  # noqa: E402


def write(tmp_path, rows):
    config = tmp_path / "c.toml"
    config.write_text('[[bench]]\nname = "b"\ncommand = "x"\ncell = ["amp"]\n'
                      '[[spec]]\nname = "gain"\nfigure = "b.gain"\nmax = 10\nunit = "dB"\n'
                      '[[spec]]\nname = "swing"\nfigure = "b.swing"\nmin = 1\n')
    values = tmp_path / "v.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(f"{r}\n" for r in rows))
    return config, values


@pytest.mark.parametrize("order", [["3", "12"], ["12", "3"]])
def test_worst_sample_is_reported_in_either_order(tmp_path, order):
    rows = [f"gain,tt sample {i},{v},dB,schematic" for i, v in enumerate(order)]
    text = results_table.table(*write(tmp_path, rows + ["swing,tt,2,,schematic"]), "run")
    assert "| gain | at most 10 dB | 12 |" in text and "unmet" in text
    assert "| swing | at least 1 | 2 |" in text


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        results_table.table(*write(tmp_path, ["gain,tt,abc,dB,schematic"]), "run")


def write_benches(tmp_path):
    deck = tmp_path / "drive.sp"
    deck.write_text("drive bench\nx1 a b conv\nx2 b c amp\n.end\n")
    config = tmp_path / "b.toml"
    config.write_text(
        '[library]\ncells = ["conv", "amp", "vco"]\n'
        '[[cell]]\nname = "conv"\nlayout = "build/conv.gds"\n'
        f'[[bench]]\nname = "drive"\ndeck = "{deck}"\n'
        '[[bench]]\nname = "tune"\ncommand = "x"\ncell = ["vco"]\n'
        '[[bench]]\nname = "both"\ncommand = "x"\ncell = ["amp", "conv"]\n')
    return config


def test_netlist_names_the_drawn_cells_a_bench_simulates(tmp_path):
    config = write_benches(tmp_path)
    assert results_table.netlist_of(config, "drive") == "extracted conv"
    assert results_table.netlist_of(config, "tune") == "schematic"
    assert results_table.netlist_of(config, "both") == "extracted conv"


def test_netlist_of_an_unknown_bench_fails(tmp_path):
    with pytest.raises(ValueError):
        results_table.netlist_of(write_benches(tmp_path), "nobench")
