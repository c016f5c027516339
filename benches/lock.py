# ---------------------------------------------------------------------------
# lock.py   whole-loop lock run on transistors
# ---------------------------------------------------------------------------

import json
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

import measure
import pd_common

ROOT = pathlib.Path(__file__).resolve().parents[1]
LOGIC = ROOT / "build" / "rtl" / "el_search.vvp"
TOP   = ROOT / "spice" / "el_top.spice"
sys.path.insert(0, str(ROOT / "model"))

import el_model  # noqa: E402

STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

DIVIDE      = 8
TARGET_HZ   = 2.4e9
FREF        = TARGET_HZ / DIVIDE
TREF        = 1 / FREF
ENABLE_S    = 2e-9
# the settling window after 0.6 us and the final 64 cycles it is judged against
RUN_S       = 0.84e-6
LOCK_BY_S   = 0.6e-6
FINAL       = 64
FIRST_DECISION_CYCLES = 18

# transient method, step and tolerances, and a record run's overrides
# The trapezoidal rule at 10 ps gave the figures of gear at 5 ps at ff_cold,
# and its VCO ran 3 to 4 MHz below the band runs, against 15 to 17 MHz for
# gear at 10 ps at the same cost (tests/cases/lock_step.json).
TRANSIENT   = {"method": "trap", "max_step_ps": 10.0, "reltol": 1e-3, "abstol": 1e-12}
OVERRIDES   = {"method": "SIGNOFF_LOCK_METHOD", "max_step_ps": "SIGNOFF_LOCK_STEP_PS",
               "reltol": "SIGNOFF_LOCK_RELTOL", "abstol": "SIGNOFF_LOCK_ABSTOL"}
METHODS     = ("gear", "trap")

# Messages of the co-simulation shim when Icarus cannot load the logic. The run
# then hangs or goes on with the logic dead, so it is stopped at once. A file
# that is no compiled design gives only the parser's message.
COSIM_FAILURE = re.compile(r"Unable to open input file|mismatched XSPICE/co-simulator"
                           r"|\.vvp:\d+: syntax error")

SIGNALS = ["vctrl", "clk_ref", "div_i", "lock", "ota_en", "at_limit", "fail", "en", "band0",
           "band1", "band2", "div_rst_ret", "beatf", "beatq", "tank", "i_vdd", "i_vdd_hv"]


# ---------------------------------------------------------------------------
# Figures from a run
# ---------------------------------------------------------------------------

def first_crossing(t, v, level, edge="rise", after=0.0):
    times = measure.crossings(t, v, level, edge)
    times = times[times > after]
    if not len(times):
        raise measure.MeasureError(f"no {edge} crossing of {level} after {after}")
    return times[0]


def window_mean(t, v, start, stop):
    grid, samples = measure.resample(t, v, start, stop, 20000)
    return float(np.mean(samples))


def phase_after(t, ref, div, level, when, edge=1):
    """Delay of a div I rising edge after when, from the ref I edge before it, in degrees."""
    edges = measure.crossings(t, div, level, "rise")
    edges = edges[edges > when]
    if len(edges) < edge:
        raise measure.MeasureError(f"fewer than {edge} divider edges after {when}")
    div_edge = edges[edge - 1]
    ref_edges = measure.crossings(t, ref, level, "rise")
    before = ref_edges[ref_edges <= div_edge]
    if not len(before):
        raise measure.MeasureError("no reference edge before the divider edge")
    return 360.0 * (div_edge - before[-1]) / TREF


def beat_edges(t, beatf, beatq, level, after):
    """Times of every BEATF and BEATQ edge, either way, after a given time."""
    t = np.asarray(t, float)
    times = []
    for name, wave in (("beatf", beatf), ("beatq", beatq)):
        wave = np.asarray(wave, float)
        if wave.shape != t.shape or not len(t) or not np.all(np.isfinite(wave)):
            raise measure.MeasureError(f"{name} is missing or garbled")
        for edge in ("rise", "fall"):
            times.extend(measure.crossings(t, wave, level, edge))
    times = np.sort(np.asarray(times, float))
    return times[times > after]


