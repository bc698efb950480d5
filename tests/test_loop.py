from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from bulrush import loop, spice

VDD = 0.7
STEP = 0.5e-12


def square(time, edges, width):
    """Full-swing pulses of the given width starting at each edge, with 2 ps ramps."""
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / 2e-12, 0, 1) * np.clip((edge + width - time) / 2e-12 + 1, 0, 1)
    return VDD * np.clip(value, 0, 1)


def waves(offset, period=250e-12, cycles=4, injected_delay=30e-12, drop=None):
    """refp, p0 and nat of a x16 loop: p0 follows the reference edge at FIRST_EDGE while the ring is held,
    the edge at LAUNCH launches it with no natural partner, and from then on p0 rises injected_delay
    after each reference edge and then every period, while nat rises where p0 would have risen without
    injection, offset after the injected edge."""
    time = np.arange(0, loop.LAUNCH + (cycles + 1) * loop.T_REF, STEP)
    reference = [loop.FIRST_EDGE] + [loop.LAUNCH + k * loop.T_REF for k in range(cycles + 1)]
    ring, natural = [loop.FIRST_EDGE + injected_delay], []
    for index, edge in enumerate(reference[1:]):
        start = edge + injected_delay
        ring += [start + k * period for k in range(16)]
        natural += [start + k * period for k in range(1, 16)]
        if index:
            natural.append(start + offset)
    if drop is not None:
        ring.pop(drop)
    natural.sort()
    return time, square(time, reference, 2e-9), square(time, ring, period / 2), square(time, natural, period / 2)


@pytest.mark.parametrize("offset", [3e-12, -4e-12])
def test_cycles_start_after_the_launch_and_read_offset_and_count(offset):
    time, refp, p0, nat = waves(offset)
    cycles = loop.cycles_of(time, refp, p0, nat, VDD, loop.LAUNCH)
    assert cycles.reference[0] == pytest.approx(loop.LAUNCH + loop.T_REF, abs=2e-12)
    assert np.allclose(cycles.offsets_ps(), offset * 1e12, atol=0.05)
    assert set(cycles.counts) == {16}


def test_launch_cycle_has_no_natural_partner_and_breaks_an_analysis_from_it():
    time, refp, p0, nat = waves(2e-12)
    with pytest.raises((spice.SimulationError, ValueError)):
        loop.cycles_of(time, refp, p0, nat, VDD, loop.FIRST_EDGE)


def test_lock_error_takes_the_worst_magnitude_of_the_last_cycles():
    assert loop.lock_error_ps([9, 0, 1, -6, 2, 1, 0, 1, 1, 0]) == pytest.approx(6.0)
    assert loop.lock_error_ps([9, 0, 1, 6, 2, 1, -2, 1, 1, 0]) == pytest.approx(6.0)
    assert loop.lock_error_ps([9, 0, 1, 6, 2, 1, -2, 1, 1, 0], last=3) == pytest.approx(1.0)


def test_lock_error_needs_enough_cycles():
    with pytest.raises(spice.SimulationError):
        loop.lock_error_ps([1.0, 2.0, 3.0])


def test_dropped_ring_edge_changes_the_count():
    time, refp, p0, nat = waves(0.0, drop=40)
    counts = loop.cycles_of(time, refp, p0, nat, VDD, loop.LAUNCH).counts
    assert sorted(set(counts)) == [15, 16]


def test_natural_duration_runs_from_one_injection_to_the_next_natural_edge():
    time, refp, p0, nat = waves(5e-12)
    durations = loop.natural_durations(loop.cycles_of(time, refp, p0, nat, VDD, loop.LAUNCH))
    assert np.allclose(durations, loop.T_REF + 5e-12, atol=0.1e-12)


def test_missing_injection_fails():
    time, refp, p0, nat = waves(0.0, injected_delay=150e-12)
    with pytest.raises(spice.SimulationError):
        loop.cycles_of(time, refp, p0, nat, VDD, loop.LAUNCH)


def first_order(steps, before=16, peak=1.6e-12, fraction=0.08, noise=None):
    """N T_nat of a first-order loop: steady, then a change that decays by fraction a cycle."""
    values = np.full(before + steps, loop.T_REF)
    values[before:] += peak * (1 - fraction) ** np.arange(steps)
    if noise is not None:
        values += noise
    return values, before


def test_correction_passes_a_working_loop():
    values, index = first_order(24)
    ok, response, peak = loop.correction(values, index, predicted=1.6e-12)
    assert ok == 1
    assert peak == pytest.approx(1.6e-12)
    assert response[0] == pytest.approx(1.6e-12)


