# ---------------------------------------------------------------------------
# test_search_rtl.py   model search against the RTL, cycle by cycle
# ---------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import numpy as np
import pytest

import el_model

ROOT = pathlib.Path(__file__).resolve().parents[1]
CYCLES = 600
STEP_HZ = [43e6, 47e6, 49e6, 54e6, 55e6, 61e6, 64e6]
PULL_HZ = 55e6


def band_errors(target_hz, band0_hz=2.20e9):
    return np.concatenate([[0.0], np.cumsum(STEP_HZ)]) + band0_hz - target_hz


def outputs(search):
    return (search.band, int(search.div_rst), int(search.ota_en), int(search.lock),
            int(search.at_limit), int(search.fail))


def circuit_beats(lag):
    """BEATF and BEATQ of the detector for div I lagging ref I by lag cycles.

    Locked at a quarter cycle, BEATF sits at its threshold and BEATQ is high.
    """
    lag = lag % 1.0
    return 0.25 < lag < 0.75, 0.0 < lag < 0.5


def closed_loop_beats(start, errors, lag=0.1, cycles=CYCLES, pull_hz=PULL_HZ, slip_at=None):
    """Beat levels that a VCO with the given band errors feeds the model search.

    Once ota_en rises the loop pulls the VCO by up to pull_hz and its phase
    settles on 0.3 cycles, BEATF just past its threshold and BEATQ high. A
    slip forces a 40 MHz error for 40 cycles from cycle slip_at.
    """
    search = el_model.Search(start)
    levels, trace = [], []
    for cycle in range(cycles):
        beatf, beatq = circuit_beats(lag)
        levels.append((int(beatf), int(beatq)))
        search.clock(bool(beatf), bool(beatq))
        trace.append(outputs(search))
        error = errors[search.band]
        if search.ota_en:
            error -= np.clip(error, -pull_hz, pull_hz)
        if slip_at is not None and slip_at <= cycle < slip_at + 40:
            lag += 40e6 / 8 / 300e6
        elif search.ota_en and error == 0:
            lag = 0.3 + 0.9 * (lag - 0.3)
        else:
            lag += -error / 8 / 300e6
    return levels, trace


def model_trace(start, levels):
    search = el_model.Search(start)
    trace = []
    for beatf, beatq in levels:
        search.clock(bool(beatf), bool(beatq))
        trace.append(outputs(search))
    return trace


@pytest.fixture(scope="module")
def replay(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog is not installed")
    folder = tmp_path_factory.mktemp("replay")
    binary = folder / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "el_search_replay_tb",
                    str(ROOT / "rtl/el_search.sv"), str(ROOT / "tb/el_search_replay_tb.sv")],
                   check=True)

    def run(start, levels, name):
        stimulus = folder / f"{name}.mem"
        stimulus.write_text("".join(f"{f}{q}\n" for f, q in levels))
        result = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus}",
                                 f"+cycles={len(levels)}", f"+start={start}"],
                                capture_output=True, text=True, check=True)
        rows = [line.split() for line in result.stdout.splitlines() if line[:1].isdigit()]
        return [tuple(int(value) for value in row) for row in rows]

    return run


# (start band, target): far steps, a probe kept, a probe undone, a jump over
# half a step, a near band, a middle band reached by a far step the other
# way, and both end bands
CASES = [(0, 2.40e9), (7, 2.32e9), (2, 2.32e9), (4, 2.421e9), (3, 2.418e9), (3, 2.426e9),
         (5, 2.418e9), (4, 2.39e9), (7, 2.530e9)]
# targets past an end band, where the beats still show an error
OUTSIDE = [(0, 2.10e9), (6, 2.70e9), (2, 2.17e9), (5, 2.60e9)]


@pytest.mark.parametrize("start, target", CASES)
def test_model_search_matches_rtl(replay, start, target):
    levels, trace = closed_loop_beats(start, band_errors(target))
    assert trace[-1][2:] == (1, 1, 0, 0)
    assert replay(start, levels, f"case_{start}_{int(target / 1e6)}") == trace


@pytest.mark.parametrize("start, target", OUTSIDE)
def test_target_outside_the_bands_never_locks(replay, start, target):
    levels, trace = closed_loop_beats(start, band_errors(target), pull_hz=0.0)
    assert trace[-1][0] in (0, 7)
    assert trace[-1][2:] == (0, 0, 1, 1)
    assert not any(row[2] or row[3] for row in trace)
    # fail exactly FAIL cycles after at_limit
    ended = [row[4] for row in trace].index(1)
    assert [row[5] for row in trace].index(1) == ended + el_model.FAIL
    assert replay(start, levels, f"outside_{start}_{int(target / 1e6)}") == trace


def test_slip_drops_lock_and_quiet_beats_restore_it(replay):
    levels, trace = closed_loop_beats(0, band_errors(2.40e9), cycles=900, slip_at=500)
    locks = [row[3] for row in trace]
    fails = [row[5] for row in trace]
    assert locks[499] == 1 and fails[499] == 0
    assert 0 in locks[500:560]
    assert fails[locks.index(0, 500)] == 1
    assert locks[-1] == 1 and fails[-1] == 1
    assert replay(0, levels, "slip") == trace


def test_model_search_matches_rtl_on_random_beats(replay):
    generator = np.random.default_rng(7)
    for index in range(6):
        flips = generator.random((CYCLES, 2)) < [0.03 + 0.02 * index, 0.05]
        levels = [tuple(int(bit) for bit in row) for row in np.cumsum(flips, axis=0) % 2]
        start = int(generator.integers(0, 8))
        assert replay(start, levels, f"random_{index}") == model_trace(start, levels)


def test_model_status_matches_rtl_on_slow_random_beats(replay):
    generator = np.random.default_rng(11)
    statuses = set()
    for index in range(8):
        # fast flips for the search, then slow ones so that LOCK can rise and fall
        rates = np.where(np.arange(1000)[:, None] < 150, [0.08, 0.1], [0.004 * index, 0.006])
        flips = generator.random((1000, 2)) < rates
        levels = [tuple(int(bit) for bit in row) for row in np.cumsum(flips, axis=0) % 2]
        start = int(generator.integers(0, 8))
        trace = model_trace(start, levels)
        statuses |= {(row[3], row[5]) for row in trace}
        assert replay(start, levels, f"slow_random_{index}") == trace
    # locked, lost and timed out all occur
    assert statuses >= {(1, 0), (0, 1), (1, 1)}


def test_replay_sees_a_changed_search(replay):
    levels, trace = closed_loop_beats(0, band_errors(2.40e9))
    shifted = [(0, 0)] + levels[:-1]
    assert replay(0, shifted, "shifted") != trace