def closed_loop_beats(t, beatf, beatq, level, closed):
    """Edge count, largest gap between consecutive edges and last edge after ota_en, in cycles."""
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise measure.MeasureError("time scale is garbled")
    edges = beat_edges(t, beatf, beatq, level, closed)
    # with fewer than two edges there is no gap, and the count says so
    gaps = np.diff(edges) / TREF
    return {
        "beat_edges_closed": len(edges),
        "beat_gap_closed_max_cycles": float(np.max(gaps)) if len(gaps) else 0.0,
        "last_beat_edge_cycles": float((edges[-1] - closed) / TREF) if len(edges) else 0.0,
    }


def analyse(table, vdd, vdd_hv):
    """Every figure of the lock run from its saved signals."""
    for name in SIGNALS:
        if name not in table:
            raise measure.MeasureError(f"signal {name} missing")
    t = table["x"]
    level = vdd / 2
    end = t[-1]
    final_start = end - FINAL * TREF

    enable = first_crossing(t, table["en"], level)
    closed = first_crossing(t, table["ota_en"], level, after=enable)
    locked = first_crossing(t, table["lock"], level, after=enable)
    figures = {"lock_time_us": (locked - enable) * 1e6}

    # frequency over the last reference cycles
    divider_hz = measure.frequency(t, table["div_i"], level, final_start, end)
    figures["freq_error_ppm"] = abs(divider_hz * DIVIDE - TARGET_HZ) / TARGET_HZ * 1e6

    # control voltage
    means = measure.cycle_means(t, table["vctrl"], TREF, 0.0, end)
    starts = np.arange(len(means)) * TREF
    final = float(np.mean(means[starts >= final_start - 1e-15]))
    after = starts >= enable + LOCK_BY_S
    if not np.any(after):
        raise measure.MeasureError("the run ends before the settling window")
    figures["vctrl_settle_mv"] = float(np.max(np.abs(means[after] - final))) * 1e3
    figures["vctrl_final_v"] = final
    figures["vctrl_min_v"] = float(np.min(table["vctrl"]))
    figures["vctrl_max_v"] = float(np.max(table["vctrl"]))
    outside = np.nonzero(np.abs(means - final) > 2e-3)[0]
    settled = starts[outside[-1]] + TREF if len(outside) else starts[0]
    figures["settle_time_us"] = max(settled - closed, 0.0) * 1e6
    figures["settled_from_enable_us"] = (settled - enable) * 1e6
    figures["search_time_us"] = (closed - enable) * 1e6
    figures["lock_after_settled_us"] = (locked - settled) * 1e6
    figures["at_limit"] = int(table["at_limit"][-1] > level)
    figures["fail"] = int(table["fail"][-1] > level)
    figures.update(closed_loop_beats(t, table["beatf"], table["beatq"], level, closed))

    # supplies draw negative source current
    power = vdd * -window_mean(t, table["i_vdd"], final_start, end) \
        + vdd_hv * -window_mean(t, table["i_vdd_hv"], final_start, end)
    figures["power_mw"] = power * 1e3

    # search record
    def band_at(when):
        return band_code(table, when, level)

    decision = enable + FIRST_DECISION_CYCLES * TREF
    figures["start_band"] = band_at(decision - TREF)
    figures["final_band"] = band_at(end)
    figures["first_decision_phase_deg"] = phase_after(t, table["clk_ref"], table["div_i"], level, decision - TREF)
    release = first_crossing(t, table["div_rst_ret"], level, "fall", enable)
    # the first edge after a restart can come early from a free-running stage
    figures["release_phase_deg"] = phase_after(t, table["clk_ref"], table["div_i"], level, release, 3)
    swing = np.abs(table["tank"][(t >= decision - TREF) & (t <= decision)])
    if not len(swing):
        raise measure.MeasureError("no tank samples before the first decision")
    figures["vco_amplitude_mv"] = float(np.max(swing)) * 1e3
    edges = measure.crossings(t, table["div_i"], level, "rise")
    figures["div_edges_at_decision"] = int(np.count_nonzero((edges > enable) & (edges <= decision)))
    return figures


