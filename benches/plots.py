# ---------------------------------------------------------------------------
# plots.py   datasheet plots from recorded bench tables
# ---------------------------------------------------------------------------

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise SystemExit(f"no rows in {path}")
    return rows


def bands(table, out):
    rows = read(table)
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for band in sorted({int(row["band"]) for row in rows}):
        points = sorted((float(row["vctrl_v"]), float(row["frequency_ghz"]))
                        for row in rows if int(row["band"]) == band)
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3,
                  label=f"band {band}")
    axes.axhline(2.40, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Vctrl (V)")
    axes.set_ylabel("VCO frequency (GHz)")
    axes.set_title("Band coverage, schematic, tt")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def ripple(table, out):
    rows = read(table)
    time = [float(row["time_ns"]) for row in rows]
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    for column, label in (("vctrl_both_v", "both paths"), ("vctrl_main_v", "main path alone")):
        values = [float(row[column]) for row in rows]
        mean = sum(values) / len(values)
        axes.plot(time, [1e3 * (value - mean) for value in values], label=label)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("Vctrl ripple (mV)")
    axes.set_title("Vctrl ripple at the locked phase, schematic, tt")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    kinds = {"bands": bands, "ripple": ripple}
    if len(sys.argv) != 4 or sys.argv[1] not in kinds:
        raise SystemExit("usage: plots.py bands|ripple TABLE PNG")
    kinds[sys.argv[1]](pathlib.Path(sys.argv[2]), pathlib.Path(sys.argv[3]))