def test_correction_fails_a_pump_cut_off():
    noise = np.random.default_rng(7).normal(0, 0.05e-12, 40)
    values, index = first_order(24, peak=0.0, noise=noise)
    assert loop.correction(values, index, predicted=1.6e-12)[0] == 0


def test_correction_fails_the_wrong_sign():
    values, index = first_order(24, peak=-1.6e-12)
    assert loop.correction(values, index, predicted=1.6e-12)[0] == 0


def test_correction_fails_half_the_gain_missing_and_a_change_that_never_decays():
    values, index = first_order(24, peak=0.7e-12)
    assert loop.correction(values, index, predicted=1.6e-12)[0] == 0
    values, index = first_order(24, fraction=0.0)
    assert loop.correction(values, index, predicted=1.6e-12)[0] == 0


def test_correction_rejects_a_step_outside_the_run():
    values, _ = first_order(24)
    with pytest.raises(ValueError):
        loop.correction(values, values.size - 1, predicted=1.6e-12)


def test_inj_early_balance_counts_high_samples():
    time = np.arange(0, 20e-9, 10e-12)
    reference = np.array([2e-9, 6e-9, 10e-9, 14e-9])
    value = np.where((time > 6e-9) & (time < 10e-9), VDD, 0.0)
    assert loop.inj_early_balance(time, value, reference, VDD) == pytest.approx(0.25)
    assert loop.inj_early_balance(time, VDD - value, reference, VDD) == pytest.approx(0.75)


def test_start_sets_a_slow_ring_twenty_ps_off():
    setting = loop.Setting(band=30, trim=32, vlock=0.33, kvco=0.5)
    fraction = (setting.vstart() - setting.vlock) * setting.kvco
    assert fraction * loop.T_REF * 1e12 == pytest.approx(-loop.START_PHASE_PS)


def test_cycle_table_reads_each_edge_against_its_reference_and_shows_a_missing_injection():
    time, refp, p0, nat = waves(3e-12, cycles=3)
    sel = refp.copy()
    vctrl = np.full_like(time, 0.33)
    lines = loop.cycle_table(time, refp, p0, nat, sel, vctrl, VDD, loop.LAUNCH)
    assert len(lines) == 3
    assert "p0 +30.0, nat +33.0" in lines[0]
    assert "vctrl 330.00 mV" in lines[0]
    time, refp, p0, nat = waves(3e-12, cycles=3, drop=17)
    lines = loop.cycle_table(time, refp, p0, nat, sel, vctrl, VDD, loop.LAUNCH)
    assert "p0 none, nat +33.0" in lines[0]
    assert "p0 +30.0" in lines[1]


def test_cycle_table_shows_fbg_against_the_pfd_reference_with_its_sign():
    time, refp, p0, nat = waves(3e-12, cycles=3)
    sel = refp.copy()
    vctrl = np.full_like(time, 0.33)
    reference = [loop.FIRST_EDGE] + [loop.LAUNCH + k * loop.T_REF for k in range(4)]
    ref_pdd = square(time, [edge + 40e-12 for edge in reference], 2e-9)
    # fbg 6 ps late in the first cycle after the launch, 9 ps early in the second, missing in the third
    late, early = reference[1] + loop.T_REF, reference[1] + 2 * loop.T_REF
    fbg = square(time, [late + 46e-12, early + 31e-12], 1e-9)
    lines = loop.cycle_table(time, refp, p0, nat, sel, vctrl, VDD, loop.LAUNCH, fbg=fbg, ref_pdd=ref_pdd)
    assert "fbg-ref_pdd +6.0" in lines[0]
    assert "fbg-ref_pdd -9.0" in lines[1]
    assert "fbg-ref_pdd none" in lines[2]
    with pytest.raises(ValueError):
        loop.cycle_table(time, refp, p0, nat, sel, vctrl, VDD, loop.LAUNCH, fbg=fbg)


def test_step_change_is_taken_against_the_eight_cycles_before_the_step():
    values, index = first_order(10, before=16)
    values[:8] += 5e-12
    change = loop.step_change(values, index, after=10)
    assert change[0] == pytest.approx(1.6e-12)
    assert change[-1] == pytest.approx(1.6e-12 * 0.92 ** 9)
    with pytest.raises(ValueError):
        loop.step_change(values, 4)


