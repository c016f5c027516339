# ---------------------------------------------------------------------------
# spur.py   reference spur from the locked Vctrl ripple
# ---------------------------------------------------------------------------

import dataclasses
import itertools
import json
import math
import os
import pathlib
import re
import sys

import numpy as np

import bands_post
import loop_ac
import measure
import pd_common as pd

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

import el_model  # noqa: E402
import el_params  # noqa: E402
import el_spur  # noqa: E402

SEARCH_RUNS        = 4
SEARCH_TOLERANCE_A = 0.3e-6
# first step only, near the slope at lock at tt (707 uA/rad, search of the spur bench)
SEARCH_SLOPE_A_DEG = 12.3e-6
SEARCH_STEP_DEG    = 0.5
# near lock the OTA current settles as within 10 degrees of it
SEARCH_PERIODS     = (pd.GAIN_SETTLE_PERIODS, pd.GAIN_AVERAGE_PERIODS)
TARGETS_HZ         = (2.32e9, 2.40e9, 2.48e9)
RIPPLE_SETTLE      = 5
RIPPLE_PERIODS     = 5
HARMONICS          = (1, 2, 3)
CONVERTERS         = ("ref_i", "ref_q", "div_i", "div_q")
# ref Q source delay in degrees, set in the environment by make spur-quad
REF_Q_SKEW         = "SIGNOFF_REF_Q_SKEW_DEG"
# Kvco from 17 to 20 ns came within 0.1 MHz/V of its value from 20 to 25 ns
# (spur bench at tt, at ff_cold and in two mismatch samples)
KVCO_RUN_S         = 20e-9
KVCO_WINDOW_S      = 3e-9
KVCO_TRAN          = re.compile(r"^(tran\s+\S+\s+)(\S+)(.*)$")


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
    """Peak amplitudes at k*fref over whole periods, fitted together with a linear drift.

    A drift removed on its own first would take part of the fundamental
    with it (about 0.6/periods**2 of it) and leave the rest in the higher
    harmonics, so the drift and the harmonics are fitted at once.
    """
    stop = start + periods / fref
    grid, samples = measure.resample(t, v, start, stop, periods * 400)
    angle = 2 * np.pi * fref * (grid - start)
    columns = [np.ones_like(grid), (grid - start) * fref]
    for k in HARMONICS:
        columns += [np.cos(k * angle), np.sin(k * angle)]
    fitted = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)[0]
    return {k: float(math.hypot(*fitted[2 * index + 2:2 * index + 4]))
            for index, k in enumerate(HARMONICS)}


def edge_count(t, v, level):
    return len(measure.crossings(t, v, level, "rise")) + len(measure.crossings(t, v, level, "fall"))


def operating_candidates(curves, hold_v, targets=TARGETS_HZ):
    """Every operating point at which the loop can settle for the targets."""
    return loop_ac.operating_points(curves, hold_v, targets)[0]


def worst_point(points, impedances):
    """Point of largest Kvco times filter impedance at fref, the ripple's gain from current to spur."""
    if not points or len(points) != len(impedances):
        raise measure.MeasureError("operating points and impedances do not pair up")
    weights = [point["kvco"] * abs(impedance) for point, impedance in zip(points, impedances)]
    if not all(math.isfinite(weight) and weight > 0 for weight in weights):
        raise measure.MeasureError("an operating point has no positive Kvco or impedance")
    return points[int(np.argmax(weights))]


def square_timing(t, v, start, stop, period):
    """Centre of the high phase, modulo period, and duty of a square between start and stop."""
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    rises = rises[(rises >= start) & (rises < stop)]
    highs, middles = [], []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) and later[0] <= stop:
            highs.append(later[0] - rise)
            middles.append(rise + 0.5 * highs[-1])
    if len(highs) < 2:
        raise measure.MeasureError("too few whole high phases to time")
    if max(highs) >= period:
        raise measure.MeasureError("a high phase lasts a whole period")
    angles = 2 * np.pi * np.asarray(middles) / period
    centre = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles))) % (2 * math.pi)
    return centre / (2 * math.pi) * period, float(np.mean(highs)) / period


def wrapped_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def edge_errors(t, signals, start, stop, period=pd.TREF):
    """Converter duty and quadrature errors, div I lag and the model's time origin.

    signals holds the differential output of each converter. The model puts
    the centre of the ref I high phase at a quarter period.
    """
    timing = {name: square_timing(t, signals[name], start, stop, period) for name in CONVERTERS}

    def behind(lead, lag):
        return wrapped_deg((timing[lag][0] - timing[lead][0]) / period * 360.0)

    errors = el_spur.Errors(
        **{f"duty_{name}_pct": 100.0 * (timing[name][1] - 0.5) for name in CONVERTERS},
        quad_ref_deg=behind("ref_i", "ref_q") - 90.0,
        quad_div_deg=behind("div_i", "div_q") - 90.0)
    lag = behind("ref_i", "div_i") % 360.0
    origin = timing["ref_i"][0] - period / 4
    return errors, lag, origin


