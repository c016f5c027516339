# ---------------------------------------------------------------------------
# ripple.py   locked Vctrl ripple with and without the auxiliary path
# ---------------------------------------------------------------------------

import math
import pathlib
import resource
import sys

import numpy as np

import measure
import pd_common as pd
import spur

RECORD_PERIODS    = 4
RECORD_RESOLUTION = 200
RECORD_NAME       = "ripple.csv"
DEFAULT_FOLDER    = "build/ripple"
CASES             = (("both", False), ("main", True))


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def record_rows(records, start, periods=RECORD_PERIODS, resolution=RECORD_RESOLUTION,
                fref=pd.FREF):
    """Each (t, v) record resampled on one grid of whole periods from start.

    Returns the grid in seconds from start and one column per record.
    """
    if not records:
        raise measure.MeasureError("no records to write")
    stop = start + periods / fref
    columns = []
    for t, v in records:
        t = np.asarray(t, float)
        v = np.asarray(v, float)
        if len(t) < 2 or len(t) != len(v) or not np.all(np.isfinite(v)):
            raise measure.MeasureError("a record is empty or garbled")
        grid, samples = measure.resample(t, v, start, stop, periods * resolution)
        columns.append(samples)
    return grid - start, columns


def write_record(path, grid, columns, names):
    if len(columns) != len(names):
        raise measure.MeasureError("column names do not pair with the columns")
    header = ",".join(["time_ns"] + [f"vctrl_{name}_v" for name in names])
    table = np.column_stack([grid * 1e9] + list(columns))
    np.savetxt(path, table, delimiter=",", header=header, comments="", fmt="%.9g")


def cancellation_db(amplitude_main, amplitude_both):
    """How far the auxiliary path lowers a ripple component, in dB."""
    if amplitude_main <= 0 or amplitude_both <= 0:
        raise measure.MeasureError("ripple amplitudes must be positive")
    return 20 * math.log10(amplitude_main / amplitude_both)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main(folder):
    bench = pd.Bench()
    hold_v = bench.vdd / 2
    folder.mkdir(parents=True, exist_ok=True)

    band, kvco, _ = pd.vco_gain(bench, hold_v)
    k_pd, zero = pd.detector_gain(bench)

    figures, records = {}, []
    for case, static_aux in CASES:
        phase, current, _ = spur.lock_phase(bench, hold_v, zero, k_pd, f"search_{case}", static_aux)
        name = f"ripple_{case}"
        lines, stop = spur.ripple_deck(bench, phase, band, hold_v, f"{name}.txt", static_aux)
        bench.run(name, lines)
        table = bench.table(f"{name}.txt", ["vctrl", "i", "beatf", "beatq"])
        start = min(stop, table["x"][-1]) * (1 - 1e-9) - spur.RIPPLE_PERIODS * pd.TREF
        amplitudes = spur.ripple(table["x"], table["vctrl"], start, spur.RIPPLE_PERIODS)

        figures[f"lock_phase_{case}_deg"] = f"{phase:.3f}"
        figures[f"search_residual_{case}_ua"] = f"{current * 1e6:.3f}"
        for k in spur.HARMONICS:
            figures[f"a{k}_{case}_mv"] = f"{amplitudes[k] * 1e3:.4f}"
        figures[f"spur_{case}_dbc"] = f"{spur.spur_dbc(amplitudes, kvco):.2f}"
        records.append((table["x"], table["vctrl"], start, amplitudes))

    start = max(record[2] for record in records)
    start = start + (spur.RIPPLE_PERIODS - RECORD_PERIODS) * pd.TREF
    grid, columns = record_rows([(t, v) for t, v, _, _ in records], start)
    write_record(folder / RECORD_NAME, grid, columns, [case for case, _ in CASES])

    both, main_only = records[0][3], records[1][3]
    figures["a2_cancel_db"] = f"{cancellation_db(main_only[2], both[2]):.1f}"
    figures["kvco_mhz_v"] = f"{kvco / 1e6:.1f}"
    figures["cpu_s"] = f"{resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}"
    for key, value in figures.items():
        print(f"{key} = {value}")
    print(f"record written to {folder / RECORD_NAME}", file=sys.stderr)


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else DEFAULT_FOLDER)
    if not target.is_absolute():
        target = pd.ROOT / target
    try:
        main(target)
    except (pd.BenchError, measure.MeasureError, OSError) as error:
        print(f"ripple failed: {error}", file=sys.stderr)
        sys.exit(1)
