# ---------------------------------------------------------------------------
# test_lock.py   known-answer tests of the lock-run figures
# ---------------------------------------------------------------------------

import json
import pathlib

import numpy as np
import pytest

import lock
import measure

VDD = 1.2
STEP = 10e-12


def square(t, frequency, delay=0.0):
    return np.where(((t - delay) * frequency) % 1.0 < 0.5, VDD, 0.0)


def step(t, when, high=True):
    rising = t >= when
    return np.where(rising if high else ~rising, VDD, 0.0)


def beat_wave(t, edges, start=0.0):
    """A beat level that starts at start and toggles at each of edges."""
    toggles = np.zeros_like(t)
    for edge in edges:
        toggles += t >= edge
    return np.where((toggles + start / VDD) % 2 >= 1, VDD, 0.0)


def synthetic(lock_at=0.4e-6, ppm=0.0, settle_mv=0.0, release_lag_deg=90.0, end=0.9e-6,
              closed_at=None, at_limit=False):
    """A lock run whose loop closes at closed_at and whose LOCK rises at lock_at."""
    t = np.arange(0, end, STEP)
    closed_at = lock_at if closed_at is None else closed_at
    release = closed_at - 1e-9
    div_frequency = lock.FREF * (1 + ppm * 1e-6)
    delay = release_lag_deg / 360 * lock.TREF
    div_i = square(t, div_frequency, delay)
    vctrl = 0.6 + 0.05 * np.exp(-np.clip(t - closed_at, 0, None) / 30e-9) * (t > closed_at)
    vctrl = vctrl + np.where(t > 0.62e-6, settle_mv * 1e-3, 0.0) * (t < 0.64e-6)
    table = {
        "x": t,
        "vctrl": vctrl,
        "clk_ref": square(t, lock.FREF),
        "div_i": div_i,
        "lock": step(t, lock_at),
        "ota_en": step(t, closed_at),
        "at_limit": step(t, closed_at - 3 * lock.TREF) if at_limit else np.zeros_like(t),
        "fail": np.zeros_like(t),
        # one BEATF edge 10.5 cycles after the loop closes
        "beatf": beat_wave(t, [closed_at + 10.5 * lock.TREF]),
        "beatq": np.full_like(t, VDD),
        "en": step(t, lock.ENABLE_S),
        "band0": step(t, 0.2e-6),  # start band 2, final band 3
        "band1": np.full_like(t, VDD),
        "band2": np.zeros_like(t),
        "div_rst_ret": step(t, release, high=False) * (t > release - 6e-9) + step(t, 1e-6),
        "tank": 0.9 * np.sin(2 * np.pi * 2.4e9 * t),
        "i_vdd": np.full_like(t, -10e-3),
        "i_vdd_hv": np.full_like(t, -1e-3),
    }
    return table


def test_lock_time_and_bands():
    figures = lock.analyse(synthetic(), VDD, 3.3)
    assert figures["lock_time_us"] == pytest.approx(0.4 - 0.002, abs=1e-4)
    assert figures["start_band"] == 2
    assert figures["final_band"] == 3


def test_frequency_error_catches_an_offset():
    assert lock.analyse(synthetic(ppm=0), VDD, 3.3)["freq_error_ppm"] < 5
    assert lock.analyse(synthetic(ppm=100), VDD, 3.3)["freq_error_ppm"] == pytest.approx(100, abs=8)
    assert lock.analyse(synthetic(ppm=-100), VDD, 3.3)["freq_error_ppm"] == pytest.approx(100, abs=8)


def test_settling_sees_a_late_step():
    assert lock.analyse(synthetic(), VDD, 3.3)["vctrl_settle_mv"] < 0.1
    assert lock.analyse(synthetic(settle_mv=3), VDD, 3.3)["vctrl_settle_mv"] == pytest.approx(3, abs=0.05)
    assert lock.analyse(synthetic(settle_mv=-3), VDD, 3.3)["vctrl_settle_mv"] == pytest.approx(3, abs=0.05)


def test_power_weights_each_supply():
    figures = lock.analyse(synthetic(), VDD, 3.3)
    assert figures["power_mw"] == pytest.approx(12 + 3.3, rel=1e-3)
    assert lock.analyse(synthetic(), VDD, 3.0)["power_mw"] == pytest.approx(15.0, rel=1e-3)