def current_phasor(t, i, k, origin, start, periods, fref=pd.FREF):
    """Complex peak phasor of i at k*fref, time measured from origin."""
    stop = start + periods / fref
    grid, samples = measure.resample(t, i, start, stop, periods * 400)
    return complex(2.0 * np.mean(samples * np.exp(-2j * np.pi * k * fref * (grid - origin))))


# ---------------------------------------------------------------------------
# Locked ripple deck
# ---------------------------------------------------------------------------

def ripple_deck(bench, phase_deg, band, hold_v, out_name="spur_ripple.txt", static_aux=False,
                ref_q_skew_deg=0.0):
    stop = (RIPPLE_SETTLE + RIPPLE_PERIODS) * pd.TREF + pd.START_S
    lines = bench.preamble(f"locked ripple at {phase_deg:.3f} degrees",
                           pd.FRONT_CELLS + ["el_loop_filter"])
    lines.append(f".include {pd.STDCELLS}")
    lines += pd.drive_lines(phase_deg, stop, ref_q_skew_deg)
    lines += pd.front_end_lines(bench, static_aux)
    lines += ["vammeter ota_out vf 0", "xfilter vf vctrl 0 el_loop_filter", pd.filter_route()]
    lines += pd.vctrl_load_lines(bench, band)
    # The loop is open here, so the filter starts at the hold level and the
    # searched phase keeps its mean current at zero.
    lines += [
        f".ic v(vf)={hold_v} v(xfilter.zero)={hold_v} v(vctrl)={hold_v}",
        ".save v(vctrl) i(vammeter) v(beatf) v(beatq) "
        + " ".join(f"v({net})" for net in pd.CONVERTER_OUTPUTS),
        ".control",
        *pd.vctrl_load_control(),
        f"tran 2p {stop:.6e} 0 10p",
        f"wrdata {out_name} v(vctrl) i(vammeter) v(beatf) v(beatq)",
        f"wrdata {edges_name(out_name)} "
        + " ".join(f"v({name})-v({name}b)" for name in CONVERTERS),
        ".endc",
    ]
    return lines, stop


def locked_figures(table, edges, stop, parameters, kvco, load, response, periods=RIPPLE_PERIODS):
    """Ripple, spur, converter errors and model fits over the last periods of a ripple run."""
    t = table["x"]
    start = min(stop, t[-1]) * (1 - 1e-9) - periods * pd.TREF
    amplitudes = ripple(t, table["vctrl"], start, periods)

    # Converter errors come from this run's edges and path mismatch from the
    # OTA current at 2fref, which the model then predicts from. The full
    # model also takes the detector's own offsets from the current at fref.
    # The OTA rolls off well below the detector pole, so the measured
    # detector and OTA response stands in for the pole.
    errors, lag, origin = edge_errors(edges["x"], edges, start, start + periods * pd.TREF)
    at_fref, at_2fref = (current_phasor(t, table["i"], k, origin, start, periods) for k in (1, 2))
    predicted = el_spur.fit_path_mismatch(errors, at_2fref, parameters, lag, response)
    full = predicted
    for _ in range(2):
        full = el_spur.fit_detector_duty(full, at_fref, parameters, lag, response)
        full = el_spur.fit_path_mismatch(full, at_2fref, parameters, lag, response)
    modelled = el_spur.ripple(predicted, parameters, loads=load, response=response)
    full_ripple = el_spur.ripple(full, parameters, loads=load, response=response)
    return {"start": start, "amplitudes": amplitudes, "errors": full, "lag": lag,
            "modelled": modelled, "full_ripple": full_ripple,
            "spur_dbc": spur_dbc(amplitudes, kvco),
            "spur_model_dbc": el_spur.spur_dbc(modelled, kvco, pd.FREF),
            "spur_model_full_dbc": el_spur.spur_dbc(full_ripple, kvco, pd.FREF)}


def edges_name(out_name):
    return out_name.replace(".txt", "_edges.txt")


