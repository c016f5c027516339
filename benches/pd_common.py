# ---------------------------------------------------------------------------
# pd_common.py   detector, VCO and loop block runs of the benches
# ---------------------------------------------------------------------------

import math
import os
import pathlib
import re
import resource
import subprocess

import numpy as np

import bands_post
import device_merge
import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

FREF         = 300e6
TREF         = 1 / FREF
DIVIDE       = 8
TARGET_HZ    = 2.4e9
SOURCE_OHM   = 50
EDGE_S       = 100e-12
SOURCE_CM    = 0.6
SOURCE_SWING = 0.4
START_S      = 0.2e-9
LOCK_DEG     = 90.0
ROUTE_F      = 8e-15

FAILURE = re.compile(r"(?i)(^error|\berror:|timestep too small|simulation\(s\) aborted|"
                     r"source stepping failed|"
                     r"singular matrix|no such vector|measurement .* failed|"
                     r"could not find|unknown subckt)", re.M)


class BenchError(RuntimeError):
    pass


MERGED_NETLIST = "cells_merged.spice"


# ---------------------------------------------------------------------------
# Run environment
# ---------------------------------------------------------------------------

class Bench:
    def __init__(self):
        try:
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vdd_hv = float(os.environ["SIGNOFF_VDD_HV"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"signoff environment incomplete: {error}") from error
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        self.bench_cells = set(re.findall(r"(?im)^\.subckt\s+(\S+)", self.netlist.read_text()))
        self._deck_netlist = None

    @property
    def deck_netlist(self):
        """The cells that the decks include: the sign-off netlist with parallel fingers merged.

        A mismatch sample includes the sign-off netlist itself (device_merge.py).
        """
        if self._deck_netlist is None:
            if device_merge.is_mismatch_header(self.header.read_text()):
                self._deck_netlist = self.netlist
            else:
                try:
                    text, counts = device_merge.merge(self.netlist.read_text())
                except device_merge.MergeError as error:
                    raise BenchError(f"{self.netlist}: {error}") from error
                path = self.folder / MERGED_NETLIST
                path.write_text(f"* {self.netlist} with parallel fingers merged by benches/device_merge.py:\n"
                                f"* {counts['merged']} fingers merged, {counts['dropped']} tied-off devices left out\n"
                                + text)
                self._deck_netlist = path
        return self._deck_netlist

    def require(self, cells):
        """Every cell comes from the signoff netlist, so an extracted view is the one simulated."""
        missing = sorted(set(cells) - self.bench_cells)
        if missing:
            raise BenchError(f"{', '.join(missing)} missing from {self.netlist}; add to the bench's cell list")

    def preamble(self, title, cells):
        self.require(cells)
        lines = [title, f".include {self.header}", f".include {self.deck_netlist}"]
        lines += [f"vdd    vdd    0 {self.vdd}", f"vdd_hv vdd_hv 0 {self.vdd_hv}"]
        return lines

    def run(self, name, lines):
        """Run one deck in the bench's own folder; raise when ngspice reports a failure."""
        text = "\n".join(lines) + "\n.end\n"
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        return self.simulate(deck)

    def simulate(self, deck):
        log = deck.with_suffix(".log")
        before = child_cpu_s()
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    stdout=stream, stderr=subprocess.STDOUT)
        record_cpu(self.folder, deck.stem, child_cpu_s() - before)
        text = log.read_text(errors="replace")
        trouble = FAILURE.findall(text)
        if result.returncode != 0 or trouble:
            raise BenchError(f"ngspice failed on {deck.name}: rc {result.returncode} {trouble[:3]}")
        return text

    def table(self, name, columns):
        return measure.load_table(self.folder / name, columns)


# ---------------------------------------------------------------------------
# CPU time of each run
# ---------------------------------------------------------------------------

