# ---------------------------------------------------------------------------
# test_model.py   known-answer tests of the phase-domain model
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

import el_model


def parameters(**changes):
    values = dict(band_hz=[2.176e9 + 52e6 * band for band in range(8)],
                  kvco_hz_v=110e6, k_pd=660e-6, i_max=225e-6)
    values.update(changes)
    return el_model.Parameters(**values)


# ---------------------------------------------------------------------------
# Search logic
# ---------------------------------------------------------------------------

def run_search(start, error_hz_of_band, cycles=400):
    search = el_model.Search(start)
    lag = 0.1
    for _ in range(cycles):
        beatf, beatq = el_model.beats(lag)
        search.clock(bool(beatf), bool(beatq))
        if search.ota_en or search.at_limit:
            break
        lag += -error_hz_of_band(search.band) / 8 / 300e6
    return search


def test_search_steps_up_to_a_slow_band():
    search = run_search(0, lambda band: (band - 4) * 52e6)
    assert search.ota_en and search.band in (4, 5)


def test_search_steps_down_to_a_fast_band():
    search = run_search(7, lambda band: (band - 2) * 52e6 - 10e6)
    assert search.ota_en and search.band in (2, 3)


def test_search_accepts_a_close_band_at_once():
    search = run_search(3, lambda band: (band - 3) * 52e6 + 5e6)
    assert search.ota_en and search.band == 3


def test_search_stops_at_the_last_band_with_the_loop_open():
    search = run_search(6, lambda band: -200e6)
    assert search.band == 7 and search.at_limit
    assert not search.ota_en and not search.div_rst


def test_search_keeps_the_nearer_band_above():
    # band 2 is 30 MHz slow, band 3 19 MHz fast
    for start in (0, 2):
        search = run_search(start, lambda band: (band - 3) * 49e6 + 19e6)
        assert search.ota_en and search.band == 3


def test_search_keeps_the_nearer_band_below():
    # band 4 is 25 MHz slow, band 5 30 MHz fast, from either side
    for start in (3, 4, 5, 7):
        search = run_search(start, lambda band: (band - 4) * 55e6 - 25e6)
        assert search.ota_en and search.band == 4
    for start in (3, 4, 5, 7):
        search = run_search(start, lambda band: (band - 4) * 55e6 - 30e6)
        assert search.ota_en and search.band == 5


def lock_cycle(start, error_hz_of_band):
    search = el_model.Search(start)
    lag = 0.1
    for cycle in range(400):
        beatf, beatq = el_model.beats(lag)
        search.clock(bool(beatf), bool(beatq))
        if search.ota_en:
            return search.band, cycle
        lag += -error_hz_of_band(search.band) / 8 / 300e6
    raise AssertionError("no accept")


def test_search_takes_the_next_band_over_half_a_step_at_once():
    # band 4 34 MHz slow: band 5 (21 MHz fast) is taken without a window of its own
    jumped, jump_cycle = lock_cycle(3, lambda band: (band - 4) * 55e6 - 34e6)
    # band 4 26 MHz slow: band 5 (29 MHz fast) is probed and band 4 kept
    kept, probe_cycle = lock_cycle(3, lambda band: (band - 4) * 55e6 - 26e6)
    assert (jumped, kept) == (5, 4)
    assert probe_cycle > jump_cycle + el_model.SETTLE + el_model.QUIET


def test_search_accepts_a_band_20_mhz_off_without_a_probe():
    search = run_search(4, lambda band: (band - 4) * 55e6 + 18e6)
    assert search.ota_en and search.band == 4 and not search.stepped


def test_search_ends_at_a_near_band_without_at_limit():
    search = run_search(0, lambda band: 10e6)
    assert search.ota_en and search.band == 0 and not search.at_limit


def closed_search():
    """A search accepted on band 3, clocked until the loop closes, and the cycles since it ended."""
    search = el_model.Search(3)
    cycle, ended = 0, None
    while not search.ota_en:
        search.clock(False, True)
        cycle += 1
        if ended is None and search.div_rst:
            ended = cycle
        assert cycle < 200
    return search, cycle - ended


def clock_until(search, beatf, beatq, done, limit):
    for cycle in range(1, limit + 1):
        search.clock(beatf, beatq)
        if done(search):
            return cycle
    return None