def load_deck(bench, band, vctrl, out_name):
    """VCO tuning port at vctrl, for its admittance at fref, 2fref and 3fref."""
    lines = bench.preamble("VCO tuning port at the reference harmonics", ["el_vco"])
    lines += pd.vctrl_load_lines(bench, band)
    lines += [
        f"vprobe vctrl 0 dc {vctrl} ac 1",
        ".control",
        *pd.vctrl_load_control(),
        f"ac lin {len(HARMONICS)} {pd.FREF:g} {HARMONICS[-1] * pd.FREF:g}",
        f"wrdata {out_name} real(i(vprobe)) imag(i(vprobe))",
        ".endc",
    ]
    return lines


def admittances(table):
    """Load admittance of the tuning port at each frequency of a probe table."""
    # the probe's current flows into its positive node, so the load draws its negative
    loads = {float(f): -complex(re, im) for f, re, im in zip(table["x"], table["re"], table["im"])}
    if len(loads) != len(HARMONICS) or not all(load.imag > 0 for load in loads.values()):
        raise measure.MeasureError("the tuning port is not a capacitive load at every harmonic")
    return loads


def detector_transfer(table, frequencies):
    """OTA output current per unit of its low-frequency value at each frequency.

    table is the short-circuit AC of the detector and OTA (loop_ac). The
    magnitude is taken log-linear and the phase linear in log frequency.
    """
    f = np.asarray(table["x"], float)
    response = np.asarray(table["re"], float) + 1j * np.asarray(table["im"], float)
    if len(f) < 2 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(response)) \
            or np.any(response == 0):
        raise measure.MeasureError("detector and OTA response is empty or garbled")
    if f[0] > 0.01 * min(frequencies) or f[-1] < max(frequencies):
        raise measure.MeasureError("detector and OTA response does not span the harmonics")
    response = response / response[0]
    magnitude = np.interp(np.log(frequencies), np.log(f), np.log(np.abs(response)))
    phase = np.interp(np.log(frequencies), np.log(f), np.unwrap(np.angle(response)))
    return {float(k): complex(np.exp(m + 1j * a)) for k, m, a in zip(frequencies, magnitude, phase)}


def tuning_loads(bench, point):
    name = f"spur_load_b{point['band']}_{point['target'] / 1e6:.0f}"
    bench.run(name, load_deck(bench, point["band"], point["vctrl"], f"{name}.txt"))
    return admittances(bench.table(f"{name}.txt", ["re", "im"]))


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def next_guess(points, slope_a_deg, least_deg=0.0):
    """Next phase: the bracketing secant once the current has changed sign, else a slope step.

    Without a sign change, two points give their own secant and one point
    steps by the given slope in A/deg, by at least least_deg.
    """
    if any(p[1] < 0 for p in points) and any(p[1] > 0 for p in points):
        return next_phase(points)
    if len(points) >= 2:
        first, second = sorted(points, key=lambda p: abs(p[1]))[:2]
        slope_rad, zero = pd.slope_and_zero(first[0], first[1], second[0], second[1])
        if slope_rad > 0:
            return zero
    phase, current = min(points, key=lambda p: abs(p[1]))
    if not slope_a_deg > 0:
        raise measure.MeasureError("the detector slope is not positive")
    return phase - math.copysign(max(abs(current) / slope_a_deg, least_deg), current)


def local_gain(points, least_deg=SEARCH_STEP_DEG):
    """K_PD in A/rad from the two search points nearest zero current at least least_deg apart.

    Two points closer than that would divide the averaging noise of the
    current by a small phase step.
    """
    pairs = [pair for pair in itertools.combinations(points, 2)
             if abs(pair[0][0] - pair[1][0]) >= 0.999 * least_deg]
    if not pairs:
        raise measure.MeasureError("no two search points span a slope")
    first, second = min(pairs, key=lambda pair: abs(pair[0][1]) + abs(pair[1][1]))
    slope = pd.slope_and_zero(first[0], first[1], second[0], second[1])[0]
    if not slope > 0:
        raise measure.MeasureError(f"K_PD {slope:.3e} A/rad is not positive")
    return slope


def search(bench, vctrl, phase, slope_a_deg, least_deg, least_runs, tag, static_aux,
           ref_q_skew_deg):
    """Phases tried until the OTA current, held at vctrl, averages within the tolerance of zero."""
    points = []
    for _ in range(SEARCH_RUNS):
        current = pd.ota_current(bench, phase, vctrl, tag, static_aux, ref_q_skew_deg,
                                 periods=SEARCH_PERIODS)
        points.append((phase, current))
        if len(points) >= least_runs and min(abs(p[1]) for p in points) < SEARCH_TOLERANCE_A:
            break
        phase = next_guess(points, slope_a_deg, least_deg)
    phase, current = min(points, key=lambda p: abs(p[1]))
    if abs(current) > 10 * SEARCH_TOLERANCE_A:
        raise pd.BenchError(f"phase search ended {current * 1e6:.2f} uA from zero")
    return phase, current, points


