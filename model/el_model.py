# ---------------------------------------------------------------------------
# el_model.py   phase-domain model of the loop and band search
# ---------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

BOLTZMANN    = 1.380649e-23
# hold voltage over vdd, where pulling a band up and down cost about the same Vctrl
HOLD_FRACTION = 0.4


@dataclasses.dataclass
class Parameters:
    band_hz: list             # VCO frequency of each band at the hold voltage
    kvco_hz_v: float          # tuning gain near the locked point, for the linear loop
    k_pd: float               # detector and OTA gain, A/rad
    i_max: float              # OTA output saturation, A
    r1: float = 1.5e3
    c1: float = 35e-12
    c2: float = 10e-15
    r3: float = 100.0
    c_vctrl: float = 2.1e-12
    vdd: float = 1.2
    fref: float = 300e6
    divide: int = 8
    release_deg: float = 90.0      # div I phase after ref I at divider release
    loop_delay: float = 0.0        # dividers, converters and XOR, s
    pd_pole_hz: float = 150e6
    i_noise: float = 250e-12       # detector and OTA noise current, A/rtHz
    vco_q: float = 12.0
    vco_swing: float = 0.8         # differential peak, V
    tank_r: float = 362.0          # parallel tank resistance, ohm (Q 12 at 2 nH)
    noise_factor: float = 4.0
    gate_follow: float = 0.0       # share of a fast vctrl step that the varactor gates follow
    gate_tau: float = 150e-9       # relaxation of the varactor gate bias, s
    band_curves: list = None       # per band, (effective Vctrl, Hz) points; linear Kvco when None
    # beat path, BEATF then BEATQ, thresholds as XOR duties (beat path run at tt)
    beat_tau: tuple = (5.61e-9, 6.24e-9)
    beat_high: tuple = (0.767, 0.763)
    beat_low: tuple = (0.243, 0.245)

    @property
    def v_hold(self):
        return HOLD_FRACTION * self.vdd

    def frequency(self, bands, tuning_v):
        """VCO frequency of each band at its effective Vctrl."""
        bands = np.asarray(bands, int)
        tuning_v = np.asarray(tuning_v, float)
        if self.band_curves is None:
            return np.asarray(self.band_hz, float)[bands] + self.kvco_hz_v * (tuning_v - self.v_hold)
        table = curve_table(self.band_curves)
        position = np.clip((tuning_v - CURVE_LOW_V) / CURVE_STEP_V, 0, CURVE_POINTS - 1.001)
        index = position.astype(int)
        share = position - index
        return table[bands, index] * (1 - share) + table[bands, index + 1] * share


# ---------------------------------------------------------------------------
# Band curves
# ---------------------------------------------------------------------------

CURVE_LOW_V  = -0.6
CURVE_HIGH_V = 1.8
CURVE_STEP_V = 2e-3
CURVE_POINTS = int(round((CURVE_HIGH_V - CURVE_LOW_V) / CURVE_STEP_V)) + 1
_curve_cache = {}


