# ---------------------------------------------------------------------------
# spur.py   reference spur from the locked Vctrl ripple
# ---------------------------------------------------------------------------

import math
import sys

import numpy as np

import measure
import pd_common as pd

SEARCH_RUNS        = 6
SEARCH_TOLERANCE_A = 0.3e-6
# the phases of the detector gain runs, whose runs the search shares
FIRST_PHASES       = (pd.LOCK_DEG - 10.0, pd.LOCK_DEG + 10.0)
RIPPLE_SETTLE      = 5
RIPPLE_PERIODS     = 6
HARMONICS          = (1, 2, 3)


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def next_phase(points):
    """Secant step through the two (phase, current) pairs nearest zero, kept inside the bracket."""
    below = [p for p in points if p[1] < 0]
    above = [p for p in points if p[1] > 0]
    if not below or not above:
        raise measure.MeasureError("the OTA current does not change sign over the phases tried")
    low = max(below, key=lambda p: p[1])
    high = min(above, key=lambda p: p[1])
    first, second = sorted(points, key=lambda p: abs(p[1]))[:2]
    lowest, highest = sorted((low[0], high[0]))
    try:
        phase = pd.slope_and_zero(first[0], first[1], second[0], second[1])[1]
    except measure.MeasureError:
        phase = None
    if phase is None or not lowest < phase < highest:
        phase = pd.slope_and_zero(low[0], low[1], high[0], high[1])[1]
    return phase


def spur_dbc(amplitudes, kvco, fref=pd.FREF):
    """Largest 20log10(Kvco*A_k/(2*k*fref)) over the harmonics k, A_k in volts peak."""
    if not amplitudes or kvco <= 0:
        raise measure.MeasureError("no ripple amplitudes or no Kvco")
    levels = []
    for k, amplitude in amplitudes.items():
        if amplitude <= 0 or not math.isfinite(amplitude):
            raise measure.MeasureError(f"ripple at harmonic {k} is {amplitude}")
        levels.append(20 * math.log10(kvco * amplitude / (2 * k * fref)))
    return max(levels)


def ripple(t, v, start, periods, fref=pd.FREF):
    """Peak amplitudes at k*fref over whole periods, after removing the linear drift."""
    t = np.asarray(t, float)
    stop = start + periods / fref
    grid, samples = measure.resample(t, v, start, stop, periods * 400)
    trend = np.polyfit(grid - start, samples, 1)
    flat = np.asarray(v, float) - np.polyval(trend, t - start)
    return {k: measure.fourier_amplitude(t, flat, k * fref, start, periods) for k in HARMONICS}


def edge_count(t, v, level):
    return len(measure.crossings(t, v, level, "rise")) + len(measure.crossings(t, v, level, "fall"))


# ---------------------------------------------------------------------------
# Locked ripple deck
# ---------------------------------------------------------------------------

def ripple_deck(bench, phase_deg, band, hold_v, out_name="spur_ripple.txt", static_aux=False):
    stop = (RIPPLE_SETTLE + RIPPLE_PERIODS) * pd.TREF + pd.START_S
    lines = bench.preamble(f"locked ripple at {phase_deg:.3f} degrees",
                           pd.FRONT_CELLS + ["el_loop_filter"])
    lines.append(f".include {pd.STDCELLS}")
    lines += pd.drive_lines(phase_deg, stop)
    lines += pd.front_end_lines(bench, static_aux)
    lines += ["vammeter ota_out vf 0", "xfilter vf vctrl 0 el_loop_filter", pd.filter_route()]
    lines += pd.vctrl_load_lines(bench, band)
    # The loop is open here, so the filter starts at the hold level and the
    # searched phase keeps its mean current at zero.
    lines += [
        f".ic v(vf)={hold_v} v(xfilter.zero)={hold_v} v(vctrl)={hold_v}",
        ".save v(vctrl) i(vammeter) v(beatf) v(beatq)",
        ".control",
        *pd.vctrl_load_control(),
        f"tran 2p {stop:.6e} 0 10p",
        f"wrdata {out_name} v(vctrl) i(vammeter) v(beatf) v(beatq)",
        ".endc",
    ]
    return lines, stop


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def lock_phase(bench, hold_v, tag="kpd", static_aux=False):
    """Phase where the OTA current averages zero, with the current left there."""
    def current_at(phase):
        return pd.ota_current(bench, phase, hold_v, tag, static_aux)

    points = [(phase, current_at(phase)) for phase in FIRST_PHASES]
    phase = next_phase(points)
    for _ in range(SEARCH_RUNS - len(FIRST_PHASES)):
        current = current_at(phase)
        points.append((phase, current))
        if abs(current) < SEARCH_TOLERANCE_A:
            break
        phase = next_phase(points)
    phase, current = min(points, key=lambda p: abs(p[1]))
    if abs(current) > 10 * SEARCH_TOLERANCE_A:
        raise pd.BenchError(f"phase search ended {current * 1e6:.2f} uA from zero")
    return phase, current


def main():
    bench = pd.Bench()
    hold_v = bench.vdd / 2

    band, kvco, _ = pd.vco_gain(bench, hold_v)
    phase, current = lock_phase(bench, hold_v)

    lines, stop = ripple_deck(bench, phase, band, hold_v)
    bench.run("spur_ripple", lines)
    table = bench.table("spur_ripple.txt", ["vctrl", "i", "beatf", "beatq"])
    t = table["x"]
    start = min(stop, t[-1]) * (1 - 1e-9) - RIPPLE_PERIODS * pd.TREF
    amplitudes = ripple(t, table["vctrl"], start, RIPPLE_PERIODS)
    window = t >= start
    beat_edges = edge_count(t[window], table["beatf"][window], bench.vdd / 2) + \
        edge_count(t[window], table["beatq"][window], bench.vdd / 2)

    print(f"lock_phase_deg = {phase:.3f}")
    print(f"search_residual_ua = {current * 1e6:.3f}")
    print(f"a1_mv = {amplitudes[1] * 1e3:.4f}")
    print(f"a2_mv = {amplitudes[2] * 1e3:.4f}")
    print(f"a3_mv = {amplitudes[3] * 1e3:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"beat_edges_locked = {beat_edges}")
    print(f"spur_dbc = {spur_dbc(amplitudes, kvco):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (pd.BenchError, measure.MeasureError) as error:
        print(f"spur failed: {error}", file=sys.stderr)
        sys.exit(1)
