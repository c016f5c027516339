# ---------------------------------------------------------------------------
# el_params.py   phase-domain model parameters from block runs
# ---------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import el_model  # noqa: E402
import loop_ac  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import pd_common as pd  # noqa: E402

FILTER_LOW_HZ  = 10e3
FILTER_MID_HZ  = 1e6
FILTER_HIGH_HZ = 1e9
SATURATION_DEG = 70.0


# ---------------------------------------------------------------------------
# Loop filter
# ---------------------------------------------------------------------------

def filter_deck(bench):
    lines = bench.preamble("loop filter values", ["el_loop_filter"])
    lines += [
        "* vctrl open: Z at vf",
        "xopen vf_open vctrl_open 0 el_loop_filter",
        "iopen 0 vf_open dc 0 ac 1",
        "* vf grounded: Z at vctrl",
        "xshort vf_short vctrl_short 0 el_loop_filter",
        "vshort vf_short 0 0",
        "ishort 0 vctrl_short dc 0 ac 1",
        ".control",
        f"ac dec 1 {FILTER_LOW_HZ:g} {FILTER_HIGH_HZ:g}",
        "wrdata filter_open.txt real(v(vf_open)) imag(v(vf_open))",
        "wrdata filter_short.txt real(v(vctrl_short)) imag(v(vctrl_short))",
        ".endc",
    ]
    return lines


def filter_values(open_z, short_z, frequencies=(FILTER_LOW_HZ, FILTER_MID_HZ, FILTER_HIGH_HZ)):
    """R1, C1, C2 and R3 from the impedances at low, mid and high frequency."""
    low, _, high = (2 * math.pi * f for f in frequencies)
    admittance = 1 / open_z[2]
    r1 = 1 / admittance.real
    c2 = admittance.imag / high
    c1 = 1 / (low * abs(open_z[0].imag)) - c2
    r3 = short_z[1].real
    for name, value in (("R1", r1), ("C1", c1), ("C2", c2), ("R3", r3)):
        if not value > 0:
            raise measure.MeasureError(f"filter {name} comes out {value:.3e}")
    return r1, c1, c2, r3


def complex_table(bench, name):
    """Impedance at the low, mid and high frequencies from a decade sweep."""
    table = bench.table(name, ["re", "im"])
    values = []
    for target in (FILTER_LOW_HZ, FILTER_MID_HZ, FILTER_HIGH_HZ):
        index = int(np.argmin(np.abs(np.log(table["x"] / target))))
        if abs(table["x"][index] / target - 1) > 1e-3:
            raise measure.MeasureError(f"{name} has no point at {target:g} Hz")
        values.append(table["re"][index] + 1j * table["im"][index])
    return np.array(values)


# ---------------------------------------------------------------------------
# Band curves
# ---------------------------------------------------------------------------

def shifted_curves(curves, hold_hz, hold_v):
    """Curves moved in frequency so that each passes through its given hold frequency."""
    if len(hold_hz) != len(curves):
        raise measure.MeasureError(f"{len(hold_hz)} hold frequencies for {len(curves)} bands")
    moved = []
    for points, target in zip(curves, hold_hz):
        offset = float(target) - float(el_model.monotone_curve(points, hold_v))
        moved.append([(vctrl, frequency + offset) for vctrl, frequency in points])
    return moved


# ---------------------------------------------------------------------------
# OTA limit and loop filter from their block runs
# ---------------------------------------------------------------------------

def ota_limit(bench, hold_v):
    """Mean of the OTA's limited output currents with the phase 70 degrees off lock, A."""
    periods = (pd.LIMITED_SETTLE_PERIODS, pd.LIMITED_AVERAGE_PERIODS)
    high = pd.ota_current(bench, pd.LOCK_DEG + SATURATION_DEG, hold_v, "imax", periods=periods)
    low = pd.ota_current(bench, pd.LOCK_DEG - SATURATION_DEG, hold_v, "imax", periods=periods)
    return 0.5 * (abs(high) + abs(low))


def loop_filter(bench):
    """R1, C1, C2 and R3 of the drawn filter from its AC run."""
    bench.run("filter", filter_deck(bench))
    return filter_values(complex_table(bench, "filter_open.txt"),
                         complex_table(bench, "filter_short.txt"))


# ---------------------------------------------------------------------------
# Beat path
# ---------------------------------------------------------------------------

# The run holds div I a quarter cycle behind ref I, steps it to half a cycle,
# where the averages relax with their own time constant, and then lets it
# drift one whole cycle further at the beats bench's 47 MHz error. The drift
# gives each beat one rise and one fall.
BEAT_HOLD_CYCLES = 4
BEAT_STEP_CYCLES = 5
BEAT_DRIFT_RATE  = 5.875e6 / pd.FREF
BEAT_CELLS       = ["el_c2c", "el_qxor"]
BEAT_COLUMNS     = ["beatf", "beatq", "avg_f", "avg_q"]
BEATS            = (("beatf", "avg_f", 0.0), ("beatq", "avg_q", 0.25))