RUNS_FILE = "runs_cpu.txt"


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def record_cpu(folder, name, seconds):
    """Append one run's CPU seconds to the folder's list of runs."""
    with open(pathlib.Path(folder) / RUNS_FILE, "a") as runs:
        runs.write(f"{name:<32} {seconds:9.1f}\n")


def runs_cpu_s(folder):
    """Total CPU seconds of the runs listed in folder, 0 when none ran."""
    path = pathlib.Path(folder) / RUNS_FILE
    if not path.is_file():
        return 0.0
    total = 0.0
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"garbled line in {path}: {line!r}")
        total += float(fields[1])
    return total


# ---------------------------------------------------------------------------
# Reference and divider drive
# ---------------------------------------------------------------------------

def square_points(delay, stop, level_high, level_low, start=START_S, edge=EDGE_S, period=TREF):
    """PWL points of a 50% square, rising at delay, held at the mean until start."""
    middle = 0.5 * (level_high + level_low)

    def state(t):
        return level_high if ((t - delay) % period) < period / 2 else level_low

    points = [(0.0, middle), (start, middle), (start + edge / 2, state(start + edge))]
    k = math.ceil((start + edge - delay) / (period / 2))
    while True:
        t_edge = delay + k * period / 2
        if t_edge + edge / 2 > stop:
            break
        before, after = state(t_edge - edge), state(t_edge + edge)
        points.append((t_edge - edge / 2, before))
        points.append((t_edge + edge / 2, after))
        k += 1
    points.append((stop, points[-1][1]))
    return points


def pwl(name, node, points):
    body = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return f"{name} {node} 0 pwl({body})"


def differential_source(name, node_p, node_n, delay, stop, swing=SOURCE_SWING):
    """Differential square through 50 ohm a side, swing in volts peak differential."""
    high, low = SOURCE_CM + swing / 4, SOURCE_CM - swing / 4
    return [
        pwl(f"v{name}_p", f"s{name}_p", square_points(delay, stop, high, low)),
        pwl(f"v{name}_n", f"s{name}_n", square_points(delay, stop, low, high)),
        f"r{name}_p s{name}_p {node_p} {SOURCE_OHM}",
        f"r{name}_n s{name}_n {node_n} {SOURCE_OHM}",
    ]


def drive_lines(phase_deg, stop, ref_q_skew_deg=0.0):
    """Ref I/Q and div I/Q sources; div I lags ref I by phase_deg, each Q a quarter later.

    ref_q_skew_deg delays the ref Q source further, a quadrature error of the reference.
    """
    lag = phase_deg / 360.0 * TREF
    ref_q = (90.0 + ref_q_skew_deg) / 360.0 * TREF
    lines = []
    lines += differential_source("ref_i", "in_ref_i_p", "in_ref_i_n", 0.0, stop)
    lines += differential_source("ref_q", "in_ref_q_p", "in_ref_q_n", ref_q, stop)
    lines += differential_source("div_i", "in_div_i_p", "in_div_i_n", lag, stop)
    lines += differential_source("div_q", "in_div_q_p", "in_div_q_n", lag + TREF / 4, stop)
    return lines


CONVERTER_OUTPUTS = ["ref_i", "ref_ib", "ref_q", "ref_qb", "div_i", "div_ib", "div_q", "div_qb"]


def route_loads(nets):
    """Route from each converter output to the detector, as the cw_ loads of el_top."""
    return [f"cw_{net} {net} 0 {ROUTE_F:g}" for net in nets]


