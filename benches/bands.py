# ---------------------------------------------------------------------------
# bands.py   VCO band table at one corner
# ---------------------------------------------------------------------------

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