def beat_segments():
    """(start cycle, lag at start, lag per cycle) of each part of the run, with its end cycle.

    The step lies an eighth of a cycle off every edge of either phase.
    """
    step = BEAT_HOLD_CYCLES + 0.125
    drift = step + BEAT_STEP_CYCLES
    end = drift + 1.0 / BEAT_DRIFT_RATE
    return [(pd.START_S / pd.TREF, 0.25, 0.0), (step, 0.5, 0.0), (drift, 0.5, BEAT_DRIFT_RATE)], end


def lag_at(cycle, segments):
    """div I lag after ref I, in cycles, at a time in reference cycles."""
    begin, lag, rate = ([segment for segment in segments if segment[0] <= cycle] or segments[:1])[-1]
    return lag + rate * (cycle - begin)


def drifting_square_points(segments, end, high, low, offset=0.0):
    """PWL points of a 50% square at the reference, lagging ref I by the segments' lag plus offset."""
    period = pd.TREF
    half_edge = pd.EDGE_S / 2
    level = 0.5 * (high + low)
    points = [(0.0, level), (pd.START_S, level)]
    bounds = [segment[0] for segment in segments[1:]] + [end]
    for (begin, lag, rate), stop in zip(segments, bounds):
        # the square's own phase, t - lag - offset in cycles, rises at 1 - rate
        base = lag - rate * begin + offset
        times = [begin]
        first = math.floor(2 * (begin * (1 - rate) - base))
        for count in range(first, first + int(4 * (stop - begin)) + 4):
            time = (count / 2 + base) / (1 - rate)
            if begin < time < stop:
                times.append(time)
        for time in sorted(times):
            phase = (time + 1e-6) * (1 - rate) - base
            after = high if phase % 1.0 < 0.5 else low
            if after == level:
                continue
            seconds = time * period
            if points[-1][0] < seconds - half_edge:
                points.append((seconds - half_edge, level))
            points.append((seconds + half_edge, after))
            level = after
    points.append((end * period, level))
    return points


def beat_deck(bench, out_name):
    """Converters and detector with div held, stepped and drifting; saves the beats and their averages."""
    segments, end = beat_segments()
    stop = end * pd.TREF
    high = pd.SOURCE_CM + pd.SOURCE_SWING / 4
    low = pd.SOURCE_CM - pd.SOURCE_SWING / 4
    lines = bench.preamble("beat path, held, stepped and drifting", BEAT_CELLS)
    lines.append(f".include {pd.STDCELLS}")
    lines += pd.differential_source("ref_i", "in_ref_i_p", "in_ref_i_n", 0.0, stop)
    lines += pd.differential_source("ref_q", "in_ref_q_p", "in_ref_q_n", pd.TREF / 4, stop)
    for name, offset in (("div_i", 0.0), ("div_q", 0.25)):
        lines += [
            pd.pwl(f"v{name}_p", f"s{name}_p", drifting_square_points(segments, end, high, low, offset)),
            pd.pwl(f"v{name}_n", f"s{name}_n", drifting_square_points(segments, end, low, high, offset)),
            f"r{name}_p s{name}_p in_{name}_p {pd.SOURCE_OHM}",
            f"r{name}_n s{name}_n in_{name}_n {pd.SOURCE_OHM}",
        ]
    lines += pd.detector_lines(bench)
    lines += [
        # the beats bench's reltol, which moved no beat edge by 0.01 cycle
        ".option reltol=1e-3",
        ".save v(beatf) v(beatq) v(xqxor.avg_f) v(xqxor.avg_q)",
        f".tran 20p {stop:.6e} 0 50p",
        ".control",
        "run",
        f"wrdata {out_name} v(beatf) v(beatq) v(xqxor.avg_f) v(xqxor.avg_q)",
        ".endc",
    ]
    return lines


def relaxation_time(t, v, begin, period=pd.TREF):
    """Time constant of v relaxing after begin, from the means of its second to fourth cycles, s.

    The means of three equal windows of an exponential fall in a fixed
    ratio, whatever its start and end levels, and the first cycle, which
    holds the converters' delay, is left out.
    """
    means = []
    for index in (1, 2, 3):
        start = begin + index * period
        inside = (t >= start) & (t <= start + period)
        if np.count_nonzero(inside) < 4:
            raise measure.MeasureError("beat average has too few points after the step")
        means.append(float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0])))
    first, second = means[0] - means[1], means[1] - means[2]
    if first * second <= 0 or abs(second) >= abs(first):
        raise measure.MeasureError(f"beat average does not relax after the step: {means}")
    return period / math.log(first / second)


def ideal_duty(lag):
    """Share of time that a square and its copy lagging by lag cycles differ."""
    lag = lag % 1.0
    return 2 * min(lag, 1 - lag)


