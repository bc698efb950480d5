import numpy as np
import pytest

from bulrush import selgen

PERIOD = 250e-12


def natural_edges(count=80, start=1e-9):
    return start + PERIOD * np.arange(count)


def test_feedback_every_sixteenth_natural_edge_counts_sixteen():
    natural = natural_edges()
    feedback = natural[[3, 19, 35, 51]] + 25e-12
    assert list(selgen.cycles_per_feedback(natural, feedback, 0.5 * PERIOD)) == [16, 16, 16]


def test_feedback_count_sees_a_missed_and_an_extra_edge():
    natural = natural_edges()
    assert list(selgen.cycles_per_feedback(natural, natural[[3, 19, 51]] + 25e-12, 0.5 * PERIOD)) == [16, 32]
    assert list(selgen.cycles_per_feedback(natural, natural[[3, 19, 20, 35]] + 25e-12, 0.5 * PERIOD)) == [16, 1, 15]


def test_feedback_far_from_any_natural_edge_fails():
    natural = natural_edges()
    with pytest.raises(ValueError):
        selgen.cycles_per_feedback(natural, natural[[3, 19]] + 0.7 * PERIOD, 0.5 * PERIOD)
    with pytest.raises(ValueError):
        selgen.cycles_per_feedback(natural, [0.5e-9, 4.5e-9], 0.5 * PERIOD)


def test_wrong_bits_by_side_in_both_orders():
    reference = np.array([2e-9, 6e-9, 10e-9])
    early = reference - 60e-12
    late = reference + 60e-12
    no = np.zeros(3, bool)
    yes = np.ones(3, bool)
    assert selgen.wrong_bits(reference, early, no, yes)[0] == 0
    assert selgen.wrong_bits(reference, early, yes, no)[0] == 3
    assert selgen.wrong_bits(reference, late, yes, no)[0] == 0
    assert selgen.wrong_bits(reference, late, no, yes)[0] == 3
    count, lead = selgen.wrong_bits(reference, early, no, yes)
    assert lead == pytest.approx([-60e-12] * 3)


def test_wrong_bits_pairs_each_reference_with_its_nearest_feedback():
    reference = np.array([2e-9, 6e-9])
    feedback = np.array([1.95e-9, 6.08e-9])
    assert selgen.wrong_bits(reference, feedback, [False, True], [True, False])[0] == 0
    assert selgen.wrong_bits(reference, feedback, [True, False], [False, True])[0] == 2


def test_wrong_bits_needs_one_bit_each_cycle():
    with pytest.raises(ValueError):
        selgen.wrong_bits([2e-9, 6e-9], [2.1e-9], [True], [False, False])


def test_runt_pulses_count_short_highs_and_lows():
    rises = np.array([0, 250, 500, 750]) * 1e-12
    falls = rises + 125e-12
    assert selgen.runt_pulses(rises, falls, 0.3 * PERIOD) == 0
    assert selgen.runt_pulses(rises, np.array([125, 300, 625, 875]) * 1e-12, 0.3 * PERIOD) == 1
    assert selgen.runt_pulses(np.array([0, 250, 320, 750]) * 1e-12, falls, 0.3 * PERIOD) == 2


def test_runt_pulses_reject_a_bad_minimum():
    with pytest.raises(ValueError):
        selgen.runt_pulses([0.0, 1e-9], [0.5e-9], 0.0)


def test_bits_are_read_half_a_nanosecond_before_the_next_reference():
    time = np.arange(0, 12e-9, 10e-12)
    value = np.where((time > 3e-9) & (time < 9.6e-9), 0.7, 0.0)
    bits = selgen.bits_before(time, value, [2e-9, 6e-9], 4e-9, 0.7)
    assert list(bits) == [True, True]
    bits = selgen.bits_before(time, value, [2e-9, 6e-9], 4.5e-9, 0.7)
    assert list(bits) == [True, False]


def test_bits_after_the_last_edge_are_read_at_the_end_of_the_run():
    time = np.arange(0, 7.6e-9, 10e-12)
    value = np.where(time > 6.3e-9, 0.7, 0.0)
    assert list(selgen.bits_before(time, value, [2e-9, 6e-9], 4e-9, 0.7)) == [False, True]


def test_bits_read_before_they_settle_fail():
    time = np.arange(0, 6.8e-9, 10e-12)
    with pytest.raises(ValueError):
        selgen.bits_before(time, np.zeros(time.size), [2e-9, 6e-9], 4e-9, 0.7)
    with pytest.raises(ValueError):
        selgen.bits_before(time[::-1], np.zeros(time.size), [2e-9], 4e-9, 0.7)
    with pytest.raises(ValueError):
        selgen.bits_before(time, np.zeros(time.size), [], 4e-9, 0.7)


def test_maximum_step_by_corner_and_by_study():
    assert selgen.max_step("tt", {}) == 2.5e-12
    assert selgen.max_step("ff", {}) == 1.25e-12
    assert selgen.max_step("ff", {"SIGNOFF_MAX_STEP": "6.25e-13"}) == 0.625e-12


def test_maximum_step_unknown_or_garbled_fails():
    with pytest.raises(ValueError):
        selgen.max_step("nokit", {})
    with pytest.raises(ValueError):
        selgen.max_step("tt", {"SIGNOFF_MAX_STEP": "1.25 ps"})
    with pytest.raises(ValueError):
        selgen.max_step("tt", {"SIGNOFF_MAX_STEP": "2.5"})


