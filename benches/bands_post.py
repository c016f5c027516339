# ---------------------------------------------------------------------------
# bands_post.py   VCO band table, overlap, Kvco and pull range
# ---------------------------------------------------------------------------

import os
import pathlib
import sys

import numpy as np

import measure

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

import el_model  # noqa: E402

BANDS  = 8
TARGET = 2.4e9

# (nominal Vctrl, window start, window stop) as driven by bands.sp. Each window
# after the first starts 1.4 ns after its Vctrl step, and each holds at least
# two whole periods of each edge.
PLATEAUS = [
    (0.6,  3.5e-9,  5.0e-9),
    (0.2,  6.5e-9,  8.0e-9),
    (0.1,  9.5e-9, 11.0e-9),
    (1.0, 12.5e-9, 14.0e-9),
    (1.1, 15.5e-9, 17.0e-9),
]
COLUMNS = ["tank", "vctrl", "gate", "ivco"]

LOW_V  = 0.2
MID_V  = 0.6
HIGH_V = 1.0
PULL_LOW_V  = 0.1
PULL_HIGH_V = 1.1


# ---------------------------------------------------------------------------
# One band
# ---------------------------------------------------------------------------

def window_mean(t, v, start, stop):
    grid, samples = measure.resample(t, v, start, stop, 2000)
    return float(np.mean(samples))


def band_points(table, plateaus=PLATEAUS):
    """Effective Vctrl and frequency at each plateau, in plateau order."""
    points = []
    for _, start, stop in plateaus:
        # the varactor sees vctrl less the gate mean, so that is the control
        effective = table["vctrl"] - table["gate"]
        points.append(measure.swept_point(table["x"], table["tank"], effective, 0.0, start, stop))
    return points


def local_fit(points, vctrl):
    """Frequency and slope at vctrl from a quadratic through the three nearest points."""
    if len(points) < 3:
        raise measure.MeasureError("at least three points are needed")
    order = sorted(range(len(points)), key=lambda index: abs(points[index][0] - vctrl))
    x = np.array([points[index][0] for index in order[:3]])
    y = np.array([points[index][1] for index in order[:3]])
    if np.min(np.abs(np.diff(np.sort(x)))) < 1e-3:
        raise measure.MeasureError("control voltages too close to fit")
    coefficients = np.polyfit(x, y, 2)
    return float(np.polyval(coefficients, vctrl)), float(np.polyval(np.polyder(coefficients), vctrl))


# ---------------------------------------------------------------------------
# Figures across bands
# ---------------------------------------------------------------------------

def overlap_pct(low_edges, high_edges):
    """Smallest overlap of adjacent bands as a share of the narrower band, in %."""
    if len(low_edges) != len(high_edges) or len(low_edges) < 2:
        raise measure.MeasureError("band edges do not pair up")
    worst = None
    for band in range(len(low_edges) - 1):
        widths = [high_edges[band] - low_edges[band], high_edges[band + 1] - low_edges[band + 1]]
        if min(widths) <= 0:
            raise measure.MeasureError(f"band {band} or {band + 1} does not tune upwards")
        share = 100.0 * (high_edges[band] - low_edges[band + 1]) / min(widths)
        worst = share if worst is None else min(worst, share)
    return worst


def nearest_band(frequencies, target):
    return int(np.argmin(np.abs(np.asarray(frequencies) - target)))


def figures_for(points_by_band, hold):
    figures = {}
    low = [local_fit(points, LOW_V)[0] for points in points_by_band]
    high = [local_fit(points, HIGH_V)[0] for points in points_by_band]
    figures["f_low_ghz"] = low[0] / 1e9
    figures["f_high_ghz"] = high[-1] / 1e9
    figures["overlap_min_pct"] = overlap_pct(low, high)

    for band, points in enumerate(points_by_band):
        for vctrl in (LOW_V, MID_V, HIGH_V):
            slope = local_fit(points, vctrl)[1]
            figures[f"kvco_b{band}_v{round(vctrl * 10):02d}"] = slope / 1e6

    at_hold = [local_fit(points, hold)[0] for points in points_by_band]
    band = nearest_band(at_hold, TARGET)
    figures["hold_band"] = band
    figures["hold_ghz"] = at_hold[band] / 1e9
    figures["pull_up_mhz"] = (local_fit(points_by_band[band], PULL_HIGH_V)[0] - at_hold[band]) / 1e6
    figures["pull_down_mhz"] = (at_hold[band] - local_fit(points_by_band[band], PULL_LOW_V)[0]) / 1e6
    figures["step_max_mhz"] = float(np.max(np.diff(at_hold))) / 1e6
    return figures


# ---------------------------------------------------------------------------
# Table for the frequency plot
# ---------------------------------------------------------------------------

def write_table(path, points_by_band):
    with open(path, "w") as table:
        table.write("band,vctrl_v,frequency_ghz\n")
        for band, points in enumerate(points_by_band):
            for vctrl, frequency in sorted(points):
                table.write(f"{band},{vctrl:.4f},{frequency / 1e9:.5f}\n")


def band_figures(tables, hold, plateaus=PLATEAUS):
    """Points of each band and the band figures from one wrdata table per band."""
    points_by_band = [band_points(table, plateaus) for table in tables]
    figures = figures_for(points_by_band, hold)
    _, start, stop = plateaus[0]
    figures["vco_ma"] = max(window_mean(table["x"], table["ivco"], start, stop) for table in tables) * 1e3
    return points_by_band, figures


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    hold = el_model.HOLD_FRACTION * float(os.environ["SIGNOFF_VDD"])
    tables = [measure.load_table(folder / f"bands_b{band}.txt", COLUMNS) for band in range(BANDS)]
    points_by_band, figures = band_figures(tables, hold)
    write_table(folder / "bands_table.csv", points_by_band)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"bands_post: {error}", file=sys.stderr)
        sys.exit(1)