def detector_lines(bench, static_aux=False, load=()):
    """Four converters and the detector with its beat loads, then the lines of load.

    static_aux ties the detector's four Q inputs high, so the auxiliary path
    splits its current evenly into both loads and only the main path steers.
    The Q converters keep running into their own nets.
    """
    quadrature = "aux_high aux_high" if static_aux else "ref_q ref_qb"
    divided = "aux_high aux_high" if static_aux else "div_q div_qb"
    lines = [
        "xc_ref_i in_ref_i_p in_ref_i_n ref_i ref_ib vdd 0 el_c2c",
        "xc_ref_q in_ref_q_p in_ref_q_n ref_q ref_qb vdd 0 el_c2c",
        "xc_div_i in_div_i_p in_div_i_n div_i div_ib vdd 0 el_c2c",
        "xc_div_q in_div_q_p in_div_q_n div_q div_qb vdd 0 el_c2c",
        *route_loads(CONVERTER_OUTPUTS),
        f"xqxor ref_i ref_ib {quadrature} div_i div_ib {divided} pd_p pd_n beatf beatq vdd 0 el_qxor",
        "xbeatf_load beatf_b beatf vdd 0 sg13g2_inv_1",
        "xbeatq_load beatq_b beatq vdd 0 sg13g2_inv_1",
        *load,
        # The sources start at their mean, where both beat comparators are
        # bistable, so the operating point is steered to the locked levels.
        f".nodeset v(beatf)=0 v(beatq)={bench.vdd}",
    ]
    if static_aux:
        lines.append(f"vaux_high aux_high 0 {bench.vdd}")
    return lines


def front_end_lines(bench, static_aux=False):
    """detector_lines with the OTA; OTA output is ota_out."""
    return detector_lines(bench, static_aux, ["xota pd_p pd_n ota_out vdd vdd vdd_hv 0 el_ota"])


FRONT_CELLS = ["el_c2c", "el_qxor", "el_ota"]

# route from the OTA output to the filter, as cw_vf of el_top
FILTER_ROUTE_F = 10e-15


def filter_route(node="vf"):
    return f"cw_{node} {node} 0 {FILTER_ROUTE_F:g}"


# ---------------------------------------------------------------------------
# OTA current against phase
# ---------------------------------------------------------------------------

SETTLE_PERIODS  = 4
AVERAGE_PERIODS = 3

# Within 10 degrees of lock the OTA current settles in three periods even at
# ss_cold (tests/cases/detector_gain.json), while the limited current 70
# degrees off lock still creeps after six.
GAIN_SETTLE_PERIODS  = 3
GAIN_AVERAGE_PERIODS = 1

# Limited runs, this far off lock or more, start from an operating point with
# the detector output already steered to their side. From a balanced start the
# OTA's cut-off diode load (left above lock, right and mirror below) bleeds its
# gate charge through its own subthreshold current, a 1/t tail that still
# moved the current by up to 0.06 uA a period after 24 periods at tt, 0.4 uA
# short of the steered run. Steered, the current is flat within 0.05 uA from
# the third period.
LIMITED_DEG             = 45.0
LIMITED_SETTLE_PERIODS  = 3
LIMITED_AVERAGE_PERIODS = 1


def phase_current_deck(bench, phase_deg, out_name, hold_v, static_aux=False, ref_q_skew_deg=0.0,
                       periods=(SETTLE_PERIODS, AVERAGE_PERIODS)):
    """Front end with the OTA output held at hold_v; saves the OTA current."""
    stop = sum(periods) * TREF + START_S
    lines = bench.preamble(f"OTA current at {phase_deg:.3f} degrees", FRONT_CELLS)
    lines.append(f".include {STDCELLS}")
    lines += drive_lines(phase_deg, stop, ref_q_skew_deg)
    lines += front_end_lines(bench, static_aux)
    lines += steered_start_lines(bench, phase_deg)
    lines += [
        f"vhold ota_out 0 {hold_v}",
        ".save i(vhold)",
        f".tran 2p {stop:.6e} 0 10p",
        ".control",
        "run",
        f"wrdata {out_name} i(vhold)",
        ".endc",
    ]
    return lines, stop


