# ---------------------------------------------------------------------------
# loop_ac.py   open-loop gain from benched K_PD, Kvco and AC
# ---------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np

import bands_post
import measure
import pd_common as pd

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

import el_model  # noqa: E402

AC_START_HZ = 1e4
AC_STOP_HZ  = 3e9
AC_POINTS   = 40
PROBE_HZ    = 1e6

# The third stage leaves its balanced operating point only after about 9 ns,
# so the chain runs 16 ns and its delays are taken from 11 ns on.
VCO_SWING_V  = 0.4
DIVIDER_RUN  = 16e-9
DIVIDER_FROM = 11e-9
STAGES       = (1.6, 0.9, 0.6)

# targets across the channel range, the three named ones among them
TARGETS_HZ = tuple(2.32e9 + step * 10e6 for step in range(17))


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def pole_frequency(f, response):
    """First frequency where |response| falls 3 dB below its low-frequency value."""
    f = np.asarray(f, float)
    magnitude = np.abs(np.asarray(response, complex))
    if len(f) < 2 or len(f) != len(magnitude) or not np.all(np.isfinite(magnitude)):
        raise measure.MeasureError("response is empty or garbled")
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if not len(below) or below[0] == 0:
        raise measure.MeasureError("response never falls 3 dB")
    i = below[0] - 1
    share = math.log(magnitude[i] / level) / math.log(magnitude[i] / magnitude[i + 1])
    return math.exp(math.log(f[i]) + share * (math.log(f[i + 1]) - math.log(f[i])))


def open_loop(f, to_vctrl, to_ota_low, k_pd, kvco, delay_s, divide=pd.DIVIDE):
    """G(f) from the injected detector current to vctrl.

    to_ota_low is the OTA short-circuit current per injected current at the lowest
    frequency, so the gain is K_PD times the loaded filter impedance there.
    """
    f = np.asarray(f, float)
    s = 2j * np.pi * f
    if to_ota_low == 0 or not np.isfinite(to_ota_low):
        raise measure.MeasureError("no OTA current at the lowest frequency")
    return (k_pd / to_ota_low) * np.asarray(to_vctrl, complex) \
        * (2 * np.pi * kvco) / (divide * s) * np.exp(-s * delay_s)


def latch_delays(t, clock, output):
    """Mean time from the last clock crossing (either edge) to each output crossing."""
    clock_edges = np.sort(np.concatenate([measure.crossings(t, clock, 0.0, "rise"),
                                          measure.crossings(t, clock, 0.0, "fall")]))
    output_edges = np.sort(np.concatenate([measure.crossings(t, output, 0.0, "rise"),
                                           measure.crossings(t, output, 0.0, "fall")]))
    delays = []
    for edge in output_edges:
        before = clock_edges[clock_edges < edge]
        if len(before):
            delays.append(edge - before[-1])
    if len(delays) < 2:
        raise measure.MeasureError("too few divider edges for a delay")
    return float(np.mean(delays))


def edge_delays(t, source, target, source_level, target_level):
    """Mean time from each source crossing to the next target crossing, both edges."""
    delays = []
    for edge in ("rise", "fall"):
        starts = measure.crossings(t, source, source_level, edge)
        stops = np.concatenate([measure.crossings(t, target, target_level, "rise"),
                                measure.crossings(t, target, target_level, "fall")])
        stops.sort()
        for start in starts:
            later = stops[stops > start]
            if len(later):
                delays.append(later[0] - start)
    if len(delays) < 2:
        raise measure.MeasureError("too few edges for a delay")
    return float(np.mean(delays))