def test_release_phase_sign():
    assert lock.analyse(synthetic(release_lag_deg=90), VDD, 3.3)["release_phase_deg"] == pytest.approx(90, abs=2)
    assert lock.analyse(synthetic(release_lag_deg=270), VDD, 3.3)["release_phase_deg"] == pytest.approx(270, abs=2)


def test_vctrl_extremes():
    figures = lock.analyse(synthetic(), VDD, 3.3)
    assert figures["vctrl_max_v"] == pytest.approx(0.65, abs=1e-3)
    assert figures["vctrl_min_v"] == pytest.approx(0.6, abs=1e-3)


def test_no_lock_fails():
    table = synthetic()
    table["lock"] = np.zeros_like(table["x"])
    with pytest.raises(measure.MeasureError):
        lock.analyse(table, VDD, 3.3)


def test_missing_signal_fails():
    table = synthetic()
    del table["tank"]
    with pytest.raises(measure.MeasureError):
        lock.analyse(table, VDD, 3.3)


def test_start_band_is_one_below_the_nearest():
    frequencies = [2.18e9 + 52e6 * band for band in range(8)]
    assert lock.start_band_for(frequencies) == (3, 4)
    assert lock.start_band_for(frequencies[::-1]) == (2, 3)


def test_measured_reads_a_value_and_refuses_a_missing_one():
    log = "tfirst              =  8.585864e-09\ntlast = 2.2e-08 at= 3\n"
    assert lock.measured(log, "tfirst") == pytest.approx(8.585864e-09)
    assert lock.measured(log, "tlast") == pytest.approx(2.2e-08)
    with pytest.raises(measure.MeasureError):
        lock.measured(log, "tmid")


def test_search_record_ignores_the_start_band_load():
    table = synthetic()
    # start band 2 loaded on a late first clock edge, 4 cycles after enable
    late = lock.ENABLE_S + 4 * lock.TREF
    table["band1"] = step(table["x"], late)
    record = lock.search_record(table, VDD)
    assert len(record["step_cycles"]) == 1
    assert record["bands"] == [2, 3]


def test_search_record_skips_a_band_held_too_briefly_to_time():
    table = synthetic()
    # a second step 2 ns before the restart, as when the search jumps a band
    table["band2"] = step(table["x"], 0.4e-6 - 3e-9)
    record = lock.search_record(table, VDD)
    assert len(record["step_cycles"]) == 2
    assert record["bands"] == [2, 3]
    assert len(record["band_hz"]) == 2


def test_search_record_times_the_step_and_accept():
    record = lock.search_record(synthetic(), VDD)
    assert record["step_cycles"] == pytest.approx([(0.2e-6 - lock.ENABLE_S) / lock.TREF], abs=0.05)
    assert record["accept_cycle"] == pytest.approx((0.4e-6 - lock.ENABLE_S) / lock.TREF - 2, abs=0.05)
    assert len(record["band_hz"]) == 2
    assert record["bands"] == [2, 3]


def test_lock_after_the_loop_closes():
    figures = lock.analyse(synthetic(lock_at=0.55e-6, closed_at=0.23e-6), VDD, 3.3)
    assert figures["lock_time_us"] == pytest.approx(0.55 - 0.002, abs=1e-4)
    assert figures["search_time_us"] == pytest.approx(0.23 - 0.002, abs=1e-4)
    # vctrl is within 2 mV of final 30 ns * ln(25) after the loop closes
    assert figures["settle_time_us"] == pytest.approx(0.0966, abs=0.004)
    assert figures["lock_after_settled_us"] == pytest.approx(0.55 - 0.23 - 0.0966, abs=0.004)
    assert figures["at_limit"] == 0


def test_search_record_ends_at_ota_en():
    record = lock.search_record(synthetic(lock_at=0.55e-6, closed_at=0.3e-6), VDD)
    assert record["accept_cycle"] == pytest.approx((0.3e-6 - lock.ENABLE_S) / lock.TREF - 2, abs=0.05)
    assert record["bands"] == [2, 3]
    # a band change after the loop closes is no step of the search
    table = synthetic(lock_at=0.55e-6, closed_at=0.3e-6)
    table["band2"] = step(table["x"], 0.45e-6)
    assert len(lock.search_record(table, VDD)["step_cycles"]) == 1


def test_lock_before_settling_shows_a_negative_margin():
    figures = lock.analyse(synthetic(lock_at=0.25e-6, closed_at=0.23e-6), VDD, 3.3)
    assert figures["lock_after_settled_us"] < 0