def steered_start_lines(bench, phase_deg):
    """Operating point held with pd_p and pd_n steered to the side of a limited run, else nothing.

    The hold is released at the start of the transient, and the detector
    takes over within the first period.
    """
    offset = phase_deg - LOCK_DEG
    if abs(offset) < LIMITED_DEG:
        return []
    high, low = bench.vdd, bench.vdd / 2
    if offset < 0:
        high, low = low, high
    return [f".ic v(pd_p)={high:g} v(pd_n)={low:g}"]


def ota_current(bench, phase_deg, hold_v, tag, static_aux=False, ref_q_skew_deg=0.0,
                periods=(SETTLE_PERIODS, AVERAGE_PERIODS)):
    """Mean current the OTA sources into vf over the last whole periods, in A.

    periods gives the settling and averaging periods of the run.
    """
    settle, average = periods
    if settle < 1 or average < 1:
        raise BenchError(f"{settle} settling and {average} averaging periods are too few")
    name = f"{tag}_{phase_deg:.3f}".replace(".", "p").replace("-", "m")
    lines, stop = phase_current_deck(bench, phase_deg, f"{name}.txt", hold_v, static_aux,
                                     ref_q_skew_deg, periods)
    bench.run(name, lines)
    return last_periods_mean(bench.table(f"{name}.txt", ["i"]), stop, average)


def last_periods_mean(table, stop, average):
    """Mean OTA current over the last average whole periods before stop, A."""
    end = min(stop, table["x"][-1]) * (1 - 1e-9)
    if end < stop * (1 - 1e-6):
        raise measure.MeasureError(f"OTA current run stopped at {table['x'][-1]:.4e} s, not {stop:.4e} s")
    start = end - average * TREF
    # i(vhold) is positive when current enters vf from the OTA
    return float(np.mean(measure.cycle_means(table["x"], table["i"], TREF, start, end)))


def slope_and_zero(phase_low, current_low, phase_high, current_high):
    """Slope in A/rad and zero-current phase in degrees of the line through two points."""
    if phase_high == phase_low:
        raise measure.MeasureError("two equal phases give no slope")
    slope_deg = (current_high - current_low) / (phase_high - phase_low)
    if slope_deg == 0:
        raise measure.MeasureError("OTA current does not move with phase")
    zero = phase_low - current_low / slope_deg
    return slope_deg * 180.0 / math.pi, zero


def detector_gain(bench, step_deg=10.0, centre_deg=LOCK_DEG):
    """K_PD from two phases around the locked phase, with the zero-current phase."""
    hold_v = bench.vdd / 2
    periods = (GAIN_SETTLE_PERIODS, GAIN_AVERAGE_PERIODS)
    low = ota_current(bench, centre_deg - step_deg, hold_v, "kpd", periods=periods)
    high = ota_current(bench, centre_deg + step_deg, hold_v, "kpd", periods=periods)
    k_pd, zero = slope_and_zero(centre_deg - step_deg, low, centre_deg + step_deg, high)
    if k_pd <= 0:
        raise BenchError(f"K_PD {k_pd:.3e} A/rad has the wrong sign")
    if abs(high) > 0.95 * abs(high - low) and abs(low) > 0.95 * abs(high - low):
        raise BenchError("both phases saturate the OTA")
    return k_pd, zero


# ---------------------------------------------------------------------------
# VCO tuning port
# ---------------------------------------------------------------------------

VCO_RUN_S    = 25e-9
VCO_WINDOW_S = 5e-9
VCO_STEP_V   = 0.1


