# ---------------------------------------------------------------------------
# beat_record.py   beat path figures of a finished run, for the tests
# ---------------------------------------------------------------------------

import json
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import el_params  # noqa: E402
import measure  # noqa: E402

USAGE = "usage: python3 model/beat_record.py RUN_FOLDER OUT.json"


def main(argv):
    if len(argv) != 3:
        raise SystemExit(USAGE)
    folder, out = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    header = (folder / "header.spice").read_text()
    match = re.search(r"^\.param vdd=([0-9.eE+-]+)", header, re.MULTILINE)
    corner = header.splitlines()[0].lstrip("* ").strip()
    if not match:
        raise measure.MeasureError(f"{folder}/header.spice sets no vdd")
    table = measure.load_table(folder / "beat_path.txt", el_params.BEAT_COLUMNS)
    figures = el_params.beat_path_figures(table, float(match.group(1)))
    record = {
        "generator": f"python3 model/beat_record.py {' '.join(argv[1:])}, from a beat_path run "
                     "(el_params.beat_deck, drawn el_c2c and el_qxor)",
        "corner": corner,
        "beat_tau": [figures[beat]["tau_s"] for beat, _, _ in el_params.BEATS],
        "beat_high": [figures[beat]["high"] for beat, _, _ in el_params.BEATS],
        "beat_low": [figures[beat]["low"] for beat, _, _ in el_params.BEATS],
    }
    out.write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv)