def settle_vctrl(points, target_hz):
    """Vctrl at which a band's curve meets target_hz, or None outside the measured range."""
    low, high = points[0][0], points[-1][0]
    f_low, f_high = (bands_post.local_fit(points, v)[0] for v in (low, high))
    if not f_low <= target_hz <= f_high:
        return None
    for _ in range(60):
        middle = 0.5 * (low + high)
        if bands_post.local_fit(points, middle)[0] < target_hz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def operating_points(curves, hold_v, targets=TARGETS_HZ):
    """Every (band, target, Vctrl, Kvco) at which the loop can settle, and the count it cannot reach.

    A band counts when the search can accept it for the target with Vctrl held
    at hold_v, and the loop then settles where that band's curve meets the target.
    """
    if len(curves) < 2 or any(len(points) < 3 for points in curves):
        raise measure.MeasureError("band curves are missing points")
    at_hold = [bands_post.local_fit(points, hold_v)[0] for points in curves]
    points, unreachable = [], 0
    for target in targets:
        for band in el_model.accepted_bands(at_hold, target):
            vctrl = settle_vctrl(curves[band], target)
            if vctrl is None:
                unreachable += 1
                continue
            kvco = bands_post.local_fit(curves[band], vctrl)[1]
            if not kvco > 0:
                raise measure.MeasureError(f"band {band} does not tune upwards at {vctrl:.3f} V")
            points.append({"band": band, "target": target, "vctrl": vctrl, "kvco": kvco})
    if not points:
        raise measure.MeasureError("no band can settle at any target")
    return points, unreachable


def kvco_extremes(points):
    """The operating points of lowest and highest Kvco."""
    if not points:
        raise measure.MeasureError("no operating points")
    ordered = sorted(points, key=lambda point: point["kvco"])
    return ordered[0], ordered[-1]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def ac_deck(bench, band, vctrl_v, shorted=False):
    """Detector current injected into the OTA and filter; shorted holds vf for its current."""
    lines = bench.preamble("OTA and filter AC loaded by the VCO tuning port",
                           ["el_qxor", "el_ota", "el_loop_filter"])
    lines.append(f".include {pd.STDCELLS}")
    lines += pd.static_input_lines(bench, pd.LOCKED_STATES[0])
    lines += pd.detector_static_lines(bench)
    lines += [
        "iinject_p 0 pd_p dc 0 ac 1",
        "iinject_n pd_n 0 dc 0 ac 1",
        "xota pd_p pd_n ota_out vdd vdd vdd_hv 0 el_ota",
        "vammeter ota_out vf 0",
    ]
    if shorted:
        lines += [f"vshort vf 0 {vctrl_v}"]
        results = ["wrdata loop_ac_short.txt real(i(vammeter)) imag(i(vammeter))"]
    else:
        lines += ["xfilter vf vctrl 0 el_loop_filter", pd.filter_route()]
        lines += pd.vctrl_load_lines(bench, band)
        lines += pd.servo_lines("vf", vctrl_v)
        results = ["let pd_diff = v(pd_p) - v(pd_n)",
                   "wrdata loop_ac_vctrl.txt real(v(vctrl)) imag(v(vctrl))",
                   "wrdata loop_ac_pd.txt real(pd_diff) imag(pd_diff)"]
        # both varactor groups, weighted by their share of the varactor
        results += ["let gate = 0.2 * (v(xvco.gate_a_p) + v(xvco.gate_a_n))"
                    " + 0.3 * (v(xvco.gate_b_p) + v(xvco.gate_b_n))",
                    "wrdata loop_ac_gate.txt real(gate) imag(gate)"]
    lines += [".control"]
    if not shorted:
        lines += pd.vctrl_load_control()
    lines += [f"ac dec {AC_POINTS} {AC_START_HZ} {AC_STOP_HZ}"]
    lines += results
    lines += [".endc"]
    return lines


def capacitance_deck(bench, band, vctrl_v):
    lines = bench.preamble("capacitance on vctrl", [])
    lines += pd.vctrl_load_lines(bench, band)
    lines += [
        f"vprobe vctrl 0 dc {vctrl_v} ac 1",
        ".control",
        *pd.vctrl_load_control(),
        f"ac dec 10 {PROBE_HZ} {10 * PROBE_HZ}",
        "wrdata loop_ac_cap.txt real(i(vprobe)) imag(i(vprobe))",
        ".endc",
    ]
    return lines


STEP_OHM    = 200
STEP_EDGE_S = 30e-12