def vco_deck(bench, points, out_name):
    """One VCO with coil, tank loads and the standard kick for each (band, vctrl) point."""
    kick = ROOT / "benches" / "kick.inc"
    if not kick.is_file():
        raise BenchError(f"missing {kick}")
    lines = bench.preamble("VCO frequency at the locked point", ["el_vco"])
    lines += [
        f".include {ROOT}/spice/el_coil.spice",
        ".subckt vco_unit vctrl band0 band1 band2 vdd",
        "xcoil tank_p tank_n vdd el_coil",
        "xvco tank_p tank_n vctrl band0 band1 band2 vdd vdd 0 el_vco",
        "* LO load and first divider input",
        "cload_p tank_p 0 90f",
        "cload_n tank_n 0 90f",
        f".include {kick}",
        ".ends vco_unit",
    ]
    saves, columns, alters = [], [], []
    for index, (band, vctrl) in enumerate(points):
        bits = [bench.vdd * ((band >> bit) & 1) for bit in range(3)]
        lines += [
            f"vctrl{index} vctrl{index}_s 0 {vctrl}",
            f"rctrl{index} vctrl{index}_s vctrl{index} 1k",
            f"vbits{index}_0 b{index}_0 0 {bits[0]}",
            f"vbits{index}_1 b{index}_1 0 {bits[1]}",
            f"vbits{index}_2 b{index}_2 0 {bits[2]}",
            f"xunit{index} vctrl{index} b{index}_0 b{index}_1 b{index}_2 vdd vco_unit",
        ]
        saves.append(f"v(xunit{index}.tank_p) v(xunit{index}.tank_n)")
        columns.append(f"v(xunit{index}.tank_p)-v(xunit{index}.tank_n)")
        alters += varactor_temperature(f"xunit{index}.xvco.")
    lines += [
        ".save " + " ".join(saves),
        ".control",
        *alters,
        f"tran 1p {VCO_RUN_S:.3e} 0 2p",
        f"wrdata {out_name} " + " ".join(columns),
        ".endc",
    ]
    return lines


def vco_frequencies(bench, points, name):
    bench.run(name, vco_deck(bench, points, f"{name}.txt"))
    columns = [f"tank{index}" for index in range(len(points))]
    table = bench.table(f"{name}.txt", columns)
    start = table["x"][-1] - VCO_WINDOW_S
    return [measure.frequency(table["x"], table[column], 0.0, start) for column in columns]


def nearest_band(frequencies):
    """Band whose frequency is nearest TARGET_HZ, from {band: Hz}."""
    if not frequencies:
        raise measure.MeasureError("no band frequencies")
    return min(frequencies, key=lambda band: abs(frequencies[band] - TARGET_HZ))


def predicted_band(frequencies):
    """Band expected nearest TARGET_HZ from two measured neighbours (frequency rises with code)."""
    low, high = sorted(frequencies)[:2]
    step = (frequencies[high] - frequencies[low]) / (high - low)
    if step <= 0:
        raise measure.MeasureError("band frequencies do not rise with the band code")
    return int(min(7, max(0, round(low + (TARGET_HZ - frequencies[low]) / step))))


def vco_gain(bench, vctrl, step=VCO_STEP_V):
    """Band nearest 2.40 GHz at vctrl and Kvco in Hz/V from two points around vctrl."""
    frequencies = dict(zip((3, 4), vco_frequencies(bench, [(3, vctrl), (4, vctrl)], "vco_bands")))
    guess = predicted_band(frequencies)
    if guess not in frequencies:
        towards = guess - 1 if guess > 4 else guess + 1
        more = [band for band in (guess, towards) if band not in frequencies]
        frequencies.update(zip(more, vco_frequencies(bench, [(b, vctrl) for b in more],
                                                     "vco_bands_more")))
    band = nearest_band(frequencies)
    low, high = vco_frequencies(bench, [(band, vctrl - step), (band, vctrl + step)], "vco_kvco")
    kvco = (high - low) / (2 * step)
    if kvco <= 0:
        raise BenchError(f"Kvco {kvco:.3e} Hz/V is not positive")
    return band, kvco, frequencies[band]


BANDS_DECK = ROOT / "benches" / "bands.sp"


