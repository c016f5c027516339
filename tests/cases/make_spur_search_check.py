# ---------------------------------------------------------------------------
# make_spur_search_check.py   spur figures with shorter phase search runs
# ---------------------------------------------------------------------------

import argparse
import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import make_spur_check as check  # noqa: E402


def main(argv):
    parser = argparse.ArgumentParser(description="spur figures of two search settings side by side")
    parser.add_argument("--before", nargs="+", required=True, help="signoff sim folders, seven-period search")
    parser.add_argument("--after", nargs="+", required=True, help="signoff sim folders, four-period search")
    parser.add_argument("--before-label", required=True, help="how the earlier runs were made")
    parser.add_argument("--after-label", required=True, help="how the later runs were made")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)

    before = {name: (top, folder) for top in options.before
              for name, folder in check.bench_folders(top).items()}
    after = {name: (top, folder) for top in options.after
             for name, folder in check.bench_folders(top).items()}
    runs = {}
    for name in sorted(set(before) & set(after)):
        (top_before, old), (top_after, new) = before[name], after[name]
        runs[name] = {"before_run": f"{options.before_label}, {name}",
                      "after_run": f"{options.after_label}, {name}",
                      "before": check.printed(old), "after": check.printed(new),
                      "before_setting": check.setting(old), "after_setting": check.setting(new)}
    if not runs:
        raise SystemExit("no spur bench folder appears in both settings")
    case = {
        "generator": "tests/cases/make_spur_search_check.py, from the spur bench folders of the "
                     "signoff sim runs named in each entry; before searches with seven-period "
                     "OTA current runs, after with four",
        "runs": runs,
    }
    pathlib.Path(options.out).write_text(json.dumps(case, indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
