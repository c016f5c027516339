# ---------------------------------------------------------------------------
# el_spur.py   reference spur from detector edge and path errors
# ---------------------------------------------------------------------------

import cmath
import dataclasses
import math

import numpy as np

import el_model

HARMONICS = (1, 2, 3)
SIGNALS   = ("ref_i", "ref_q", "div_i", "div_q")


@dataclasses.dataclass
class Errors:
    duty_ref_i_pct: float = 0.0    # high time over the period, less 50%
    duty_ref_q_pct: float = 0.0
    duty_div_i_pct: float = 0.0
    duty_div_q_pct: float = 0.0
    quad_ref_deg: float = 0.0      # ref Q behind ref I, less 90 degrees
    quad_div_deg: float = 0.0      # div Q behind div I, less 90 degrees
    path_gain_pct: float = 0.0     # auxiliary path current over the main path's, less 1
    path_skew_ps: float = 0.0      # auxiliary path switching after the main path
    lag_offset_deg: float = 0.0    # detector and OTA offset, as extra div I lag at lock
    detector_div_i_pct: float = 0.0   # extra div I duty as the main cell's upper quad sees it
    detector_div_q_pct: float = 0.0   # extra div Q duty as the auxiliary cell's sees it

    def duty(self, signal):
        extra = getattr(self, f"detector_{signal}_pct", 0.0)
        return (getattr(self, f"duty_{signal}_pct") + extra) / 100.0


FIELDS = tuple(field.name for field in dataclasses.fields(Errors))
DETECTOR_FIELDS = ("detector_div_i_pct", "detector_div_q_pct")


# ---------------------------------------------------------------------------
# Detector current over one reference period
# ---------------------------------------------------------------------------

def centres(errors, lag_deg, tref):
    """Centre of the high phase of each input; ref I is centred at a quarter period."""
    quarter = tref / 4
    lag = lag_deg / 360 * tref
    return {
        "ref_i": quarter,
        "ref_q": 2 * quarter + errors.quad_ref_deg / 360 * tref,
        "div_i": quarter + lag,
        "div_q": 2 * quarter + lag + errors.quad_div_deg / 360 * tref,
    }


def level(t, centre, duty, tref):
    """1 while t lies within the high phase of a square of the given centre and duty."""
    offset = np.mod(np.asarray(t, float) - centre + tref / 2, tref) - tref / 2
    return (np.abs(offset) < (0.5 + duty) * tref / 2).astype(float)


def path_currents(k_pd, errors):
    """Main and auxiliary path currents; each steers +-I, so K_PD is 4I/pi for equal paths."""
    current = math.pi * k_pd / 4
    share = errors.path_gain_pct / 100.0
    return current * (1 - share / 2), current * (1 + share / 2)


def segments(errors, lag_deg, tref):
    """Edges of both paths' XOR outputs over one period, as sorted times from 0 to tref."""
    middle = centres(errors, lag_deg, tref)
    skew = errors.path_skew_ps * 1e-12
    times = [0.0, tref]
    for signal in SIGNALS:
        high = (0.5 + errors.duty(signal)) * tref
        shift = skew if signal.endswith("_q") else 0.0
        for edge in (middle[signal] - high / 2, middle[signal] + high / 2):
            times.append((edge + shift) % tref)
    return np.unique(np.clip(times, 0.0, tref))


def detector_current(t, errors, lag_deg, k_pd, tref):
    """Summed path current at times t, positive into the filter when div lags by over 90 degrees."""
    middle = centres(errors, lag_deg, tref)
    main, aux = path_currents(k_pd, errors)
    skew = errors.path_skew_ps * 1e-12
    t = np.asarray(t, float)

    def xor(first, second, delay):
        a = level(t - delay, middle[first], errors.duty(first), tref)
        b = level(t - delay, middle[second], errors.duty(second), tref)
        return 2 * np.abs(a - b) - 1

    return main * xor("ref_i", "div_i", 0.0) + aux * xor("ref_q", "div_q", skew)


