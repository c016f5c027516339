# ---------------------------------------------------------------------------
# bands.py   VCO band table at one corner
# ---------------------------------------------------------------------------
#
# Runs benches/bands.sp through the shared block runs, so that the lock, model
# and loop_ac benches of the same sign-off run take its band curves as they
# are, then reads them with bands_post.py.

import sys

import bands_post
import measure
import pd_common as pd


def main():
    pd.band_curves(pd.Bench())
    bands_post.main()


if __name__ == "__main__":
    try:
        main()
    except (pd.BenchError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"bands: {error}", file=sys.stderr)
        sys.exit(1)
