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