def harmonics(errors, lag_deg, k_pd, tref, orders=HARMONICS):
    """Mean and complex peak phasors of the detector current, exact for its steps."""
    edges = segments(errors, lag_deg, tref)
    start, stop = edges[:-1], edges[1:]
    keep = stop - start > 0
    start, stop = start[keep], stop[keep]
    values = detector_current(0.5 * (start + stop), errors, lag_deg, k_pd, tref)
    mean = float(np.sum(values * (stop - start)) / tref)
    phasors = {}
    for k in orders:
        omega = 2 * math.pi * k / tref
        # 2/T times the integral of i(t) exp(-j omega t) over each flat step
        steps = (np.exp(-1j * omega * start) - np.exp(-1j * omega * stop)) / (1j * omega)
        phasors[k] = complex(2 * np.sum(values * steps) / tref)
    return mean, phasors


def balanced_lag(errors, k_pd, tref, low=45.0, high=135.0):
    """Lag of div I behind ref I at which the mean detector current is zero, degrees."""
    def mean(lag):
        return harmonics(errors, lag, k_pd, tref, orders=())[0]

    if not mean(low) < 0 < mean(high):
        raise ValueError("the mean detector current does not change sign between "
                         f"{low} and {high} degrees")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if mean(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def locked_lag(errors, k_pd, tref):
    """Lag at lock, the balanced lag moved by the offset."""
    return balanced_lag(errors, k_pd, tref) + errors.lag_offset_deg


# ---------------------------------------------------------------------------
# Ripple on Vctrl and the spur
# ---------------------------------------------------------------------------

def at_frequency(table, f, what):
    for frequency, value in table.items():
        if math.isclose(frequency, f, rel_tol=1e-6):
            return value
    raise ValueError(f"no {what} at {f / 1e6:.1f} MHz")


def detector_pole(p, f):
    return 1 / (1 + 1j * np.asarray(f, float) / p.pd_pole_hz)


def detector_response(p, f, response=None):
    """OTA output current at f per unit of detector current, the detector pole where none is measured."""
    if response is None:
        return complex(detector_pole(p, f))
    return complex(at_frequency(response, f, "detector and OTA response"))


def loaded_impedance(p, f, load):
    """Vctrl per unit of OTA output current with a complex load admittance on vctrl."""
    s = 2j * math.pi * f
    zero_branch = p.r1 + 1 / (s * p.c1)
    tuning_branch = p.r3 + 1 / load
    z_in = 1 / (s * p.c2 + 1 / zero_branch + 1 / tuning_branch)
    return z_in / (1 + p.r3 * load)


def filter_impedance(p, f, loads=None):
    """Filter impedance at f, with the measured tuning load at f where given."""
    if loads is None:
        return complex(el_model.filter_impedance(p, f))
    return loaded_impedance(p, f, at_frequency(loads, f, "tuning load"))


def ripple(errors, p, lag_deg=None, loads=None, response=None):
    """Peak Vctrl amplitude at k*fref, V, with the loop settled at lock.

    loads maps frequency to the admittance of the VCO tuning port; without
    it the port is the capacitance c_vctrl. response maps frequency to the
    measured detector and OTA response; without it the detector pole alone.
    """
    tref = 1 / p.fref
    if lag_deg is None:
        lag_deg = locked_lag(errors, p.k_pd, tref)
    _, phasors = harmonics(errors, lag_deg, p.k_pd, tref)
    amplitudes = {}
    for k, phasor in phasors.items():
        f = k * p.fref
        amplitudes[k] = float(abs(phasor * detector_response(p, f, response)
                                  * filter_impedance(p, f, loads)))
    return amplitudes


def spur_dbc(amplitudes, kvco_hz_v, fref):
    """Largest 20log10(Kvco*A_k/(2*k*fref)) over the harmonics k."""
    if not amplitudes or not kvco_hz_v > 0:
        raise ValueError("no ripple amplitudes or no Kvco")
    floor = 1e-15
    return max(20 * math.log10(kvco_hz_v * max(amplitude, floor) / (2 * k * fref))
               for k, amplitude in amplitudes.items())


def model_spur_dbc(errors, p, kvco_hz_v, loads=None, response=None):
    return spur_dbc(ripple(errors, p, loads=loads, response=response), kvco_hz_v, p.fref)


# ---------------------------------------------------------------------------
# Path mismatch from the measured current at 2fref
# ---------------------------------------------------------------------------

def complex_newton(model, measured, delta, rounds=3):
    """Two real unknowns, from zero, that make the complex model(a, b) meet measured."""
    first, second = 0.0, 0.0
    for _ in range(rounds):
        base = model(first, second)
        by_first = (model(first + delta, second) - base) / delta
        by_second = (model(first, second + delta) - base) / delta
        matrix = np.array([[by_first.real, by_second.real], [by_first.imag, by_second.imag]])
        miss = measured - base
        step = np.linalg.solve(matrix, [miss.real, miss.imag])
        first, second = first + step[0], second + step[1]
    return first, second


def fit_path_mismatch(errors, measured, p, lag_deg, response=None):
    """Path gain and skew that give the measured OTA current phasor at 2fref.

    measured is the complex peak phasor of the OTA output current, with the
    time origin at the ref I rising edge of the model. The other errors
    are held, and three Newton steps on the real and imaginary parts suffice.
    """
    tref = 1 / p.fref
    pole = detector_response(p, 2 * p.fref, response)
    if not cmath.isfinite(measured):
        raise ValueError("measured current phasor is not finite")

    def model(gain, skew):
        trial = dataclasses.replace(errors, path_gain_pct=gain, path_skew_ps=skew)
        return harmonics(trial, lag_deg, p.k_pd, tref, orders=(2,))[1][2] * pole

    gain, skew = complex_newton(model, measured, 0.1)
    fitted = dataclasses.replace(errors, path_gain_pct=float(gain), path_skew_ps=float(skew),
                                 lag_offset_deg=0.0)
    offset = lag_deg - balanced_lag(fitted, p.k_pd, tref)
    return dataclasses.replace(fitted, lag_offset_deg=float(offset))


def fit_detector_duty(errors, measured, p, lag_deg, response=None):
    """Detector-referred div I and div Q duty that give the measured OTA current at fref.

    Each cell's upper quad switches div on one pair while ref is high and
    on the other while it is low, so their offsets move the two div edges
    apart. The offsets of the lower pairs give fref current in the same
    two phases (ref I with div Q, ref Q with div I), so they are taken in.
    """
    tref = 1 / p.fref
    pole = detector_response(p, p.fref, response)
    if not cmath.isfinite(measured):
        raise ValueError("measured current phasor is not finite")

    def model(main, aux):
        trial = dataclasses.replace(errors, detector_div_i_pct=main, detector_div_q_pct=aux)
        return harmonics(trial, lag_deg, p.k_pd, tref, orders=(1,))[1][1] * pole

    main, aux = complex_newton(model, measured, 0.01)
    return dataclasses.replace(errors, detector_div_i_pct=float(main), detector_div_q_pct=float(aux))


def without_detector(errors):
    return dataclasses.replace(errors, **{name: 0.0 for name in DETECTOR_FIELDS})


# ---------------------------------------------------------------------------
# Monte-Carlo over the error spreads
# ---------------------------------------------------------------------------

def monte_carlo(centre, spreads, p, kvco_hz_v, samples, seed, loads=None, response=None):
    """Spur of each of samples draws, each error normal about centre with its own sigma."""
    generator = np.random.default_rng(seed)
    draws = {name: getattr(centre, name) + spreads.get(name, 0.0) * generator.standard_normal(samples)
             for name in FIELDS}
    spurs = np.empty(samples)
    for index in range(samples):
        errors = Errors(**{name: float(draws[name][index]) for name in FIELDS})
        spurs[index] = model_spur_dbc(errors, p, kvco_hz_v, loads, response)
    return spurs


def percentiles(spurs):
    spurs = np.asarray(spurs, float)
    if spurs.ndim != 1 or len(spurs) < 2 or not np.all(np.isfinite(spurs)):
        raise ValueError("spur samples are empty or garbled")
    return {"median": float(np.median(spurs)), "p95": float(np.percentile(spurs, 95)),
            "p99_7": float(np.percentile(spurs, 99.7)), "worst": float(np.max(spurs))}
