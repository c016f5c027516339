# ---------------------------------------------------------------------------
# test_spur_mc.py   tests of the spur Monte-Carlo record reader
# ---------------------------------------------------------------------------

import dataclasses
import json
import math

import pytest

import el_model
import el_spur
import spur_mc


def write(folder, name, errors, spur=-80.0):
    parameters = el_model.Parameters(band_hz=[2.4e9] * 8, kvco_hz_v=130e6, k_pd=100e-6,
                                     i_max=1.0, r3=400.0, c_vctrl=2.5e-12)
    path = folder / "spec" / "spur" / name
    path.mkdir(parents=True)
    loads = {f"{k * 3e8:g}": [0.0, 2 * 3.14159 * k * 3e8 * 2.5e-12] for k in (1, 2, 3)}
    response = {f"{k * 3e8:g}": [0.5 / k, -0.5] for k in (1, 2, 3)}
    record = {"parameters": dataclasses.asdict(parameters), "kvco_hz_v": 130e6, "loads": loads,
              "response": response,
              "errors": dataclasses.asdict(errors), "spur_dbc": spur, "spur_model_dbc": spur + 1,
              "spur_model_full_dbc": spur}
    (path / "spur_model.json").write_text(json.dumps(record))
    return path / "spur_model.json"


def test_read_run_orders_samples_and_takes_spreads(tmp_path):
    write(tmp_path, "tt", el_spur.Errors(duty_ref_i_pct=0.1))
    for seed, duty in ((10, 0.4), (2, -0.2), (1, 0.1)):
        write(tmp_path, f"tt_sample_{seed}", el_spur.Errors(duty_ref_i_pct=duty), spur=-70 - seed)
    nominal, samples = spur_mc.read_run(tmp_path)
    assert [s["spur_dbc"] for s in samples] == [-71.0, -72.0, -80.0]
    sigma = spur_mc.spreads(samples)
    assert sigma["duty_ref_i_pct"] == pytest.approx(0.3)
    assert sigma["quad_ref_deg"] == 0.0
    assert nominal["errors"].duty_ref_i_pct == 0.1


def test_read_run_needs_enough_samples(tmp_path):
    write(tmp_path, "tt", el_spur.Errors())
    write(tmp_path, "tt_sample_1", el_spur.Errors())
    with pytest.raises(spur_mc.RecordError):
        spur_mc.read_run(tmp_path)


def test_garbled_or_missing_record_fails(tmp_path):
    with pytest.raises(spur_mc.RecordError):
        spur_mc.read_record(tmp_path / "none.json")
    path = write(tmp_path, "tt", el_spur.Errors())
    path.write_text(path.read_text().replace('"kvco_hz_v"', '"kvco"'))
    with pytest.raises(spur_mc.RecordError):
        spur_mc.read_record(path)


def test_quadrature_sensitivity_is_positive_from_a_clean_start(tmp_path):
    path = write(tmp_path, "tt", el_spur.Errors(duty_div_i_pct=0.01))
    base, shifted, slope, a2_slope = spur_mc.quadrature_sensitivity(spur_mc.read_record(path))
    assert shifted > base and slope == pytest.approx((shifted - base) / 2.0)
    assert a2_slope > 0


def test_quadrature_for_a_level_brackets_it(tmp_path):
    nominal = spur_mc.read_record(write(tmp_path, "tt", el_spur.Errors(duty_div_i_pct=0.01)))
    angle = spur_mc.quadrature_for(nominal, -70.0)
    assert spur_mc.with_quadrature(nominal, angle)[1] == pytest.approx(-70.0, abs=0.01)
    assert spur_mc.with_quadrature(nominal, 0.9 * angle)[1] < -70.0
    assert spur_mc.quadrature_for(nominal, -200.0) == 0.0
    assert spur_mc.quadrature_for(nominal, 0.0) == math.inf
