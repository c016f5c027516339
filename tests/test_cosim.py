# ---------------------------------------------------------------------------
# test_cosim.py   co-simulation of the search from any run folder
# ---------------------------------------------------------------------------

import re

import pytest

import lock

START_BAND = 6


def cosim_deck(start_band):
    bits = [1.2 * (start_band >> index & 1) for index in (2, 1, 0)]
    return "\n".join([
        "search logic in ngspice",
        "vclk clk 0 pulse(0 1.2 1n 50p 50p 1.6167n 3.333n)",
        "ven en 0 pwl(0 0 5n 0 5.1n 1.2)",
        f"vs2 s2 0 {bits[0]}",
        f"vs1 s1 0 {bits[1]}",
        f"vs0 s0 0 {bits[2]}",
        "vbf bf 0 0",
        "vbq bq 0 0",
        ".model to_logic adc_bridge(in_low=0.6 in_high=0.6 rise_delay=50p fall_delay=50p)",
        ".model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)",
        lock.cosim_model(),
        "ain [clk en s2 s1 s0 bf bq] [d_clk d_en d_s2 d_s1 d_s0 d_bf d_bq] to_logic",
        "asearch [d_clk d_en d_s2 d_s1 d_s0 d_bf d_bq] [d_fail d_lim d_lock d_ota d_rst d_b2 d_b1 d_b0] search",
        "aout [d_fail d_lim d_lock d_ota d_rst d_b2 d_b1 d_b0] [fail_l lim_l lock_l ota_l rst_l b2_l b1_l b0_l] to_analog",
        ".control",
        "tran 50p 40n",
        "meas tran band2 find v(b2_l) at=30n",
        "meas tran band1 find v(b1_l) at=30n",
        "meas tran band0 find v(b0_l) at=30n",
        ".endc",
        ".end",
    ]) + "\n"


def band_read(log):
    values = {}
    for name in ("band2", "band1", "band0"):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        assert match, f"{name} missing from the log"
        values[name] = float(match.group(1))
    return sum((values[f"band{index}"] > 0.6) << index for index in range(3))


def test_logic_runs_from_a_path_with_capitals(tmp_path):
    folder = tmp_path / "Checkout_With_Capitals" / "Run"
    folder.mkdir(parents=True)
    lock.install_logic(folder)
    log = lock.ngspice(folder, "cosim", cosim_deck(START_BAND))
    # 110 reads back only if the logic loaded start_band in bit order
    assert band_read(log) == START_BAND


def test_unloadable_logic_stops_the_run(tmp_path):
    folder = tmp_path / "Broken_Logic"
    folder.mkdir()
    (folder / lock.LOGIC.name).write_text("not a compiled design\n")
    with pytest.raises(RuntimeError, match="co-simulation failed"):
        lock.ngspice(folder, "cosim", cosim_deck(START_BAND))


def test_missing_logic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "LOGIC", tmp_path / "nowhere" / "el_search.vvp")
    with pytest.raises(RuntimeError, match="missing"):
        lock.install_logic(tmp_path)