def edges_of(points, vdd):
    time, value = np.array(points).T
    return (time[1:][(value[1:] > vdd / 2) & (value[:-1] < vdd / 2)],
            time[1:][(value[1:] < vdd / 2) & (value[:-1] > vdd / 2)])


def test_reference_holds_one_short_cycle_then_runs_at_the_case_period():
    case = selgen.Case("early_outside", 4.1e-9, 2, True)
    stop = selgen.stop_time(case)
    rises, falls = edges_of(selgen.reference_points(case, 0.7, stop), 0.7)
    assert rises[0] == pytest.approx(selgen.FIRST_EDGE + 20e-12)
    assert rises[1] == pytest.approx(selgen.LAUNCH + 20e-12)
    assert np.diff(rises[1:]) == pytest.approx([case.period] * (rises.size - 2))
    assert falls[0] < selgen.LAUNCH < falls[1]
    assert rises[-1] >= stop
    assert stop == pytest.approx(selgen.LAUNCH + 2 * case.period + selgen.TAIL)


def test_restart_releases_hold_divider_and_pfd_in_order():
    period = 4.1e-9
    waves = selgen.restart(0.7, period)
    hold = waves["hold"][1][0]
    divider = waves["div_rst_n"][1][0]
    pfd = waves["pfd_rst"][1][0]
    assert selgen.FIRST_EDGE < hold < selgen.FIRST_EDGE + selgen.HELD_HALF < divider < selgen.LAUNCH
    assert pfd == pytest.approx(selgen.LAUNCH + period / 2 + 100e-12)
    assert waves["hold"][-1][1] == 0 and waves["div_rst_n"][-1][1] == 0.7 and waves["pfd_rst"][-1][1] == 0
    assert "cp_en" not in waves


def test_free_run_covers_one_reference_cycle_of_a_slow_ring():
    free = selgen.Case("free", 4e-9, 0, False)
    ring_period = 1.05 * 4e-9 / selgen.RATIO
    needed = selgen.LAUNCH + (selgen.FREE_SETTLE + selgen.RATIO + 0.5) * ring_period
    assert selgen.stop_time(free) > needed


def test_cases_set_the_natural_edge_against_the_window():
    ring_period = 256e-12
    natural = selgen.RATIO * ring_period
    by_name = {case.name: case for case in selgen.cases(ring_period)}
    band = by_name["band_fast"]
    assert (band.cycles, band.inject, band.period / natural) == (16, False, pytest.approx(1.014))
    assert by_name["early_outside"].period - natural == pytest.approx(0.375 * ring_period + 20e-12)
    assert natural - by_name["late_outside"].period == pytest.approx(0.375 * ring_period + 20e-12)
    assert by_name["early_far"].period - natural == pytest.approx(0.71 * ring_period)
    assert by_name["falling_reference"].period == pytest.approx(natural / 1.5)
    assert not by_name["falling_reference"].signed
    for name in ("early_outside", "late_outside", "early_far", "falling_reference"):
        assert by_name[name].inject and by_name[name].cycles >= 2


class FOLDER:
    folder = "unused"


def step_runs(monkeypatch, failures):
    """simulate() with a deck that names its step and ngspice runs that fail as listed."""
    from bulrush import spice
    decks = []

    def fake_run(text, folder, name):
        decks.append(text)
        failure = failures[len(decks) - 1] if len(decks) <= len(failures) else None
        if failure:
            raise spice.SimulationError(failure)

    monkeypatch.setattr(selgen, "deck", lambda corner, band, vctrl, case, output, step: (f"step {step:.3g}", 1e-9))
    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(selgen, "retries", [])
    return decks


def test_a_run_stopped_on_a_too_small_step_runs_again_at_half_the_step(monkeypatch):
    decks = step_runs(monkeypatch, ["x.sp: ngspice failed\ndoAnalyses: TRAN:  Timestep too small; time = 1.1e-08"])
    case = selgen.Case("early_far", 4e-9, 2, True)
    used, launch = selgen.simulate(FOLDER, 40, 0.33, case, 2.5e-12)
    assert used == 1.25e-12 and decks == ["step 2.5e-12", "step 1.25e-12"]
    assert selgen.retries == ["early_far"]


def test_a_run_that_converges_is_not_run_again(monkeypatch):
    decks = step_runs(monkeypatch, [])
    used, _ = selgen.simulate(FOLDER, 40, 0.33, selgen.Case("free", 4e-9, 2, False), 2.5e-12)
    assert used == 2.5e-12 and decks == ["step 2.5e-12"] and selgen.retries == []


def test_other_failures_and_a_second_stop_are_not_retried_away(monkeypatch):
    from bulrush import spice
    step_runs(monkeypatch, ["x.sp: ngspice failed\nError: unknown subckt"])
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        selgen.simulate(FOLDER, 40, 0.33, selgen.Case("free", 4e-9, 2, False), 2.5e-12)
    step_runs(monkeypatch, ["Timestep too small", "Timestep too small again"])
    with pytest.raises(spice.SimulationError, match="again"):
        selgen.simulate(FOLDER, 40, 0.33, selgen.Case("free", 4e-9, 2, False), 2.5e-12)
