# ---------------------------------------------------------------------------
# deck_cases.py   present and shortened block decks from run folders
# ---------------------------------------------------------------------------
#
# python3 tests/cases/deck_cases.py KIND OUT CORNER:PRESENT:SHORTENED ...
# KIND is detector_gain or loop_delay. PRESENT and SHORTENED are
# folders holding the runs of one corner. Each folder must hold the corner's
# header.spice, or the run must name a folder that does (CORNER:A:B:HEADER).

import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import loop_ac  # noqa: E402
import measure  # noqa: E402
import pd_common as pd  # noqa: E402

# ---------------------------------------------------------------------------
# Deck settings before and after
# ---------------------------------------------------------------------------

PRESENT_GAIN_PERIODS  = (4, 3)
PRESENT_DELAY_PERIODS = 4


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
