# ---------------------------------------------------------------------------
# hold_return.py   hold switch return of Vctrl to 0.4 vdd
# ---------------------------------------------------------------------------

import pathlib
import sys

import numpy as np

import measure
import pd_common as pd

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

import el_model  # noqa: E402

CELLS       = ["el_qxor", "el_ota", "el_loop_filter", "el_vco"]
# the first decision of the search, 16 reference cycles after en
DECISION_S  = 16 / pd.FREF
TOLERANCE_V = 10e-3
RUN_S       = 3e-6
# band nearest 2.40 GHz at the hold voltage, whose varactors load vctrl
BAND        = 4


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def offset_at(t, v, target, when):
    """v less target at time when."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if len(t) < 2 or len(t) != len(v) or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise measure.MeasureError("waveform is empty or garbled")
    if not t[0] <= when <= t[-1]:
        raise measure.MeasureError(f"{when:.3e} s is outside the run")
    return float(np.interp(when, t, v)) - target


def return_time(t, v, target, tolerance):
    """Time after which v stays within tolerance of target to the end of the run."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if len(t) < 2 or len(t) != len(v) or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise measure.MeasureError("waveform is empty or garbled")
    error = np.abs(v - target) - tolerance
    if error[-1] > 0:
        raise measure.MeasureError(f"still {error[-1] + tolerance:.4f} V off at the end of the run")
    outside = np.nonzero(error > 0)[0]
    if not len(outside):
        return float(t[0])
    # interpolate the last exit from the band
    k = outside[-1]
    share = error[k] / (error[k] - error[k + 1])
    return float(t[k] + share * (t[k + 1] - t[k]))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def hold_deck(bench, start_v, out_name):
    lines = bench.preamble(f"hold return from vctrl at {start_v:.3f} V", CELLS)
    lines += [
        "* detector idle with its inputs static, OTA disabled from t = 0",
        "xqxor vdd 0 0 vdd 0 vdd 0 vdd pd_p pd_n beatf beatq vdd 0 el_qxor",
        "xota  pd_p pd_n vf 0 vdd vdd_hv 0 el_ota",
        "xfilter vf vctrl 0 el_loop_filter",
        pd.filter_route(),
        *pd.vctrl_load_lines(bench, BAND),
        f".ic v(vf)={start_v} v(xfilter.zero)={start_v} v(vctrl)={start_v}",
        ".save v(vctrl)",
        ".control",
        *pd.vctrl_load_control(),
        f"tran 0.2n {RUN_S:.3e} 0 1n",
        f"wrdata {out_name} v(vctrl)",
        ".endc",
    ]
    return lines


def main():
    bench = pd.Bench()
    hold_v = el_model.HOLD_FRACTION * bench.vdd
    figures = {}
    worst = 0.0
    for name, start_v in (("0v", 0.0), ("1v2", 1.2)):
        out = f"hold_{name}.txt"
        bench.run(f"hold_{name}", hold_deck(bench, start_v, out))
        table = bench.table(out, ["vctrl"])
        t, v = table["x"], table["vctrl"]
        returned = return_time(t, v, hold_v, TOLERANCE_V)
        figures[f"offset_at_decision_mv_from_{name}"] = offset_at(t, v, hold_v, DECISION_S) * 1e3
        figures[f"return_ns_from_{name}"] = returned * 1e9
        figures[f"final_offset_mv_from_{name}"] = offset_at(t, v, hold_v, t[-1]) * 1e3
        worst = max(worst, returned)
    figures["return_ns_max"] = worst * 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (pd.BenchError, measure.MeasureError) as error:
        print(f"hold return failed: {error}", file=sys.stderr)
        sys.exit(1)