def monotone_curve(points, v):
    """Frequency at v through measured (Vctrl, Hz) points, monotone cubic between them.

    Outside the points the end slopes carry on in a straight line.
    """
    points = sorted((float(x), float(y)) for x, y in points)
    x = np.array([point[0] for point in points])
    y = np.array([point[1] for point in points])
    if len(x) < 3 or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise ValueError("a band curve needs at least three finite points")
    if np.any(np.diff(x) <= 0):
        raise ValueError("band curve points share a control voltage")
    slopes = np.diff(y) / np.diff(x)
    if np.any(slopes <= 0):
        raise ValueError("band curve does not rise with Vctrl")

    # Fritsch-Carlson tangents
    h = np.diff(x)
    tangent = np.zeros(len(x))
    for k in range(1, len(x) - 1):
        w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
        tangent[k] = (w1 + w2) / (w1 / slopes[k - 1] + w2 / slopes[k])
    tangent[0] = max(((2 * h[0] + h[1]) * slopes[0] - h[0] * slopes[1]) / (h[0] + h[1]), 0.0)
    tangent[-1] = max(((2 * h[-1] + h[-2]) * slopes[-1] - h[-1] * slopes[-2]) / (h[-1] + h[-2]), 0.0)
    # a flat end would let the model pull without limit, so keep the end slope positive
    tangent[0] = tangent[0] if tangent[0] > 0 else slopes[0]
    tangent[-1] = tangent[-1] if tangent[-1] > 0 else slopes[-1]

    v = np.asarray(v, float)
    k = np.clip(np.searchsorted(x, v) - 1, 0, len(x) - 2)
    t = np.clip((v - x[k]) / h[k], 0.0, 1.0)
    inside = (y[k] * (2 * t ** 3 - 3 * t ** 2 + 1) + h[k] * tangent[k] * (t ** 3 - 2 * t ** 2 + t)
              + y[k + 1] * (-2 * t ** 3 + 3 * t ** 2) + h[k] * tangent[k + 1] * (t ** 3 - t ** 2))
    below = y[0] + tangent[0] * (v - x[0])
    above = y[-1] + tangent[-1] * (v - x[-1])
    return np.where(v < x[0], below, np.where(v > x[-1], above, inside))


def curve_table(band_curves):
    key = tuple(tuple(map(tuple, points)) for points in band_curves)
    if key not in _curve_cache:
        grid = CURVE_LOW_V + CURVE_STEP_V * np.arange(CURVE_POINTS)
        _curve_cache.clear()
        _curve_cache[key] = np.array([monotone_curve(points, grid) for points in band_curves])
    return _curve_cache[key]


def hold_frequencies(band_curves, hold_v):
    """Frequency of each band at the hold voltage."""
    return [float(monotone_curve(points, hold_v)) for points in band_curves]


# ---------------------------------------------------------------------------
# Search logic, cycle by cycle
# ---------------------------------------------------------------------------

STARTUP, SETTLE, WINDOW, QUIET, HALF_STEP, NEAR, RESTART = 16, 8, 60, 15, 19, 24, 2
# quiet reference cycles with BEATQ high before LOCK, and the wait for LOCK before fail
LOCK = 48
FAIL = 256


def accepted_bands(band_hz, target_hz, divide=8):
    """Bands the search can end on for a target, from their frequencies at the hold voltage.

    The beats give four edges a beat period, so a band off the target by e
    at the VCO shows edge gaps of divide * fref / (4 |e|) reference cycles.
    A band whose gap reaches NEAR cycles is accepted when it is reached. A
    band whose gap is under HALF_STEP cycles is more than half the largest
    band step off, so the search takes the next band towards the target,
    and between those two gaps it keeps whichever of the two bands around
    the target shows the longer gap. Either way it ends on the band nearest
    the target, or on a neighbour whose gap is within one cycle of the
    nearest band's, or on any band whose gap is within one cycle of NEAR.
    Past the last band on either side the search ends on that band.
    """
    errors = np.asarray(band_hz, float) - target_hz
    if errors.ndim != 1 or not len(errors) or not np.all(np.isfinite(errors)):
        raise ValueError("band frequencies are empty or garbled")
    fref = target_hz / divide
    with np.errstate(divide="ignore"):
        gaps = divide * fref / (4 * np.abs(errors))
    nearest = int(np.argmin(np.abs(errors)))
    bands = {nearest}
    for band in range(len(errors)):
        beside = abs(band - nearest) == 1 and gaps[band] >= gaps[nearest] - 1
        if beside or gaps[band] >= NEAR - 1:
            bands.add(band)
    return sorted(bands)


