# ---------------------------------------------------------------------------
# noise.py   in-band noise estimate of the detector and OTA
# ---------------------------------------------------------------------------
#
# ngspice has no periodic noise analysis and its devices are silent in a
# transient, so the figure is an estimate: .noise at each static input state
# of the locked period, weighted by the time share of the state.

import math
import sys

import numpy as np

import loop_ac
import measure
import pd_common as pd

sys.path.insert(0, str(pd.ROOT / "model"))

import el_model  # noqa: E402

OFFSET_HZ   = 1e6
BOLTZMANN   = 1.380649e-23
TEST_OHM_A  = 10e-6
RPPD_LIMITS = (0.8, 1.25)


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def weighted_noise(densities, shares):
    """RMS over the states of a noise density, each weighted by its time share."""
    densities = np.asarray(densities, float)
    shares = np.asarray(shares, float)
    if len(densities) == 0 or len(densities) != len(shares):
        raise measure.MeasureError("noise densities and shares do not pair up")
    if np.any(~np.isfinite(densities)) or np.any(densities < 0):
        raise measure.MeasureError("a noise density is negative or not finite")
    if abs(shares.sum() - 1) > 1e-6 or np.any(shares < 0):
        raise measure.MeasureError("time shares must be positive and add to one")
    return float(math.sqrt(np.sum(shares * densities ** 2)))


def inband_dbc_hz(noise_a_rthz, k_pd_a_rad, divide=pd.DIVIDE):
    """20log10(N*i_n/(sqrt(2)*K_PD)) with i_n in A/sqrt(Hz) and K_PD in A/rad."""
    if noise_a_rthz <= 0 or k_pd_a_rad <= 0:
        raise measure.MeasureError("noise and K_PD must be positive")
    return 20 * math.log10(divide * noise_a_rthz / (math.sqrt(2) * k_pd_a_rad))


def thermal_ratio(noise_v_rthz, resistance, temp_c):
    """Simulated resistor noise over sqrt(4kTR)."""
    if resistance <= 0:
        raise measure.MeasureError("resistance must be positive")
    return noise_v_rthz / math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * resistance)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# ngspice's .noise does not run under KLU, which the sign-off options select
SPARSE_SOLVER = ".option sparse"


def noise_tail(out_name):
    return [
        SPARSE_SOLVER,
        ".control",
        f"noise v(noise_out) inoise_in dec 10 {OFFSET_HZ} {10 * OFFSET_HZ}",
        "setplot noise1",
        f"wrdata {out_name} onoise_spectrum inoise_spectrum",
        ".endc",
    ]


def state_deck(bench, state, vctrl_v, out_name):
    lines = bench.preamble(f"detector and OTA noise in state {state}", ["el_qxor", "el_ota"])
    lines.append(f".include {pd.STDCELLS}")
    lines += pd.static_input_lines(bench, state)
    lines += pd.detector_static_lines(bench)
    lines += [
        "xota pd_p pd_n ota_out vdd vdd vdd_hv 0 el_ota",
        f"vammeter ota_out 0 {vctrl_v:.4f}",
        # noiseless current-to-voltage sense, 1 V per A
        "hsense noise_out 0 vammeter 1",
        "inoise_in 0 pd_p dc 0 ac 1",
    ]
    return lines + noise_tail(out_name)


def resistor_deck(bench):
    lines = bench.preamble("rppd thermal noise check", [])
    lines += [
        f"itest 0 noise_out dc {TEST_OHM_A} ac 1",
        "xtest noise_out 0 0 rppd w=0.5u l=20u",
        SPARSE_SOLVER,
        ".control",
        "op",
        "let resistance = v(noise_out) / " + f"{TEST_OHM_A}",
        "echo rppd_ohm $&resistance",
        f"noise v(noise_out) itest dec 10 {OFFSET_HZ} {10 * OFFSET_HZ}",
        "setplot noise1",
        "wrdata noise_rppd.txt onoise_spectrum",
        ".endc",
    ]
    return lines


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def resistor_noise_ratio(bench):
    """rppd noise over 4kTR; raises when .noise cannot be trusted."""
    log = bench.run("noise_rppd", resistor_deck(bench))
    found = [line.split()[-1] for line in log.splitlines() if line.startswith("rppd_ohm")]
    if not found:
        raise pd.BenchError("rppd check printed no resistance")
    resistance = float(found[0])
    rppd_noise = bench.table("noise_rppd.txt", ["noise"])["noise"][0]
    ratio = thermal_ratio(rppd_noise, resistance, bench.temp)
    if not RPPD_LIMITS[0] <= ratio <= RPPD_LIMITS[1]:
        raise pd.BenchError(f"rppd noise is {ratio:.2f} of 4kTR, .noise cannot be trusted")
    return ratio


