# ---------------------------------------------------------------------------
# results_table.py   README results table from a sign-off run
# ---------------------------------------------------------------------------

import collections
import csv
import pathlib
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
SOURCES = {"model": "model", "search_rtl": "RTL in Icarus", "search_flow": "routed logic"}


def rows_of(config):
    rows = []
    data = tomllib.loads(config.read_text())
    for include in [data.get("include")] if data.get("include") else []:
        rows += rows_of(pathlib.Path(include))
    return rows + data.get("spec", [])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def table(config, values, run_name):
    figures = collections.defaultdict(lambda: collections.defaultdict(list))
    with open(values, newline="") as stream:
        for record in csv.DictReader(stream):
            # mismatch samples are reported under their corner
            where = record["where"].split()[0]
            figures[record["row"]][where].append(float(record["value"]))
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Status | Source |",
             "|---" * (len(CORNERS) + 4) + "|"]
    for row in rows_of(config):
        found = figures.get(row["name"], {})
        cells, good = [], True
        for corner in CORNERS:
            samples = found.get(corner)
            if not samples:
                cells.append("")
                continue
            worst = max(samples) if "max" in row else min(samples)
            good &= within(row, worst)
            cells.append(f"{worst:.4g}")
        if not found:
            status = "not run"
        elif row.get("stretch"):
            status = "stretch, met" if good else "stretch, unmet"
        else:
            status = "met" if good else "unmet"
        source = SOURCES.get(row["figure"].split(".")[0], "schematic")
        if row["figure"] == "lock.model_error_pct":
            source = "model against schematic"
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {status} | {source}, {run_name} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: results_table.py CONFIG VALUES_CSV RUN_NAME")
    print(table(pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), sys.argv[3]))
