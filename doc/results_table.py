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


def merged(config):
    """Rows, benches, library cells and drawn cells of a configuration and its includes."""
    data = tomllib.loads(config.read_text())
    found = {"spec": [], "bench": [], "cells": [], "drawn": set()}
    for include in [data.get("include")] if data.get("include") else []:
        inner = merged(pathlib.Path(include))
        for key in ("spec", "bench", "cells"):
            found[key] += inner[key]
        found["drawn"] |= inner["drawn"]
    found["spec"] += data.get("spec", [])
    found["bench"] += data.get("bench", [])
    found["cells"] += data.get("library", {}).get("cells", [])
    found["drawn"] |= {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    return found


def rows_of(config):
    return merged(config)["spec"]


def bench_cells(bench, library):
    """Cells a bench simulates: its cell list, or the library cells its deck names."""
    if "cell" in bench:
        return [bench["cell"]] if isinstance(bench["cell"], str) else list(bench["cell"])
    if "deck" in bench:
        text = pathlib.Path(bench["deck"]).read_text()
        return [cell for cell in library if cell in text]
    return []


def netlist_of(config, bench_name):
    """'extracted CELLS' where a bench simulates drawn cells, else 'schematic'."""
    found = merged(config)
    benches = {bench["name"]: bench for bench in found["bench"]}
    if bench_name not in benches:
        raise ValueError(f"no bench {bench_name} in {config}")
    drawn = [cell for cell in bench_cells(benches[bench_name], found["cells"]) if cell in found["drawn"]]
    return "extracted " + " and ".join(sorted(drawn)) if drawn else "schematic"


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
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench) or netlist_of(config, bench)
        if row["figure"] == "lock.model_error_pct":
            source = f"model against {netlist_of(config, bench)}"
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {status} | {source}, {run_name} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: results_table.py CONFIG VALUES_CSV RUN_NAME")
    print(table(pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), sys.argv[3]))