def test_lock_waits_for_beatq_high_and_quiet():
    search, since_end = closed_search()
    assert since_end == el_model.RESTART and not search.lock
    # BEATQ high with no edge since the accept gives LOCK LOCK cycles after ota_en
    assert clock_until(search, False, True, lambda s: s.lock, 100) == el_model.LOCK
    assert not search.fail


def test_beatf_ringing_keeps_lock_and_a_beatq_edge_drops_it():
    search, _ = closed_search()
    clock_until(search, False, True, lambda s: s.lock, 100)
    beatf = False
    for _ in range(20):
        beatf = not beatf
        for _ in range(10):
            search.clock(beatf, True)
            assert search.lock and not search.fail
    # the BEATQ edge reaches the logic through two synchroniser flops
    assert clock_until(search, beatf, False, lambda s: not s.lock, 10) == 3
    assert search.fail
    # LOCK may rise again by the same rule, and fail stays
    assert clock_until(search, beatf, True, lambda s: s.lock, 100) == el_model.LOCK + 3
    assert search.fail


def test_quiet_beatq_low_never_locks_and_fails_on_time():
    search, since_end = closed_search()
    cycles = clock_until(search, True, False, lambda s: s.fail, 400)
    assert since_end + cycles == el_model.FAIL
    assert not search.lock and search.ota_en


def test_search_past_the_last_band_fails_on_time():
    search = el_model.Search(6)
    cycle, ended = 0, None
    lag = 0.1
    while not search.fail and cycle < 600:
        beatf, beatq = el_model.beats(lag)
        search.clock(bool(beatf), bool(beatq))
        cycle += 1
        lag += 200e6 / 8 / 300e6
        if ended is None and search.at_limit:
            ended = cycle
        assert not search.ota_en and not search.lock
    assert search.band == 7 and search.fail
    assert cycle - ended == el_model.FAIL


def test_search_waits_for_start_up():
    search = el_model.Search(2)
    for cycle in range(17):
        search.clock(cycle % 2 == 0, cycle % 2 == 1)
        assert search.band == 2 and not search.div_rst


# ---------------------------------------------------------------------------
# Accepted bands
# ---------------------------------------------------------------------------

STEPS = [2.200e9, 2.243e9, 2.290e9, 2.339e9, 2.393e9, 2.448e9, 2.509e9, 2.573e9]


def test_accepted_band_is_the_nearer_of_two():
    # 25 MHz below band 5 and 30 above band 4, then the other way round
    assert el_model.accepted_bands(STEPS, 2.423e9) == [5]
    assert el_model.accepted_bands(STEPS, 2.418e9) == [4]


def test_accepted_bands_include_a_neighbour_within_a_cycle():
    # 27 and 28 MHz give gaps of 22.2 and 21.4 cycles
    assert el_model.accepted_bands(STEPS, 2.420e9) == [4, 5]


def test_accepted_band_past_the_last_band():
    assert el_model.accepted_bands(STEPS, 2.70e9) == [7]
    assert el_model.accepted_bands(STEPS, 2.10e9) == [0]


def test_accepted_bands_refuse_garbled_frequencies():
    with pytest.raises(ValueError):
        el_model.accepted_bands([], 2.4e9)
    with pytest.raises(ValueError):
        el_model.accepted_bands([2.3e9, float("nan")], 2.4e9)


# ---------------------------------------------------------------------------
# Band curves
# ---------------------------------------------------------------------------

# Kvco of 150 MHz/V up to 0.6 V and 50 MHz/V above, as a band flattens
BENT = [(0.1, 2.300e9), (0.35, 2.3375e9), (0.6, 2.375e9), (0.85, 2.3875e9), (1.1, 2.400e9)]


def test_curve_passes_through_its_points_and_keeps_their_slopes():
    points = np.array(BENT)
    assert el_model.monotone_curve(BENT, points[:, 0]) == pytest.approx(points[:, 1], abs=1.0)
    low = el_model.monotone_curve(BENT, 0.3) - el_model.monotone_curve(BENT, 0.2)
    high = el_model.monotone_curve(BENT, 1.0) - el_model.monotone_curve(BENT, 0.9)
    assert low / 0.1 == pytest.approx(150e6, rel=0.03)
    assert high / 0.1 == pytest.approx(50e6, rel=0.03)


