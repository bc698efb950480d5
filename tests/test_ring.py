import math

import numpy as np
import pytest

from bulrush import ring


def periods_of(a, bits, curvature, codes):
    load = np.array([np.dot(bits, ring.code_bits(code)) for code in codes])
    return a + load + curvature * load ** 2


BITS_PS = np.array([2.3, 4.5, 9.2, 18.1, 36.9, 73.0, 147.2]) * 1e-12


# codes

def test_code_bits_lsb_first():
    assert ring.code_bits(0) == [0] * 7
    assert ring.code_bits(1) == [1, 0, 0, 0, 0, 0, 0]
    assert ring.code_bits(96) == [0, 0, 0, 0, 0, 1, 1]
    assert ring.code_bits(127) == [1] * 7


@pytest.mark.parametrize("code", [-1, 128, 2.5])
def test_code_bits_rejects_codes_outside_the_bank(code):
    with pytest.raises(ValueError):
        ring.code_bits(code)


# fit

def test_fit_recovers_a_linear_bank():
    codes = ring.fit_codes()
    a = 178e-12
    frequencies = 1 / periods_of(a, BITS_PS, 0.0, codes)
    fitted_a, bits, curvature = ring.fit_bands(codes, frequencies)
    assert fitted_a == pytest.approx(a, rel=1e-12)
    assert bits == pytest.approx(BITS_PS, rel=1e-6)
    assert abs(curvature) * BITS_PS.sum() < 1e-6


@pytest.mark.parametrize("curvature", [-3e7, 2e7])
def test_fit_recovers_curvature_of_either_sign(curvature):
    codes = ring.fit_codes()
    frequencies = 1 / periods_of(178e-12, BITS_PS, curvature, codes)
    a, bits, found = ring.fit_bands(codes, frequencies)
    assert found == pytest.approx(curvature, rel=1e-6)
    assert bits == pytest.approx(BITS_PS, rel=1e-6)
    every = ring.fitted(a, bits, found)
    assert every[37] == pytest.approx(1 / periods_of(178e-12, BITS_PS, curvature, [37])[0], rel=1e-9)


def test_fit_rejects_other_codes():
    with pytest.raises(ValueError):
        ring.fit_bands([0, 1, 2, 3, 4, 5, 6, 7, 127], np.linspace(5e9, 2e9, 9))


@pytest.mark.parametrize("bad", [math.nan, -1.0, 0.0, math.inf])
def test_fit_rejects_garbled_frequencies(bad):
    frequencies = 1 / periods_of(178e-12, BITS_PS, 0.0, ring.fit_codes())
    frequencies[3] = bad
    with pytest.raises(ValueError):
        ring.fit_bands(ring.fit_codes(), frequencies)


def test_fit_rejects_a_bit_that_speeds_the_ring_up():
    frequencies = 1 / periods_of(178e-12, BITS_PS, 0.0, ring.fit_codes())
    frequencies[2] = frequencies[0] * 1.01
    with pytest.raises(ValueError):
        ring.fit_bands(ring.fit_codes(), frequencies)


def test_fit_rejects_a_short_list():
    with pytest.raises(ValueError):
        ring.fit_bands(ring.fit_codes(), np.linspace(5e9, 2e9, 8))


def test_fitted_needs_seven_bits():
    with pytest.raises(ValueError):
        ring.fitted(178e-12, BITS_PS[:6], 0.0)


# steps

@pytest.mark.parametrize("values, size, below", [
    ([100.0, 99.0, 97.0, 96.5], 2 / 97 * 100, 1),
    ([96.5, 97.0, 99.0, 100.0], 2 / 97 * 100, 1),
    ([100.0, 97.0, 96.5, 95.0], 3 / 97 * 100, 0),
])
def test_step_max_picks_the_largest_in_either_order(values, size, below):
    found, where = ring.step_max_pct(values)
    assert found == pytest.approx(size)
    assert where == below


def test_step_of_a_fitted_binary_bank_is_the_lsb():
    frequencies = ring.fitted(100e-12, 1.25e-12 * 2.0 ** np.arange(7), 0.0)
    found, where = ring.step_max_pct(frequencies)
    assert found == pytest.approx(1.25)
    assert where == 0


@pytest.mark.parametrize("values", [[5e9], [5e9, math.nan, 4e9], [5e9, -4e9], [[5e9, 4e9]]])
def test_step_max_rejects_garbled_input(values):
    with pytest.raises(ValueError):
        ring.step_max_pct(values)


# cover

def test_margin_inside_and_outside():
    assert ring.margin_pct(4e9, 3.8e9, 4.4e9) == pytest.approx(5.0)
    assert ring.margin_pct(4e9, 3.9e9, 4.4e9) == pytest.approx(2.5)
    assert ring.margin_pct(4e9, 4.1e9, 4.6e9) == pytest.approx(-2.5)
    assert ring.margin_pct(4e9, 3.5e9, 3.9e9) == pytest.approx(-2.5)


