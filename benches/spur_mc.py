# ---------------------------------------------------------------------------
# spur_mc.py   model spur over the measured mismatch spreads
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import json
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

import el_model  # noqa: E402
import el_spur  # noqa: E402

SAMPLES    = 2000
SEED       = 20260
QUAD_STEP  = 2.0
# the locked lag moves by half of it, and stays inside the detector's range
QUAD_LIMIT = 80.0
MIN_RUNS   = 3


class RecordError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def read_record(path):
    """Model parameters, Kvco and errors written by the spur bench."""
    try:
        data = json.loads(pathlib.Path(path).read_text())
        parameters = el_model.Parameters(**data["parameters"])
        errors = el_spur.Errors(**data["errors"])
        kvco = float(data["kvco_hz_v"])
        spur = float(data["spur_dbc"])
        loads = {float(f): complex(*pair) for f, pair in data["loads"].items()}
        response = {float(f): complex(*pair) for f, pair in data["response"].items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not kvco > 0 or not all(math.isfinite(getattr(errors, name)) for name in el_spur.FIELDS):
        raise RecordError(f"{path} holds no usable Kvco or errors")
    if len(loads) != len(el_spur.HARMONICS) or len(response) != len(el_spur.HARMONICS):
        raise RecordError(f"{path} holds no tuning load or response at every harmonic")
    return {"parameters": parameters, "errors": errors, "kvco": kvco, "spur_dbc": spur, "loads": loads,
            "response": response,
            "spur_model_dbc": float(data["spur_model_dbc"]),
            "spur_model_full_dbc": float(data["spur_model_full_dbc"])}


def read_run(folder, corner="tt"):
    """The nominal record and every mismatch sample's record of a spur run at one corner."""
    bench = pathlib.Path(folder) / "spec" / "spur"
    nominal = read_record(bench / corner / "spur_model.json")
    samples = [read_record(path) for path in
               sorted(bench.glob(f"{corner}_sample_*/spur_model.json"),
                      key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))]
    if len(samples) < MIN_RUNS:
        raise RecordError(f"{bench} holds {len(samples)} mismatch samples, at least {MIN_RUNS} needed")
    return nominal, samples


def spreads(samples):
    """Sample standard deviation of each error over the mismatch samples."""
    if len(samples) < 2:
        raise RecordError("a spread needs at least two samples")
    return {name: float(np.std([getattr(s["errors"], name) for s in samples], ddof=1))
            for name in el_spur.FIELDS}


def with_quadrature(nominal, extra_deg):
    """Model ripple and spur with the reference quadrature error moved by extra_deg."""
    errors = dataclasses.replace(nominal["errors"],
                                 quad_ref_deg=nominal["errors"].quad_ref_deg + extra_deg)
    ripple = el_spur.ripple(errors, nominal["parameters"], loads=nominal["loads"],
                            response=nominal["response"])
    return ripple, el_spur.spur_dbc(ripple, nominal["kvco"], nominal["parameters"].fref)


def quadrature_sensitivity(nominal, step=QUAD_STEP):
    """Spur and A_2 at the nominal errors and with step more reference quadrature error.

    Returns both spurs in dBc, the spur's slope in dB/deg and A_2's in V/deg.
    """
    ripple, base = with_quadrature(nominal, 0.0)
    moved, shifted = with_quadrature(nominal, step)
    return base, shifted, (shifted - base) / step, (moved[2] - ripple[2]) / step


def quadrature_for(nominal, level_dbc, limit_deg=QUAD_LIMIT):
    """Smallest added reference quadrature error at which the model spur reaches level_dbc.

    Infinity when the spur stays under the level up to limit_deg.
    """
    if with_quadrature(nominal, 0.0)[1] >= level_dbc:
        return 0.0
    if with_quadrature(nominal, limit_deg)[1] < level_dbc:
        return math.inf
    low, high = 0.0, limit_deg
    for _ in range(40):
        middle = 0.5 * (low + high)
        if with_quadrature(nominal, middle)[1] < level_dbc:
            low = middle
        else:
            high = middle
    return high