class Search:
    """The band search of the logic, clocked once per reference cycle."""

    def __init__(self, start_band):
        self.band = start_band
        self.reset_sync = 0
        self.f_sync = [0, 0, 0]
        self.q_sync = [0, 0, 0]
        self.state = "wait"
        self.count = 0
        self.quiet = 0
        self.home_quiet = 0
        self.seen_edge = False
        self.stepped = False
        self.last_up = False
        self.probing = False
        self.div_rst = False
        self.ota_en = False
        self.lock = False
        self.at_limit = False
        self.fail = False
        self.wait_count = 0

    def clock(self, beatf, beatq):
        if self.reset_sync < 2:
            self.reset_sync += 1
            return
        edge_f = self.f_sync[2] != self.f_sync[1]
        edge_q = self.q_sync[2] != self.q_sync[1]
        xor = self.f_sync[1] ^ self.q_sync[1]
        slow = (not xor) if edge_f else bool(xor)
        held_high = not (edge_f or edge_q) and self.q_sync[1] == 1
        self.f_sync = [int(beatf), self.f_sync[0], self.f_sync[1]]
        self.q_sync = [int(beatq), self.q_sync[0], self.q_sync[1]]
        self._status(edge_q, held_high)
        self._advance(edge_f or edge_q, slow, edge_q, held_high)

    def _status(self, edge_q, held_high):
        """fail from the wait after the search ends, or from a loss of LOCK."""
        waiting = self.state in ("restart", "closed") and not self.lock and not self.fail
        rise = self.state == "closed" and self.ota_en and not self.lock and held_high \
            and self.count == LOCK - 1
        slip = self.state == "closed" and self.lock and edge_q
        if waiting and self.wait_count == FAIL - 1 and not rise or slip:
            self.fail = True
        if waiting:
            self.wait_count += 1

    def _advance(self, any_edge, slow, edge_q, held_high):
        if self.state == "wait":
            self.count += 1
            if self.count == STARTUP - SETTLE:
                self.state, self.count = "window", 0
        elif self.state == "window":
            active = self.count >= SETTLE
            pair = active and any_edge and self.seen_edge
            far = pair and self.quiet < QUIET
            up = (not self.last_up) if self.probing else slow
            at_end = self.band == 7 if up else self.band == 0
            reversal = self.stepped and up != self.last_up
            go_back = self.probing and pair and self.quiet <= self.home_quiet
            go_far = not self.probing and far and not at_end
            go_probe = not self.probing and pair and not far and not at_end and not reversal
            blocked = not self.probing and pair and at_end
            jump = go_probe and self.quiet < HALF_STEP
            step = go_back or go_far or go_probe
            last_step = go_back or go_far and reversal or jump
            quiet_end = self.quiet == (self.home_quiet if self.probing else NEAR - 1)
            accept = (active and (quiet_end and not any_edge or self.count == SETTLE + WINDOW - 1)
                      or pair and not step or last_step)
            quiet = self.quiet
            self.count += 1
            if active:
                self.quiet = 0 if any_edge else self.quiet + 1
                self.seen_edge = self.seen_edge or any_edge
            if step:
                self.band += 1 if up else -1
            if accept:
                # a search that ends at a limit leaves the loop open
                self.state, self.count, self.div_rst = "restart", 0, not blocked
                self.at_limit = blocked
            elif step:
                self.last_up, self.stepped, self.probing = up, True, go_probe
                self.count, self.quiet, self.seen_edge, self.home_quiet = 0, 0, False, quiet
        elif self.state == "restart":
            self.count += 1
            if self.count == RESTART:
                self.state, self.count, self.div_rst = "closed", 0, False
                self.ota_en = not self.at_limit
        elif self.state == "closed":
            # LOCK after LOCK cycles quiet with BEATQ high; a BEATQ edge while locked is a slip
            quiet = self.count
            if not held_high:
                self.count = 0
            elif self.count != LOCK:
                self.count += 1
            if self.lock and edge_q:
                self.lock = False
            elif self.ota_en and not self.lock and held_high and quiet == LOCK - 1:
                self.lock = True


# ---------------------------------------------------------------------------
# Loop in the time domain
# ---------------------------------------------------------------------------