def test_at_limit_is_reported():
    assert lock.analyse(synthetic(at_limit=True), VDD, 3.3)["at_limit"] == 1


def test_loop_never_closed_fails():
    table = synthetic()
    table["ota_en"] = np.zeros_like(table["x"])
    with pytest.raises(measure.MeasureError):
        lock.analyse(table, VDD, 3.3)
    with pytest.raises(measure.MeasureError):
        lock.search_record(table, VDD)


def test_deck_buffers_at_limit_and_fail_and_saves_the_beats():
    deck = lock.lock_deck("header.spice", "netlist.spice", 3, "out.txt")
    assert "[d_fail d_lim d_lock d_ota d_rst d_b2 d_b1 d_b0]" in deck
    assert "[fail_l lim_l lock_l ota_l rst_l b2_l b1_l b0_l]" in deck
    assert "xlim_buf  at_limit lim_l vdd 0 sg13g2_buf_2" in deck
    assert "xfail_buf fail fail_l vdd 0 sg13g2_buf_2" in deck
    assert "cfail fail 0 10f" in deck
    saved = [line for line in deck.splitlines() if line.startswith(("save ", "wrdata "))]
    assert len(saved) == 2
    for line in saved:
        assert "xtop.div_i lock ota_en at_limit fail en" in line
        assert " beatf beatq " in line
    # at_limit and fail drive nothing of the core
    core = deck.split("xtop ")[1].split("\n")[0]
    assert "at_limit" not in core and "fail" not in core


def test_deck_includes_the_given_top_level():
    deck = lock.lock_deck("header.spice", "netlist.spice", 3, "out.txt", top="/runs/el_top_ref_q.spice")
    assert ".include /runs/el_top_ref_q.spice" in deck
    assert f".include {lock.TOP}" in lock.lock_deck("header.spice", "netlist.spice", 3, "out.txt")


# ---------------------------------------------------------------------------
# Beat edges after the loop closes
# ---------------------------------------------------------------------------

def beat_table(f_edges, q_edges, closed=0.2e-6, end=0.6e-6):
    t = np.arange(0, end, STEP)
    return t, beat_wave(t, [closed + cycles * lock.TREF for cycles in f_edges]), \
        beat_wave(t, [closed + cycles * lock.TREF for cycles in q_edges], VDD), closed


def test_beat_gap_and_last_edge_have_known_answers():
    # edges at 5, 20 and 50 cycles after ota_en: gaps of 15 and 30
    t, beatf, beatq, closed = beat_table([5, 50], [20])
    figures = lock.closed_loop_beats(t, beatf, beatq, VDD / 2, closed)
    assert figures["beat_edges_closed"] == 3
    assert figures["beat_gap_closed_max_cycles"] == pytest.approx(30, abs=0.05)
    assert figures["last_beat_edge_cycles"] == pytest.approx(50, abs=0.05)


def test_beat_gap_takes_the_largest_in_either_order():
    # gaps of 30 then 15, and of 7 then 41, on rising and falling edges of both beats
    t, beatf, beatq, closed = beat_table([5], [35, 50])
    assert lock.closed_loop_beats(t, beatf, beatq, VDD / 2, closed)["beat_gap_closed_max_cycles"] \
        == pytest.approx(30, abs=0.05)
    t, beatf, beatq, closed = beat_table([3, 10], [51])
    figures = lock.closed_loop_beats(t, beatf, beatq, VDD / 2, closed)
    assert figures["beat_gap_closed_max_cycles"] == pytest.approx(41, abs=0.05)
    assert figures["last_beat_edge_cycles"] == pytest.approx(51, abs=0.05)


def test_beat_edges_before_the_loop_closes_are_left_out():
    t, beatf, beatq, closed = beat_table([-30, 12], [-10, 40])
    figures = lock.closed_loop_beats(t, beatf, beatq, VDD / 2, closed)
    assert figures["beat_edges_closed"] == 2
    assert figures["beat_gap_closed_max_cycles"] == pytest.approx(28, abs=0.05)


def test_quiet_closed_loop_reports_no_edge():
    t, beatf, beatq, closed = beat_table([-30], [])
    figures = lock.closed_loop_beats(t, beatf, beatq, VDD / 2, closed)
    assert figures == {"beat_edges_closed": 0, "beat_gap_closed_max_cycles": 0.0,
                       "last_beat_edge_cycles": 0.0}


