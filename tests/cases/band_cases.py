# ---------------------------------------------------------------------------
# band_cases.py   short and long band-curve decks from run folders
# ---------------------------------------------------------------------------
#
# python3 tests/cases/band_cases.py OUT CORNER:LONG:KICKED:SHORT ... [loop_ac:CORNER:BEFORE:LONG:AFTER ...]
# LONG holds a run of the 31 ns band-curve deck with the standard start-up
# kick, KICKED a run of the same deck started near its amplitude by a local
# 46 mA pulse in place of kick.inc, and SHORT a run of the present
# benches/bands.sp. Each folder must hold the bands_b*.txt tables,
# band_curves.sp, header.spice and runs_cpu.txt of the run. A point is compared
# with the reference run's curve at the same effective Vctrl, read from the
# sweep of short windows as Vctrl settles onto the plateau. A long-deck point
# counts as at full amplitude where its tank amplitude is within FULL_SHARE of
# the kicked run's at the same window. BEFORE, LONG and
# AFTER are loop_ac bench folders: the 31 ns deck with rising-edge points, the
# 31 ns deck with the present points, and the present deck.

import hashlib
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
import measure  # noqa: E402
import pd_common as pd  # noqa: E402

LONG_PLATEAUS = [
    (0.6, 15.0e-9, 17.0e-9),
    (0.2, 18.5e-9, 20.5e-9),
    (0.1, 22.0e-9, 24.0e-9),
    (1.0, 25.5e-9, 27.5e-9),
    (1.1, 29.0e-9, 31.0e-9),
]
LONG_STOP_S = 31e-9

# sweep points: window, pitch, lead before each window and Vctrl reach
SWEEP_WIDTH_S = 1.0e-9
SWEEP_PITCH_S = 0.1e-9
SWEEP_LEAD_S  = 1.1e-9
SWEEP_NEAR_V  = 0.05

FULL_SHARE = 0.01


class CaseError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def supply(folder):
    header = folder / "header.spice"
    if not header.is_file():
        raise CaseError(f"missing {header}")
    found = re.search(r"(?m)^\.param vdd=(\S+)", header.read_text())
    if not found:
        raise CaseError(f"{header} sets no vdd")
    return float(found.group(1))


def stop_s(folder):
    deck = folder / "band_curves.sp"
    if not deck.is_file():
        raise CaseError(f"missing {deck}")
    found = re.findall(r"(?m)^\s*tran\s+2p\s+([0-9.]+)n\s+0\s+2p\s*$", deck.read_text())
    if len(found) != 1:
        raise CaseError(f"{deck} holds {len(found)} tran lines with a 2 ps step")
    return float(found[0]) * 1e-9


def deck_text(text):
    """Deck text with the run's header and netlist lines taken out and its root as $ROOT."""
    lines = text.splitlines()
    found = re.search(r"(?m)^\.include (\S+)/spice/el_coil\.spice$", text)
    if len(lines) < 4 or not lines[1].startswith(".include") or not lines[2].startswith(".include") or not found:
        raise CaseError("band-curve deck without its header, netlist or coil lines")
    body = "\n".join([lines[0]] + lines[3:]) + "\n"
    return body.replace(found.group(1) + "/", "$ROOT/")


def deck_digest(body):
    """Digest of the deck's element and control lines, comments and blank lines left out."""
    lines = [line.strip() for line in body.splitlines()]
    kept = [line for line in lines if line and not line.startswith("*")]
    return hashlib.sha256("\n".join(kept).encode()).hexdigest()


def run_deck_digest(folder):
    deck = folder / "band_curves.sp"
    if not deck.is_file():
        raise CaseError(f"missing {deck}")
    return deck_digest(deck_text(deck.read_text()))


def cpu_s(folder):
    path = folder / pd.RUNS_FILE
    if not path.is_file():
        raise CaseError(f"missing {path}")
    for line in path.read_text().splitlines():
        name, value = line.split()
        if name == "band_curves":
            return float(value)
    raise CaseError(f"{path} lists no band_curves run")