def test_step_change_leaves_out_the_cycle_that_meets_the_late_edge():
    values, index = first_order(10, before=16)
    values[index - 1] += 2e-12
    change = loop.step_change(values, index, after=10)
    assert change[0] == pytest.approx(1.6e-12)
    values[index - 2] += 7e-12
    assert loop.step_change(values, index, after=10)[0] == pytest.approx(0.6e-12)


def ideal_edges(cycles=16, start=1e-9):
    return start + np.arange(cycles * loop.RATIO + 1) / loop.F_OUT


def test_remainder_builds_up_over_each_reference_cycle_and_is_taken_back():
    edges = ideal_edges(2)
    shifted = loop.with_remainder(edges, 2e-12)
    offsets = shifted - edges
    assert offsets[0] == 0
    assert offsets[15] == pytest.approx(2e-12 * 15 / 16)
    assert offsets[16] == 0
    assert offsets[17] == pytest.approx(2e-12 / 16)


def test_jitter_with_remainder_known_sawtooth():
    dj, spur = loop.jitter_with_remainder(ideal_edges(), 2e-12)
    assert dj == pytest.approx(2e-12 * 15 / 16, rel=1e-6)
    assert spur == pytest.approx(20 * np.log10(loop.F_OUT * 2e-12), abs=1.5)
    assert loop.jitter_with_remainder(ideal_edges(), -2e-12)[0] == pytest.approx(dj)
    assert loop.jitter_with_remainder(ideal_edges(), 4e-12)[1] == pytest.approx(spur + 20 * np.log10(2), abs=0.01)


def test_jitter_with_remainder_takes_the_worse_sign_of_an_existing_sawtooth():
    edges = loop.with_remainder(ideal_edges(), 1e-12)
    dj, _ = loop.jitter_with_remainder(edges, 2e-12)
    assert dj == pytest.approx(3e-12 * 15 / 16, rel=1e-6)
    edges = loop.with_remainder(ideal_edges(), -1e-12)
    assert loop.jitter_with_remainder(edges, 2e-12)[0] == pytest.approx(dj, rel=1e-6)


def test_jitter_with_remainder_needs_edges():
    with pytest.raises(ValueError):
        loop.jitter_with_remainder([1e-9, 1.25e-9], 1e-12)


def test_secant_lands_on_the_root_of_a_line_from_two_points():
    line = lambda value: 0.3 * (value - 2.0)
    points = [(1.0, line(1.0)), (1.5, line(1.5))]
    assert loop.secant(points, lambda error: error) == pytest.approx(2.0)
    assert loop.secant(list(reversed(points)), lambda error: error) == pytest.approx(2.0)


def test_secant_from_one_point_takes_the_fallback_step():
    assert loop.secant([(1.0, 0.2)], lambda error: -error) == pytest.approx(1.2)
    assert loop.secant([(1.0, 0.2)], lambda error: error) == pytest.approx(0.8)


def test_load_ratio_reads_a_slow_loaded_ring_above_one():
    assert loop.free_period() == pytest.approx((loop.T_REF + 20e-12) / 16)
    assert loop.load_ratio(258.4e-12) == pytest.approx(258.4 / 251.25, rel=1e-6)
    assert loop.load_ratio(245e-12) < 1


def test_free_vctrl_moves_a_slow_ring_up_by_its_kvco():
    start = 0.34
    on_target = loop.Probe(period=(loop.T_REF + 3e-12) / 16, vctrl=start)
    assert loop.free_vctrl(on_target, 0.5, 3e-12) == pytest.approx(start)
    slow = loop.Probe(period=1.01 * loop.T_REF / 16, vctrl=start)
    assert loop.free_vctrl(slow, 0.5, 0.0) == pytest.approx(start + 0.01 / 0.5)
    fast = loop.Probe(period=0.99 * loop.T_REF / 16, vctrl=start)
    assert loop.free_vctrl(fast, 0.5, 0.0) == pytest.approx(start - 0.01 / 0.5)


def test_free_kvco_from_two_probes_and_its_sign():
    slow = loop.Probe(period=251e-12, vctrl=0.34)
    fast = loop.Probe(period=249e-12, vctrl=0.35)
    assert loop.free_kvco(slow, fast) == pytest.approx((251 / 249 - 1) / 0.01)
    assert loop.free_kvco(fast, slow) == pytest.approx((249 / 251 - 1) / -0.01)
    backwards = loop.Probe(period=251e-12, vctrl=0.35)
    with pytest.raises(spice.SimulationError):
        loop.free_kvco(loop.Probe(period=249e-12, vctrl=0.34), backwards)