def test_margin_rejects_edges_in_the_wrong_order():
    with pytest.raises(ValueError):
        ring.margin_pct(4e9, 4.4e9, 3.8e9)


def test_cover_takes_the_smaller_margin_of_the_best_pair():
    edges = {
        10: (4.10e9, 4.70e9),
        11: (3.90e9, 4.50e9),
        12: (3.80e9, 4.40e9),
        13: (3.70e9, 4.04e9),
    }
    value, pair = ring.cover_pct(4e9, edges)
    assert pair == (11, 12)
    assert value == pytest.approx(2.5)


def test_cover_best_pair_does_not_depend_on_order():
    edges = {
        20: (3.70e9, 4.30e9),
        21: (3.80e9, 4.20e9),
        22: (3.60e9, 4.12e9),
    }
    forward = ring.cover_pct(4e9, edges)
    backward = ring.cover_pct(4e9, dict(reversed(list(edges.items()))))
    assert forward == backward
    assert forward[1] == (20, 21)
    assert forward[0] == pytest.approx(5.0)


def test_cover_is_negative_when_no_pair_holds_the_target():
    edges = {5: (4.2e9, 4.8e9), 6: (4.1e9, 4.7e9), 7: (3.5e9, 3.9e9)}
    value, pair = ring.cover_pct(4e9, edges)
    assert value < 0
    assert value == pytest.approx(-2.5)
    assert pair == (6, 7)


def test_cover_needs_adjacent_codes():
    with pytest.raises(ValueError):
        ring.cover_pct(4e9, {3: (3.8e9, 4.2e9), 5: (3.7e9, 4.1e9)})


# lock point

def test_lock_point_of_a_known_quadratic():
    vdd, f0, gain, bend = 0.7, 4.1e9, 0.5, -0.4
    volts = np.array([0.21, 0.28, 0.35, 0.49])
    frequencies = f0 * (1 + gain * (volts - 0.35) + bend * (volts - 0.35) ** 2)
    lock, kvco = ring.lock_point(volts, frequencies, 4.0e9, vdd)
    x = lock - 0.35
    assert f0 * (1 + gain * x + bend * x * x) == pytest.approx(4.0e9, rel=1e-9)
    assert kvco == pytest.approx(f0 * (gain + 2 * bend * x) / 4.0e9, rel=1e-9)
    assert 0.21 < lock < 0.35


def test_lock_point_rejects_a_falling_curve():
    with pytest.raises(ValueError):
        ring.lock_point([0.21, 0.35, 0.49], [4.2e9, 4.0e9, 3.8e9], 4.0e9, 0.7)


def test_lock_point_rejects_a_target_outside_the_band():
    with pytest.raises(ValueError):
        ring.lock_point([0.21, 0.35, 0.49], [3.6e9, 3.8e9, 3.9e9], 4.0e9, 0.7)


def test_lock_point_needs_three_points():
    with pytest.raises(ValueError):
        ring.lock_point([0.21, 0.49], [3.8e9, 4.2e9], 4.0e9, 0.7)


# band search

class FakeBank:
    def __init__(self, frequencies):
        self.frequencies = frequencies
        self.asked = []

    def __call__(self, codes, volts, env):
        self.asked.append(codes[0])
        return np.array([[self.frequencies[codes[0]]]])


@pytest.mark.parametrize("target", [5.5e9, 4.0e9, 3.0e9, 2.35e9])
def test_search_ends_on_the_slowest_code_at_or_above_the_target(monkeypatch, tmp_path, target):
    bank = FakeBank(ring.fitted(175e-12, 2.25e-12 * 2.0 ** np.arange(7), 0.0))
    monkeypatch.setattr(ring, "frequency", bank)
    code = ring.search_band(target, ring.Environment(tmp_path, 0.7))
    assert bank.frequencies[code] >= target
    assert code == 127 or bank.frequencies[code + 1] < target
    assert len(bank.asked) == 7
    assert bank.asked[0] == 64


def test_search_keeps_a_bit_at_exactly_the_target(monkeypatch, tmp_path):
    frequencies = ring.fitted(175e-12, 2.25e-12 * 2.0 ** np.arange(7), 0.0)
    bank = FakeBank(frequencies)
    monkeypatch.setattr(ring, "frequency", bank)
    assert ring.search_band(frequencies[77], ring.Environment(tmp_path, 0.7)) == 77


# period

def square(period, launch, stop, held_edge=None):
    time = np.arange(0, stop, 0.25e-12)
    phase = (time - launch) / period
    p0 = np.where((time >= launch) & (phase % 1 < 0.5), 0.7, 0.0)
    n3 = np.where((time >= launch) & ((phase + 0.625) % 1 < 0.5), 0.7, 0.0)
    if held_edge is not None:
        p0[(time > held_edge) & (time < held_edge + 5e-12)] = 0.7
    return time, p0, n3