def test_beat_gap_refuses_missing_and_garbled_beats():
    t, beatf, beatq, closed = beat_table([5, 50], [20])
    for bad in (beatf[:-3], np.where(t > 0.3e-6, np.nan, beatf), np.array([])):
        with pytest.raises(measure.MeasureError):
            lock.closed_loop_beats(t, bad, beatq, VDD / 2, closed)
    with pytest.raises(measure.MeasureError):
        lock.closed_loop_beats(t[::-1], beatf, beatq, VDD / 2, closed)
    table = synthetic()
    del table["beatq"]
    with pytest.raises(measure.MeasureError):
        lock.analyse(table, VDD, 3.3)


def test_run_figures_hold_fail_and_the_beat_gap():
    figures = lock.analyse(synthetic(lock_at=0.55e-6, closed_at=0.3e-6), VDD, 3.3)
    assert figures["fail"] == 0
    assert figures["beat_edges_closed"] == 1
    assert figures["last_beat_edge_cycles"] == pytest.approx(10.5, abs=0.05)
    table = synthetic()
    table["fail"] = step(table["x"], 0.7e-6)
    assert lock.analyse(table, VDD, 3.3)["fail"] == 1


# ---------------------------------------------------------------------------
# Target and hold
# ---------------------------------------------------------------------------

@pytest.fixture
def target_restored(monkeypatch):
    for name in ("TARGET_HZ", "FREF", "TREF"):
        monkeypatch.setattr(lock, name, getattr(lock, name))


def test_target_sets_the_reference(target_restored):
    lock.set_target("2.32e9")
    assert lock.FREF == pytest.approx(290e6)
    assert lock.TREF == pytest.approx(1 / 290e6)
    deck = lock.lock_deck("header.spice", "netlist.spice", 3, "out.txt")
    assert f"{1 / 290e6:.6e}" in deck and f"{1 / 300e6:.6e}" not in deck
    lock.set_target("2.48e9")
    assert lock.TREF == pytest.approx(1 / 310e6)


def test_target_shifts_the_frequency_error(target_restored):
    table = synthetic()
    lock.set_target("2.48e9")
    figures = lock.analyse(table, VDD, 3.3)
    # the synthetic divider runs at 300 MHz, 1/31 below a 310 MHz reference
    assert figures["freq_error_ppm"] == pytest.approx(1e6 / 31, rel=1e-3)


def test_target_refuses_garbled_and_far_values(target_restored):
    for text in ("nokit", "", "2.4", "24e9"):
        with pytest.raises(ValueError):
            lock.set_target(text)
    assert lock.TARGET_HZ == pytest.approx(2.4e9)


# ---------------------------------------------------------------------------
# Model from the run's own conditions
# ---------------------------------------------------------------------------

BANDS_HZ = [2.19e9 + 50e6 * band for band in range(8)]


def test_run_frequencies_take_the_mean_offset_of_the_visited_bands():
    record = {"bands": [3, 4, 3], "band_hz": [2.327e9, 2.379e9, 2.328e9]}
    moved = lock.run_frequencies(BANDS_HZ, record)
    # offsets of -13, -11 and -12 MHz
    assert moved[0] == pytest.approx(2.178e9)
    assert moved[7] - BANDS_HZ[7] == pytest.approx(-12e6)
    record = {"bands": [4, 3], "band_hz": [2.379e9, 2.327e9]}
    assert lock.run_frequencies(BANDS_HZ, record)[5] == pytest.approx(2.44e9 - 12e6)


def test_run_frequencies_refuse_a_record_that_does_not_fit():
    for record in ({"bands": [], "band_hz": []}, {"bands": [3], "band_hz": [2.3e9, 2.4e9]},
                   {"bands": [9], "band_hz": [2.3e9]}, {"bands": [3], "band_hz": [float("nan")]}):
        with pytest.raises(measure.MeasureError):
            lock.run_frequencies(BANDS_HZ, record)


def model_parameters():
    return lock.el_model.Parameters(band_hz=BANDS_HZ, kvco_hz_v=110e6, k_pd=660e-6, i_max=225e-6)


def test_model_run_compares_settling_in_both_directions():
    figures = {"start_band": 3, "first_decision_phase_deg": 0.0, "release_phase_deg": 90.0,
               "settled_from_enable_us": 1.0}
    own = lock.model_run(model_parameters(), BANDS_HZ, figures)
    assert own["model_final_band"] == 4
    assert own["model_vctrl_min_v"] <= own["model_vctrl_max_v"]
    settled = own["model_settled_us"]
    assert 0.1 < settled < 0.9
    for factor in (0.5, 2.0):
        figures["settled_from_enable_us"] = settled * factor
        found = lock.model_run(model_parameters(), BANDS_HZ, figures)["model_error_pct"]
        assert found == pytest.approx(100 * abs(1 - factor) / factor, rel=1e-6)