def test_locked_vctrl_on_the_line_through_two_injected_offsets():
    # offsets after one injected cycle: +15.8 ps at 0.339 V and -3.1 ps at 0.349 V
    slow = loop.Probe(period=250.8e-12, vctrl=0.339, offset=15.8e-12)
    fast = loop.Probe(period=249.5e-12, vctrl=0.349, offset=-3.1e-12)
    assert loop.locked_vctrl(slow, fast, -3.1e-12) == pytest.approx(0.349)
    assert loop.locked_vctrl(fast, slow, 15.8e-12) == pytest.approx(0.339)
    assert loop.locked_vctrl(slow, fast, 0.0) == pytest.approx(0.349 - 3.1 / 18.9 * 0.01)
    with pytest.raises(spice.SimulationError):
        loop.locked_vctrl(loop.Probe(period=250.8e-12, vctrl=0.339), fast, 0.0)
    with pytest.raises(spice.SimulationError, match="later"):
        loop.locked_vctrl(loop.Probe(period=250.8e-12, vctrl=0.339, offset=-5e-12), fast, 0.0)


def test_settling_level_swaps_ring_and_divider_and_drops_the_clock_output():
    text = loop.settling_level(loop.Fit(4.6e9, 0.35, 0.52))
    assert "bc_ring_beh fnom=" in text and " bc_div_beh" in text
    assert "bc_dcc" not in text and "bc_spine" not in text
    assert " bc_ring\n" not in text and " bc_div\n" not in text


