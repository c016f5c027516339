# ---------------------------------------------------------------------------
# measure.py   waveform measurements shared by the command benches
# ---------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Tables written by ngspice wrdata
# ---------------------------------------------------------------------------

def load_table(path, columns):
    """Read an ngspice wrdata file as {name: array}; names pair with value columns."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    # wrdata repeats the scale before every vector
    if raw.shape[0] < 2 or raw.shape[1] != 2 * len(columns):
        raise MeasureError(f"{path}: {raw.shape} does not hold {len(columns)} vectors")
    table = {"x": raw[:, 0]}
    for index, name in enumerate(columns):
        table[name] = raw[:, 2 * index + 1]
    if not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path}: non-finite values")
    if np.any(np.diff(table["x"]) < 0):
        raise MeasureError(f"{path}: scale is not monotonic")
    return table


# ---------------------------------------------------------------------------
# Edges and frequency
# ---------------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Interpolated times where v crosses level on the given edge."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if edge == "rise":
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    share = -v[index] / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, level, start=None, stop=None):
    """Mean frequency from rising crossings between start and stop."""
    edges = crossings(t, v, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising edges to time")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def span_mean(t, v, start, stop):
    """Mean of the piecewise-linear record v over start..stop."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if stop <= start or start < t[0] or stop > t[-1]:
        raise MeasureError(f"span {start}..{stop} is outside the record {t[0]}..{t[-1]}")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    samples = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return float(area / (stop - start))


def swept_point(t, v, control, level, start, stop, least_periods=2):
    """Control mean and frequency of v over the same whole periods in start..stop.

    The rising and the falling crossings each give a span of whole periods, and
    the frequency and the control mean are taken over that span, so the pair
    stays on a linear curve while the control drifts. The two pairs are
    averaged. An offset of v moves each span but leaves it whole periods long.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    control = np.asarray(control, float)
    if t.ndim != 1 or t.shape != v.shape or t.shape != control.shape:
        raise MeasureError("time, signal and control differ in shape")
    if len(t) < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.isfinite(control))):
        raise MeasureError("record is empty or not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not increasing")
    if stop <= start or start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start}..{stop} is outside the record {t[0]}..{t[-1]}")

    edges = {}
    for edge in ("rise", "fall"):
        times = crossings(t, v, level, edge)
        edges[edge] = times[(times >= start) & (times <= stop)]
        if len(edges[edge]) < least_periods + 1:
            raise MeasureError(f"only {len(edges[edge])} {edge} crossings in {start}..{stop}")

    # rise and fall must alternate at an even pace, or the record is not one tone
    merged = np.sort(np.concatenate((edges["rise"], edges["fall"])))
    kinds = np.isin(merged, edges["rise"])
    if np.any(kinds[1:] == kinds[:-1]):
        raise MeasureError("rise and fall crossings do not alternate")
    periods = np.concatenate((np.diff(edges["rise"]), np.diff(edges["fall"])))
    if np.max(periods) > 1.25 * np.median(periods) or np.min(periods) < 0.8 * np.median(periods):
        raise MeasureError("periods are uneven")

    controls = []
    frequencies = []
    for times in edges.values():
        controls.append(span_mean(t, control, times[0], times[-1]))
        frequencies.append((len(times) - 1) / (times[-1] - times[0]))
    return float(np.mean(controls)), float(np.mean(frequencies))


def phase_lag_deg(t, lead, lag, level, period):
    """Mean delay of lag's rising edges after lead's, in degrees of period."""
    lead_edges = crossings(t, lead, level, "rise")
    lag_edges = crossings(t, lag, level, "rise")
    if len(lead_edges) < 2 or len(lag_edges) < 2:
        raise MeasureError("too few edges for a phase")
    delays = []
    for edge in lag_edges:
        before = lead_edges[lead_edges <= edge]
        if len(before):
            delays.append(edge - before[-1])
    if not delays:
        raise MeasureError("no lead edge before a lag edge")
    angles = 2 * np.pi * np.asarray(delays) / period
    mean = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    return math.degrees(mean) % 360.0


# ---------------------------------------------------------------------------
# Periodic averages and spectra
# ---------------------------------------------------------------------------

def resample(t, v, start, stop, points):
    # a window may end a rounding error past the record
    slack = 1e-9 * (stop - start)
    if stop <= start or t[0] > start + slack or t[-1] < stop - slack:
        raise MeasureError(f"window {start}..{stop} is outside the record {t[0]}..{t[-1]}")
    grid = np.linspace(start, stop, points, endpoint=False)
    return grid, np.interp(grid, t, v)


def fourier_amplitude(t, v, frequency_hz, start, periods, points_per_period=400):
    """Peak amplitude of the component at frequency_hz over whole periods from start."""
    if periods < 1:
        raise MeasureError("at least one period is needed")
    stop = start + periods / frequency_hz
    grid, samples = resample(t, v, start, stop, int(periods * points_per_period))
    phasor = np.mean(samples * np.exp(-2j * np.pi * frequency_hz * grid))
    return 2.0 * abs(phasor)


def cycle_means(t, v, period, start, stop):
    """Mean of v over each whole period from start to stop."""
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("no whole period in the window")
    means = []
    for cycle in range(count):
        grid, samples = resample(t, v, start + cycle * period, start + (cycle + 1) * period, 200)
        means.append(np.mean(samples))
    return np.asarray(means)


# ---------------------------------------------------------------------------
# Open loop
# ---------------------------------------------------------------------------

def loop_margins(f, gain):
    """Crossover frequency and phase margin of a complex open-loop gain."""
    f = np.asarray(f, float)
    gain = np.asarray(gain, complex)
    magnitude = np.abs(gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(below) != 1:
        raise MeasureError(f"{len(below)} unity-gain crossings")
    i = below[0]
    share = math.log(magnitude[i]) / (math.log(magnitude[i]) - math.log(magnitude[i + 1]))
    crossover = math.exp(math.log(f[i]) + share * (math.log(f[i + 1]) - math.log(f[i])))
    phase = np.unwrap(np.angle(gain))
    phase_at = phase[i] + share * (phase[i + 1] - phase[i])
    margin = 180.0 + math.degrees(phase_at)
    # unwrap starts from the first point, so bring the margin into (-180, 180]
    margin = (margin + 180.0) % 360.0 - 180.0
    return crossover, margin