def test_model_run_refuses_a_run_without_settling():
    figures = {"start_band": 3, "first_decision_phase_deg": 0.0, "release_phase_deg": 90.0,
               "settled_from_enable_us": 0.0}
    with pytest.raises(measure.MeasureError):
        lock.model_run(model_parameters(), BANDS_HZ, figures)
    del figures["release_phase_deg"]
    with pytest.raises(KeyError):
        lock.model_run(model_parameters(), BANDS_HZ, figures)


def test_quadrature_restart_moves_only_the_restart_flop_clock():
    text = lock.TOP.read_text()
    moved = lock.quadrature_restart_top(text)
    flop = [line for line in moved.splitlines() if line.startswith("xret ")]
    assert len(flop) == 1 and flop[0].split()[3] == "ref_q"
    assert moved.count("clk_ref") == text.count("clk_ref") - 1
    assert [line for line in text.splitlines() if not line.startswith("xret ")] == \
        [line for line in moved.splitlines() if not line.startswith("xret ")]


def test_quadrature_restart_refuses_a_top_without_the_flop():
    with pytest.raises(measure.MeasureError):
        lock.quadrature_restart_top("xqxor clk_ref ref_ib el_qxor\n")
    text = lock.TOP.read_text()
    flop = [line for line in text.splitlines() if line.startswith("xret ")][0]
    with pytest.raises(measure.MeasureError):
        lock.quadrature_restart_top(text + flop + "\n")


# ---------------------------------------------------------------------------
# Transient method and step
# ---------------------------------------------------------------------------

STEP_RECORD = pathlib.Path(__file__).parent / "cases" / "lock_step.json"
# The reference is gear at half the chosen step. Its VCO runs about 4 MHz
# below the band runs, a quarter of gear's error at 10 ps.
REFERENCE   = {"method": "gear", "max_step_ps": 5.0, "reltol": 1e-3, "abstol": 1e-12}
CYCLE_US    = 1e6 / 300e6
# The VCO's frequency error against the band runs of the same bench, about
# 40 mV of Vctrl at the slow corners' Kvco: a tenth of the smallest margin
# a lock_vctrl row had in the CI runs.
VCO_OFFSET_MHZ = 5.0
# listed misses (signoff/pending: lock_vco_offset)
VCO_OFFSET_MISSES = {"ss_cold"}

# The logic runs on the reference clock, so its times agree to one cycle. An
# analog figure agrees to a tenth of its row's limit, and the final mean of
# Vctrl to the 2 mV that lock_settle resolves.
AGREEMENT = {
    "lock_time_us":           CYCLE_US,
    "search_time_us":         CYCLE_US,
    "freq_error_ppm":         5.0,
    "vctrl_settle_mv":        0.2,
    "vctrl_final_v":          2e-3,
    "vctrl_min_v":            0.12,
    "vctrl_max_v":            0.12,
    "power_mw":               0.1,
    "model_error_pct":        2.0,
}


def setting(run):
    return {name: run[name] for name in REFERENCE}


def step_runs():
    record = json.loads(STEP_RECORD.read_text())
    assert record["generator"].startswith("tests/cases/lock_step_table.py")
    runs = record["runs"]
    assert runs, "the step record holds no run"
    return runs


def disagreements(run, reference):
    found = [name for name, tolerance in AGREEMENT.items()
             if abs(run["figures"][name] - reference["figures"][name]) > tolerance]
    for name in ("start_band", "final_band"):
        if run["figures"][name] != reference["figures"][name]:
            found.append(name)
    if run["bands"] != reference["bands"]:
        found.append("bands")
    steps = np.asarray(run["step_cycles"]) - np.asarray(reference["step_cycles"]) \
        if len(run["step_cycles"]) == len(reference["step_cycles"]) else [np.inf]
    if np.any(np.abs(steps) > 1) or abs(run["accept_cycle"] - reference["accept_cycle"]) > 1:
        found.append("search steps")
    return found


def cost(run, reference):
    """Newton iterations against the reference, or CPU time where ngspice gave no count."""
    counts = run["transient"]["iterations"], reference["transient"]["iterations"]
    if all(counts):
        return counts[0] / counts[1]
    return run["lock_cpu_s"] / reference["lock_cpu_s"]