def test_settled_offset_finds_where_a_first_order_approach_is_heading():
    cycles = np.arange(32)
    settled, ratio = loop.settled_offset([-12.0 + 20.0 * 0.95 ** cycles])
    assert settled == pytest.approx(-12.0, abs=0.05)
    assert ratio == pytest.approx(0.95, abs=0.002)
    settled, _ = loop.settled_offset([12.0 - 20.0 * 0.9 ** cycles])
    assert settled == pytest.approx(12.0, abs=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_settled_offset_of_two_runs_either_side_shares_level_and_ratio(order):
    cycles = np.arange(9)
    late = -4.7 + 4.0 * 0.93 ** cycles
    early = -4.7 - 0.5 * 0.93 ** cycles
    settled, ratio = loop.settled_offset([late, early][::order])
    assert settled == pytest.approx(-4.7, abs=0.02)
    assert ratio == pytest.approx(0.93, abs=0.002)


def test_settled_offset_of_a_settled_run_is_its_level_and_needs_enough_cycles():
    settled, _ = loop.settled_offset([np.full(16, 3.0) + 0.01 * np.sin(np.arange(16))])
    assert settled == pytest.approx(3.0, abs=0.05)
    with pytest.raises(ValueError):
        loop.settled_offset([[1.0, 2.0, 3.0, 4.0, 5.0]])
    with pytest.raises(ValueError):
        loop.settled_offset([[1.0] * 8, [1.0, 2.0, 3.0]])
    with pytest.raises(ValueError):
        loop.settled_offset([[1.0] * 7 + [float("nan")] * 3])
    with pytest.raises(ValueError):
        loop.settled_offset([])


def test_gather_returns_results_in_order_and_stops_the_rest_on_a_failure(monkeypatch):
    stops = []
    monkeypatch.setattr(loop.spice, "stop_all", stops.append)
    with ThreadPoolExecutor(max_workers=2) as pool:
        assert loop.gather([pool.submit(lambda: 2), pool.submit(lambda: 1)]) == [2, 1]
        assert stops == []

        def fails():
            raise loop.spice.SimulationError("twin: timestep too small")

        with pytest.raises(loop.spice.SimulationError, match="timestep too small"):
            loop.gather([pool.submit(lambda: 1), pool.submit(fails)])
    assert len(stops) == 1 and "timestep too small" in stops[0]


def test_transistor_deck_takes_its_corner_step_and_an_unknown_corner_fails():
    from types import SimpleNamespace
    assert loop.transistor_step(SimpleNamespace(name="ff")) == 1.25e-12
    assert loop.transistor_step(SimpleNamespace(name="tt")) == 2.5e-12
    with pytest.raises(spice.SimulationError):
        loop.transistor_step(SimpleNamespace(name="nocorner"))


def test_three_corners_share_eight_cores():
    assert sum(loop.RUN_SLOTS[name] for name in ("tt", "ss", "ff")) <= 8


@pytest.mark.parametrize("offset_ps, expected", [(3.0, 27), (-3.0, 37), (0.3, 31)])
def test_trim_search_ends_on_the_last_code_not_late(offset_ps, expected):
    from types import SimpleNamespace
    lsb = 0.6e-12
    delays = {code: 100e-12 + code * lsb for code in range(64)}
    setting = SimpleNamespace(trim=32)
    code, _, predicted, found_lsb = loop.search_trim(None, setting, offset_ps * 1e-12, delays)
    assert code == expected
    assert -lsb < predicted <= 1e-18
    assert found_lsb == pytest.approx(lsb)


def test_trim_search_stops_at_the_ends_of_the_range():
    from types import SimpleNamespace
    delays = {code: code * 0.6e-12 for code in range(64)}
    assert loop.search_trim(None, SimpleNamespace(trim=32), 30e-12, delays)[0] == 0
    assert loop.search_trim(None, SimpleNamespace(trim=32), -30e-12, delays)[0] == 63


def test_node_change_is_the_stepped_run_less_the_other_at_each_time():
    time = np.linspace(0, 10e-9, 101)
    stepped = {"time": time, "v(x)": 0.3 + 1e6 * time}
    twin = {"time": time, "v(x)": np.full_like(time, 0.3)}
    change = loop.node_change(stepped, twin, "v(x)", [2e-9, 5e-9])
    assert change == pytest.approx([2e-3, 5e-3])
    assert loop.node_change(twin, stepped, "v(x)", [2e-9])[0] == pytest.approx(-2e-3)
    with pytest.raises(spice.SimulationError):
        loop.node_change(stepped, {"time": time}, "v(x)", [2e-9])


def test_trial_codes_are_the_search_path_to_a_code():
    assert loop.trial_codes(0) == [32, 16, 8, 4, 2, 1]
    assert loop.trial_codes(63) == [32, 48, 56, 60, 62, 63]
    # 41 = 101001: the bits above each bit, with that bit set
    assert loop.trial_codes(41) == [32, 48, 40, 44, 42, 41]


@pytest.mark.parametrize("offset_ps, expected", [(3.0, 28), (-3.0, 37), (0.3, 31), (30.0, 0), (-30.0, 63)])
def test_prefetched_search_finds_the_code_of_the_plain_search(monkeypatch, offset_ps, expected):
    """A line with a 0.9 ps step from code 30 on, off the straight line through its ends, and the search
    still ends on the plain search's code, each code simulated once; 120.1 ps at code 32, so 3 ps late
    keeps the codes up to 117.1 ps, code 28."""
    from types import SimpleNamespace
    table = {code: 100e-12 + code * 0.6e-12 + (0.9e-12 if code >= 30 else 0.0) for code in range(64)}
    fetched = []

    def fake_delay(corner, code, cache):
        if code not in cache:
            fetched.append(code)
            cache[code] = table[code]
        return cache[code]

    monkeypatch.setattr(loop, "trim_delay", fake_delay)
    plain = loop.search_trim(None, SimpleNamespace(trim=32), offset_ps * 1e-12, dict(table))
    assert not fetched
    cache = {}
    found = loop.prefetched_search(None, SimpleNamespace(trim=32), offset_ps * 1e-12, cache)
    assert found[0] == plain[0] == expected
    assert found[1:] == pytest.approx(plain[1:])
    assert len(fetched) == len(set(fetched))
    assert set(loop.trial_codes(expected)) <= set(cache)


def test_likely_codes_follow_the_line_and_a_falling_line_fails():
    cache = {0: 100e-12, 63: 100e-12 + 63 * 0.6e-12, 32: 100e-12 + 32 * 0.6e-12}
    # 3 ps late at code 32: five LSBs fewer, code 27 (011011), and the codes within two of it
    codes = loop.likely_codes(32, 3e-12, cache)
    assert set().union(*(loop.trial_codes(code) for code in range(25, 30))) == set(codes)
    # 3 ps early: code 37
    assert set(loop.trial_codes(37)) <= set(loop.likely_codes(32, -3e-12, cache))
    with pytest.raises(spice.SimulationError):
        loop.likely_codes(32, 0.0, {0: 120e-12, 63: 100e-12, 32: 110e-12})
    with pytest.raises(KeyError):
        loop.likely_codes(32, 0.0, {0: 100e-12, 32: 110e-12})


def test_seeds_wait_for_their_start_and_release_takes_a_second_call():
    from concurrent.futures import Future
    start = Future()
    order = []
    with ThreadPoolExecutor(max_workers=1) as pool:
        job = pool.submit(lambda: (start.result(), order.append("seeds")))
        order.append("before")
        loop.release(start)
        loop.release(start)
        job.result(timeout=10)
    assert order == ["before", "seeds"]