def test_curve_carries_on_straight_outside_its_points():
    above = el_model.monotone_curve(BENT, 1.3)
    below = el_model.monotone_curve(BENT, -0.1)
    assert above == pytest.approx(2.400e9 + 0.2 * 50e6, rel=0, abs=0.3e6)
    assert below == pytest.approx(2.300e9 - 0.2 * 150e6, rel=0, abs=0.6e6)


def test_curve_refuses_garbled_points():
    with pytest.raises(ValueError):
        el_model.monotone_curve(BENT[:2], 0.5)
    with pytest.raises(ValueError):
        el_model.monotone_curve([(v, -f) for v, f in BENT], 0.5)
    with pytest.raises(ValueError):
        el_model.monotone_curve(BENT[:-1] + [(1.1, float("nan"))], 0.5)


def test_parameters_follow_the_curve_of_each_band():
    curves = [[(v, f + 60e6 * band) for v, f in BENT] for band in range(8)]
    p = parameters(band_curves=curves)
    assert p.v_hold == pytest.approx(el_model.HOLD_FRACTION * 1.2)
    found = p.frequency([0, 3, 3], [0.35, 0.35, 0.85])
    assert found == pytest.approx([2.3375e9, 2.5175e9, 2.5675e9], abs=0.05e6)
    assert el_model.hold_frequencies(curves, 0.6)[2] == pytest.approx(2.495e9, abs=1.0)


def test_linear_gain_without_curves():
    p = parameters()
    assert p.frequency([4], [p.v_hold + 0.1])[0] == pytest.approx(p.band_hz[4] + 11e6)


def test_loop_with_a_bent_curve_settles_where_the_curve_meets_the_target():
    curves = [[(v, f - 2.3375e9 + 2.30e9 + 80e6 * band) for v, f in BENT] for band in range(8)]
    # band 2 reaches 2.51 GHz at 0.85 V, where the curve is flat
    p = parameters(band_curves=curves, band_hz=el_model.hold_frequencies(curves, 0.48))
    record = el_model.simulate(p, 2.51e9, [2], [90.0], duration=1.8e-6)
    assert record["final_band"][0] == 2
    assert record["final_hz"][0] == pytest.approx(2.51e9, rel=2e-6)
    assert np.mean(record["cycle_means"][-64:, 0]) == pytest.approx(0.85, abs=0.01)


# ---------------------------------------------------------------------------
# Loop
# ---------------------------------------------------------------------------

def test_detector_sign_and_zero():
    p = parameters()
    assert el_model.detector_current(np.array([0.25]), p)[0] == pytest.approx(0.0, abs=1e-12)
    assert el_model.detector_current(np.array([0.26]), p)[0] > 0
    assert el_model.detector_current(np.array([0.24]), p)[0] < 0
    assert el_model.detector_current(np.array([0.25 + 0.1 / (2 * math.pi)]), p)[0] == pytest.approx(66e-6)
    assert el_model.detector_current(np.array([0.5]), p)[0] == pytest.approx(225e-6)


def test_loop_locks_at_target_with_div_lagging_90():
    record = el_model.simulate(parameters(), 2.40e9, [3], [90.0], duration=1.5e-6)
    assert record["final_hz"][0] == pytest.approx(2.40e9, rel=2e-6)
    assert record["final_lag"][0] == pytest.approx(0.25, abs=0.01)


def test_lock_follows_the_closed_loop_by_the_quiet_count():
    record = el_model.simulate(parameters(), 2.40e9, [3], [90.0], duration=1.5e-6)
    quiet = (record["locked_at"][0] - record["closed_at"][0]) / record["tref"]
    assert quiet >= el_model.LOCK


def test_target_past_the_last_band_leaves_the_loop_open_at_the_hold_voltage():
    p = parameters()
    record = el_model.simulate(p, 2.70e9, [6], [90.0], duration=1.2e-6)
    assert record["final_band"][0] == 7
    assert np.isnan(record["closed_at"][0]) and np.isnan(record["locked_at"][0])
    assert record["vctrl_min"][0] == pytest.approx(p.v_hold) and record["vctrl_max"][0] == pytest.approx(p.v_hold)


def test_swapped_gain_sign_locks_at_the_wrong_phase():
    record = el_model.simulate(parameters(kvco_hz_v=-110e6), 2.40e9, [3], [90.0], duration=1.5e-6)
    assert record["final_lag"][0] == pytest.approx(0.75, abs=0.01)