# ---------------------------------------------------------------------------
# Record and plot
# ---------------------------------------------------------------------------

def write_text(path, folder, nominal, samples, sigma, spurs, levels):
    rows = [
        "# spur_mc.txt   model spur over the mismatch spreads",
        f"# Written by benches/spur_mc.py from the spur run in {folder}, tt corner.",
        f"# {len(spurs)} draws with seed {SEED}, each error normal about the nominal run's",
        f"# own value with the standard deviation over {len(samples)} mismatch samples.",
        "",
        f"{'error':<20}{'nominal':>10}{'sigma':>10}",
    ]
    for name in el_spur.FIELDS:
        rows.append(f"{name:<20}{getattr(nominal['errors'], name):>10.4f}{sigma[name]:>10.4f}")
    rows += ["", f"{'sample':<8}{'spur_dbc':>10}{'model_dbc':>11}{'full_dbc':>10}"]
    for index, sample in enumerate(samples, start=1):
        rows.append(f"{index:<8}{sample['spur_dbc']:>10.2f}{sample['spur_model_dbc']:>11.2f}"
                    f"{sample['spur_model_full_dbc']:>10.2f}")
    rows += ["", f"{'statistic':<20}{'dBc':>10}"]
    for name, value in levels.items():
        rows.append(f"{name:<20}{value:>10.2f}")
    rows.append(f"{'kvco_mhz_v':<20}{nominal['kvco'] / 1e6:>10.1f}")
    pathlib.Path(path).write_text("\n".join(rows) + "\n")


def write_plot(path, spurs, samples, levels):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.hist(spurs, bins=50, color="0.6", label=f"model, {len(spurs)} draws")
    for sample in samples:
        axes.axvline(sample["spur_dbc"], color="C0", lw=0.8)
    axes.axvline(levels["p99_7"], color="C3", ls="--", label="model 99.7th percentile")
    axes.plot([], [], color="C0", lw=0.8, label="transistor samples")
    axes.set_xlabel("spur (dBc)")
    axes.set_ylabel("draws")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="model spur over the measured mismatch spreads")
    parser.add_argument("run", help="folder of a signoff sim of the spur bench with samples")
    parser.add_argument("--text", help="record to write")
    parser.add_argument("--plot", help="histogram to write")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--sensitivity", action="store_true",
                        help="print the quadrature sensitivity only")
    options = parser.parse_args(argv)

    nominal, samples = read_run(options.run)
    base, shifted, slope, a2_slope = quadrature_sensitivity(nominal)
    print(f"spur_model_dbc = {base:.2f}")
    print(f"spur_model_quad_{QUAD_STEP:g}deg_dbc = {shifted:.2f}")
    print(f"quad_sensitivity_db_deg = {slope:.3f}")
    print(f"a2_quad_sensitivity_mv_deg = {a2_slope * 1e3:.4f}")
    for level in (-70.0, -60.0):
        angle = quadrature_for(nominal, level)
        if math.isinf(angle):
            print(f"the model spur stays under {level:g} dBc up to {QUAD_LIMIT:g} degrees")
        else:
            print(f"quad_for_{-level:g}dbc_deg = {angle:.1f}")
    if options.sensitivity:
        return

    if options.samples < 1000:
        raise RecordError("the Monte-Carlo needs at least 1000 draws")
    sigma = spreads(samples)
    spurs = el_spur.monte_carlo(nominal["errors"], sigma, nominal["parameters"], nominal["kvco"],
                                options.samples, SEED, nominal["loads"], nominal["response"])
    levels = el_spur.percentiles(spurs)
    for name, value in levels.items():
        print(f"spur_mc_{name}_dbc = {value:.2f}")
    if options.text:
        write_text(options.text, options.run, nominal, samples, sigma, spurs, levels)
    if options.plot:
        write_plot(options.plot, spurs, samples, levels)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RecordError, ValueError) as error:
        print(f"spur_mc failed: {error}", file=sys.stderr)
        sys.exit(1)
