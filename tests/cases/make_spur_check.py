# ---------------------------------------------------------------------------
# make_spur_check.py   spur figures of two bench settings side by side
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import el_model  # noqa: E402
import el_spur  # noqa: E402
import measure  # noqa: E402
import spur  # noqa: E402

FIGURES = ["spur_dbc", "a1_mv", "a2_mv", "a3_mv", "lock_phase_deg", "kvco_mhz_v",
           "spur_model_dbc", "spur_model_full_dbc", "div_lag_deg", *el_spur.FIELDS]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)
TRAN_STOP = re.compile(r"^\.?tran\s+\S+\s+(\S+)", re.M)

# averaging periods of the ripple run in the earlier setting
BEFORE_PERIODS = 6


# ---------------------------------------------------------------------------
# One bench folder
# ---------------------------------------------------------------------------

def printed(folder):
    """Figures the bench printed, with K_PD from its record."""
    log = folder / "command.log"
    found = dict(FIGURE_LINE.findall(log.read_text()))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SystemExit(f"{log} lacks {', '.join(missing)}")
    figures = {name: float(found[name]) for name in FIGURES}
    record = json.loads((folder / "spur_model.json").read_text())
    figures["k_pd_ua_rad"] = record["parameters"]["k_pd"] * 1e6
    return figures


def stop_time(folder, deck):
    found = TRAN_STOP.findall((folder / f"{deck}.sp").read_text())
    if len(found) != 1:
        raise SystemExit(f"{folder / deck}.sp holds {len(found)} tran lines")
    return float(found[0])


def recomputed(folder, periods, k_pd):
    """Figures of a ripple run from the present measurement code, with K_PD replaced."""
    record = json.loads((folder / "spur_model.json").read_text())
    parameters = dataclasses.replace(el_model.Parameters(**record["parameters"]), k_pd=k_pd)
    load = {float(f): complex(*pair) for f, pair in record["loads"].items()}
    response = {float(f): complex(*pair) for f, pair in record["response"].items()}
    table = measure.load_table(folder / "spur_ripple.txt", ["vctrl", "i", "beatf", "beatq"])
    edges = measure.load_table(folder / "spur_ripple_edges.txt", list(spur.CONVERTERS))
    found = spur.locked_figures(table, edges, stop_time(folder, "spur_ripple"), parameters,
                                record["kvco_hz_v"], load, response, periods)
    figures = {f"a{k}_mv": round(found["amplitudes"][k] * 1e3, 4) for k in spur.HARMONICS}
    figures.update({name: round(found[name], 2)
                    for name in ("spur_dbc", "spur_model_dbc", "spur_model_full_dbc")})
    figures["div_lag_deg"] = round(found["lag"], 3)
    figures.update({name: round(getattr(found["errors"], name), 4) for name in el_spur.FIELDS})
    return figures


def cpu_seconds(folder):
    seconds = {}
    for line in (folder / "runs_cpu.txt").read_text().splitlines():
        name, value = line.split()
        seconds[name] = round(seconds.get(name, 0.0) + float(value), 1)
    return seconds


def setting(folder):
    cpu = cpu_seconds(folder)
    return {"ripple_stop_s": stop_time(folder, "spur_ripple"),
            "vco_kvco_stop_s": stop_time(folder, "vco_kvco"),
            "search_runs": sum(name.startswith("locked_") for name in cpu),
            "cpu_s": cpu, "cpu_total_s": round(sum(cpu.values()), 1)}


# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

def bench_folders(top):
    top = pathlib.Path(top)
    folders = sorted(path for path in (top / "spec" / "spur").iterdir()
                     if (path / "command.log").is_file())
    if not folders:
        raise SystemExit(f"{top} holds no spur bench folder")
    return {folder.name: folder for folder in folders}


def named(top):
    top = pathlib.Path(top).resolve()
    try:
        return str(top.relative_to(ROOT))
    except ValueError:
        return str(top)


def main(argv):
    parser = argparse.ArgumentParser(description="spur figures of two bench settings side by side")
    parser.add_argument("--before", nargs="+", required=True, help="signoff sim folders")
    parser.add_argument("--after", nargs="+", required=True, help="signoff sim folders")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)

    before = {name: (top, folder) for top in options.before
              for name, folder in bench_folders(top).items()}
    after = {name: (top, folder) for top in options.after
             for name, folder in bench_folders(top).items()}
    runs = {}
    for name in sorted(set(before) & set(after)):
        (top_before, old), (top_after, new) = before[name], after[name]
        now = printed(new)
        runs[name] = {
            "before_run": named(top_before), "after_run": named(top_after),
            "before": printed(old),
            "before_recomputed": recomputed(old, BEFORE_PERIODS, now["k_pd_ua_rad"] * 1e-6),
            "after": now,
            "before_setting": setting(old), "after_setting": setting(new),
        }
    if not runs:
        raise SystemExit("no spur bench folder appears in both settings")

    case = {
        "generator": "tests/cases/make_spur_check.py, from the spur bench folders of the "
                     "signoff sim runs named in each entry. before_recomputed takes the earlier "
                     f"ripple run's last {BEFORE_PERIODS} periods through the present "
                     "spur.locked_figures with the later run's K_PD.",
        "runs": runs,
    }
    pathlib.Path(options.out).write_text(json.dumps(case, indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