def band_code(table, when, level):
    bits = [np.interp(when, table["x"], table[f"band{index}"]) > level for index in range(3)]
    return sum(int(bit) << index for index, bit in enumerate(bits))


def search_record(table, vdd):
    """Band steps and accept of the search in reference cycles after enable, for the model."""
    t = table["x"]
    level = vdd / 2
    enable = first_crossing(t, table["en"], level)
    # LOCK waits for quiet beats after the loop closes, so ota_en ends the search
    closed = first_crossing(t, table["ota_en"], level, after=enable)
    # The band loads start_band on the first clock edges, which can come after
    # enable at the slow corners, and no step comes before the first decision.
    first = enable + (FIRST_DECISION_CYCLES - 1) * TREF
    times = []
    for index in range(3):
        for edge in ("rise", "fall"):
            times += [time for time in measure.crossings(t, table[f"band{index}"], level, edge)
                      if first < time < closed]
    # bits of one step change within a bridge delay of each other
    changes = []
    for time in sorted(times):
        if not changes or time - changes[-1] > TREF / 2:
            changes.append(time)
    stops = [0.0] + [change - enable for change in changes] + [closed - enable]
    # A band taken without a window of its own is held too briefly to time.
    frequencies, bands = [], []
    for begin, end in zip(stops[:-1], stops[1:]):
        if end - begin < 8 * TREF:
            continue
        frequencies.append(measure.frequency(t, table["div_i"], level, enable + begin + 4 * TREF,
                                             enable + end) * DIVIDE)
        bands.append(band_code(table, enable + 0.5 * (begin + end), level))
    decision = enable + FIRST_DECISION_CYCLES * TREF
    return {
        "generator": "benches/lock.py, search_record of a lock run",
        "step_cycles": [(change - enable) / TREF for change in changes],
        "accept_cycle": (closed - enable) / TREF - 2,
        "band_hz": frequencies,
        "bands": bands,
        "first_decision_cycle": FIRST_DECISION_CYCLES,
        "first_decision_phase_deg": phase_after(t, table["clk_ref"], table["div_i"], level, decision - TREF),
    }


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def varactor_temperature(prefix):
    """The kit's well diode of the varactor fails above 55 C, so it is held at 27 C."""
    return [f"alter @d.{prefix}xvco.xvar{index}.dsubw[temp] = 27" for index in range(1, 6)]


def common_lines(header, netlist):
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/el_coil.spice",
        f".include {STDCELLS}",
        "vdd vdd 0 {vdd}",
    ]


def install_logic(folder):
    """Copy the compiled logic into the run folder."""
    if not LOGIC.is_file():
        raise RuntimeError(f"missing {LOGIC}; run make rtl")
    shutil.copyfile(LOGIC, pathlib.Path(folder) / LOGIC.name)


def cosim_model():
    # ngspice lowercases model cards, so the logic is named relative to the run
    # folder: an absolute path with a capital letter fails to open in Icarus.
    return f'.model search d_cosim simulation="ivlng" sim_args=["{LOGIC.name}"]'


