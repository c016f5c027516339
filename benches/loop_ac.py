# ---------------------------------------------------------------------------
# loop_ac.py   open-loop gain from benched K_PD, Kvco and AC
# ---------------------------------------------------------------------------

import math
import sys

import numpy as np

import measure
import pd_common as pd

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


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def ac_deck(bench, band, hold_v, shorted=False):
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
        lines += [f"vshort vf 0 {hold_v}"]
        results = ["wrdata loop_ac_short.txt real(i(vammeter)) imag(i(vammeter))"]
    else:
        lines += ["xfilter vf vctrl 0 el_loop_filter"]
        lines += pd.vctrl_load_lines(bench, band)
        lines += pd.servo_lines("vf", hold_v)
        results = ["let pd_diff = v(pd_p) - v(pd_n)",
                   "wrdata loop_ac_vctrl.txt real(v(vctrl)) imag(v(vctrl))",
                   "wrdata loop_ac_pd.txt real(pd_diff) imag(pd_diff)"]
        results += ["let gate = (v(xvco.gate_p) + v(xvco.gate_n)) / 2",
                    "wrdata loop_ac_gate.txt real(gate) imag(gate)"]
    lines += [".control"]
    if not shorted:
        lines += pd.vctrl_load_control()
    lines += [f"ac dec {AC_POINTS} {AC_START_HZ} {AC_STOP_HZ}"]
    lines += results
    lines += [".endc"]
    return lines


def capacitance_deck(bench, band, hold_v):
    lines = bench.preamble("capacitance on vctrl", [])
    lines += pd.vctrl_load_lines(bench, band)
    lines += [
        f"vprobe vctrl 0 dc {hold_v} ac 1",
        ".control",
        *pd.vctrl_load_control(),
        f"ac dec 10 {PROBE_HZ} {10 * PROBE_HZ}",
        "wrdata loop_ac_cap.txt real(i(vprobe)) imag(i(vprobe))",
        ".endc",
    ]
    return lines


STEP_OHM    = 200
STEP_EDGE_S = 30e-12


def delay_deck(bench):
    """Locked front end for the converter delay, and a detector copy stepped by div alone.

    The copy has ref I and ref Q held high and div I and div Q switched together,
    so both paths steer at once and the output steps across its full swing. The
    step source has a CMOS output edge and about an inverter's resistance.
    """
    stop = 4 * pd.TREF + pd.START_S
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
        f".tran 1p {DIVIDER_RUN:.3e} 0 2p",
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


def loop_parameters(bench):
    """Benched loop quantities and the open-loop margins, in SI units."""
    hold_v = bench.vdd / 2

    k_pd, lock_deg = pd.detector_gain(bench)
    band, kvco, _ = pd.vco_gain(bench, hold_v)

    bench.run("loop_ac", ac_deck(bench, band, hold_v))
    bench.run("loop_ac_short", ac_deck(bench, band, hold_v, shorted=True))
    f = bench.table("loop_ac_vctrl.txt", ["re", "im"])["x"]
    to_vctrl = complex_column(bench.table("loop_ac_vctrl.txt", ["re", "im"]))
    to_pd = complex_column(bench.table("loop_ac_pd.txt", ["re", "im"]))
    to_ota = complex_column(bench.table("loop_ac_short.txt", ["re", "im"]))
    if len(to_ota) != len(f):
        raise measure.MeasureError("AC runs differ in frequency points")
    pd_pole = pole_frequency(f, to_pd)

    # The varactor gates sit on cap_cmim and rppd, so above about a megahertz
    # they follow vctrl in part and the loop sees less than the static Kvco.
    follow = complex_column(bench.table("loop_ac_gate.txt", ["re", "im"])) / to_vctrl
    kvco_loop = kvco * (1 - follow)

    bench.run("loop_ac_cap", capacitance_deck(bench, band, hold_v))
    probe = complex_column(bench.table("loop_ac_cap.txt", ["re", "im"]))
    vctrl_cap = abs(probe[0].imag) / (2 * math.pi * PROBE_HZ)

    lines, stop = delay_deck(bench)
    bench.run("loop_ac_delay", lines)
    table = bench.table("loop_ac_delay.txt", ["input", "div_i", "step", "step_diff"])
    window = table["x"] > pd.START_S + pd.TREF
    t = table["x"][window]
    converter = edge_delays(t, table["input"][window], table["div_i"][window],
                            0.0, bench.vdd / 2)
    step_diff = table["step_diff"][window]
    middle = 0.5 * (step_diff.max() + step_diff.min())
    to_detector = edge_delays(t, table["step"][window], step_diff, bench.vdd / 2, middle)
    # the pole is modelled on its own, so take its 50% step delay out
    switching = max(0.0, to_detector - math.log(2) / (2 * math.pi * pd_pole))
    divider = divider_delay(bench)
    delay = divider + converter + switching

    gain = open_loop(f, to_vctrl, to_ota[0].real, k_pd, kvco_loop, delay)
    crossover, margin = measure.loop_margins(f, gain)
    return {
        "lock_deg": lock_deg, "k_pd": k_pd, "kvco": kvco, "f": f, "follow": follow,
        "vctrl_cap": vctrl_cap, "pd_pole": pd_pole, "divider": divider,
        "converter": converter, "switching": switching, "delay": delay,
        "crossover": crossover, "margin": margin,
    }


def main():
    loop = loop_parameters(pd.Bench())
    follow_at_crossover = abs(np.interp(loop["crossover"], loop["f"], loop["follow"].real))

    print(f"lock_phase_deg = {loop['lock_deg']:.2f}")
    print(f"k_pd_ua_rad = {loop['k_pd'] * 1e6:.1f}")
    print(f"kvco_mhz_v = {loop['kvco'] / 1e6:.1f}")
    print(f"varactor_follow_pct = {100 * follow_at_crossover:.1f}")
    print(f"vctrl_cap_pf = {loop['vctrl_cap'] * 1e12:.3f}")
    print(f"pd_pole_mhz = {loop['pd_pole'] / 1e6:.1f}")
    print(f"divider_delay_ps = {loop['divider'] * 1e12:.1f}")
    print(f"converter_delay_ps = {loop['converter'] * 1e12:.1f}")
    print(f"detector_delay_ps = {loop['switching'] * 1e12:.1f}")
    print(f"loop_delay_ps = {loop['delay'] * 1e12:.1f}")
    print(f"crossover_mhz = {loop['crossover'] / 1e6:.2f}")
    print(f"phase_margin_deg = {loop['margin']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (pd.BenchError, measure.MeasureError) as error:
        print(f"loop_ac failed: {error}", file=sys.stderr)
        sys.exit(1)