def beat_path_figures(table, vdd):
    """Time constant and thresholds of each beat, thresholds as XOR duties.

    A beat edge in the drift comes a time constant after the average's input
    passed the threshold, so each threshold is the duty at the lag one time
    constant before the edge. The duty folds in whatever the converters and
    pass gates do to short XOR pulses.
    """
    for name in ["x"] + BEAT_COLUMNS:
        if name not in table:
            raise measure.MeasureError(f"beat path run lacks {name}")
    t = table["x"]
    segments, end = beat_segments()
    if not len(t) or t[-1] < end * pd.TREF * (1 - 1e-6):
        raise measure.MeasureError("beat path run stopped early")
    step, drift = segments[1][0] * pd.TREF, segments[2][0] * pd.TREF
    figures = {}
    for beat, average, shift in BEATS:
        tau = relaxation_time(t, table[average], step)
        edges = {}
        for edge in ("rise", "fall"):
            times = measure.crossings(t, table[beat], vdd / 2, edge)
            times = times[times > drift]
            if len(times) != 1:
                raise measure.MeasureError(f"{beat} has {len(times)} {edge} edges in the drift, not one")
            cycle = times[0] / pd.TREF - tau / pd.TREF
            edges[edge] = ideal_duty(lag_at(cycle, segments) + shift)
        if not edges["fall"] < 0.5 < edges["rise"]:
            raise measure.MeasureError(f"{beat} thresholds {edges['fall']:.3f} and {edges['rise']:.3f} "
                                       "do not straddle the midline")
        figures[beat] = {"tau_s": tau, "high": edges["rise"], "low": edges["fall"]}
    return figures


def beat_path(bench):
    """Beat time constants and thresholds, BEATF then BEATQ, from their block run."""
    bench.run("beat_path", beat_deck(bench, "beat_path.txt"))
    figures = beat_path_figures(bench.table("beat_path.txt", BEAT_COLUMNS), bench.vdd)
    return tuple(tuple(float(figures[beat][key]) for beat, _, _ in BEATS) for key in ("tau_s", "high", "low"))


# ---------------------------------------------------------------------------
# Whole parameter set
# ---------------------------------------------------------------------------

def gate_relaxation(f, follow):
    """High-frequency share and time constant of the varactor gates' following."""
    f = np.asarray(f, float)
    follow = np.abs(np.asarray(follow))
    top = float(np.max(follow))
    if top <= 0:
        return 0.0, 1e-6
    # a first-order high pass is down 3 dB at its corner
    above = np.nonzero(follow >= top / math.sqrt(2))[0]
    if not len(above) or above[0] == 0:
        raise measure.MeasureError("the gate follow has no corner in the swept range")
    i = above[0]
    share = (top / math.sqrt(2) - follow[i - 1]) / (follow[i] - follow[i - 1])
    corner = math.exp(math.log(f[i - 1]) + share * (math.log(f[i]) - math.log(f[i - 1])))
    return top, 1 / (2 * math.pi * corner)


def extract(bench, bands=None, full=True):
    """Model parameters and a record of how each was found.

    bands, when given, are a run's own band frequencies at the hold voltage,
    and the measured curves are moved onto them. full=False leaves out the
    open loop at the Kvco extremes and the noise, which only the model bench
    reports.
    """
    hold_v = el_model.HOLD_FRACTION * bench.vdd
    record = {}

    loop = loop_ac.loop_parameters(bench, extremes=full)
    curves = loop["curves"]
    if bands is not None:
        curves = shifted_curves(curves, bands, hold_v)
    bands = el_model.hold_frequencies(curves, hold_v)
    i_max = ota_limit(bench, hold_v)
    r1, c1, c2, r3 = loop_filter(bench)
    follow, tau = gate_relaxation(loop["f"], loop["follow"])
    i_noise = noise.detector_noise(bench) if full else el_model.Parameters.i_noise
    beat_tau, beat_high, beat_low = beat_path(bench)

    parameters = el_model.Parameters(
        band_hz=bands, kvco_hz_v=loop["kvco"], k_pd=loop["k_pd"], i_max=i_max,
        r1=r1, c1=c1, c2=c2, r3=r3, c_vctrl=loop["vctrl_cap"], vdd=bench.vdd,
        loop_delay=loop["delay"], pd_pole_hz=loop["pd_pole"], i_noise=i_noise,
        gate_follow=follow, gate_tau=tau, band_curves=curves,
        beat_tau=beat_tau, beat_high=beat_high, beat_low=beat_low)
    record.update(crossover_mhz=loop["crossover"] / 1e6, phase_margin_deg=loop["margin"],
                  extremes=loop["extremes"])
    return parameters, record


def proportional_step(i_max, r1):
    """I_max times R1, the step that R1 adds to Vctrl while the OTA output is limited, V."""
    step = i_max * r1
    if not math.isfinite(step) or step <= 0:
        raise measure.MeasureError(f"proportional step comes out {step!r}")
    return step