def lock_deck(header, netlist, start_band, out, top=TOP, transient=None):
    transient = dict(TRANSIENT, **(transient or {}))
    max_step = transient["max_step_ps"] * 1e-12
    half = TREF / 2 - 100e-12
    quarter = TREF / 4
    reference = []
    for name, delay in (("i", 0.0), ("q", quarter)):
        reference += [
            f"vref_{name}_p ref_{name}_ps 0 pulse({{0.6-0.2}} {{0.6+0.2}} {delay:.6e} 100p 100p {half:.6e} {TREF:.6e})",
            f"vref_{name}_n ref_{name}_ns 0 pulse({{0.6+0.2}} {{0.6-0.2}} {delay:.6e} 100p 100p {half:.6e} {TREF:.6e})",
            f"rref_{name}_p ref_{name}_ps ref_{name}_p 50",
            f"rref_{name}_n ref_{name}_ns ref_{name}_n 50",
        ]
    starts = [f"vstart{index} start{index} 0 {{{'vdd' if start_band >> index & 1 else 0}}}" for index in range(3)]
    return "\n".join([
        "escort-lock lock run",
        *common_lines(header, netlist),
        "* ngspice's own reltol halves the run against the 1e-4 of the other benches",
        "* KLU found the operating point singular at ss_cold where Sparse pivoted",
        "* round it, and a 1 Tohm shunt at every node lets the gmin steps converge",
        "* trap at 10 ps matched gear at 5 ps, where gear at 10 ps ran the VCO 15 MHz slow",
        f".option method={transient['method']} reltol={transient['reltol']:g} abstol={transient['abstol']:g}"
        " rshunt=1e12",
        f".include {top}",
        "vdd_hv vdd_hv 0 {vdd_hv}",
        "",
        "* core, coil and LO load",
        "xtop vdd 0 vdd_hv ref_i_p ref_i_n ref_q_p ref_q_n tank_p tank_n vctrl en",
        "+ band0 band1 band2 div_rst ota_en beatf beatq clk_ref el_top",
        "xcoil tank_p tank_n vdd el_coil",
        "cl_p tank_p 0 50f",
        "cl_n tank_n 0 50f",
        "",
        "* reference through 50 ohm",
        *reference,
        "",
        "* enable and start band pins",
        f"ven en_s 0 pwl(0 0 {ENABLE_S:.3e} 0 {ENABLE_S + 100e-12:.4e} {{vdd}})",
        "xen_buf en en_s vdd 0 sg13g2_buf_2",
        *starts,
        "",
        "* logic inputs through kit inverters",
        "xbeatf_load beatf_n beatf vdd 0 sg13g2_inv_1",
        "xbeatf_drv  beatf_l beatf_n vdd 0 sg13g2_inv_1",
        "xbeatq_load beatq_n beatq vdd 0 sg13g2_inv_1",
        "xbeatq_drv  beatq_l beatq_n vdd 0 sg13g2_inv_1",
        "xclk_load   clk_n clk_ref vdd 0 sg13g2_inv_1",
        "xclk_drv    clk_l clk_n vdd 0 sg13g2_inv_1",
        "",
        "* search logic in Icarus",
        "* one threshold, because an input between two thresholds reads as X and",
        "* Icarus counts 0-X and X-1 as two clock edges",
        ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)",
        ".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        cosim_model(),
        "ain [clk_l en start2 start1 start0 beatf_l beatq_l] [d_clk d_en d_s2 d_s1 d_s0 d_bf d_bq] to_logic",
        "asearch [d_clk d_en d_s2 d_s1 d_s0 d_bf d_bq] [d_fail d_lim d_lock d_ota d_rst d_b2 d_b1 d_b0] search",
        "aout [d_fail d_lim d_lock d_ota d_rst d_b2 d_b1 d_b0] "
        "[fail_l lim_l lock_l ota_l rst_l b2_l b1_l b0_l] to_analog",
        "xfail_buf fail fail_l vdd 0 sg13g2_buf_2",
        "xlim_buf  at_limit lim_l vdd 0 sg13g2_buf_2",
        "xlock_buf lock lock_l vdd 0 sg13g2_buf_2",
        "xota_buf  ota_en ota_l vdd 0 sg13g2_buf_2",
        "xrst_buf  div_rst rst_l vdd 0 sg13g2_buf_2",
        "xb2_buf   band2 b2_l vdd 0 sg13g2_buf_2",
        "xb1_buf   band1 b1_l vdd 0 sg13g2_buf_2",
        "xb0_buf   band0 b0_l vdd 0 sg13g2_buf_2",
        "clock lock 0 10f",
        "clim at_limit 0 10f",
        "cfail fail 0 10f",
        "",
        f".include {ROOT}/benches/kick.inc",
        "",
        ".control",
        "save vctrl clk_ref xtop.div_i lock ota_en at_limit fail en band0 band1 band2 xtop.div_rst_ret"
        " beatf beatq tank_p tank_n i(vdd) i(vdd_hv)",
        *varactor_temperature("xtop."),
        "* ngspice cuts trtol from 7 to 1 for a circuit with XSPICE devices; the",
        "* logic samples its inputs only at clock edges, so the default stands",
        "set xtrtol=7",
        f"tran {max_step / 2:.4g} {RUN_S:.3e} 0 {max_step:.4g}",
        "rusage all",
        "let tank = v(tank_p) - v(tank_n)",
        f"wrdata {out} vctrl clk_ref xtop.div_i lock ota_en at_limit fail en band0 band1 band2 xtop.div_rst_ret"
        " beatf beatq tank i(vdd) i(vdd_hv)",
        ".endc",
        ".end",
    ]) + "\n"


