# ---------------------------------------------------------------------------
# beats.py   beat edge spacing, duty and sign at 47 MHz error
# ---------------------------------------------------------------------------

import sys

import numpy as np

import measure
import pd_common as pd

BEAT_HZ      = 5.875e6
SETTLE_S     = 20e-9
BEAT_PERIODS = 2.02
RELTOL       = 1e-3
START_LAG    = 0.25
MIN_RISES    = 2
CELLS        = ["el_c2c", "el_qxor"]
RUNS         = {"slow": -1, "fast": +1}


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def beat_edges(t, v, level, start):
    """Rising and falling crossings of level after start."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)):
        raise measure.MeasureError("beat waveform missing or garbled")
    if start >= t[-1]:
        raise measure.MeasureError("beat waveform ends before the settling time")
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    return rises[rises > start], falls[falls > start]


def gaps_cycles(edge_lists, fref=pd.FREF):
    """Gaps between consecutive edges of all lists together, in reference cycles."""
    edges = np.sort(np.concatenate([np.asarray(e, float) for e in edge_lists]))
    if edges.size < 2:
        raise measure.MeasureError("fewer than two beat edges")
    return np.diff(edges) * fref


def duty_error_pct(rises, falls):
    """Largest deviation from 50% of the high share over every whole beat period."""
    rises = np.sort(np.asarray(rises, float))
    falls = np.sort(np.asarray(falls, float))
    errors = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} falling edges in one beat period")
        errors.append(abs((inside[0] - first) / (second - first) - 0.5))
    for first, second in zip(falls[:-1], falls[1:]):
        inside = rises[(rises > first) & (rises < second)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} rising edges in one beat period")
        errors.append(abs((second - inside[0]) / (second - first) - 0.5))
    if not errors:
        raise measure.MeasureError("no whole beat period")
    return 100 * max(errors)


def sense_errors(rises_f, t, beatq, level, slow):
    """BEATF rising edges where BEATQ disagrees with the error sign (slow wants high)."""
    rises_f = np.asarray(rises_f, float)
    if rises_f.size == 0:
        raise measure.MeasureError("no rising BEATF edge")
    high = np.interp(rises_f, t, beatq) > level
    return int(np.count_nonzero(high != bool(slow)))


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

def differential(name, node_p, node_n, period, delay, stop):
    high = pd.SOURCE_CM + pd.SOURCE_SWING / 4
    low = pd.SOURCE_CM - pd.SOURCE_SWING / 4
    return [
        pd.pwl(f"v{name}_p", f"s{name}_p", pd.square_points(delay, stop, high, low, period=period)),
        pd.pwl(f"v{name}_n", f"s{name}_n", pd.square_points(delay, stop, low, high, period=period)),
        f"r{name}_p s{name}_p {node_p} {pd.SOURCE_OHM}",
        f"r{name}_n s{name}_n {node_n} {pd.SOURCE_OHM}",
    ]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def beat_deck(bench, sign, stop, out_name):
    """Four converters and the detector, div off the reference by sign times BEAT_HZ."""
    div_period = 1 / (pd.FREF + sign * BEAT_HZ)
    lag = START_LAG * pd.TREF
    lines = bench.preamble(f"beats with div {'above' if sign > 0 else 'below'} the reference", CELLS)
    lines.append(f".include {pd.STDCELLS}")
    lines += differential("ref_i", "in_ref_i_p", "in_ref_i_n", pd.TREF, 0.0, stop)
    lines += differential("ref_q", "in_ref_q_p", "in_ref_q_n", pd.TREF, pd.TREF / 4, stop)
    lines += differential("div_i", "in_div_i_p", "in_div_i_n", div_period, lag, stop)
    lines += differential("div_q", "in_div_q_p", "in_div_q_n", div_period, lag + div_period / 4, stop)
    lines += pd.detector_lines(bench)
    lines += [
        # Relax reltol from the signoff 1e-4 to keep both runs inside 2 CPU
        # minutes. At ss_hot that halved the time and moved no gap by 0.01 cycle.
        f".option reltol={RELTOL}",
        ".save v(beatf) v(beatq)",
        f".tran 20p {stop:.6e} 0 100p",
        ".control",
        "run",
        f"wrdata {out_name} v(beatf) v(beatq)",
        ".endc",
    ]
    return lines


def run_beats(bench, name, sign, stop):
    bench.run(name, beat_deck(bench, sign, stop, f"{name}.txt"))
    table = bench.table(f"{name}.txt", ["beatf", "beatq"])
    if table["x"][-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"{name} stopped at {table['x'][-1]:.3e} s")
    level = bench.vdd / 2
    rises_f, falls_f = beat_edges(table["x"], table["beatf"], level, SETTLE_S)
    rises_q, falls_q = beat_edges(table["x"], table["beatq"], level, SETTLE_S)
    if min(rises_f.size, rises_q.size) < MIN_RISES:
        raise measure.MeasureError(f"{name}: {rises_f.size} BEATF and {rises_q.size} BEATQ rises")
    return {
        "gaps": gaps_cycles([rises_f, falls_f, rises_q, falls_q]),
        "duty": max(duty_error_pct(rises_f, falls_f), duty_error_pct(rises_q, falls_q)),
        "sense": sense_errors(rises_f, table["x"], table["beatq"], level, sign < 0),
    }


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def beat_frequency(argv):
    """Reference beat for a VCO error in Hz given as the only argument, else the default."""
    if len(argv) < 2:
        return BEAT_HZ
    try:
        error = float(argv[1])
    except ValueError:
        raise measure.MeasureError(f"VCO error {argv[1]!r} is not a frequency in Hz") from None
    if not 1e6 <= error <= 1e9:
        raise measure.MeasureError(f"VCO error {error:.4g} Hz is outside 1 MHz to 1 GHz")
    return error / pd.DIVIDE


def main():
    global BEAT_HZ
    BEAT_HZ = beat_frequency(sys.argv)
    bench = pd.Bench()
    stop = SETTLE_S + BEAT_PERIODS / BEAT_HZ
    results = {name: run_beats(bench, f"beats_{name}", sign, stop) for name, sign in RUNS.items()}
    gaps = np.concatenate([result["gaps"] for result in results.values()])
    for name, result in results.items():
        print(f"{name}: gaps " + " ".join(f"{gap:.2f}" for gap in result["gaps"]) + " cycles")
    print(f"beat_gap_min_cycles = {gaps.min():.3f}")
    print(f"beat_gap_max_cycles = {gaps.max():.3f}")
    print(f"beat_duty_err_pct = {max(r['duty'] for r in results.values()):.3f}")
    print(f"beat_sense_errors = {sum(r['sense'] for r in results.values())}")


if __name__ == "__main__":
    try:
        main()
    except (pd.BenchError, measure.MeasureError) as error:
        print(f"beats: {error}", file=sys.stderr)
        sys.exit(1)