STEPS_PER_CYCLE = 40


def detector_current(lag_cycles, p):
    """Dual-path XOR and OTA output current for div I lagging ref I by lag_cycles."""
    phase = 2 * math.pi * np.mod(lag_cycles, 1.0)
    triangle = np.where(phase < math.pi, phase - math.pi / 2, 1.5 * math.pi - phase)
    return np.clip(p.k_pd * triangle, -p.i_max, p.i_max)


def beats(lag_cycles):
    """BEATF and BEATQ of comparators at the midline with no delay; a slow VCO has BEATQ high at a rising BEATF edge."""
    lag = np.mod(lag_cycles, 1.0)
    return (lag > 0.25) & (lag < 0.75), lag < 0.5


# ---------------------------------------------------------------------------
# Beat path
# ---------------------------------------------------------------------------

def xor_duty(lag_cycles):
    """Share of time that ref I XOR div I is high, div I lagging by lag_cycles."""
    lag = np.mod(lag_cycles, 1.0)
    return 2 * np.minimum(lag, 1 - lag)


def xor_waveform(lag_cycles):
    """Duty and first rising point, in halves, of ref I XOR div I."""
    lag = np.mod(lag_cycles, 1.0)
    return 2 * np.minimum(lag, 1 - lag), np.where(lag <= 0.5, 0.0, 2 * lag - 1)


def high_time(waveform, time_cycles):
    duty, start = waveform
    halves = 2 * np.asarray(time_cycles, float) - start
    whole = np.floor(halves)
    return 0.5 * (whole * duty + np.minimum(halves - whole, duty))


def xor_high_time(lag_cycles, time_cycles):
    """Time in cycles for which ref I XOR div I is high from 0 to time_cycles.

    The XOR repeats every half cycle. Within each half it is high for its
    duty d, from the start of the half when div I lags by under half a
    cycle, else from 2 lag - 1 halves on.
    """
    return high_time(xor_waveform(lag_cycles), time_cycles)


def pair_share(lag_cycles, begin, width):
    """Mean over a step of the two XORs that feed one average, the second a quarter cycle later."""
    lag = np.asarray(lag_cycles, float)
    times = np.array([begin + width, begin, begin + width - 0.25, begin - 0.25]).reshape((4,) + (1,) * lag.ndim)
    high = high_time(xor_waveform(lag), times)
    return (high[0] - high[1] + high[2] - high[3]) / (2 * width)


class BeatPath:
    """XOR averages and latches of BEATF and BEATQ, one entry a case.

    The F average takes ref I XOR div I with ref Q XOR div Q, the Q average
    ref I XOR div Q with ref Q XOR div I inverted, each through one pole. A
    beat rises when its average passes its upper threshold and falls below
    its lower one.
    """

    def __init__(self, p, lag_cycles):
        lag = np.atleast_1d(np.asarray(lag_cycles, float))
        self.tau = np.asarray(p.beat_tau, float).reshape(2, 1)
        self.high = np.asarray(p.beat_high, float).reshape(2, 1)
        self.low = np.asarray(p.beat_low, float).reshape(2, 1)
        if not (np.all(self.tau > 0) and np.all(self.low < self.high)):
            raise ValueError("beat path needs a positive time constant and its low threshold under its high one")
        self.tref = 1 / p.fref
        self.average = np.vstack([xor_duty(lag), xor_duty(lag + 0.25)])
        self.level = self.average > 0.5

    def advance(self, lag_cycles, begin, width):
        """Move the averages and latches on by width cycles from reference time begin, in cycles."""
        lag = np.asarray(lag_cycles, float)
        share = pair_share(np.vstack([lag, lag + 0.25]), begin, width)
        self.average += (share - self.average) * -np.expm1(-width * self.tref / self.tau)
        self.level = np.where(self.average > self.high, True, np.where(self.average < self.low, False, self.level))

    @property
    def beats(self):
        return self.level[0], self.level[1]