def test_period_of_a_clean_run():
    time, p0, n3 = square(250e-12, 60e-12, 60e-12 + 3.3 * 250e-12)
    period, (start, stop) = ring.period_of(time, p0, n3, 0.7, 60e-12)
    assert period == pytest.approx(250e-12, rel=1e-6)
    assert stop - start == pytest.approx(ring.MEASURED_PERIODS * 250e-12, rel=1e-6)


def test_period_rejects_a_ring_that_moves_while_held():
    time, p0, n3 = square(250e-12, 60e-12, 60e-12 + 4.6 * 250e-12, held_edge=20e-12)
    with pytest.raises(ring.BenchError):
        ring.period_of(time, p0, n3, 0.7, 60e-12)


def test_period_asks_for_a_longer_run():
    time, p0, n3 = square(250e-12, 60e-12, 60e-12 + 2.2 * 250e-12)
    with pytest.raises(ring.TooShort):
        ring.period_of(time, p0, n3, 0.7, 60e-12)


def test_expected_period_scales_from_the_nearest_run(tmp_path):
    env = ring.Environment(tmp_path, 0.7)
    assert env.expected_period(40, 0.35) == (None, False)
    env.cache[(0, 0.35)] = 5.0e9
    env.cache[(0, 0.21)] = 4.0e9
    expected, same = env.expected_period(40, 0.35)
    assert expected == pytest.approx(0.2e-9 * ring.guess_period(40) / ring.guess_period(0))
    assert same
    assert not env.expected_period(40, 0.3)[1]


# injection figures

def test_period_step_finds_the_changed_period():
    free = 60e-12 + 250e-12 * np.arange(8)
    other = free.copy()
    other[4:] += 0.8e-12
    assert ring.period_step(free, other, 800e-12) == pytest.approx(0.8e-12, abs=1e-16)
    assert ring.period_step(free, free - np.where(np.arange(8) >= 5, 0.3e-12, 0), 800e-12) == pytest.approx(-0.3e-12, abs=1e-16)


def test_period_step_ignores_periods_before_the_edge():
    free = 60e-12 + 250e-12 * np.arange(8)
    other = free.copy()
    other[1:] += 2e-12
    other[6:] += 0.5e-12
    assert ring.period_step(free, other, 1000e-12) == pytest.approx(0.5e-12, abs=1e-16)


@pytest.mark.parametrize("early, late", [(0.4e-12, -0.9e-12), (-0.9e-12, 0.4e-12)])
def test_period_step_takes_the_larger_change_in_either_order(early, late):
    free = 60e-12 + 250e-12 * np.arange(8)
    other = free.copy()
    other[5:] += early
    other[6:] += late
    assert ring.period_step(free, other, 700e-12) == pytest.approx(-0.9e-12, abs=1e-16)


def test_period_step_rejects_garbled_input():
    free = 60e-12 + 250e-12 * np.arange(8)
    with pytest.raises(ring.BenchError):
        ring.period_step(free, free, 5e-9)
    with pytest.raises(ValueError):
        ring.period_step(free, free[::-1], 100e-12)
    with pytest.raises(ValueError):
        ring.period_step([60e-12, math.nan, 310e-12], free, 100e-12)


def test_post_injection_of_a_long_cycle():
    rises = 60e-12 + 250e-12 * np.arange(9)
    rises[6:] += 1.2e-12
    assert ring.post_injection(rises, rises[5] + 3e-12, 250e-12) == pytest.approx(1.2e-12, abs=1e-16)
    rises[6:] -= 2.4e-12
    assert ring.post_injection(rises, rises[5], 250e-12) == pytest.approx(-1.2e-12, abs=1e-16)


def test_post_injection_needs_the_injected_edge_and_the_next():
    rises = 60e-12 + 250e-12 * np.arange(6)
    with pytest.raises(ring.BenchError):
        ring.post_injection(rises, rises[3] + 125e-12, 250e-12)
    with pytest.raises(ring.TooShort):
        ring.post_injection(rises, rises[-1], 250e-12)
    with pytest.raises(ValueError):
        ring.post_injection(rises, rises[2], 0.0)
    with pytest.raises(ValueError):
        ring.post_injection(rises[::-1], rises[2], 250e-12)


def test_injection_delay_from_the_launch():
    time = np.arange(0, 400e-12, 0.5e-12)
    refp = np.where(time >= 60e-12, 0.7, 0.0)
    p0 = np.where((time >= 91e-12) & (time < 216e-12), 0.7, 0.0)
    assert ring.injection_delay(time, refp, p0, 0.7) == pytest.approx(31e-12, abs=0.6e-12)
    with pytest.raises(ring.BenchError):
        ring.injection_delay(time, np.zeros_like(time), p0, 0.7)
    with pytest.raises(ring.BenchError):
        ring.injection_delay(time, refp, np.where(time < 50e-12, 0.7, 0.0), 0.7)


def test_pwl_centres_each_edge():
    text = ring.pwl(0.0, [(100e-12, 0.7), (50e-12, 0.35)])
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 42.5e-12, 57.5e-12, 92.5e-12, 107.5e-12])
    assert levels == pytest.approx([0, 0, 0.35, 0.35, 0.7])