# one settling period, then one period of edges (tests/cases/loop_delay.json)
DELAY_PERIODS = 2


def delay_deck(bench):
    """Locked front end for the converter delay, and a detector copy stepped by div alone.

    The copy has ref I and ref Q held high and div I and div Q switched together,
    so both paths steer at once and the output steps across its full swing. The
    step source has a CMOS output edge and about an inverter's resistance.
    """
    stop = DELAY_PERIODS * pd.TREF + pd.START_S
    lines = bench.preamble("converter and detector delay", pd.FRONT_CELLS)
    lines.append(f".include {pd.STDCELLS}")
    lines += pd.drive_lines(pd.LOCK_DEG, stop)
    lines += pd.front_end_lines(bench)
    lines.append(f"vhold ota_out 0 {bench.vdd / 2}")

    high = [(0.0, 0.0), (pd.START_S, 0.0)]
    t_edge, level = pd.START_S + pd.TREF / 2, 0.0
    while t_edge + STEP_EDGE_S < stop:
        high += [(t_edge, level), (t_edge + STEP_EDGE_S, bench.vdd - level)]
        level = bench.vdd - level
        t_edge += pd.TREF / 2
    low = [(t, bench.vdd - v) for t, v in high]
    lines += [
        pd.pwl("vstep", "step_s", high),
        pd.pwl("vstep_b", "step_b_s", low),
        f"rstep step_s step {STEP_OHM}",
        f"rstep_b step_b_s step_b {STEP_OHM}",
        f"vstep_high step_high 0 {bench.vdd}",
        "xqxor_step step_high 0 step_high 0 step step_b step step_b spd_p spd_n sbeatf sbeatq "
        "vdd 0 el_qxor",
        "xota_step spd_p spd_n step_out vdd vdd vdd_hv 0 el_ota",
        f"vhold_step step_out 0 {bench.vdd / 2}",
        ".save v(in_div_i_p) v(in_div_i_n) v(div_i) v(step) v(spd_p) v(spd_n)",
        f".tran 2p {stop:.6e} 0 5p",
        ".control",
        "run",
        "let input = v(in_div_i_p) - v(in_div_i_n)",
        "let step_diff = v(spd_p) - v(spd_n)",
        "wrdata loop_ac_delay.txt input v(div_i) v(step) step_diff",
        ".endc",
    ]
    return lines, stop


def divider_deck(bench):
    """Three dividers from a 2.40 GHz tank-like drive, loaded by the div converters."""
    lines = bench.preamble("divider chain delay", ["el_div2", "el_c2c"])
    lines += [
        f"vtank_p stank_p 0 sin({bench.vdd} {VCO_SWING_V / 2} {pd.TARGET_HZ})",
        f"vtank_n stank_n 0 sin({bench.vdd} {-VCO_SWING_V / 2} {pd.TARGET_HZ})",
        f"rtank_p stank_p clock0_p {pd.SOURCE_OHM}",
        f"rtank_n stank_n clock0_n {pd.SOURCE_OHM}",
    ]
    for stage, itail in enumerate(STAGES, start=1):
        lines.append(f"xdiv{stage} clock{stage - 1}_p clock{stage - 1}_n 0 clock{stage}_p "
                     f"clock{stage}_n q{stage}_p q{stage}_n vdd 0 el_div2 itail={itail}")
    lines += [
        "xc_div_i clock3_p clock3_n div_i div_ib vdd 0 el_c2c",
        "xc_div_q q3_p q3_n div_q div_qb vdd 0 el_c2c",
        "cdiv_i div_i 0 30f",
        "cdiv_ib div_ib 0 30f",
        "cdiv_q div_q 0 30f",
        "cdiv_qb div_qb 0 30f",
        *pd.route_loads(["div_i", "div_ib", "div_q", "div_qb"]),
    ]
    saves = " ".join(f"v(clock{k}_p) v(clock{k}_n)" for k in range(len(STAGES) + 1))
    columns = " ".join(f"v(clock{k}_p)-v(clock{k}_n)" for k in range(len(STAGES) + 1))
    lines += [
        f".save {saves}",
        # the trapezoidal rule at 4 ps gives gear's 2 ps delays within 0.3 ps
        # at half the time points (tests/cases/divider_method.json)
        ".option method=trap",
        f".tran 2p {DIVIDER_RUN:.3e} 0 4p",
        ".control",
        "run",
        f"wrdata loop_ac_divider.txt {columns}",
        ".endc",
    ]
    return lines


