# ---------------------------------------------------------------------------
# make_ota_limit_check.py   OTA limit figures of two run settings
# ---------------------------------------------------------------------------

import argparse
import json
import pathlib
import re

FIGURES = ("i_max_ua", "r1_kohm", "proportional_step_v")
LIMIT_DECKS = ("imax_160p000", "imax_20p000")


def bench_folder(top):
    folders = sorted(pathlib.Path(top).glob("spec/ota_limit/*/command.log"))
    if len(folders) != 1:
        raise SystemExit(f"{top} holds {len(folders)} ota_limit corners, not one")
    return folders[0].parent


def printed(folder):
    text = (folder / "command.log").read_text()
    values = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (\S+)$", text, re.M)
        if not match:
            raise SystemExit(f"{folder} prints no {name}")
        values[name] = float(match[1])
    return values


def setting(folder):
    """Stop time and start hold of each limited run, with its CPU seconds."""
    cpu = {}
    for line in (folder / "runs_cpu.txt").read_text().splitlines():
        name, seconds = line.split()
        cpu[name] = float(seconds)
    decks = {}
    for name in LIMIT_DECKS:
        text = (folder / f"{name}.sp").read_text()
        tran = re.search(r"^\.tran\s+\S+\s+(\S+)", text, re.M)
        hold = re.search(r"^\.ic .*$", text, re.M)
        if not tran or name not in cpu:
            raise SystemExit(f"{folder} lacks the run or the CPU time of {name}")
        decks[name] = {"stop_ns": round(float(tran[1]) * 1e9, 4),
                       "start_hold": hold[0] if hold else None, "cpu_s": cpu[name]}
    return decks


def main():
    parser = argparse.ArgumentParser(description="ota_limit figures of two run settings side by side")
    parser.add_argument("--before", nargs="+", required=True, help="signoff sim folders, seven-period runs")
    parser.add_argument("--after", nargs="+", required=True, help="signoff sim folders, steered four-period runs")
    parser.add_argument("--out", required=True)
    options = parser.parse_args()

    runs = {}
    for before, after in zip(options.before, options.after):
        old, new = bench_folder(before), bench_folder(after)
        if old.name != new.name:
            raise SystemExit(f"{before} and {after} are different corners")
        runs[old.name] = {"before_run": f"signoff sim ota_limit --corner {old.name} --out {before}",
                          "after_run": f"signoff sim ota_limit --corner {new.name} --out {after}",
                          "before": printed(old), "after": printed(new),
                          "before_setting": setting(old), "after_setting": setting(new)}
    case = {
        "generator": "tests/cases/make_ota_limit_check.py, from the ota_limit bench folders of the "
                     "signoff sim runs named in each entry; before runs 4 + 3 periods from a "
                     "balanced start, after 3 + 1 periods from a steered start",
        "runs": runs,
    }
    pathlib.Path(options.out).write_text(json.dumps(case, indent=1) + "\n")


if __name__ == "__main__":
    main()