def state_noise(bench, vctrl_v):
    """Output noise current at the offset over the locked states, in A/sqrt(Hz),
    and the current gain from the detector output to the OTA output."""
    densities, gains = [], []
    for index, state in enumerate(pd.LOCKED_STATES):
        name = f"noise_state{index}_{1e3 * vctrl_v:.0f}mv"
        bench.run(name, state_deck(bench, state, vctrl_v, f"{name}.txt"))
        table = bench.table(f"{name}.txt", ["noise", "input"])
        if abs(table["x"][0] - OFFSET_HZ) > 1e-3 * OFFSET_HZ:
            raise measure.MeasureError(f"{name} does not start at {OFFSET_HZ} Hz")
        densities.append(table["noise"][0])
        gains.append(current_gain(table["noise"][0], table["input"][0]))
    shares = [1 / len(pd.LOCKED_STATES)] * len(pd.LOCKED_STATES)
    return weighted_noise(densities, shares), float(np.mean(gains))


def current_gain(output_noise, input_noise):
    if not output_noise > 0 or not input_noise > 0:
        raise measure.MeasureError("noise spectra must be positive")
    return output_noise / input_noise


def worst_point(points, k_pd, reference_gain):
    """The (Vctrl, i_n, gain) point of highest in-band noise, K_PD scaled by the OTA gain there."""
    if not points or reference_gain <= 0:
        raise measure.MeasureError("no noise points or no reference gain")
    levels = [(inband_dbc_hz(noise, k_pd * gain / reference_gain), vctrl, noise, gain)
              for vctrl, noise, gain in points]
    return max(levels)


def settle_range(bench):
    """Lowest and highest Vctrl at which the loop can settle, over every accepted band and target."""
    curves = pd.band_curves(bench)
    points, _ = loop_ac.operating_points(curves, el_model.HOLD_FRACTION * bench.vdd)
    vctrl = [point["vctrl"] for point in points]
    return min(vctrl), max(vctrl)


def detector_noise(bench):
    resistor_noise_ratio(bench)
    return state_noise(bench, bench.vdd / 2)[0]


def main():
    bench = pd.Bench()
    ratio = resistor_noise_ratio(bench)
    k_pd, _ = pd.detector_gain(bench)

    # K_PD is benched with the OTA output at vdd/2; the noise and the OTA's
    # current gain are taken there and at both ends of the settling range,
    # because the output devices' noise and gain move with Vctrl
    low, high = settle_range(bench)
    centre = bench.vdd / 2
    found = {vctrl: state_noise(bench, vctrl) for vctrl in (low, centre, high)}
    points = [(vctrl, noise, gain) for vctrl, (noise, gain) in found.items()]
    level, vctrl, noise, gain = worst_point(points, k_pd, found[centre][1])

    print(f"rppd_noise_ratio = {ratio:.3f}")
    print(f"k_pd_ua_rad = {k_pd * 1e6:.1f}")
    print(f"settle_low_v = {low:.3f}")
    print(f"settle_high_v = {high:.3f}")
    for name, at in (("low", low), ("centre", centre), ("high", high)):
        print(f"i_n_{name}_pa_rthz = {found[at][0] * 1e12:.2f}")
        print(f"ota_gain_{name} = {found[at][1]:.4f}")
    print(f"worst_vctrl_v = {vctrl:.3f}")
    print(f"i_n_pa_rthz = {noise * 1e12:.2f}")
    print(f"inband_dbc_hz = {level:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (pd.BenchError, measure.MeasureError) as error:
        print(f"noise failed: {error}", file=sys.stderr)
        sys.exit(1)
