# ---------------------------------------------------------------------------
# make_divider_method_check.py   divider chain delay with gear at 2 ps and trap at 4 ps
# ---------------------------------------------------------------------------
#
# Generator of tests/cases/divider_method.json (make divider-method-check).
# From each given bench folder that holds a loop_ac_divider deck, it runs the
# deck twice, with gear at a 2 ps maximum step and with the trapezoidal rule
# at 4 ps, and records each stage's latch delay and each run's CPU time. An
# include of a file that the folder holds is pointed at the folder's copy, so
# a folder may have been moved since its run.
#
#   python3 tests/cases/make_divider_method_check.py SCRATCH FOLDER... > divider_method.json

import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import loop_ac  # noqa: E402
import measure  # noqa: E402
import pd_common  # noqa: E402

SETTINGS = {"gear2": ("gear", "1p", "2p"), "trap4": ("trap", "2p", "4p")}
TRAN = re.compile(r"^\.tran (\S+) (\S+) 0 (\S+)$", re.MULTILINE)
METHOD = re.compile(r"^\.option method=\S+\n", re.MULTILINE)


def variant(text, setting):
    method, first, largest = SETTINGS[setting]
    tran = TRAN.findall(text)
    if len(tran) != 1:
        raise SystemExit("the divider deck has no single .tran line")
    text = METHOD.sub("", text)
    return TRAN.sub(f".option method={method}\n.tran {first} {tran[0][1]} 0 {largest}", text)


INCLUDE = re.compile(r"^\.include (\S+)$", re.MULTILINE)


def local_includes(text, folder):
    def local(match):
        here = folder / pathlib.Path(match.group(1)).name
        return f".include {here}" if here.is_file() else match.group(0)
    return INCLUDE.sub(local, text)


def run(folder, spice_init, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop_ac_divider.sp").write_text(deck)
    before = pd_common.child_cpu_s()
    with open(folder / "loop_ac_divider.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "loop_ac_divider.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT,
                                env={**os.environ, "SPICE_USERINIT_DIR": str(spice_init)})
    text = (folder / "loop_ac_divider.log").read_text(errors="replace")
    if result.returncode != 0 or pd_common.FAILURE.search(text):
        raise SystemExit(f"ngspice failed in {folder}")
    names = [f"clock{k}" for k in range(len(loop_ac.STAGES) + 1)]
    table = measure.load_table(folder / "loop_ac_divider.txt", names)
    window = table["x"] > loop_ac.DIVIDER_FROM
    t = table["x"][window]
    delays = [loop_ac.latch_delays(t, table[names[k]][window], table[names[k + 1]][window])
              for k in range(len(loop_ac.STAGES))]
    cpu = pd_common.child_cpu_s() - before
    return {"cpu_s": round(cpu, 1), "delays_ps": [delay * 1e12 for delay in delays]}


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: make_divider_method_check.py SCRATCH FOLDER...")
    scratch = pathlib.Path(argv[1]).resolve()
    record = {"generator": "tests/cases/make_divider_method_check.py (make divider-method-check)",
              "folders": {}}
    for given in argv[2:]:
        folder = pathlib.Path(given).resolve()
        spice_init = folder.parents[2] / "spice"
        header = (folder / "header.spice").read_text()
        corner = header.splitlines()[0].lstrip("* ").strip()
        text = local_includes((folder / "loop_ac_divider.sp").read_text(), folder)
        runs = {setting: run(scratch / f"{corner}_{setting}", spice_init, variant(text, setting))
                for setting in SETTINGS}
        record["folders"][given] = {"corner": corner, **runs}
    print(json.dumps(record, indent=1))


if __name__ == "__main__":
    main(sys.argv)
