# ---------------------------------------------------------------------------
# deck_cases.py   present and shortened block decks from run folders
# ---------------------------------------------------------------------------
#
# python3 tests/cases/deck_cases.py KIND OUT CORNER:PRESENT:SHORTENED ...
# KIND is detector_gain, loop_delay or band_curves. PRESENT and SHORTENED are
# folders holding the runs of one corner. Each folder must hold the corner's
# header.spice, or the run must name a folder that does (CORNER:A:B:HEADER).

import json
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import bands_post  # noqa: E402
import el_model  # noqa: E402
import loop_ac  # noqa: E402
import measure  # noqa: E402
import pd_common as pd  # noqa: E402

# ---------------------------------------------------------------------------
# Deck settings before and after
# ---------------------------------------------------------------------------

PRESENT_GAIN_PERIODS   = (4, 3)
PRESENT_DELAY_PERIODS  = 4
PRESENT_PLATEAUS = [
    (0.6, 15.0e-9, 17.0e-9),
    (0.2, 18.5e-9, 20.5e-9),
    (0.1, 22.0e-9, 24.0e-9),
    (1.0, 25.5e-9, 27.5e-9),
    (1.1, 29.0e-9, 31.0e-9),
]
PRESENT_BANDS_STOP_S   = 31e-9
SHORTENED_BANDS_STOP_S = 17.5e-9


class CaseError(RuntimeError):
    pass


def supply(folder):
    header = pathlib.Path(folder) / "header.spice"
    if not header.is_file():
        raise CaseError(f"missing {header}")
    found = re.search(r"(?m)^\.param vdd=(\S+)", header.read_text())
    if not found:
        raise CaseError(f"{header} sets no vdd")
    return float(found.group(1))


def cpu(folder, names):
    """CPU seconds of the named runs in folder's runs_cpu.txt."""
    path = pathlib.Path(folder) / pd.RUNS_FILE
    if not path.is_file():
        raise CaseError(f"missing {path}")
    seconds = {}
    for line in path.read_text().splitlines():
        name, value = line.split()
        seconds[name] = float(value)
    missing = [name for name in names if name not in seconds]
    if missing:
        raise CaseError(f"{path} lists no run {', '.join(missing)}")
    return {name: seconds[name] for name in names}


# ---------------------------------------------------------------------------
# Figures of each deck
# ---------------------------------------------------------------------------

def gain_figures(folder, periods):
    stop = sum(periods) * pd.TREF + pd.START_S
    currents = {}
    for phase in (80, 100):
        table = measure.load_table(pathlib.Path(folder) / f"kpd_{phase}p000.txt", ["i"])
        currents[phase] = pd.last_periods_mean(table, stop, periods[1])
    k_pd, zero = pd.slope_and_zero(80, currents[80], 100, currents[100])
    return {"periods": list(periods), "k_pd_ua_rad": k_pd * 1e6, "lock_phase_deg": zero,
            "cpu_s": cpu(folder, ["kpd_80p000", "kpd_100p000"])}


def delay_figures(folder, periods, vdd):
    table = measure.load_table(pathlib.Path(folder) / "loop_ac_delay.txt",
                               ["input", "div_i", "step", "step_diff"])
    if table["x"][-1] < (periods * pd.TREF + pd.START_S) * (1 - 1e-6):
        raise CaseError(f"{folder} delay run is shorter than {periods} periods")
    converter, to_detector = loop_ac.front_end_delays(table, vdd)
    return {"periods": periods, "converter_delay_ps": converter * 1e12,
            "detector_step_delay_ps": to_detector * 1e12, "cpu_s": cpu(folder, ["loop_ac_delay"])}


def band_figures(folder, plateaus, stop, vdd):
    bands_post.PLATEAUS = plateaus
    curves, amplitudes, currents = [], [], []
    for band in range(bands_post.BANDS):
        table = measure.load_table(pathlib.Path(folder) / f"bands_b{band}.txt", bands_post.COLUMNS)
        if table["x"][-1] < stop * (1 - 1e-6):
            raise CaseError(f"{folder} band {band} stops at {table['x'][-1]:.4e} s")
        curves.append(bands_post.band_points(table))
        amplitudes.append([float(np.max(np.abs(table["tank"][(table["x"] >= start) & (table["x"] <= end)])))
                           for _, start, end in plateaus])
        _, start, end = plateaus[0]
        currents.append(bands_post.window_mean(table["x"], table["ivco"], start, end))
    figures = bands_post.figures_for(curves, el_model.HOLD_FRACTION * vdd)
    figures["vco_ma"] = max(currents) * 1e3
    return {"stop_s": stop, "plateaus": [list(plateau) for plateau in plateaus],
            "points": [[[float(v), float(f)] for v, f in points] for points in curves],
            "amplitude_v": amplitudes, "figures": {name: float(value) for name, value in figures.items()},
            "cpu_s": cpu(folder, ["band_curves"])}


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def case(kind, present, shortened, header):
    vdd = supply(header)
    if kind == "detector_gain":
        return (gain_figures(present, PRESENT_GAIN_PERIODS),
                gain_figures(shortened, (pd.GAIN_SETTLE_PERIODS, pd.GAIN_AVERAGE_PERIODS)))
    if kind == "loop_delay":
        return (delay_figures(present, PRESENT_DELAY_PERIODS, vdd),
                delay_figures(shortened, loop_ac.DELAY_PERIODS, vdd))
    if kind == "band_curves":
        shortened_plateaus = [tuple(plateau) for plateau in bands_post.PLATEAUS]
        return (band_figures(present, PRESENT_PLATEAUS, PRESENT_BANDS_STOP_S, vdd),
                band_figures(shortened, shortened_plateaus, SHORTENED_BANDS_STOP_S, vdd))
    raise CaseError(f"unknown kind {kind!r}")


def main(argv):
    if len(argv) < 4:
        raise CaseError("usage: deck_cases.py KIND OUT CORNER:PRESENT:SHORTENED[:HEADER] ...")
    kind, out = argv[1], pathlib.Path(argv[2])
    record = {"generator": "python3 tests/cases/deck_cases.py " + " ".join(argv[1:]), "kind": kind,
              "corners": {}}
    for spec in argv[3:]:
        fields = spec.split(":")
        if len(fields) not in (3, 4):
            raise CaseError(f"{spec!r} is not CORNER:PRESENT:SHORTENED[:HEADER]")
        corner, present, shortened = fields[:3]
        header = fields[3] if len(fields) == 4 else present
        before, after = case(kind, present, shortened, header)
        record["corners"][corner] = {"present_run": present, "shortened_run": shortened,
                                     "present": before, "shortened": after}
    out.write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (CaseError, measure.MeasureError, OSError, ValueError) as error:
        print(f"deck_cases: {error}", file=sys.stderr)
        sys.exit(1)