def filter_step_matrix(p, dt):
    """Backward-Euler update of (vf, vc1, vctrl) for one time step."""
    g1, g3 = 1 / p.r1, 1 / p.r3
    conductance = np.array([[g1 + g3, -g1, -g3], [-g1, g1, 0.0], [-g3, 0.0, g3]])
    capacitance = np.diag([p.c2, p.c1, p.c_vctrl]) / dt
    return np.linalg.inv(capacitance + conductance), capacitance


def simulate(p, target_hz, start_bands, release_deg, duration=2.5e-6, start_lag=0.0):
    """Enable at t = 0 for every start band and release phase; returns a record of arrays."""
    fref = target_hz / p.divide
    tref = 1 / fref
    dt = tref / STEPS_PER_CYCLE
    cycles = int(round(duration / tref))
    cases = [(band, phase) for band in start_bands for phase in release_deg]
    count = len(cases)

    searches = [Search(band) for band, _ in cases]
    release = np.radians([phase for _, phase in cases]) / (2 * math.pi)
    inverse, capacitance = filter_step_matrix(p, dt)
    pole = 1 - math.exp(-2 * math.pi * p.pd_pole_hz * dt)

    state = np.full((3, count), p.v_hold)
    slow = np.full(count, p.v_hold)
    relax = dt / p.gate_tau
    lag = np.full(count, float(start_lag))
    current = np.zeros(count)
    closed_at = np.full(count, np.nan)
    locked_at = np.full(count, np.nan)
    enabled = np.zeros(count, bool)
    cycle_means = np.zeros((cycles, count))
    vctrl_min = np.full(count, np.inf)
    vctrl_max = np.full(count, -np.inf)
    final_band = np.zeros(count, int)
    beat_path = BeatPath(p, lag)
    width = 1.0 / STEPS_PER_CYCLE
    last_levels = np.vstack(beat_path.beats)
    last_edge = np.full(count, np.nan)
    gap_closed = np.full(count, np.nan)

    for cycle in range(cycles):
        # logic on the reference edge
        beatf, beatq = beat_path.beats
        levels = np.vstack([beatf, beatq])
        edge = np.any(levels != last_levels, axis=0) & enabled
        gap = cycle - last_edge
        gap_closed = np.where(edge & ~np.isnan(last_edge), np.fmax(gap_closed, gap), gap_closed)
        last_edge = np.where(edge, cycle, last_edge)
        last_levels = levels
        for index, search in enumerate(searches):
            was_closed = search.ota_en
            search.clock(bool(beatf[index]), bool(beatq[index]))
            if search.ota_en and not was_closed:
                closed_at[index] = cycle * tref
                enabled[index] = True
                lag[index] = release[index]
            if search.lock and np.isnan(locked_at[index]):
                locked_at[index] = cycle * tref
        bands = np.array([search.band for search in searches])
        final_band[:] = bands

        total = np.zeros(count)
        for step in range(STEPS_PER_CYCLE):
            vctrl = state[2]
            # the varactor sees vctrl less the part its AC-coupled gates follow
            tuning = vctrl - p.gate_follow * (vctrl - slow)
            frequency = p.frequency(bands, tuning)
            slow += relax * (vctrl - slow)
            lag += (fref - frequency / p.divide) * dt
            beat_path.advance(lag, step * width, width)
            target = np.where(enabled, detector_current(lag, p), 0.0)
            current += pole * (target - current)
            source = np.vstack([current, np.zeros(count), np.zeros(count)])
            held = capacitance @ state + source
            state = inverse @ held
            # hold switch ties the filter to the hold voltage until release
            state[:, ~enabled] = p.v_hold
            total += state[2]
            vctrl_min = np.minimum(vctrl_min, state[2])
            vctrl_max = np.maximum(vctrl_max, state[2])
        cycle_means[cycle] = total / STEPS_PER_CYCLE

    return {
        "cases": cases,
        "tref": tref,
        "closed_at": closed_at,
        "locked_at": locked_at,
        "cycle_means": cycle_means,
        "vctrl_min": vctrl_min,
        "vctrl_max": vctrl_max,
        "final_band": final_band,
        "final_lag": np.mod(lag, 1.0),
        "final_hz": p.frequency(final_band, cycle_means[-1]),
        "beat_gap_closed": gap_closed,
        "last_edge_closed": last_edge - np.round(closed_at / tref),
    }


