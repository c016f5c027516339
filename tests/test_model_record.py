# ---------------------------------------------------------------------------
# test_model_record.py   model search against a recorded transistor run
# ---------------------------------------------------------------------------

import json
import pathlib

import pytest

import el_model

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FREF = 300e6
DIVIDE = 8


def replay(record):
    """Steps and accept of the model search, in reference cycles after enable."""
    band = record["start_band"]
    frequencies = dict(zip(range(band, band + len(record["band_hz"])), record["band_hz"]))
    if len(frequencies) < 1 or any(f <= 0 for f in frequencies.values()):
        raise ValueError("record has no band frequencies")
    search = el_model.Search(band)
    decision = record["first_decision_cycle"]
    lag = record["first_decision_phase_deg"] / 360.0 - (1 - frequencies[band] / DIVIDE / FREF) * decision
    steps, accept = [], None
    for cycle in range(400):
        beatf, beatq = el_model.beats(lag)
        before = search.band
        search.clock(bool(beatf), bool(beatq))
        if search.band != before:
            steps.append(cycle)
        if search.div_rst and accept is None:
            accept = cycle
        if search.ota_en:
            break
        lag += 1 - frequencies[search.band] / DIVIDE / FREF
    return steps, accept


# The model's beats switch at ideal phases, while the detector's beat path
# averages over about a reference cycle and has hysteresis, so its accept
# comes 6 cycles earlier in this record. Listed as a miss until the model
# carries the beat path's delay and thresholds.
@pytest.mark.xfail(strict=True, reason="model beats lack the beat path's delay and hysteresis")
@pytest.mark.parametrize("name", ["lock_search_tt.json"])
def test_model_search_follows_the_transistors(name):
    record = json.loads((CASES / name).read_text())
    steps, accept = replay(record)
    assert len(steps) == len(record["step_cycles"])
    for model, transistor in zip(steps, record["step_cycles"]):
        assert model == pytest.approx(transistor, abs=1.0)
    assert accept == pytest.approx(record["accept_cycle"], abs=1.0)


def test_replay_refuses_a_record_without_frequencies():
    with pytest.raises((ValueError, KeyError)):
        replay({"start_band": 3, "band_hz": [], "first_decision_cycle": 18,
                "first_decision_phase_deg": 0.0})
