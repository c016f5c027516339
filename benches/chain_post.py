# ---------------------------------------------------------------------------
# chain_post.py   figures of the divider chain bench
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, frequency, load_table, phase_lag_deg  # noqa: E402

FVCO = 2.4e9
FREF = 300e6
STOP = 45e-9
CYCLES = 4
START = STOP - CYCLES / FREF
FREE_START = 20e-9

SIGNALS = ["div_i_p", "div_i_n", "div_q_p", "div_q_n",
           "cdi", "cdi_b", "cdq", "cdq_b", "cri", "cri_b", "crq", "crq_b"]
CONVERTER_OUTPUTS = SIGNALS[4:]
FREE = ["f1_i_p", "f1_i_n", "f2_i_p", "f2_i_n", "f3_i_p", "f3_i_n"]
DEVICES = ["xmmt", "xmmh", "xmst", "xmsh", "xmmtp", "xmmtn", "xmmhp", "xmmhn",
           "xmstp", "xmstn", "xmshp", "xmshn"]
STAGES = ["x1", "x2", "x3"]


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def duty_cycle(t, v, level, start, stop):
    """Mean share of each whole period that v spends above level."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 2:
        raise MeasureError(f"only {len(rises)} rising edges in the window")
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in one period")
        shares.append((inside[0] - first) / (second - first))
    return float(np.mean(shares))


def window_mean(t, v, start, stop, points=4000):
    t = np.asarray(t, float)
    if t[0] > start or t[-1] < stop or stop <= start:
        raise MeasureError(f"window {start}..{stop} is outside the record")
    grid = np.linspace(start, stop, points, endpoint=False)
    return float(np.mean(np.interp(grid, t, v)))


def stack_margin(vsat, ids, share=0.5):
    """Least vds - vdsat while the device carries at least share of its peak current."""
    vsat = np.asarray(vsat, float)
    ids = np.asarray(ids, float)
    if len(vsat) == 0 or len(vsat) != len(ids):
        raise MeasureError("margin needs equal, non-empty records")
    peak = np.max(ids)
    if not peak > 0:
        raise MeasureError("device carries no current")
    conducting = ids >= share * peak
    return float(np.min(vsat[conducting]))


def worst_margin(table, start, stop):
    """Worst stack margin over the stages and its device name."""
    inside = (table["x"] >= start) & (table["x"] <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few samples in the margin window")
    worst = None
    for stage in STAGES:
        for device in DEVICES:
            name = f"{stage}.{device}"
            margin = stack_margin(table[name + ".vsat"][inside], table[name + ".ids"][inside])
            if worst is None or margin < worst[0]:
                worst = (margin, name)
    return worst


def self_oscillation_ratio(t, stages, fvco, start):
    """Least ratio of twice the free-running frequency to each stage's input rate."""
    ratios = []
    for index, (plus, minus) in enumerate(stages):
        free = frequency(t, np.asarray(plus) - np.asarray(minus), 0.0, start=start)
        ratios.append(2.0 * free / (fvco / 2 ** index))
    return min(ratios)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def stack_columns():
    columns = []
    for stage in STAGES:
        for device in DEVICES:
            columns += [f"{stage}.{device}.vsat", f"{stage}.{device}.ids"]
    return columns


def figures(folder):
    signals = load_table(os.path.join(folder, "chain_signals.txt"), SIGNALS)
    supply = load_table(os.path.join(folder, "chain_supply.txt"), ["div", "c2c"])
    free = load_table(os.path.join(folder, "chain_free.txt"), FREE)
    stack = load_table(os.path.join(folder, "chain_stack.txt"), stack_columns())
    t = signals["x"]
    if t[-1] < STOP * 0.999:
        raise MeasureError(f"run ended at {t[-1]:.3e} s")

    div_i = signals["div_i_p"] - signals["div_i_n"]
    div_q = signals["div_q_p"] - signals["div_q_n"]
    div_frequency = frequency(t, div_i, 0.0, start=START)
    quadrature = phase_lag_deg(t[t >= START], div_i[t >= START], div_q[t >= START],
                               0.0, 1.0 / div_frequency)

    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasureError("SIGNOFF_VDD is not set")
    duty_errors = [abs(duty_cycle(t, signals[name], vdd / 2, START, STOP) - 0.5)
                   for name in CONVERTER_OUTPUTS]

    div_current = -window_mean(supply["x"], supply["div"], START, STOP)
    c2c_current = -window_mean(supply["x"], supply["c2c"], START, STOP) / 4

    margin, device = worst_margin(stack, START, STOP)
    pairs = [(free[f"f{n}_i_p"], free[f"f{n}_i_n"]) for n in (1, 2, 3)]
    ratio = self_oscillation_ratio(free["x"], pairs, FVCO, FREE_START)

    print(f"worst stacked device {device}")
    return {
        "div_freq_mhz": div_frequency / 1e6,
        "div_quad_deg": quadrature,
        "duty_err_pct_max": 100.0 * max(duty_errors),
        "div2_ma": div_current * 1e3,
        "c2c_ma": c2c_current * 1e3,
        "stack_margin_mv": margin * 1e3,
        "selfosc_ratio_min": ratio,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    for name, value in figures(folder).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"chain_post: {error}", file=sys.stderr)
        sys.exit(1)