RETIME_FLOP = re.compile(r"^(xret\s+\S+\s+\S+\s+)clk_ref(\s)", re.MULTILINE)


def quadrature_restart_top(text):
    """el_top with the restart flop on the ref Q converter, releasing the divider 90 degrees late."""
    moved, count = RETIME_FLOP.subn(r"\1ref_q\2", text)
    if count != 1:
        raise measure.MeasureError("el_top has no single restart flop clocked by clk_ref")
    return moved


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def ngspice(folder, name, text):
    """Run one deck in folder; stop at once on a co-simulation failure."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log_path = folder / f"{name}.log"
    before = pd_common.child_cpu_s()
    with open(log_path, "w") as stream:
        # line-buffered, so the shim's messages reach the log while a run hangs
        process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-b", deck.name], cwd=folder,
                                   stdout=stream, stderr=subprocess.STDOUT)
        while process.poll() is None:
            try:
                process.wait(timeout=2)
            except subprocess.TimeoutExpired:
                pass
            failed = COSIM_FAILURE.search(log_path.read_text(errors="replace"))
            if failed:
                process.kill()
                process.wait()
                raise RuntimeError(f"co-simulation failed on {deck}: {failed.group(0)}")
    pd_common.record_cpu(folder, name, pd_common.child_cpu_s() - before)
    log = log_path.read_text(errors="replace")
    failed = COSIM_FAILURE.search(log)
    if failed:
        raise RuntimeError(f"co-simulation failed on {deck}: {failed.group(0)}")
    trouble = [line for line in log.splitlines()
               if line.startswith("Error") or "interrupted" in line or "too small" in line]
    if process.returncode != 0 or trouble:
        raise RuntimeError(f"ngspice failed on {deck}: rc {process.returncode} {trouble[:2]}")
    return log


def measured(log, name):
    """Value of a .meas result in an ngspice log; a failed or missing measure raises."""
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise measure.MeasureError(f"measure {name} missing")
    return float(match.group(1))


def start_band_for(frequencies):
    nearest = int(np.argmin(np.abs(np.asarray(frequencies) - TARGET_HZ)))
    return max(nearest - 1, 0), nearest


def run_frequencies(frequencies, record):
    """Band frequencies moved by the mean offset that the run's own bands showed at the hold voltage.

    The lock run's coarser time step leaves its VCO some MHz below the band runs.
    """
    visited = record["bands"]
    if not visited or len(visited) != len(record["band_hz"]) \
            or not all(0 <= band < len(frequencies) for band in visited):
        raise measure.MeasureError("the search record does not fit the band frequencies")
    offsets = [found - frequencies[band] for found, band in zip(record["band_hz"], visited)]
    if not all(math.isfinite(offset) for offset in offsets):
        raise measure.MeasureError("the search record holds a garbled band frequency")
    offset = float(np.mean(offsets))
    return [frequency + offset for frequency in frequencies]


def model_run(parameters, frequencies, figures):
    """Model of the run from its own start band, start phase and release phase, against its figures."""
    band = int(figures["start_band"])
    fref = TARGET_HZ / DIVIDE
    decision_s = FIRST_DECISION_CYCLES / fref
    drift = (fref - frequencies[band] / DIVIDE) * decision_s
    start_lag = figures["first_decision_phase_deg"] / 360.0 - drift
    record = el_model.simulate(parameters, TARGET_HZ, [band], [figures["release_phase_deg"]],
                               duration=RUN_S, start_lag=start_lag)
    settled = el_model.settled_time(record["cycle_means"], record["tref"])[0]
    transistor = figures["settled_from_enable_us"] * 1e-6
    if not transistor > 0:
        raise measure.MeasureError("the run has no settling time")
    return {
        "model_error_pct": 100.0 * abs(settled - transistor) / transistor,
        "model_settled_us": settled * 1e6,
        "model_vctrl_min_v": float(record["vctrl_min"][0]),
        "model_vctrl_max_v": float(record["vctrl_max"][0]),
        "model_final_band": int(record["final_band"][0]),
    }


def transient_setting(environ):
    """The lock deck's method, step and tolerances with a record run's overrides."""
    setting = dict(TRANSIENT)
    for name, variable in OVERRIDES.items():
        text = environ.get(variable)
        if not text:
            continue
        if name == "method":
            if text not in METHODS:
                raise ValueError(f"{variable}={text!r} is not one of {METHODS}")
            setting[name] = text
            continue
        try:
            setting[name] = float(text)
        except ValueError:
            raise ValueError(f"{variable}={text!r} is not a number") from None
        if not setting[name] > 0:
            raise ValueError(f"{variable} must be positive")
    return setting


def set_target(text):
    """Take the VCO target in Hz; the reference becomes target / DIVIDE."""
    global TARGET_HZ, FREF, TREF
    try:
        target = float(text)
    except ValueError:
        raise ValueError(f"target {text!r} is not a frequency in Hz") from None
    if not 1.5e9 < target < 3.5e9:
        raise ValueError(f"target {target:.4g} Hz is outside the VCO range")
    TARGET_HZ, FREF, TREF = target, target / DIVIDE, DIVIDE / target


def main():
    import el_params

    set_target(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("LOCK_TARGET_HZ", "2.4e9"))
    restart_shift_deg = float(sys.argv[2]) if len(sys.argv) > 2 else 0.0
    if restart_shift_deg not in (0.0, 90.0):
        raise ValueError("the restart edge moves by 0 or 90 degrees only")
    bench = pd_common.Bench()
    folder = bench.folder
    header, netlist = str(bench.header), str(bench.deck_netlist)

    # block runs first: the band curves give the start band and the model's parameters
    parameters, _ = el_params.extract(bench, full=False)
    frequencies = parameters.band_hz
    start, nearest = start_band_for(frequencies)
    with open(folder / "bands.txt", "w") as record:
        for band, frequency in enumerate(frequencies):
            record.write(f"band {band} {frequency / 1e9:.4f} GHz at the hold voltage\n")
        record.write(f"nearest {nearest} start {start}\n")

    out = "lock.txt"
    install_logic(folder)
    top = TOP
    if restart_shift_deg:
        # record only: the restart flop takes the ref Q edge instead of ref I
        top = folder / "el_top_ref_q.spice"
        top.write_text(quadrature_restart_top(TOP.read_text()))
    transient = transient_setting(os.environ)
    ngspice(folder, "lock", lock_deck(header, netlist, start, out, top, transient))
    table = measure.load_table(folder / out, SIGNALS)
    figures = analyse(table, bench.vdd, bench.vdd_hv)
    record = search_record(table, bench.vdd)
    record.update(corner=os.environ.get("SIGNOFF_CORNER", ""), start_band=figures["start_band"])
    (folder / "search_record.json").write_text(json.dumps(record, indent=1) + "\n")

    # the model runs on the bands as this run's coarser time step found them
    moved = run_frequencies(frequencies, record)
    parameters.band_curves = el_params.shifted_curves(parameters.band_curves, moved,
                                                      parameters.v_hold)
    parameters.band_hz = moved
    figures.update(model_run(parameters, moved, figures))
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures["target_ghz"] = TARGET_HZ / 1e9
    figures["restart_shift_deg"] = restart_shift_deg
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, pd_common.BenchError, RuntimeError, ValueError, KeyError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
