# ---------------------------------------------------------------------------
# restart.py   divider restart over eight VCO phases
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, load_table  # noqa: E402

FVCO = 2.4e9
FREF = 300e6
CASES = 8
START = 0.2e-9
ASSERT = 4e-9
HOLD = 2 / FREF
WATCH = 4.5e-9
EDGE = 100e-12


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def release_time(t, rst, vdd, after):
    """Midpoint of the one falling edge of rst after a given moment."""
    falls = crossings(t, rst, vdd / 2, "fall")
    falls = falls[falls > after]
    if len(falls) != 1:
        raise MeasureError(f"{len(falls)} falling edges of rst")
    return float(falls[0])


def rises_after(t, signal, moment, count):
    """First count rising zero crossings of a differential signal after moment."""
    rises = crossings(t, signal, 0.0, "rise")
    rises = rises[rises > moment]
    if len(rises) < count:
        raise MeasureError(f"{len(rises)} rising edges after {moment:.4e} s, {count} needed")
    return [float(edge) for edge in rises[:count]]


def spread_deg(edges, fref):
    edges = np.asarray(edges, float)
    if len(edges) < 2:
        raise MeasureError("a spread needs at least two cases")
    return float(np.max(edges) - np.min(edges)) * fref * 360.0


def restart_figures(releases, first, second, fref):
    """Spreads of the first and second edges in degrees at fref, and the mean delay in ns.

    The first edge can come from a stage that self-oscillates after release,
    so the second edge shows whether every case settled on the same phase.
    """
    releases = np.asarray(releases, float)
    first = np.asarray(first, float)
    second = np.asarray(second, float)
    if not len(releases) == len(first) == len(second):
        raise MeasureError("every case needs a release and two edges")
    if np.any(first <= releases) or np.any(second <= first):
        raise MeasureError("edges out of order")
    delay = float(np.mean(first - releases)) * 1e9
    return spread_deg(first, fref), spread_deg(second, fref), delay


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def release_times():
    step = 1.0 / (FVCO * CASES)
    return [ASSERT + HOLD + index * step for index in range(CASES)]


def deck(header, netlist, converter, tag="restart"):
    stop = release_times()[-1] + WATCH
    runs = []
    for index, moment in enumerate(release_times()):
        runs.append(f"alterparam trelease = {moment:.6e}\nreset\n"
                    f"tran 2p {stop:.4e} 0 5p\n"
                    f"wrdata {tag}_{index}.txt v(div_i_p) v(div_i_n) v(rst)")
    return f"""escort-lock divider restart
.include {header}
.include {netlist}
.include {converter}

.param fvco     = {FVCO:.6e}
.param tstart   = {START:.6e}
.param tassert  = {ASSERT:.6e}
.param tedge    = {EDGE:.6e}
.param trelease = {release_times()[0]:.6e}

vdiv vdd_div 0 {{vdd}}
vc2c vdd_c2c 0 {{vdd}}

vtankp tank_src_p 0 sin({{vdd}} 0.4 {{fvco}})
vtankn tank_src_n 0 sin({{vdd}} -0.4 {{fvco}})
rtankp tank_src_p tank_p 100
rtankn tank_src_n tank_n 100
ctankp tank_p 0 50f
ctankn tank_n 0 50f

* A short pulse at the start breaks the balanced solution of each stage.
vrst rst 0 pwl(0 0 {{tstart}} 0 {{tstart+tedge}} {{vdd}} {{tstart+0.4n}} {{vdd}} {{tstart+0.4n+tedge}} 0
+ {{tassert}} 0 {{tassert+tedge}} {{vdd}} {{trelease-tedge/2}} {{vdd}} {{trelease+tedge/2}} 0)

x1 tank_p tank_n rst s1_i_p s1_i_n s1_q_p s1_q_n vdd_div 0 el_div2 itail=1.6
x2 s1_i_p s1_i_n rst s2_i_p s2_i_n s2_q_p s2_q_n vdd_div 0 el_div2 itail=0.9
x3 s2_i_p s2_i_n rst div_i_p div_i_n div_q_p div_q_n vdd_div 0 el_div2 itail=0.6

xcdi div_i_p div_i_n cdi cdi_b vdd_c2c 0 el_c2c
xcdq div_q_p div_q_n cdq cdq_b vdd_c2c 0 el_c2c
cldi  cdi   0 15f
cldib cdi_b 0 15f
cldq  cdq   0 15f
cldqb cdq_b 0 15f
* route to the detector, as the cw_ loads of el_top
cwdi  cdi   0 8f
cwdib cdi_b 0 8f
cwdq  cdq   0 8f
cwdqb cdq_b 0 8f

.control
save v(div_i_p) v(div_i_n) v(rst)
{chr(10).join(runs)}
.endc

.end
"""


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def fast_passives(header_text):
    """The same corner with bcs resistors and capacitors in place of wcs ones."""
    swapped, count = re.subn(r"\b(res|cap)_wcs\b", r"\1_bcs", header_text)
    if count != 2:
        raise MeasureError(f"{count} wcs passive sections in the header, 2 expected")
    return swapped


def run_cases(folder, header, netlist, converter, vdd, tag):
    """Release at eight VCO phases; figures of the second div I edges."""
    path = os.path.join(folder, f"{tag}.sp")
    with open(path, "w") as handle:
        handle.write(deck(os.path.abspath(header), os.path.abspath(netlist), converter, tag))
    for index in range(CASES):
        stale = os.path.join(folder, f"{tag}_{index}.txt")
        if os.path.exists(stale):
            os.remove(stale)
    result = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, f"{tag}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice ended with {result.returncode}")

    releases, first, second = [], [], []
    for index in range(CASES):
        table = load_table(os.path.join(folder, f"{tag}_{index}.txt"), ["i_p", "i_n", "rst"])
        moment = release_time(table["x"], table["rst"], vdd, ASSERT)
        edges = rises_after(table["x"], table["i_p"] - table["i_n"], moment, 2)
        releases.append(moment)
        first.append(edges[0])
        second.append(edges[1])
        print(f"{tag} case {index}: release {moment * 1e9:.4f} ns, "
              f"div I edges {edges[0] * 1e9:.4f} and {edges[1] * 1e9:.4f} ns")
    return restart_figures(releases, first, second, FREF)


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    converter = os.path.abspath(os.path.join("spice", "el_c2c.spice"))
    if not os.path.isfile(converter):
        raise MeasureError(f"{converter} is missing")

    spread, settled, delay = run_cases(folder, header, netlist, converter, vdd, "restart")
    print(f"restart_spread_deg = {spread:.4g}")
    print(f"restart_settled_spread_deg = {settled:.4g}")
    print(f"restart_delay_ns = {delay:.4g}")

    # Slow cold transistors with bcs passives captured a restart half a period
    # off with the first pull-ups, so the slow cold corner runs that crossing too.
    if os.environ.get("SIGNOFF_CORNER") == "ss_cold":
        crossed = os.path.join(folder, "header_bcs.spice")
        with open(header) as source, open(crossed, "w") as handle:
            handle.write(fast_passives(source.read()))
        _, settled, _ = run_cases(folder, crossed, netlist, converter, vdd, "restart_bcs")
        print(f"restart_bcs_settled_spread_deg = {settled:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"restart: {error}", file=sys.stderr)
        sys.exit(1)
