# ---------------------------------------------------------------------------
# model.py   phase-domain model sweeps at one corner
# ---------------------------------------------------------------------------

import dataclasses
import json
import os
import pathlib
import sys

import numpy as np

import measure
import pd_common as pd

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

import el_model  # noqa: E402
import el_params  # noqa: E402

TARGETS_HZ   = (2.32e9, 2.40e9, 2.48e9)
# The lock runs release div I 91 to 166 degrees behind ref I over the corners,
# and the late restart record 181, so 60 to 180 covers them.
RELEASE_DEG  = tuple(float(angle) for angle in range(60, 181, 15))
ANY_RELEASE  = tuple(float(angle) for angle in range(0, 360, 45))
DURATION_S   = 2.6e-6
LOCKED_PPM   = 1.0

# Start band rule of the datasheet: start_band is the band nearest the target
# at the hold voltage in TYPICAL_HOLD_HZ or one of its two neighbours. Farther
# start bands give beats too fast for the beat averages, which then read as
# quiet, so only allowed starts are judged at every corner. Every start band is
# still run, and the figures without the rule are printed beside.
START_BAND_RULE = True
# band frequencies at the hold voltage, model run at tt (parameters.json)
TYPICAL_HOLD_HZ = (2189.5e6, 2233.3e6, 2280.3e6, 2329.4e6, 2383.5e6, 2439.4e6, 2500.5e6, 2565.2e6)


def allowed_start_bands(target, typical=TYPICAL_HOLD_HZ):
    """The band nearest target in the typical table and its neighbours."""
    typical = np.asarray(typical, float)
    if typical.ndim != 1 or len(typical) < 2 or not np.all(np.isfinite(typical)):
        raise measure.MeasureError("typical band table is empty or garbled")
    nearest = int(np.argmin(np.abs(typical - target)))
    return [band for band in (nearest - 1, nearest, nearest + 1) if 0 <= band < len(typical)]


def case_figures(record, target, duration):
    """Settled time and unlocked flag of each case."""
    settled = el_model.settled_time(record["cycle_means"], record["tref"])
    unlocked = np.abs(record["final_hz"] / target - 1) * 1e6 > LOCKED_PPM
    unlocked |= np.isnan(record["locked_at"])
    settled = np.where(unlocked, duration, settled)
    return settled, unlocked


def worst_of(cases, rule):
    """Worst figures over the cases, which are (start band, target, settled, unlocked, record, index)."""
    chosen = [case for case in cases if not rule or case[0] in allowed_start_bands(case[1])]
    if not chosen:
        raise measure.MeasureError("no start band left to judge")
    worst = {"search_time_us": max(case[2] for case in chosen) * 1e6,
             "unlocked": sum(int(case[3]) for case in chosen),
             "vctrl_min_v": min(float(case[4]["vctrl_min"][case[5]]) for case in chosen),
             "vctrl_max_v": max(float(case[4]["vctrl_max"][case[5]]) for case in chosen),
             "failed_starts": sorted({(case[1], case[0]) for case in chosen if case[3]})}
    gaps = [case[4]["beat_gap_closed"][case[5]] for case in chosen]
    gaps = [gap for gap in gaps if np.isfinite(gap)]
    worst["beat_gap_closed_max_cycles"] = max(gaps) if gaps else 0.0
    last = [case[4]["last_edge_closed"][case[5]] for case in chosen]
    last = [cycles for cycles in last if np.isfinite(cycles)]
    worst["last_edge_closed_max_cycles"] = max(last) if last else 0.0
    return worst


def sweep(parameters, targets=TARGETS_HZ, releases=RELEASE_DEG, duration=DURATION_S, rule=START_BAND_RULE):
    """Worst figures over start bands, targets and releases, with the start band rule and without it."""
    cases = []
    for target in targets:
        record = el_model.simulate(parameters, target, range(8), releases, duration)
        settled, unlocked = case_figures(record, target, duration)
        for index, (band, _) in enumerate(record["cases"]):
            cases.append((band, target, float(settled[index]), bool(unlocked[index]), record, index))
    return worst_of(cases, rule), worst_of(cases, not rule)


