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
    config.write_text('[[spec]]\nname = "gain"\nfigure = "b.gain"\nmax = 10\nunit = "dB"\n'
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