def lock_phase(bench, vctrl, guess_deg, slope_a_rad, tag="locked", static_aux=False,
               ref_q_skew_deg=0.0):
    """Locked phase from a guess and slope of detector gain runs, with the residual current."""
    return search(bench, vctrl, guess_deg, slope_a_rad * math.pi / 180.0, 0.0, 1, tag,
                  static_aux, ref_q_skew_deg)


def lock_and_gain(bench, vctrl, start_deg, ref_q_skew_deg=0.0):
    """Locked phase, residual current, K_PD at lock and the points, with no detector gain run.

    The first step takes the nominal slope and at least SEARCH_STEP_DEG,
    and the search runs at least twice, so its own points give K_PD.
    """
    phase, current, points = search(bench, vctrl, start_deg, SEARCH_SLOPE_A_DEG,
                                    SEARCH_STEP_DEG, 2, "locked", False, ref_q_skew_deg)
    return phase, current, local_gain(points), points


def filter_parameters(bench, curves, hold_v):
    """Model parameters with the drawn filter and the band frequencies at hold_v.

    K_PD, Kvco, the tuning capacitance and the pole follow from the later runs.
    """
    r1, c1, c2, r3 = el_params.loop_filter(bench)
    band_hz = [bands_post.local_fit(points, hold_v)[0] for points in curves]
    return el_model.Parameters(band_hz=band_hz, kvco_hz_v=math.nan, k_pd=math.nan, i_max=1.0,
                               r1=r1, c1=c1, c2=c2, r3=r3, vdd=bench.vdd)


def kvco_at(bench, band, vctrl, step=pd.VCO_STEP_V):
    """Kvco in Hz/V from two VCO points around vctrl, run for KVCO_RUN_S only."""
    lines = pd.vco_deck(bench, [(band, vctrl - step), (band, vctrl + step)], "vco_kvco.txt")
    runs = [index for index, line in enumerate(lines) if KVCO_TRAN.match(line)]
    if len(runs) != 1:
        raise pd.BenchError("the VCO deck has no single tran line to shorten")
    lines[runs[0]] = KVCO_TRAN.sub(lambda match: f"{match[1]}{KVCO_RUN_S:.3e}{match[3]}",
                                   lines[runs[0]])
    bench.run("vco_kvco", lines)
    table = bench.table("vco_kvco.txt", ["low", "high"])
    start = table["x"][-1] - KVCO_WINDOW_S
    if start < KVCO_RUN_S - 2 * KVCO_WINDOW_S:
        raise measure.MeasureError("the VCO run ended early")
    low, high = (measure.frequency(table["x"], table[name], 0.0, start) for name in ("low", "high"))
    kvco = (high - low) / (2 * step)
    if kvco <= 0:
        raise pd.BenchError(f"Kvco {kvco:.3e} Hz/V is not positive")
    return kvco