def divider_delay(bench):
    bench.run("loop_ac_divider", divider_deck(bench))
    names = [f"clock{k}" for k in range(len(STAGES) + 1)]
    table = bench.table("loop_ac_divider.txt", names)
    window = table["x"] > DIVIDER_FROM
    t = table["x"][window]
    return sum(latch_delays(t, table[names[k]][window], table[names[k + 1]][window])
               for k in range(len(STAGES)))


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def complex_column(table):
    return table["re"] + 1j * table["im"]


def small_signal(bench, band, vctrl, kvco):
    """AC of OTA and filter loaded by the VCO at one operating point."""
    bench.run("loop_ac", ac_deck(bench, band, vctrl))
    bench.run("loop_ac_short", ac_deck(bench, band, vctrl, shorted=True))
    f = bench.table("loop_ac_vctrl.txt", ["re", "im"])["x"]
    to_vctrl = complex_column(bench.table("loop_ac_vctrl.txt", ["re", "im"]))
    to_pd = complex_column(bench.table("loop_ac_pd.txt", ["re", "im"]))
    to_ota = complex_column(bench.table("loop_ac_short.txt", ["re", "im"]))
    if len(to_ota) != len(f):
        raise measure.MeasureError("AC runs differ in frequency points")

    # The varactor gates sit on cap_cmim and rppd, so above about a megahertz
    # they follow vctrl in part and the loop sees less than the static Kvco.
    follow = complex_column(bench.table("loop_ac_gate.txt", ["re", "im"])) / to_vctrl

    bench.run("loop_ac_cap", capacitance_deck(bench, band, vctrl))
    probe = complex_column(bench.table("loop_ac_cap.txt", ["re", "im"]))
    return {
        "band": band, "vctrl": vctrl, "kvco": kvco, "f": f, "to_vctrl": to_vctrl,
        "to_ota_low": to_ota[0].real, "pd_pole": pole_frequency(f, to_pd), "follow": follow,
        "kvco_loop": kvco * (1 - follow),
        "vctrl_cap": abs(probe[0].imag) / (2 * math.pi * PROBE_HZ),
    }


def front_end_delays(table, vdd):
    """Converter delay and detector step delay from a delay_deck run, s."""
    window = table["x"] > pd.START_S + pd.TREF
    t = table["x"][window]
    converter = edge_delays(t, table["input"][window], table["div_i"][window], 0.0, vdd / 2)
    step_diff = table["step_diff"][window]
    middle = 0.5 * (step_diff.max() + step_diff.min())
    return converter, edge_delays(t, table["step"][window], step_diff, vdd / 2, middle)


def loop_delay(bench, pd_pole):
    """Divider, converter and detector switching delay, s."""
    lines, stop = delay_deck(bench)
    bench.run("loop_ac_delay", lines)
    table = bench.table("loop_ac_delay.txt", ["input", "div_i", "step", "step_diff"])
    converter, to_detector = front_end_delays(table, bench.vdd)
    # the pole is modelled on its own, so take its 50% step delay out
    switching = max(0.0, to_detector - math.log(2) / (2 * math.pi * pd_pole))
    divider = divider_delay(bench)
    return divider, converter, switching


def margins(point, k_pd, delay):
    gain = open_loop(point["f"], point["to_vctrl"], point["to_ota_low"], k_pd,
                     point["kvco_loop"], delay)
    return measure.loop_margins(point["f"], gain)


