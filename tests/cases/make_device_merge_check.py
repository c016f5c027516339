# ---------------------------------------------------------------------------
# make_device_merge_check.py   the lock deck with every finger against merged fingers
# ---------------------------------------------------------------------------
#
# Generator of tests/cases/device_merge_check.json (make merge-check). From a
# finished lock bench folder it runs the first SLICE_S of its lock deck twice,
# once on the sign-off netlist with every extracted finger and once on the
# same netlist with parallel fingers merged (benches/device_merge.py), and
# records the largest difference of each saved signal and each run's
# transient statistics and CPU time.
#
#   python3 tests/cases/make_device_merge_check.py LOCK_FOLDER SCRATCH > device_merge_check.json

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import device_merge  # noqa: E402
import pd_common  # noqa: E402

SLICE_S = 120e-9
TRAN = re.compile(r"^tran (\S+) (\S+) (\S+) (\S+)$", re.MULTILINE)
INCLUDE = re.compile(r"^\.include (\S+)$", re.MULTILINE)
STATISTIC = {"timepoints": "Transient timepoints", "iterations": "Transient iterations",
             "load_s": "Transient load time"}
# wrdata writes each vector as a pair of columns, time and value
SIGNALS = ["vctrl", "clk_ref", "div_i", "lock", "ota_en", "at_limit", "fail", "en", "band0",
           "band1", "band2", "div_rst_ret", "beatf", "beatq", "tank", "i_vdd", "i_vdd_hv"]


def statistics(log):
    found = {}
    for key, label in STATISTIC.items():
        match = re.search(rf"^{label} = ([0-9.eE+-]+)", log, re.MULTILINE)
        if not match:
            raise SystemExit(f"no '{label}' in the log")
        found[key] = float(match.group(1))
    return found


def slice_deck(text, netlist):
    """The lock deck cut at SLICE_S and including netlist as its cells."""
    tran = TRAN.search(text)
    if not tran:
        raise SystemExit("the lock deck has no tran line")
    text = text.replace(tran.group(0), f"tran {tran.group(1)} {SLICE_S:.3e} {tran.group(3)} {tran.group(4)}")
    cells = [path for path in INCLUDE.findall(text)
             if pathlib.Path(path).name in ("cells.spice", pd_common.MERGED_NETLIST)]
    if len(cells) != 1:
        raise SystemExit(f"the lock deck includes {len(cells)} cell netlists")
    return text.replace(f".include {cells[0]}", f".include {netlist}")


def run(folder, spice_init, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lock.sp").write_text(deck)
    before = pd_common.child_cpu_s()
    with open(folder / "lock.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "lock.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT,
                                env={**os.environ, "SPICE_USERINIT_DIR": str(spice_init)})
    cpu = pd_common.child_cpu_s() - before
    text = (folder / "lock.log").read_text(errors="replace")
    if result.returncode != 0 or pd_common.FAILURE.search(text):
        raise SystemExit(f"ngspice failed in {folder}")
    return np.loadtxt(folder / "lock.txt"), statistics(text), cpu


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: make_device_merge_check.py LOCK_FOLDER SCRATCH")
    source, scratch = pathlib.Path(argv[1]).resolve(), pathlib.Path(argv[2]).resolve()
    spice_init = source.parents[2] / "spice"
    if not (spice_init / ".spiceinit").is_file():
        raise SystemExit(f"no .spiceinit in {spice_init}")
    netlist = source / "cells.spice"
    text = (source / "lock.sp").read_text()
    merged_text, counts = device_merge.merge(netlist.read_text())
    results = {}
    for name in ("every_finger", "merged"):
        folder = scratch / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copyfile(source / "el_search.vvp", folder / "el_search.vvp")
        cells = netlist
        if name == "merged":
            cells = folder / pd_common.MERGED_NETLIST
            cells.write_text(merged_text)
        results[name] = run(folder, spice_init, slice_deck(text, cells))
    full, merged = results["every_finger"][0], results["merged"][0]
    if full.shape[1] != 2 * len(SIGNALS) or merged.shape[1] != full.shape[1]:
        raise SystemExit("the runs saved other signals than the lock deck's")
    differences = {}
    for index, signal in enumerate(SIGNALS):
        t = full[:, 2 * index]
        other = np.interp(t, merged[:, 2 * index], merged[:, 2 * index + 1])
        differences[signal] = {"max_abs_difference": float(np.max(np.abs(full[:, 2 * index + 1] - other))),
                               "max_abs": float(np.max(np.abs(full[:, 2 * index + 1])))}
    record = {
        "generator": "tests/cases/make_device_merge_check.py (make merge-check), from a lock bench folder",
        "lock_folder": argv[1],
        "slice_s": SLICE_S,
        "merge": counts,
        "runs": {name: {"cpu_s": round(cpu, 1), **stats} for name, (_, stats, cpu) in results.items()},
        "signals": differences,
    }
    print(json.dumps(record, indent=1))


if __name__ == "__main__":
    main(sys.argv)
