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
# The restart puts div I 84 to 130 degrees behind ref I over the corners,
# with a spread of 45 degrees over the VCO phase, so 60 to 150 covers it.
RELEASE_DEG  = tuple(float(angle) for angle in range(60, 151, 15))
ANY_RELEASE  = tuple(float(angle) for angle in range(0, 360, 45))
DURATION_S   = 2.6e-6
LOCKED_PPM   = 1.0


def sweep(parameters, targets=TARGETS_HZ, releases=RELEASE_DEG, duration=DURATION_S):
    """Worst settled time, Vctrl extremes and unlocked cases over start bands and targets."""
    worst = {"search_time_us": 0.0, "vctrl_min_v": np.inf, "vctrl_max_v": -np.inf, "unlocked": 0}
    for target in targets:
        record = el_model.simulate(parameters, target, range(8), releases, duration)
        settled = el_model.settled_time(record["cycle_means"], record["tref"])
        unlocked = np.abs(record["final_hz"] / target - 1) * 1e6 > LOCKED_PPM
        unlocked |= np.isnan(record["locked_at"])
        settled = np.where(unlocked, duration, settled)
        worst["search_time_us"] = max(worst["search_time_us"], float(np.max(settled)) * 1e6)
        worst["vctrl_min_v"] = min(worst["vctrl_min_v"], float(np.min(record["vctrl_min"])))
        worst["vctrl_max_v"] = max(worst["vctrl_max_v"], float(np.max(record["vctrl_max"])))
        worst["unlocked"] += int(np.count_nonzero(unlocked))
    return worst


def main():
    bench = pd.Bench()
    parameters, record = el_params.extract(bench)
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    (folder / "parameters.json").write_text(json.dumps(dataclasses.asdict(parameters), indent=1) + "\n")

    worst = sweep(parameters)
    anywhere = sweep(parameters, targets=(2.40e9,), releases=ANY_RELEASE)
    jitter = el_model.jitter(parameters, 2.40e9, bench.temp)
    f = np.logspace(5, 9, 4000)
    crossover, margin = measure.loop_margins(f, el_model.open_loop(parameters, f))

    print(f"search_time_us = {worst['search_time_us']:.4f}")
    print(f"vctrl_min_v = {worst['vctrl_min_v']:.4f}")
    print(f"vctrl_max_v = {worst['vctrl_max_v']:.4f}")
    print(f"unlocked_cases = {worst['unlocked']}")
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


if __name__ == "__main__":
    try:
        main()
    except (pd.BenchError, measure.MeasureError, RuntimeError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
