# ---------------------------------------------------------------------------
# results_table.py   results table from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import collections
import csv
import pathlib
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
SOURCES = {"model": "model", "search_rtl": "RTL in Icarus", "search_flow": "routed logic"}

# The bands bench lists every cell, but its decks hold the VCO and the first
# divider alone.
NETLISTS = {"bands": "schematic"}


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


def read_values(values):
    """Figures and the runs that made them, by row and corner."""
    figures = collections.defaultdict(lambda: collections.defaultdict(list))
    runs = collections.defaultdict(lambda: collections.defaultdict(list))
    with open(values, newline="") as stream:
        for record in csv.DictReader(stream):
            # mismatch samples are reported under their corner
            where = record["where"].split()[0]
            figures[record["row"]][where].append(float(record["value"]))
            run = record.get("run")
            if run and run not in runs[record["row"]][where]:
                runs[record["row"]][where].append(run)
    return figures, runs


def rows(config, values, run_name):
    """Row name, limit, figure per corner, status and source of every row."""
    figures, runs = read_values(values)
    found_rows = []
    for row in rows_of(config):
        found = figures.get(row["name"], {})
        corners = [corner for corner in CORNERS if corner in row.get("corners", CORNERS)]
        cells, good, made_by = [], True, []
        for corner in CORNERS:
            samples = found.get(corner) if corner in corners else None
            if not samples:
                cells.append("")
                continue
            made_by += [run for run in runs[row["name"]][corner] if run not in made_by]
            worst = max(samples) if "max" in row else min(samples)
            good &= within(row, worst)
            cells.append(f"{worst:.4g}")
        if not any(cells):
            status = "not run"
        elif row.get("stretch"):
            status = "stretch, met" if good else "stretch, unmet"
        else:
            status = "met" if good else "unmet"
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench) or NETLISTS.get(bench) or netlist_of(config, bench)
        if row["figure"] == "lock.model_error_pct":
            source = f"model against {netlist_of(config, bench)}"
        found_rows.append([row["name"], limit_text(row)] + cells
                          + [status, f"{source}, {', '.join(made_by) or run_name}"])
    return found_rows


HEADER = ["Row", "Limit"] + CORNERS + ["Status", "Source"]


def table(config, values, run_name):
    lines = ["| " + " | ".join(HEADER) + " |", "|---" * len(HEADER) + "|"]
    for cells in rows(config, values, run_name):
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def rst_table(config, values, run_name, command):
    lines = [f".. Generated by {command}; edit the sign-off run, not this file.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 16 14 8 8 8 8 9 29",
             ""]
    for cells in [HEADER] + rows(config, values, run_name):
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="results table from a sign-off run")
    parser.add_argument("config", type=pathlib.Path)
    parser.add_argument("values", type=pathlib.Path)
    parser.add_argument("run_name")
    parser.add_argument("--rst", metavar="COMMAND",
                        help="write an RST list-table whose first line names COMMAND")
    arguments = parser.parse_args()
    if arguments.rst:
        sys.stdout.write(rst_table(arguments.config, arguments.values, arguments.run_name, arguments.rst))
    else:
        print(table(arguments.config, arguments.values, arguments.run_name))
