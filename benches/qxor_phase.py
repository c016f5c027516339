# ---------------------------------------------------------------------------
# qxor_phase.py   zero-current phase of the drawn detector
# ---------------------------------------------------------------------------
#
# The detector is driven as in the loop, but from converter-sized CMOS
# inverters instead of el_c2c, so the figure belongs to el_qxor alone. The
# inverters take 100 ps edges through 50 ohm, the outputs load the schematic
# el_ota with its output held at vdd/2, and the beats load one inv_1 each.

import math
import sys

import measure
import pd_common as pd

STEP_DEG   = 10.0
OTA_SOURCE = pd.ROOT / "spice" / "el_ota.spice"

# converter output driver: 2 um NMOS, 4 um PMOS
DRIVER = [
    ".subckt qxor_driver out in vdd vss",
    "xn out in vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
    "xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u",
    ".ends qxor_driver",
]

INPUTS = {
    "ref_i": 0.0, "ref_ib": 0.5, "ref_q": 0.25, "ref_qb": 0.75,
    "div_i": 0.0, "div_ib": 0.5, "div_q": 0.25, "div_qb": 0.75,
}


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def zero_offset_deg(phase_low, current_low, phase_high, current_high, centre=pd.LOCK_DEG):
    """Distance in degrees of the zero-current phase from centre; the gain must be positive."""
    values = (phase_low, current_low, phase_high, current_high)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise measure.MeasureError(f"phase or current missing or not finite: {values}")
    slope, zero = pd.slope_and_zero(phase_low, current_low, phase_high, current_high)
    if slope <= 0:
        raise measure.MeasureError(f"detector gain {slope:.3e} A/rad is not positive")
    return abs(zero - centre)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def drive_lines(bench, phase_deg, stop):
    """Each input from its own inverter, fed with the complement through 50 ohm."""
    lines = []
    lag = phase_deg / 360.0 * pd.TREF
    for net, share in INPUTS.items():
        delay = share * pd.TREF + (lag if net.startswith("div") else 0.0)
        # the inverter turns the complement into the wanted phase
        points = pd.square_points(delay + pd.TREF / 2, stop, bench.vdd, 0.0)
        lines += [
            pd.pwl(f"v{net}", f"s{net}", points),
            f"r{net} s{net} g{net} {pd.SOURCE_OHM}",
            f"xd{net} {net} g{net} vdd 0 qxor_driver",
        ]
    return lines


def phase_deck(bench, phase_deg, out_name):
    stop = (pd.SETTLE_PERIODS + pd.AVERAGE_PERIODS) * pd.TREF + pd.START_S
    lines = bench.preamble(f"el_qxor zero-current phase at {phase_deg:.1f} degrees", ["el_qxor"])
    lines += [f".include {pd.STDCELLS}", f".include {OTA_SOURCE}"] + DRIVER
    lines += drive_lines(bench, phase_deg, stop)
    lines += [
        "xqxor ref_i ref_ib ref_q ref_qb div_i div_ib div_q div_qb pd_p pd_n beatf beatq vdd 0 el_qxor",
        "xbeatf_load beatf_b beatf vdd 0 sg13g2_inv_1",
        "xbeatq_load beatq_b beatq vdd 0 sg13g2_inv_1",
        "xota pd_p pd_n ota_out vdd vdd vdd_hv 0 el_ota",
        f"vhold ota_out 0 {bench.vdd / 2}",
        # both beat comparators are bistable at the mean level that the sources start from
        f".nodeset v(beatf)=0 v(beatq)={bench.vdd}",
        ".save i(vhold)",
        f".tran 2p {stop:.6e} 0 10p",
        ".control",
        "run",
        f"wrdata {out_name} i(vhold)",
        ".endc",
    ]
    return lines, stop


def ota_current(bench, phase_deg):
    name = f"qxor_{phase_deg:.1f}".replace(".", "p")
    lines, stop = phase_deck(bench, phase_deg, f"{name}.txt")
    bench.run(name, lines)
    table = bench.table(f"{name}.txt", ["i"])
    end = min(stop, table["x"][-1]) * (1 - 1e-9)
    start = end - pd.AVERAGE_PERIODS * pd.TREF
    means = measure.cycle_means(table["x"], table["i"], pd.TREF, start, end)
    return float(sum(means) / len(means))


def main():
    bench = pd.Bench()
    if not OTA_SOURCE.is_file():
        raise pd.BenchError(f"missing {OTA_SOURCE}")
    low_deg, high_deg = pd.LOCK_DEG - STEP_DEG, pd.LOCK_DEG + STEP_DEG
    low, high = ota_current(bench, low_deg), ota_current(bench, high_deg)
    slope, zero = pd.slope_and_zero(low_deg, low, high_deg, high)
    print(f"k_pd_ua_rad = {slope * 1e6:.2f}")
    print(f"zero_phase_deg = {zero:.3f}")
    print(f"zero_offset_deg = {zero_offset_deg(low_deg, low, high_deg, high):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (pd.BenchError, measure.MeasureError) as error:
        print(f"qxor_phase: {error}", file=sys.stderr)
        sys.exit(1)