def tables(folder):
    return [measure.load_table(folder / f"bands_b{band}.txt", bands_post.COLUMNS)
            for band in range(bands_post.BANDS)]


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def rising_edge_points(table, plateaus):
    """Points as measured before: rising edges against the whole-window mean."""
    points = []
    for _, start, stop in plateaus:
        effective = bands_post.window_mean(table["x"], table["vctrl"] - table["gate"], start, stop)
        points.append((effective, measure.frequency(table["x"], table["tank"], 0.0, start, stop)))
    return points


def amplitude(table, start, stop):
    """Peak of a sine of the tank's power over the whole periods in the window."""
    edges = measure.crossings(table["x"], table["tank"], 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise CaseError(f"no whole period in {start}..{stop}")
    return float(np.sqrt(2 * measure.span_mean(table["x"], table["tank"] ** 2, edges[0], edges[-1])))


def sweep(table, start, stop):
    """Points over short windows from start to stop, as Vctrl settles onto its plateau."""
    effective = table["vctrl"] - table["gate"]
    points = []
    start = max(start, table["x"][0])
    stop = min(stop, table["x"][-1])
    count = int(np.floor((stop - start - SWEEP_WIDTH_S) / SWEEP_PITCH_S + 1e-6)) + 1
    for begin in start + SWEEP_PITCH_S * np.arange(count):
        points.append(measure.swept_point(table["x"], table["tank"], effective, 0.0, begin,
                                          min(begin + SWEEP_WIDTH_S, stop), least_periods=1))
    return np.array(points)


def reference_at(sweep_points, point, slope, vctrl):
    """Reference frequency at vctrl from the sweep points on either side, or the slope from point."""
    unique = np.unique(sweep_points, axis=0)
    distance = unique[:, 0] - vctrl
    below = unique[(distance <= 0) & (distance >= -SWEEP_NEAR_V)]
    above = unique[(distance > 0) & (distance <= SWEEP_NEAR_V)]
    if len(below) and len(above):
        near = np.concatenate((below[np.argsort(-below[:, 0])][:2], above[np.argsort(above[:, 0])][:2]))
        degree = 2 if len(near) == 4 else 1
        return float(np.polyval(np.polyfit(near[:, 0] - vctrl, near[:, 1], degree), 0.0)), "sweep"
    return point[1] + slope * (vctrl - point[0]), "slope"


def deck(folder, plateaus, hold):
    runs = tables(folder)
    points, figures = bands_post.band_figures(runs, hold, plateaus)
    amplitudes = [[amplitude(table, start, stop) for _, start, stop in plateaus] for table in runs]
    return runs, points, figures, amplitudes


def listed(points):
    return [[{"vctrl_v": vctrl, "f_mhz": frequency / 1e6} for vctrl, frequency in band] for band in points]


def compare(reference_runs, reference_points, points, full):
    """Points less the reference curve at the same effective Vctrl."""
    rows = []
    for band, (table, reference_band, band_points) in enumerate(zip(reference_runs, reference_points, points)):
        for plateau, (reference, (vctrl, frequency)) in enumerate(zip(reference_band, band_points)):
            _, start, stop = LONG_PLATEAUS[plateau]
            slope = bands_post.local_fit(reference_band, reference[0])[1]
            expected, method = reference_at(sweep(table, start - SWEEP_LEAD_S, stop), reference, slope, vctrl)
            rows.append({
                "band": band,
                "plateau": plateau,
                "vctrl_shift_mv": 1e3 * (vctrl - reference[0]),
                "f_shift_mhz": (frequency - expected) / 1e6,
                "reference": method,
                "long_full": full[band][plateau],
            })
    return rows


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def case(long_folder, kicked_folder, short_folder):
    hold = el_model.HOLD_FRACTION * supply(short_folder)
    for folder in (long_folder, kicked_folder):
        if supply(folder) != supply(short_folder):
            raise CaseError(f"{folder} and {short_folder} differ in supply")
        if abs(stop_s(folder) - LONG_STOP_S) > 1e-15:
            raise CaseError(f"{folder} is not a run of the 31 ns deck")
    if abs(stop_s(short_folder) - bands_post.PLATEAUS[-1][2]) > 1e-15:
        raise CaseError(f"{short_folder} is not a run of the present deck")

    long_runs, long_points, long_figures, long_amplitudes = deck(long_folder, LONG_PLATEAUS, hold)
    before = [rising_edge_points(table, LONG_PLATEAUS) for table in long_runs]
    kicked_runs, kicked_points, kicked_figures, kicked_amplitudes = deck(kicked_folder, LONG_PLATEAUS, hold)
    _, short_points, short_figures, short_amplitudes = deck(short_folder, bands_post.PLATEAUS, hold)
    full = [[abs(value / kicked - 1) <= FULL_SHARE for value, kicked in zip(values, kicked_values)]
            for values, kicked_values in zip(long_amplitudes, kicked_amplitudes)]
    return {
        "long_run": str(long_folder),
        "kicked_run": str(kicked_folder),
        "short_run": str(short_folder),
        "cpu_s": {"long": cpu_s(long_folder), "kicked": cpu_s(kicked_folder), "short": cpu_s(short_folder)},
        "stop_ns": {"long": stop_s(long_folder) * 1e9, "kicked": stop_s(kicked_folder) * 1e9,
                    "short": stop_s(short_folder) * 1e9},
        "short_deck_sha256": run_deck_digest(short_folder),
        "figures": {
            "long_rising_edges": bands_post.figures_for(before, hold),
            "long": long_figures,
            "kicked": kicked_figures,
            "short": short_figures,
        },
        "points": {"long_rising_edges": listed(before), "long": listed(long_points),
                   "kicked": listed(kicked_points), "short": listed(short_points)},
        "amplitudes_v": {"long": long_amplitudes, "kicked": kicked_amplitudes, "short": short_amplitudes},
        "short_against_long": compare(long_runs, long_points, short_points, full),
        "short_against_kicked": compare(kicked_runs, kicked_points, short_points, full),
        "kicked_against_long": compare(long_runs, long_points, kicked_points, full),
    }


def printed_figures(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise CaseError(f"missing {log}")
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", log.read_text()):
        figures[name] = float(value)
    if "phase_margin_deg" not in figures:
        raise CaseError(f"{log} holds no phase margin")
    return figures


def loop_case(before, long_folder, after):
    for folder in (before, long_folder):
        if abs(stop_s(folder) - LONG_STOP_S) > 1e-15:
            raise CaseError(f"{folder} did not run the 31 ns deck")
    return {"before_run": str(before), "long_run": str(long_folder), "after_run": str(after),
            "after_deck_sha256": run_deck_digest(after), "before": printed_figures(before),
            "long": printed_figures(long_folder), "after": printed_figures(after)}


def main(argv):
    if len(argv) < 3:
        raise CaseError("usage: band_cases.py OUT CORNER:LONG:KICKED:SHORT ... [loop_ac:CORNER:BEFORE:LONG:AFTER ...]")
    out = pathlib.Path(argv[1])
    record = {"generator": "python3 tests/cases/band_cases.py " + " ".join(argv[1:]),
              "full_share": FULL_SHARE, "corners": {}, "loop_ac": {}}
    for spec in argv[2:]:
        fields = spec.split(":")
        if fields[0] == "loop_ac" and len(fields) == 5:
            record["loop_ac"][fields[1]] = loop_case(*(pathlib.Path(field) for field in fields[2:]))
        elif fields[0] != "loop_ac" and len(fields) == 4:
            record["corners"][fields[0]] = case(*(pathlib.Path(field) for field in fields[1:]))
        else:
            raise CaseError(f"{spec!r} is not CORNER:LONG:KICKED:SHORT or loop_ac:CORNER:BEFORE:LONG:AFTER")
    out.write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (CaseError, measure.MeasureError, OSError, ValueError) as error:
        print(f"band_cases: {error}", file=sys.stderr)
        sys.exit(1)