def main():
    bench = pd.Bench()
    parameters, record = el_params.extract(bench)
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    (folder / "parameters.json").write_text(json.dumps(dataclasses.asdict(parameters), indent=1) + "\n")

    worst, other = sweep(parameters)
    anywhere, _ = sweep(parameters, targets=(2.40e9,), releases=ANY_RELEASE)
    jitter = el_model.jitter(parameters, 2.40e9, bench.temp)
    f = np.logspace(5, 9, 4000)
    crossover, margin = measure.loop_margins(f, el_model.open_loop(parameters, f))

    print(f"search_time_us = {worst['search_time_us']:.4f}")
    print(f"vctrl_min_v = {worst['vctrl_min_v']:.4f}")
    print(f"vctrl_max_v = {worst['vctrl_max_v']:.4f}")
    print(f"unlocked_cases = {worst['unlocked']}")
    print(f"beat_gap_closed_max_cycles = {worst['beat_gap_closed_max_cycles']:.0f}")
    print(f"last_edge_closed_max_cycles = {worst['last_edge_closed_max_cycles']:.0f}")
    print(f"start_band_rule = {int(START_BAND_RULE)}")
    failed = " ".join(f"{target / 1e9:.2f}:{band}" for target, band in worst["failed_starts"]) or "none"
    print(f"failed starts (GHz:band): {failed}")
    other_name = "without" if START_BAND_RULE else "with"
    print(f"search_time_{other_name}_rule_us = {other['search_time_us']:.4f}")
    print(f"unlocked_cases_{other_name}_rule = {other['unlocked']}")
    print(f"vctrl_min_{other_name}_rule_v = {other['vctrl_min_v']:.4f}")
    print(f"vctrl_max_{other_name}_rule_v = {other['vctrl_max_v']:.4f}")
    print(f"beat_gap_closed_max_{other_name}_rule_cycles = {other['beat_gap_closed_max_cycles']:.0f}")
    print(f"last_edge_closed_max_{other_name}_rule_cycles = {other['last_edge_closed_max_cycles']:.0f}")
    print(f"vctrl_max_any_release_v = {anywhere['vctrl_max_v']:.4f}")
    print(f"jitter_ps = {jitter * 1e12:.4f}")
    print(f"model_crossover_mhz = {crossover / 1e6:.3f}")
    print(f"model_phase_margin_deg = {margin:.2f}")
    print(f"bench_crossover_mhz = {record['crossover_mhz']:.3f}")
    print(f"bench_phase_margin_deg = {record['phase_margin_deg']:.2f}")

    # the model's open loop at the bench's two Kvco extremes
    for name, point in record["extremes"].items():
        at_point = dataclasses.replace(parameters, kvco_hz_v=point["kvco"], c_vctrl=point["vctrl_cap"])
        crossover, margin = measure.loop_margins(f, el_model.open_loop(at_point, f))
        print(f"model_{name}_kvco_crossover_mhz = {crossover / 1e6:.3f}")
        print(f"model_{name}_kvco_phase_margin_deg = {margin:.2f}")
    print(f"k_pd_ua_rad = {parameters.k_pd * 1e6:.1f}")
    print(f"i_max_ua = {parameters.i_max * 1e6:.1f}")
    print(f"kvco_mhz_v = {parameters.kvco_hz_v / 1e6:.1f}")
    print(f"r1_kohm = {parameters.r1 / 1e3:.3f}")
    print(f"c1_pf = {parameters.c1 * 1e12:.2f}")
    for name, index in (("f", 0), ("q", 1)):
        print(f"beat{name}_tau_ns = {parameters.beat_tau[index] * 1e9:.3f}")
        print(f"beat{name}_high_duty = {parameters.beat_high[index]:.4f}")
        print(f"beat{name}_low_duty = {parameters.beat_low[index]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (pd.BenchError, measure.MeasureError, RuntimeError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
