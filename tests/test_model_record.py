# ---------------------------------------------------------------------------
# test_model_record.py   model search against a recorded transistor run
# ---------------------------------------------------------------------------

import json
import pathlib

import numpy as np
import pytest

import el_model

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FREF = 300e6
DIVIDE = 8
BEAT_PATH = "beat_path_tt.json"


def beat_parameters(name=BEAT_PATH):
    record = json.loads((CASES / name).read_text())
    return el_model.Parameters(band_hz=[FREF * DIVIDE] * 8, kvco_hz_v=1.0, k_pd=1.0, i_max=1.0,
                               beat_tau=tuple(record["beat_tau"]), beat_high=tuple(record["beat_high"]),
                               beat_low=tuple(record["beat_low"]))


def replay(record, parameters):
    """Steps and accept of the model search, in reference cycles after enable."""
    band = record["start_band"]
    frequencies = dict(zip(range(band, band + len(record["band_hz"])), record["band_hz"]))
    if len(frequencies) < 1 or any(f <= 0 for f in frequencies.values()):
        raise ValueError("record has no band frequencies")
    search = el_model.Search(band)
    decision = record["first_decision_cycle"]
    lag = record["first_decision_phase_deg"] / 360.0 - (1 - frequencies[band] / DIVIDE / FREF) * decision
    path = el_model.BeatPath(parameters, lag)
    width = 1.0 / el_model.STEPS_PER_CYCLE
    steps, accept = [], None
    for cycle in range(400):
        beatf, beatq = path.beats
        before = search.band
        search.clock(bool(beatf[0]), bool(beatq[0]))
        if search.band != before:
            steps.append(cycle)
        if search.div_rst and accept is None:
            accept = cycle
        if search.ota_en:
            break
        slip = 1 - frequencies[search.band] / DIVIDE / FREF
        for step in range(el_model.STEPS_PER_CYCLE):
            lag += slip * width
            path.advance(np.array([lag]), step * width, width)
    return steps, accept


def test_beat_record_holds_a_block_run():
    record = json.loads((CASES / BEAT_PATH).read_text())
    assert record["corner"] == "tt" and "beat_record.py" in record["generator"]
    assert all(2e-9 < tau < 20e-9 for tau in record["beat_tau"])
    assert all(low < 0.5 < high for low, high in zip(record["beat_low"], record["beat_high"]))


# With the beat path the model steps at cycle 26 against 30.7 on the
# transistors and accepts at 71 against 60.7. The replay starts from the
# lag one decision before the first decision, with the band's settled
# frequency, and the first beat edge falls within a cycle of the start of
# the first window, so its start-up is not yet modelled closely enough.
@pytest.mark.xfail(strict=True, reason="replayed search misses the transistor steps by 4 to 10 cycles")
@pytest.mark.parametrize("name", ["lock_search_tt.json"])
def test_model_search_follows_the_transistors(name):
    record = json.loads((CASES / name).read_text())
    steps, accept = replay(record, beat_parameters())
    assert len(steps) == len(record["step_cycles"])
    for model, transistor in zip(steps, record["step_cycles"]):
        assert model == pytest.approx(transistor, abs=1.0)
    assert accept == pytest.approx(record["accept_cycle"], abs=1.0)


def test_replay_refuses_a_record_without_frequencies():
    with pytest.raises((ValueError, KeyError)):
        replay({"start_band": 3, "band_hz": [], "first_decision_cycle": 18,
                "first_decision_phase_deg": 0.0}, beat_parameters())
