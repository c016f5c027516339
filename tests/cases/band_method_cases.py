# ---------------------------------------------------------------------------
# band_method_cases.py   band curves with gear at 2 ps against trap at 4 ps
# ---------------------------------------------------------------------------
#
# python3 tests/cases/band_method_cases.py CORNER:GEAR:TRAP ... > tests/cases/band_method.json
#
# GEAR and TRAP are bands bench folders (spec/bands/CORNER of a sign-off run)
# of the 17 ns band-curve deck with gear at 2 ps and of the present deck with
# the trapezoidal rule at 4 ps, run side by side on the same machine. Each
# must hold band_curves.sp, bands_b*.txt, command.log and runs_cpu.txt. The
# record keeps, per corner, each deck's digest, method and step, its CPU
# time, the difference of every band point (effective Vctrl and frequency,
# paired in Vctrl order) and of every figure the bands bench printed.

import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import band_cases  # noqa: E402
import bands_post  # noqa: E402
import measure  # noqa: E402

GENERATOR = "tests/cases/band_method_cases.py, from bands bench folders run side by side"
FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$", re.MULTILINE)
TRAN = re.compile(r"^\s*tran (\S+) (\S+) 0 (\S+)$", re.MULTILINE)
METHOD = re.compile(r"^\.option method=(\S+)$", re.MULTILINE)


class CaseError(RuntimeError):
    pass


def deck_setting(folder):
    text = (folder / "band_curves.sp").read_text()
    tran = TRAN.findall(text)
    methods = METHOD.findall(text)
    if len(tran) != 1:
        raise CaseError(f"{folder}: {len(tran)} tran lines")
    # the header's option line names gear with more options, the deck's own stands alone
    return {"method": methods[-1] if methods else "gear", "max_step": tran[0][2],
            "stop": tran[0][1], "sha256": band_cases.run_deck_digest(folder)}


def figures(folder):
    found = dict(FIGURE.findall((folder / "command.log").read_text(errors="replace")))
    if "f_low_ghz" not in found:
        raise CaseError(f"{folder}: no bands figures in command.log")
    return {name: float(value) for name, value in found.items()}


def cpu_s(folder):
    for line in (folder / "runs_cpu.txt").read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "band_curves":
            return float(fields[1])
    raise CaseError(f"{folder}: no band_curves run in runs_cpu.txt")


def points(folder):
    curves = []
    for band in range(bands_post.BANDS):
        table = measure.load_table(folder / f"bands_b{band}.txt", bands_post.COLUMNS)
        curves.append(sorted(bands_post.band_points(table)))
    return curves


def corner_case(gear, trap):
    reference, present = points(gear), points(trap)
    rows = []
    for band, (old, new) in enumerate(zip(reference, present)):
        if len(old) != len(new):
            raise CaseError(f"band {band}: {len(old)} against {len(new)} points")
        for (v_old, f_old), (v_new, f_new) in zip(old, new):
            rows.append({"band": band, "vctrl_v": v_old, "frequency_ghz": f_old / 1e9,
                         "dv_mv": (v_new - v_old) * 1e3, "df_mhz": (f_new - f_old) / 1e6})
    old_figures, new_figures = figures(gear), figures(trap)
    if set(old_figures) != set(new_figures):
        raise CaseError("the two runs printed other figures")
    return {
        "gear_run": str(gear), "trap_run": str(trap),
        "decks": {"gear": deck_setting(gear), "trap": deck_setting(trap)},
        "cpu_s": {"gear": cpu_s(gear), "trap": cpu_s(trap)},
        "points": rows,
        "figures": {name: {"gear": old_figures[name], "trap": new_figures[name]} for name in sorted(old_figures)},
    }


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: band_method_cases.py CORNER:GEAR:TRAP ...")
    record = {"generator": f"{GENERATOR}: python3 tests/cases/band_method_cases.py {' '.join(argv[1:])}",
              "corners": {}}
    for argument in argv[1:]:
        corner, gear, trap = argument.split(":")
        record["corners"][corner] = corner_case(pathlib.Path(gear), pathlib.Path(trap))
    print(json.dumps(record, indent=1))


if __name__ == "__main__":
    main(sys.argv)