def loop_parameters(bench, extremes=True, delays=True):
    """Benched loop quantities at the 2.40 GHz lock point and at both Kvco extremes, in SI units.

    extremes=False leaves out the two extreme operating points. delays=False
    leaves out the delay runs, and with them every crossover and margin.
    """
    if extremes and not delays:
        raise ValueError("the margins at the Kvco extremes need the delay runs")
    hold_v = el_model.HOLD_FRACTION * bench.vdd
    k_pd, lock_deg = pd.detector_gain(bench)

    curves = pd.band_curves(bench)
    at_hold = [bands_post.local_fit(points, hold_v)[0] for points in curves]
    points, unreachable = operating_points(curves, hold_v)
    centre = min(operating_points(curves, hold_v, targets=(pd.TARGET_HZ,))[0],
                 key=lambda point: abs(at_hold[point["band"]] - pd.TARGET_HZ))
    low, high = kvco_extremes(points)

    locked = small_signal(bench, centre["band"], centre["vctrl"], centre["kvco"])
    divider = converter = switching = delay = None
    locked["crossover"] = locked["margin"] = None
    if delays:
        divider, converter, switching = loop_delay(bench, locked["pd_pole"])
        delay = divider + converter + switching
        locked["crossover"], locked["margin"] = margins(locked, k_pd, delay)

    found = {}
    for name, point in (("low", low), ("high", high)) if extremes else ():
        found[name] = small_signal(bench, point["band"], point["vctrl"], point["kvco"])
        found[name]["target"] = point["target"]
        found[name]["crossover"], found[name]["margin"] = margins(found[name], k_pd, delay)

    judged = list(found.values()) or [locked]
    return {
        "lock_deg": lock_deg, "k_pd": k_pd, "kvco": locked["kvco"], "f": locked["f"],
        "follow": locked["follow"], "vctrl_cap": locked["vctrl_cap"], "pd_pole": locked["pd_pole"],
        "band_hz": at_hold, "curves": curves,
        "divider": divider, "converter": converter, "switching": switching, "delay": delay,
        "locked": locked, "extremes": found, "operating_points": len(points),
        "unreachable": unreachable,
        "crossover": min(point["crossover"] for point in judged) if delays else None,
        "margin": min(point["margin"] for point in judged) if delays else None,
    }


def main():
    loop = loop_parameters(pd.Bench())
    locked = loop["locked"]
    follow_at_crossover = abs(np.interp(locked["crossover"], locked["f"], locked["follow"].real))

    print(f"lock_phase_deg = {loop['lock_deg']:.2f}")
    print(f"k_pd_ua_rad = {loop['k_pd'] * 1e6:.1f}")
    print(f"varactor_follow_pct = {100 * follow_at_crossover:.1f}")
    print(f"pd_pole_mhz = {loop['pd_pole'] / 1e6:.1f}")
    print(f"divider_delay_ps = {loop['divider'] * 1e12:.1f}")
    print(f"converter_delay_ps = {loop['converter'] * 1e12:.1f}")
    print(f"detector_delay_ps = {loop['switching'] * 1e12:.1f}")
    print(f"loop_delay_ps = {loop['delay'] * 1e12:.1f}")
    print(f"operating_points = {loop['operating_points']}")
    print(f"unreachable_points = {loop['unreachable']}")
    for name, point in (("centre", locked), *loop["extremes"].items()):
        if name != "centre":
            print(f"{name}_kvco_target_ghz = {point['target'] / 1e9:.3f}")
        print(f"{name}_kvco_band = {point['band']}")
        print(f"{name}_kvco_vctrl_v = {point['vctrl']:.3f}")
        print(f"{name}_kvco_mhz_v = {point['kvco'] / 1e6:.1f}")
        print(f"{name}_kvco_vctrl_cap_pf = {point['vctrl_cap'] * 1e12:.3f}")
        print(f"{name}_kvco_crossover_mhz = {point['crossover'] / 1e6:.2f}")
        print(f"{name}_kvco_phase_margin_deg = {point['margin']:.2f}")
    print(f"crossover_mhz = {loop['crossover'] / 1e6:.2f}")
    print(f"phase_margin_deg = {loop['margin']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (pd.BenchError, measure.MeasureError) as error:
        print(f"loop_ac failed: {error}", file=sys.stderr)
        sys.exit(1)
