# ---------------------------------------------------------------------------
# c2c_duty_post.py   worst duty error of the converter bench
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from chain_post import duty_cycle  # noqa: E402
from measure import MeasureError, load_table  # noqa: E402

FREF    = 300e6
STOP    = 30e-9
CYCLES  = 4
START   = STOP - CYCLES / FREF
OUTPUTS = ["ref_out", "ref_out_b", "div_out", "div_out_b"]


def worst_duty_error(table, names, level, start, stop):
    """Largest |duty - 50%| over the named outputs, in %, with its output."""
    worst = None
    for name in names:
        error = 100.0 * abs(duty_cycle(table["x"], table[name], level, start, stop) - 0.5)
        if worst is None or error > worst[0]:
            worst = (error, name)
    if worst is None:
        raise MeasureError("no outputs to judge")
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not vdd > 0:
        raise MeasureError("SIGNOFF_VDD is not set")
    table = load_table(os.path.join(folder, "c2c_duty.txt"), OUTPUTS)
    if table["x"][-1] < STOP * 0.999:
        raise MeasureError(f"run ended at {table['x'][-1]:.3e} s")
    error, name = worst_duty_error(table, OUTPUTS, vdd / 2, START, STOP)
    print(f"worst output {name}")
    print(f"duty_err_pct = {error:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"c2c_duty_post: {error}", file=sys.stderr)
        sys.exit(1)
