# ---------------------------------------------------------------------------
# ota_imax_post.py   OTA output limit and its step through R1
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, load_table  # noqa: E402

STATE   = 2e-6      # pd_p high before, pd_n high after
WINDOW  = 0.5e-6    # average over the end of each state
COLUMNS = ["i_out", "i_r1"]


def window_mean(t, values, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start:.3e} and {stop:.3e} s")
    return float(np.mean(values[inside]))


def output_limit(t, current, state=STATE, window=WINDOW):
    """Sourced and sunk limits in A, each positive, and their mean.

    i(vout) is positive while the OTA sources current into vf, which must
    happen while pd_p is above pd_n.
    """
    sourced = window_mean(t, current, state - window, state)
    sunk = -window_mean(t, current, 2 * state - window, 2 * state)
    if sourced <= 0 or sunk <= 0:
        raise MeasureError(f"output sign wrong: {sourced:.3e} A sourced, {sunk:.3e} A sunk")
    return sourced, sunk, 0.5 * (sourced + sunk)


def r1_ohm(t, current, volts=1.0, state=STATE, window=WINDOW):
    """R1 from the current of the 1 V source across it (ngspice reads it negative)."""
    flowing = -window_mean(t, current, 2 * state - window, 2 * state)
    if not flowing > 0:
        raise MeasureError(f"R1 current {flowing:.3e} A is not positive")
    return volts / flowing


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    table = load_table(os.path.join(folder, "ota_imax.txt"), COLUMNS)
    if table["x"][-1] < 2 * STATE * 0.999:
        raise MeasureError(f"run ended at {table['x'][-1]:.3e} s")
    sourced, sunk, limit = output_limit(table["x"], table["i_out"])
    r1 = r1_ohm(table["x"], table["i_r1"])
    print(f"i_source_ua = {sourced * 1e6:.2f}")
    print(f"i_sink_ua = {sunk * 1e6:.2f}")
    print(f"i_max_ua = {limit * 1e6:.2f}")
    print(f"r1_kohm = {r1 / 1e3:.4f}")
    print(f"step_v = {max(sourced, sunk) * r1:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"ota_imax_post: {error}", file=sys.stderr)
        sys.exit(1)
