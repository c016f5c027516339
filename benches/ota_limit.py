# ---------------------------------------------------------------------------
# ota_limit.py   OTA output limit times R1 at one corner
# ---------------------------------------------------------------------------
#
# The step that R1 adds to Vctrl while the OTA is limited, from the same two
# detector runs and filter run that the model takes its i_max and R1 from.

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

import el_model  # noqa: E402
import el_params  # noqa: E402
import measure  # noqa: E402
import pd_common as pd  # noqa: E402


def main():
    bench = pd.Bench()
    i_max = el_params.ota_limit(bench, el_model.HOLD_FRACTION * bench.vdd)
    r1, _, _, _ = el_params.loop_filter(bench)
    step = el_params.proportional_step(i_max, r1)
    print(f"i_max_ua = {i_max * 1e6:.1f}")
    print(f"r1_kohm = {r1 / 1e3:.3f}")
    print(f"proportional_step_v = {step:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (pd.BenchError, measure.MeasureError) as error:
        print(f"ota_limit failed: {error}", file=sys.stderr)
        sys.exit(1)
