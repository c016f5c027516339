# ---------------------------------------------------------------------------
# lock_step_table.py   lock figures and CPU time against the time step
# ---------------------------------------------------------------------------

import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import lock  # noqa: E402
import measure  # noqa: E402

GENERATOR = "tests/cases/lock_step_table.py (make lock-step-record), from the lock bench's run folders"
FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+|nan|inf)$", re.MULTILINE)
TRAN = re.compile(r"^tran (\S+) (\S+) (\S+) (\S+)$", re.MULTILINE)
RELTOL = re.compile(r"^\.option .*reltol=(\S+)", re.MULTILINE)
ABSTOL = re.compile(r"^\.option .*abstol=(\S+)", re.MULTILINE)
METHOD = re.compile(r"^\.option .*method=(\S+)", re.MULTILINE)
PARAMETER = re.compile(r"^\.param (vdd|vdd_hv)=([0-9.]+)$", re.MULTILINE)
STATISTIC = {"timepoints": "Transient timepoints", "iterations": "Transient iterations",
             "rejected": "Rejected timepoints"}
BAND = re.compile(r"^band (\d+) ([0-9.]+) GHz", re.MULTILINE)


def bench_folder(run):
    """The lock bench's own folder inside a signoff run folder."""
    folders = sorted((run / "spec" / "lock").glob("*/command.log"))
    if len(folders) != 1:
        raise SystemExit(f"{run}: expected one lock corner, found {len(folders)}")
    return folders[0].parent


def lock_cpu_s(folder):
    for line in (folder / "runs_cpu.txt").read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "lock":
            return float(fields[1])
    raise SystemExit(f"{folder}: no lock line in runs_cpu.txt")


def statistics(log):
    """ngspice's count of the transient's points and Newton iterations, None where not printed."""
    counts = {}
    for name, label in STATISTIC.items():
        match = re.search(rf"^{label} = (\d+)$", log, re.MULTILINE)
        counts[name] = int(match.group(1)) if match else None
    return counts


def read_run(run):
    folder = bench_folder(run)
    log = (folder / "command.log").read_text()
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    if "freq_error_ppm" not in figures or "model_error_pct" not in figures:
        raise SystemExit(f"{folder}: the lock bench did not finish")
    # final Vctrl mean from the saved signals
    supplies = dict(PARAMETER.findall((folder / "header.spice").read_text()))
    if set(supplies) != {"vdd", "vdd_hv"}:
        raise SystemExit(f"{folder}: header.spice gives no vdd and vdd_hv")
    table = measure.load_table(folder / "lock.txt", lock.SIGNALS)
    again = lock.analyse(table, float(supplies["vdd"]), float(supplies["vdd_hv"]))
    figures["vctrl_final_v"] = again["vctrl_final_v"]

    deck = (folder / "lock.sp").read_text()
    tran = TRAN.search(deck)
    reltol = RELTOL.search(deck)
    # the header's method and ngspice's own abstol stand where the deck names none
    abstol = ABSTOL.search(deck)
    method = METHOD.search(deck) or METHOD.search((folder / "header.spice").read_text())
    if not tran or not reltol or not method:
        raise SystemExit(f"{folder}: lock.sp holds no tran line, reltol or method")
    record = json.loads((folder / "search_record.json").read_text())
    bands = {int(band): float(ghz) * 1e9 for band, ghz in BAND.findall((folder / "bands.txt").read_text())}
    if not record["bands"] or any(band not in bands for band in record["bands"]):
        raise SystemExit(f"{folder}: the search record does not fit bands.txt")
    offsets = [found - bands[band] for found, band in zip(record["band_hz"], record["bands"])]
    return {
        "run": run.name,
        "corner": folder.name,
        "method": method.group(1),
        "max_step_ps": round(float(tran.group(4)) * 1e12, 3),
        "tstep_ps": round(float(tran.group(1)) * 1e12, 3),
        "reltol": float(reltol.group(1)),
        "abstol": float(abstol.group(1)) if abstol else 1e-12,
        "lock_cpu_s": lock_cpu_s(folder),
        "transient": statistics((folder / "lock.log").read_text(errors="replace")),
        "figures": figures,
        "bands": record["bands"],
        "step_cycles": record["step_cycles"],
        "accept_cycle": record["accept_cycle"],
        "band_hz": record["band_hz"],
        "vco_offset_mhz": sum(offsets) / len(offsets) / 1e6,
    }


def main():
    runs = [read_run(pathlib.Path(path)) for path in sys.argv[1:]]
    if not runs:
        raise SystemExit("usage: lock_step_table.py RUN_FOLDER...")
    runs.sort(key=lambda run: (run["corner"], run["max_step_ps"]))
    json.dump({"generator": GENERATOR, "runs": runs}, sys.stdout, indent=1)
    sys.stdout.write("\n")


if __name__ == "__main__":
    main()