def main():
    # The spur is the largest Kvco A_k / (2 k fref). A_k is the detector
    # current at k fref through the filter into the varactor load, and that
    # current hardly moves with Vctrl while the load does (A_1 at tt fell
    # from 0.139 to 0.117 mV between 0.6 and 0.33 V, mostly in the filter
    # impedance). The worst point is therefore the one of largest Kvco times
    # the loaded filter impedance at fref, taken over every band that the
    # search can accept at 2.32, 2.40 and 2.48 GHz at the Vctrl where the
    # loop settles. The search and the ripple run at that point.
    #
    # A run, and so every mismatch sample at its own models, rests on these
    # decks alone: the band curves, the filter AC, the tuning port at each
    # candidate, the short-circuit AC of detector and OTA, Kvco, the phase
    # search and the ripple run. K_PD is the slope of the search's own points
    # near lock, so the detector gain and loop delay decks of loop_ac are not
    # run.
    bench = pd.Bench()
    hold_v = el_model.HOLD_FRACTION * bench.vdd
    skew_deg = float(os.environ.get(REF_Q_SKEW, "0") or 0)

    # operating point
    curves = pd.band_curves(bench)
    parameters = filter_parameters(bench, curves, hold_v)
    points = operating_candidates(curves, hold_v)
    loads = [tuning_loads(bench, point) for point in points]
    impedances = [el_spur.filter_impedance(parameters, pd.FREF, load) for load in loads]
    point = worst_point(points, impedances)
    steepest = loop_ac.kvco_extremes(points)[1]
    load = loads[points.index(point)]
    parameters.kvco_hz_v = point["kvco"]
    at_fref = min(load, key=lambda f: abs(f - pd.FREF))
    parameters.c_vctrl = load[at_fref].imag / (2 * math.pi * at_fref)

    band, vctrl = point["band"], point["vctrl"]
    kvco = kvco_at(bench, band, vctrl)

    # detector and OTA response
    # The model takes the response itself, so the pole in the record is the
    # response's own -3 dB point rather than the detector's alone.
    harmonics = [k * pd.FREF for k in HARMONICS]
    bench.run("loop_ac_short", loop_ac.ac_deck(bench, band, vctrl, shorted=True))
    short = bench.table("loop_ac_short.txt", ["re", "im"])
    response = detector_transfer(short, harmonics)
    parameters.pd_pole_hz = loop_ac.pole_frequency(short["x"], short["re"] + 1j * short["im"])

    # locked phase and K_PD
    phase, current, k_pd, searched = lock_and_gain(bench, vctrl, pd.LOCK_DEG + skew_deg / 2,
                                                   skew_deg)
    parameters.k_pd = k_pd
    runs = len(searched)

    # locked ripple
    lines, stop = ripple_deck(bench, phase, band, vctrl, ref_q_skew_deg=skew_deg)
    bench.run("spur_ripple", lines)
    table = bench.table("spur_ripple.txt", ["vctrl", "i", "beatf", "beatq"])
    edges = bench.table(edges_name("spur_ripple.txt"), list(CONVERTERS))
    found = locked_figures(table, edges, stop, parameters, kvco, load, response)
    amplitudes, full, lag = found["amplitudes"], found["errors"], found["lag"]
    modelled, full_ripple = found["modelled"], found["full_ripple"]
    model_spur, full_spur = found["spur_model_dbc"], found["spur_model_full_dbc"]
    measured_spur = found["spur_dbc"]
    window = table["x"] >= found["start"]
    beat_edges = edge_count(table["x"][window], table["beatf"][window], bench.vdd / 2) + \
        edge_count(table["x"][window], table["beatq"][window], bench.vdd / 2)

    record = {"parameters": dataclasses.asdict(parameters), "kvco_hz_v": kvco,
              "loads": {f"{f:.6g}": [y.real, y.imag] for f, y in load.items()},
              "response": {f"{f:.6g}": [r.real, r.imag] for f, r in response.items()},
              "errors": dataclasses.asdict(full), "spur_dbc": measured_spur,
              "spur_model_dbc": model_spur, "spur_model_full_dbc": full_spur}
    (bench.folder / "spur_model.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"spur_band = {band}")
    print(f"spur_target_ghz = {point['target'] / 1e9:.3f}")
    print(f"spur_vctrl_v = {vctrl:.3f}")
    print(f"filter_z_fref_ohm = {abs(impedances[points.index(point)]):.1f}")
    print(f"kvco_max_band = {steepest['band']}")
    print(f"kvco_max_target_ghz = {steepest['target'] / 1e9:.3f}")
    print(f"kvco_max_curve_mhz_v = {steepest['kvco'] / 1e6:.1f}")
    print(f"kvco_max_filter_z_fref_ohm = {abs(impedances[points.index(steepest)]):.1f}")
    if skew_deg:
        print(f"ref_q_skew_deg = {skew_deg:.2f}")
    print(f"lock_phase_deg = {phase:.3f}")
    print(f"search_residual_ua = {current * 1e6:.3f}")
    print(f"search_runs = {runs}")
    print(f"k_pd_ua_rad = {k_pd * 1e6:.1f}")
    print(f"a1_mv = {amplitudes[1] * 1e3:.4f}")
    print(f"a2_mv = {amplitudes[2] * 1e3:.4f}")
    print(f"a3_mv = {amplitudes[3] * 1e3:.4f}")
    print(f"kvco_curve_mhz_v = {point['kvco'] / 1e6:.1f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"beat_edges_locked = {beat_edges}")
    for name in el_spur.FIELDS:
        print(f"{name} = {getattr(full, name):.4f}")
    print(f"div_lag_deg = {lag:.3f}")
    for k in HARMONICS:
        print(f"a{k}_model_mv = {modelled[k] * 1e3:.4f}")
    for k in HARMONICS:
        print(f"a{k}_model_full_mv = {full_ripple[k] * 1e3:.4f}")
    print(f"spur_model_dbc = {model_spur:.2f}")
    print(f"spur_model_full_dbc = {full_spur:.2f}")
    print(f"spur_dbc = {measured_spur:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (pd.BenchError, measure.MeasureError, ValueError, np.linalg.LinAlgError) as error:
        print(f"spur failed: {error}", file=sys.stderr)
        sys.exit(1)
