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
    high = pd.ota_current(bench, pd.LOCK_DEG + SATURATION_DEG, hold_v, "imax")
    low = pd.ota_current(bench, pd.LOCK_DEG - SATURATION_DEG, hold_v, "imax")
    return 0.5 * (abs(high) + abs(low))


def loop_filter(bench):
    """R1, C1, C2 and R3 of the drawn filter from its AC run."""
    bench.run("filter", filter_deck(bench))
    return filter_values(complex_table(bench, "filter_open.txt"),
                         complex_table(bench, "filter_short.txt"))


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

    parameters = el_model.Parameters(
        band_hz=bands, kvco_hz_v=loop["kvco"], k_pd=loop["k_pd"], i_max=i_max,
        r1=r1, c1=c1, c2=c2, r3=r3, c_vctrl=loop["vctrl_cap"], vdd=bench.vdd,
        loop_delay=loop["delay"], pd_pole_hz=loop["pd_pole"], i_noise=i_noise,
        gate_follow=follow, gate_tau=tau, band_curves=curves)
    record.update(crossover_mhz=loop["crossover"] / 1e6, phase_margin_deg=loop["margin"],
                  extremes=loop["extremes"])
    return parameters, record


def proportional_step(i_max, r1):
    """I_max times R1, the step that R1 adds to Vctrl while the OTA output is limited, V."""
    step = i_max * r1
    if not math.isfinite(step) or step <= 0:
        raise measure.MeasureError(f"proportional step comes out {step!r}")
    return step
