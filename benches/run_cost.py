# ---------------------------------------------------------------------------
# run_cost.py   time of each bench run in a sign-off run folder
# ---------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

import pd_common as pd

# a bench run leaves one of these beside its decks
MARKS = ("command.log", "run.log")
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")


class CostError(RuntimeError):
    pass


def bench_runs(root):
    """Every (bench, run folder) under root/BENCH/RUN that holds a bench's log."""
    root = pathlib.Path(root)
    if not root.is_dir():
        raise CostError(f"no run folder {root}")
    runs = []
    for bench in sorted(path for path in root.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            if any((run / mark).is_file() for mark in MARKS):
                runs.append((bench.name, run))
    if not runs:
        raise CostError(f"no bench runs under {root}")
    return runs


def wall_s(folder):
    """Seconds from the first file written in folder to the last."""
    times = [path.stat().st_mtime for path in pathlib.Path(folder).iterdir() if path.is_file()]
    if len(times) < 2:
        raise CostError(f"{folder} holds too few files to time")
    return max(times) - min(times)


def run_cost(folder):
    """Wall seconds of one bench run and the CPU seconds of its listed simulator runs."""
    return {"wall_s": wall_s(folder), "spice_cpu_s": pd.runs_cpu_s(folder)}


def summary(root):
    """Per bench: runs, total wall minutes, shortest and longest run, simulator CPU minutes."""
    table = {}
    for bench, folder in bench_runs(root):
        cost = run_cost(folder)
        row = table.setdefault(bench, {"runs": 0, "wall_min": 0.0, "spice_cpu_min": 0.0,
                                       "shortest_min": None, "longest_min": None, "samples": 0})
        minutes = cost["wall_s"] / 60
        row["runs"] += 1
        row["samples"] += int(bool(SAMPLE.match(folder.name)))
        row["wall_min"] += minutes
        row["spice_cpu_min"] += cost["spice_cpu_s"] / 60
        row["shortest_min"] = minutes if row["shortest_min"] is None else min(row["shortest_min"], minutes)
        row["longest_min"] = minutes if row["longest_min"] is None else max(row["longest_min"], minutes)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="time of each bench run of a sign-off run")
    parser.add_argument("spec", help="the run's spec folder, e.g. build/signoff/escort_lock/spec")
    args = parser.parse_args(argv)
    table = summary(args.spec)
    print(f"{'bench':<14} {'runs':>5} {'samples':>8} {'wall min':>9} {'run min':>15} {'ngspice CPU min':>16}")
    for bench, row in table.items():
        span = f"{row['shortest_min']:.1f} to {row['longest_min']:.1f}"
        print(f"{bench:<14} {row['runs']:>5} {row['samples']:>8} {row['wall_min']:>9.1f} {span:>15} "
              f"{row['spice_cpu_min']:>16.1f}")
    print(f"{'all':<14} {sum(r['runs'] for r in table.values()):>5} "
          f"{sum(r['samples'] for r in table.values()):>8} "
          f"{sum(r['wall_min'] for r in table.values()):>9.1f} {'':>15} "
          f"{sum(r['spice_cpu_min'] for r in table.values()):>16.1f}")


if __name__ == "__main__":
    try:
        main()
    except (CostError, pd.BenchError, OSError) as error:
        print(f"run_cost: {error}", file=sys.stderr)
        sys.exit(1)