def settled_time(cycle_means, tref, tolerance=2e-3, final_cycles=64):
    """End of the last reference cycle whose mean Vctrl is off its final mean by more than tolerance."""
    final = np.mean(cycle_means[-final_cycles:], axis=0)
    outside = np.abs(cycle_means - final) > tolerance
    last = np.where(outside.any(axis=0), cycle_means.shape[0] - np.argmax(outside[::-1], axis=0), 0)
    return last * tref


# ---------------------------------------------------------------------------
# Linear loop and phase noise
# ---------------------------------------------------------------------------

def filter_impedance(p, f):
    """Vctrl per unit of OTA output current."""
    s = 2j * np.pi * np.asarray(f, float)
    zero_branch = p.r1 + 1 / (s * p.c1)
    tuning_branch = p.r3 + 1 / (s * p.c_vctrl)
    z_in = 1 / (s * p.c2 + 1 / zero_branch + 1 / tuning_branch)
    return z_in / (1 + s * p.r3 * p.c_vctrl)


def open_loop(p, f):
    s = 2j * np.pi * np.asarray(f, float)
    detector = p.k_pd / (1 + s / (2 * np.pi * p.pd_pole_hz)) * np.exp(-s * p.loop_delay)
    gates = 1 - p.gate_follow * s * p.gate_tau / (1 + s * p.gate_tau)
    return detector * filter_impedance(p, f) * 2 * np.pi * p.kvco_hz_v * gates / (p.divide * s)


ZERO_CELSIUS = 273.15


def kelvin(temp_c):
    """Absolute temperature of a corner given in degrees C."""
    temp_k = float(temp_c) + ZERO_CELSIUS
    if not math.isfinite(temp_k) or temp_k <= 0:
        raise ValueError(f"corner temperature {temp_c!r} C is not a temperature")
    return temp_k


def vco_noise(p, f, carrier_hz, temp_c):
    """Leeson estimate of the free-running VCO phase noise at temp_c, rad^2/Hz."""
    power = p.vco_swing ** 2 / (2 * p.tank_r)
    floor = 2 * p.noise_factor * BOLTZMANN * kelvin(temp_c) / power
    return 2 * floor * (1 + (carrier_hz / (2 * p.vco_q * np.asarray(f, float))) ** 2)


def output_noise(p, f, carrier_hz, temp_c):
    """Phase noise of the locked output, rad^2/Hz, from the detector and the VCO.

    p.i_noise must come from a .noise run at the same corner, because only
    the VCO term is scaled to temp_c here.
    """
    gain = open_loop(p, f)
    closed = gain / (1 + gain)
    detector = (p.i_noise / p.k_pd * p.divide) ** 2 * np.abs(closed) ** 2
    return detector + vco_noise(p, f, carrier_hz, temp_c) * np.abs(1 / (1 + gain)) ** 2


def jitter(p, carrier_hz, temp_c, low=10e3, high=100e6, points=2000):
    """rms jitter, s, integrated from low to high offset.

    It holds the VCO and the detector and OTA noise, the latter taken at
    1 MHz and held flat. The reference's own noise, the dividers, the
    converters and the filter resistors are left out.
    """
    f = np.logspace(math.log10(low), math.log10(high), points)
    noise = output_noise(p, f, carrier_hz, temp_c)
    area = np.sum(0.5 * (noise[1:] + noise[:-1]) * np.diff(f))
    return math.sqrt(area) / (2 * math.pi * carrier_hz)