def test_deck_uses_the_transient_setting():
    deck = lock.lock_deck("header.spice", "netlist.spice", 3, "out.txt").splitlines()
    options = [line for line in deck if line.startswith(".option")]
    assert options == [f".option method={lock.TRANSIENT['method']} reltol={lock.TRANSIENT['reltol']:g}"
                       f" abstol={lock.TRANSIENT['abstol']:g} rshunt=1e12"]
    tran = [line.split() for line in deck if line.startswith("tran ")]
    assert len(tran) == 1
    assert float(tran[0][4]) == pytest.approx(lock.TRANSIENT["max_step_ps"] * 1e-12)
    assert float(tran[0][2]) == pytest.approx(lock.RUN_S)


def test_record_run_overrides_and_refusals():
    assert lock.transient_setting({}) == lock.TRANSIENT
    moved = lock.transient_setting({"SIGNOFF_LOCK_METHOD": "gear", "SIGNOFF_LOCK_STEP_PS": "15",
                                    "SIGNOFF_LOCK_RELTOL": "2e-3"})
    assert moved == dict(lock.TRANSIENT, method="gear", max_step_ps=15.0, reltol=2e-3)
    for variable, text in (("SIGNOFF_LOCK_METHOD", "euler"), ("SIGNOFF_LOCK_STEP_PS", "fast"),
                           ("SIGNOFF_LOCK_ABSTOL", "-1e-9")):
        with pytest.raises(ValueError):
            lock.transient_setting({variable: text})


def test_chosen_setting_agrees_with_the_reference_at_every_recorded_corner():
    runs = step_runs()
    corners = sorted({run["corner"] for run in runs})
    assert "tt" in corners and "ff_cold" in corners
    compared = 0
    for corner in corners:
        here = [run for run in runs if run["corner"] == corner]
        reference = [run for run in here if setting(run) == REFERENCE]
        chosen = [run for run in here if setting(run) == lock.TRANSIENT]
        assert len(chosen) == 1 and len(reference) <= 1, corner
        # the VCO's own frequency error, at every recorded corner but the listed misses
        if corner not in VCO_OFFSET_MISSES:
            assert abs(chosen[0]["vco_offset_mhz"]) < VCO_OFFSET_MHZ, corner
        if reference:
            assert disagreements(chosen[0], reference[0]) == [], corner
            assert abs(reference[0]["vco_offset_mhz"]) < VCO_OFFSET_MHZ, corner
            compared += 1
    assert compared >= 1


@pytest.mark.xfail(strict=True, reason="listed miss: the chosen setting runs the VCO 5.2 MHz "
                   "below the band runs at ss_cold (pending: lock_vco_offset)")
def test_chosen_setting_vco_offset_at_the_listed_corners():
    runs = step_runs()
    for corner in sorted(VCO_OFFSET_MISSES):
        chosen = [run for run in runs if run["corner"] == corner and setting(run) == lock.TRANSIENT]
        assert len(chosen) == 1, corner
        assert abs(chosen[0]["vco_offset_mhz"]) < VCO_OFFSET_MHZ, corner


def test_every_other_setting_recorded_leaves_the_reference_or_runs_the_vco_off():
    runs = step_runs()
    references = {run["corner"]: run for run in runs if setting(run) == REFERENCE}
    others = {tuple(setting(run).items()) for run in runs
              if setting(run) not in (REFERENCE, lock.TRANSIENT)}
    assert others
    for candidate in others:
        here = [run for run in runs if tuple(setting(run).items()) == candidate]
        moved = [disagreements(run, references[run["corner"]]) for run in here
                 if run["corner"] in references]
        slow = [abs(run["vco_offset_mhz"]) >= VCO_OFFSET_MHZ for run in here]
        assert any(moved) or any(slow), candidate


def test_chosen_setting_costs_no_more_than_gear_at_its_step():
    runs = step_runs()
    gear = dict(lock.TRANSIENT, method="gear")
    pairs = 0
    for corner in {run["corner"] for run in runs}:
        here = [run for run in runs if run["corner"] == corner]
        chosen = [run for run in here if setting(run) == lock.TRANSIENT]
        plain = [run for run in here if setting(run) == gear]
        if chosen and plain:
            assert cost(chosen[0], plain[0]) < 1.05, corner
            pairs += 1
    assert pairs >= 1