def test_settled_time_of_a_known_record():
    tref = 1 / 300e6
    means = np.full((200, 2), 0.6)
    means[:50, 0] = 0.7
    means[:120, 1] = 0.605
    settled = el_model.settled_time(means, tref)
    assert settled[0] == pytest.approx(50 * tref)
    assert settled[1] == pytest.approx(120 * tref)
    assert el_model.settled_time(means[:, ::-1], tref) == pytest.approx(settled[::-1])


# ---------------------------------------------------------------------------
# Linear loop and noise
# ---------------------------------------------------------------------------

def test_filter_is_r1_in_band_and_capacitive_below():
    p = parameters()
    assert abs(el_model.filter_impedance(p, 10e6)) == pytest.approx(p.r1, rel=0.15)
    low = el_model.filter_impedance(p, 1e3)
    total = p.c1 + p.c2 + p.c_vctrl
    assert abs(low) == pytest.approx(1 / (2 * math.pi * 1e3 * total), rel=0.01)


def test_margin_falls_with_a_slow_detector_pole():
    import measure
    f = np.logspace(5, 9, 4000)
    fast = measure.loop_margins(f, el_model.open_loop(parameters(), f))
    slow = measure.loop_margins(f, el_model.open_loop(parameters(pd_pole_hz=80e6), f))
    assert 10e6 < fast[0] < 18e6
    assert slow[1] < fast[1] - 3


def test_in_band_noise_follows_the_detector_formula():
    p = parameters()
    noise = el_model.output_noise(p, np.array([1e6]), 2.4e9, 27.0)[0] / 2
    expected = 20 * math.log10(8 * p.i_noise / (math.sqrt(2) * p.k_pd))
    assert 10 * math.log10(noise) == pytest.approx(expected, abs=0.5)
    doubled = el_model.output_noise(parameters(i_noise=500e-12), np.array([1e6]), 2.4e9, 27.0)[0] / 2
    assert 10 * math.log10(doubled) == pytest.approx(expected + 6.0, abs=0.5)


def test_jitter_grows_with_noise():
    quiet = el_model.jitter(parameters(i_noise=1e-15), 2.4e9, 27.0)
    noisy = el_model.jitter(parameters(), 2.4e9, 27.0)
    assert 0 < quiet < noisy < 10e-12


def test_vco_noise_takes_the_corner_temperature():
    # F = 4, 0.8 V peak on 362 ohm, at the Leeson corner the bracket is 2
    p = parameters()
    corner = 2.4e9 / (2 * p.vco_q)
    power = 0.8 ** 2 / (2 * 362.0)
    for temp_c, temp_k in ((-40.0, 233.15), (85.0, 358.15)):
        expected = 2 * 2 * (2 * 4.0 * 1.380649e-23 * temp_k / power)
        found = el_model.vco_noise(p, corner, 2.4e9, temp_c)
        assert found == pytest.approx(expected, rel=1e-9, abs=0)


def test_jitter_of_the_vco_scales_with_absolute_temperature():
    p = parameters(i_noise=0.0)
    cold = el_model.jitter(p, 2.4e9, -40.0)
    hot = el_model.jitter(p, 2.4e9, 85.0)
    assert hot / cold == pytest.approx(math.sqrt(358.15 / 233.15), rel=1e-9)


def test_noise_refuses_a_temperature_below_absolute_zero():
    with pytest.raises(ValueError):
        el_model.jitter(parameters(), 2.4e9, -300.0)
    with pytest.raises(ValueError):
        el_model.vco_noise(parameters(), 1e6, 2.4e9, float("nan"))


def test_gate_follow_lowers_the_fast_tuning_gain():
    import measure
    f = np.logspace(5, 9, 4000)
    plain = measure.loop_margins(f, el_model.open_loop(parameters(), f))
    follow = measure.loop_margins(f, el_model.open_loop(parameters(gate_follow=0.14), f))
    assert follow[0] == pytest.approx(plain[0] * 0.86, rel=0.08)
    gain = el_model.open_loop(parameters(gate_follow=0.14), np.array([1e3]))
    assert abs(gain[0]) == pytest.approx(abs(el_model.open_loop(parameters(), np.array([1e3]))[0]), rel=1e-3)


def test_gate_follow_still_locks_at_target():
    record = el_model.simulate(parameters(gate_follow=0.14), 2.40e9, [3], [90.0], duration=1.5e-6)
    assert record["final_hz"][0] == pytest.approx(2.40e9, rel=2e-6)
