# ---------------------------------------------------------------------------
# plots.py   datasheet plots from recorded bench tables
# ---------------------------------------------------------------------------

import csv
import json
import math
import pathlib
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import lock  # noqa: E402
import measure  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import el_model  # noqa: E402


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


def lock_transient(run, out):
    table = measure.load_table(pathlib.Path(run) / "lock.txt", lock.SIGNALS)
    time = table["x"] * 1e6
    level = 0.5 * float(np.max(table["en"]))
    code = sum((table[f"band{bit}"] > level).astype(int) << bit for bit in range(3))
    figure, axes = plt.subplots(3, 1, figsize=(5.5, 4.6), dpi=110, sharex=True,
                                gridspec_kw={"height_ratios": [3, 1.4, 1.4]})
    axes[0].plot(time, table["vctrl"], linewidth=0.6)
    axes[0].set_ylabel("Vctrl (V)")
    axes[0].set_title("Lock at 2.40 GHz, tt, extracted detector, converters and OTA")
    axes[1].step(time, code, where="post")
    axes[1].set_ylabel("band")
    axes[1].set_yticks(range(0, 8, 2))
    axes[1].set_ylim(-0.5, 7.5)
    for name, label in (("ota_en", "ota_en"), ("lock", "LOCK")):
        axes[2].plot(time, (table[name] > level).astype(int), label=label)
    axes[2].set_ylabel("logic")
    axes[2].set_yticks([0, 1])
    axes[2].legend(fontsize=7, loc="center right")
    axes[2].set_xlabel("time (us)")
    for each in axes:
        each.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def model_parameters(run):
    data = json.loads((pathlib.Path(run) / "parameters.json").read_text())
    return el_model.Parameters(**data)


def kvco_extremes(run):
    """Kvco and Vctrl capacitance at the lowest and highest Kvco a loop_ac run found."""
    text = (pathlib.Path(run) / "command.log").read_text()
    found = {}
    for name in ("low", "high"):
        kvco = re.search(rf"^{name}_kvco_mhz_v = (\S+)", text, re.M)
        cap = re.search(rf"^{name}_kvco_vctrl_cap_pf = (\S+)", text, re.M)
        if not (kvco and cap):
            raise SystemExit(f"no {name} Kvco point in {run}/command.log")
        found[name] = (float(kvco.group(1)) * 1e6, float(cap.group(1)) * 1e-12)
    return found


def loop_gain(model_run, loop_ac_run, out):
    parameters = model_parameters(model_run)
    f = np.logspace(5, 9, 2000)
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(5.5, 4.4), dpi=110, sharex=True)
    for name, (kvco, cap) in kvco_extremes(loop_ac_run).items():
        at_point = el_model.Parameters(**{**parameters.__dict__, "kvco_hz_v": kvco, "c_vctrl": cap})
        gain = el_model.open_loop(at_point, f)
        crossover, margin = measure.loop_margins(f, gain)
        label = f"{name} Kvco {kvco / 1e6:.0f} MHz/V: {crossover / 1e6:.1f} MHz, {margin:.1f} deg"
        gain_axes.semilogx(f, 20 * np.log10(np.abs(gain)), label=label)
        phase_axes.semilogx(f, np.degrees(np.unwrap(np.angle(gain))), label=label)
    gain_axes.axhline(0, color="grey", linewidth=0.8)
    phase_axes.axhline(-180, color="grey", linewidth=0.8)
    gain_axes.set_ylabel("gain (dB)")
    gain_axes.set_ylim(-40, 60)
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_ylim(-270, -90)
    phase_axes.set_xlabel("offset frequency (Hz)")
    gain_axes.set_title("Open-loop gain at the Kvco extremes, model, tt")
    gain_axes.legend(fontsize=7)
    for each in (gain_axes, phase_axes):
        each.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)


def phase_noise(model_run, temp_c, out):
    parameters = model_parameters(model_run)
    temp_c = float(temp_c)
    carrier = 2.40e9
    f = np.logspace(4, 8, 2000)
    locked = el_model.output_noise(parameters, f, carrier, temp_c)
    free = el_model.vco_noise(parameters, f, carrier, temp_c)
    jitter = el_model.jitter(parameters, carrier, temp_c)
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    # single-sideband L(f) is half the phase spectrum
    axes.semilogx(f, 10 * np.log10(locked / 2), label=f"locked, {jitter * 1e12:.3f} ps rms")
    axes.semilogx(f, 10 * np.log10(free / 2), linestyle="--", label="free-running VCO (Leeson)")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise at 2.40 GHz, model, {temp_c:g} C")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    kinds = {"bands": (bands, 1), "ripple": (ripple, 1), "lock": (lock_transient, 1),
             "loop": (loop_gain, 2), "noise": (phase_noise, 2)}
    if len(sys.argv) < 2 or sys.argv[1] not in kinds or len(sys.argv) != kinds[sys.argv[1]][1] + 3:
        raise SystemExit("usage: plots.py bands|ripple TABLE PNG\n"
                         "       plots.py lock LOCK_RUN PNG\n"
                         "       plots.py loop MODEL_RUN LOOP_AC_RUN PNG\n"
                         "       plots.py noise MODEL_RUN TEMP_C PNG")
    function, count = kinds[sys.argv[1]]
    function(*sys.argv[2:2 + count], pathlib.Path(sys.argv[-1]))