def bands_deck(bench):
    """The bands bench deck with this corner's header and netlist."""
    bench.require(["el_vco", "el_div2"])
    if not BANDS_DECK.is_file():
        raise BenchError(f"missing {BANDS_DECK}")
    lines = BANDS_DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise measure.MeasureError("bands.sp does not end with .end")
    return [lines[0], f".include {bench.header}", f".include {bench.deck_netlist}"] + lines[1:-1]


def band_curves(bench):
    """Effective Vctrl and frequency at each plateau of each band, Vctrl rising."""
    bench.run("band_curves", bands_deck(bench))
    curves = []
    for band in range(bands_post.BANDS):
        table = bench.table(f"bands_b{band}.txt", bands_post.COLUMNS)
        curves.append(sorted(bands_post.band_points(table)))
    return curves


def varactor_temperature(prefix):
    """Control lines that hold the varactor well diodes of one el_vco at 27 C.

    The kit's well diode (vj 0.1 V) gives NaN capacitance above about 55 C.
    Its charge is near 1e-25 F, so holding it at 27 C moves no figure.
    """
    return [f"alter @d.{prefix}xvar{index}.dsubw[temp] = 27" for index in range(1, 6)]


def vctrl_load_lines(bench, band):
    """The VCO tuning port as the load on vctrl, its tank held by the coil.

    Decks that use it put vctrl_load_control() ahead of their analysis.
    """
    bench.require(["el_vco"])
    bits = [(band >> bit) & 1 for bit in range(3)]
    lines = [
        f".include {ROOT}/spice/el_coil.spice",
        "xcoil tank_p tank_n vdd el_coil",
        "xvco tank_p tank_n vctrl band0 band1 band2 0 vdd 0 el_vco",
        "cload_p tank_p 0 90f",
        "cload_n tank_n 0 90f",
    ]
    for bit, value in enumerate(bits):
        lines.append(f"vband{bit} band{bit} 0 {bench.vdd * value}")
    return lines


def vctrl_load_control():
    return varactor_temperature("xvco.")


# ---------------------------------------------------------------------------
# Locked states of the detector inputs
# ---------------------------------------------------------------------------

# Over a locked period the inputs pass four static states of equal time share
# (ref I, ref Q, div I, div Q), each with one path high and the other low.
LOCKED_STATES = [(1, 0, 0, 0), (1, 1, 1, 0), (0, 1, 1, 1), (0, 0, 0, 1)]


def static_input_lines(bench, state):
    lines = []
    for name, value in zip(("ref_i", "ref_q", "div_i", "div_q"), state):
        lines.append(f"v{name}  {name}  0 {bench.vdd * value}")
        lines.append(f"v{name}b {name}b 0 {bench.vdd * (1 - value)}")
    return lines


def detector_static_lines(bench):
    # In every locked state the F average sits at vdd/2, where the beatf
    # comparator is bistable, so the operating point is steered to one side.
    return [
        "xqxor ref_i ref_ib ref_q ref_qb div_i div_ib div_q div_qb pd_p pd_n beatf beatq vdd 0 el_qxor",
        "xbeatf_load beatf_b beatf vdd 0 sg13g2_inv_1",
        "xbeatq_load beatq_b beatq vdd 0 sg13g2_inv_1",
        f".nodeset v(beatf)=0 v(beatq)={bench.vdd}",
    ]


def servo_lines(sense, target_v):
    """Bench servo that trims the detector output until sense sits at target_v.

    Its own loop closes far below 1 Hz, so every AC and noise point sees the open loop.
    """
    return [
        f"vservo_ref servo_ref 0 {target_v}",
        f"gservo_int 0 servo {sense} servo_ref 1",
        "cservo servo 0 1e6",
        "rservo servo 0 1e3",
        # The servo's current is limited to 100 uA. Unlimited, it found a false
        # operating point at ff_cold with pd_p at -1.3 V and vf at 2.6 V.
        "bservo_out pd_p 0 i = 100u*tanh(v(servo))",
        f".nodeset v({sense})={target_v} v(servo)=0",
    ]
