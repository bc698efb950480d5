import math

import numpy as np
import pytest

from bulrush import measure

PS = 1e-12


# crossings

def sine(frequency=1e9, step=1 * PS, cycles=5):
    t = np.arange(0, cycles / frequency + step / 2, step)
    return t, np.sin(2 * np.pi * frequency * t)


def test_crossings_of_sine_at_exact_times():
    t, v = sine()
    rise = measure.crossings(t, v, 0.5, "rise")
    fall = measure.crossings(t, v, 0.5, "fall")
    cycles = np.arange(5)
    np.testing.assert_allclose(rise, (cycles + 1 / 12) * 1e-9, rtol=0, atol=0.01 * PS)
    np.testing.assert_allclose(fall, (cycles + 5 / 12) * 1e-9, rtol=0, atol=0.01 * PS)


def test_crossings_default_edge_is_rise():
    t, v = sine()
    np.testing.assert_array_equal(measure.crossings(t, v, 0.5), measure.crossings(t, v, 0.5, "rise"))


def test_crossings_interpolate_uneven_steps():
    t = [0.0, 1.0, 4.0, 5.0, 9.0]
    v = [0.0, 0.2, 0.8, 0.2, 0.0]
    np.testing.assert_allclose(measure.crossings(t, v, 0.5, "rise"), [2.5])
    np.testing.assert_allclose(measure.crossings(t, v, 0.5, "fall"), [4.5])
    np.testing.assert_allclose(measure.crossings(t, v, 0.65, "rise"), [3.25])


def test_crossings_sample_on_the_level_counts_once():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    v = [0.0, 0.5, 0.5, 1.0, 0.5, 0.0]
    np.testing.assert_allclose(measure.crossings(t, v, 0.5, "rise"), [1.0])
    np.testing.assert_allclose(measure.crossings(t, v, 0.5, "fall"), [4.0])


def test_crossings_none():
    assert measure.crossings([0, 1, 2], [0, 0.1, 0.2], 0.5).size == 0


@pytest.mark.parametrize("t, v, message", [
    ([0, 1, 2], [0, 1], "shape"),
    ([0, 1], [0, 1, 2], "shape"),
    ([0, 1, 2], [0, np.nan, 1], "NaN"),
    ([0, np.nan, 2], [0, 0.5, 1], "NaN"),
    ([0, 1, 1], [0, 0.5, 1], "increase"),
    ([0, 2, 1], [0, 0.5, 1], "increase"),
    ([0], [1], "at least 2"),
    ([], [], "at least 2"),
])
def test_crossings_bad_input_raises(t, v, message):
    with pytest.raises(ValueError, match=message):
        measure.crossings(t, v, 0.5)


def test_crossings_bad_edge_raises():
    t, v = sine()
    with pytest.raises(ValueError, match="edge"):
        measure.crossings(t, v, 0.5, "rising")


# tie and dj_pp

def test_tie_removes_period_and_phase():
    period = 250 * PS
    # no mean and no slope, so the fit leaves it whole
    error = np.array([1, -2, 1, 1, -2, 1]) * PS
    edges = 7 * PS + period * np.arange(6) + error
    np.testing.assert_allclose(measure.tie(edges), error, rtol=0, atol=1e-6 * PS)


def test_tie_with_period_keeps_frequency_error():
    # edges 1 ps long against a given period: the error ramps by 1 ps an edge, late positive
    edges = 5 * PS + 251 * PS * np.arange(5)
    result = measure.tie(edges, period=250 * PS)
    np.testing.assert_allclose(result, np.array([-2, -1, 0, 1, 2]) * PS, rtol=0, atol=1e-6 * PS)


def test_tie_late_edge_is_positive():
    edges = 250 * PS * np.arange(9)
    edges[4] += 3 * PS
    result = measure.tie(edges, period=250 * PS)
    assert np.argmax(result) == 4
    assert result[4] - result[3] == pytest.approx(3 * PS)


@pytest.mark.parametrize("edges, period, message", [
    ([0, 250e-12, 750e-12, 1000e-12], 250e-12, "missing or extra"),
    (list(250e-12 * np.r_[0, 1, 2, 3, 4, 6, 7, 8, 9, 10]), None, "missing or extra"),
    ([0, 250e-12, np.nan], None, "NaN"),
    ([0, 250e-12, 250e-12], None, "increase"),
    ([0], None, "at least 2"),
    ([0, 250e-12], 0.0, "positive"),
])
def test_tie_bad_input_raises(edges, period, message):
    with pytest.raises(ValueError, match=message):
        measure.tie(edges, period)


@pytest.mark.parametrize("values", [[1, -2, 3], [3, -2, 1], [-2, 3, 1]])
def test_dj_pp(values):
    assert measure.dj_pp(np.array(values) * PS) == pytest.approx(5 * PS)


@pytest.mark.parametrize("values", [[], [1e-12], [1e-12, np.nan], [[1e-12, 2e-12]]])
def test_dj_pp_bad_input_raises(values):
    with pytest.raises(ValueError):
        measure.dj_pp(values)


# spur_dbc

F_REF = 250e6


def edges_with(error, f_out):
    return np.arange(error.size) / f_out + error


def sawtooth_edges(ratio, periods, step_ps, extra=1):
    # a ramp of step_ps an edge that jumps back each reference period: a sawtooth of
    # ratio * step_ps peak to peak
    index = np.arange(periods * ratio + extra)
    error = (index % ratio) * step_ps * PS
    return edges_with(error - error.mean(), ratio * F_REF)


def test_spur_of_sawtooth_matches_formula():
    dt = 16 * 0.125 * PS
    expected = 20 * math.log10(16 * F_REF * dt)
    assert measure.spur_dbc(sawtooth_edges(16, 8, 0.125), 16 * F_REF, F_REF) \
        == pytest.approx(expected, abs=0.1)


def test_spur_of_sawtooth_drops_partial_reference_period():
    whole = measure.spur_dbc(sawtooth_edges(16, 8, 0.125), 16 * F_REF, F_REF)
    partial = measure.spur_dbc(sawtooth_edges(16, 8, 0.125, extra=9), 16 * F_REF, F_REF)
    assert partial == pytest.approx(whole, abs=1e-9)


def test_spur_ignores_frequency_offset():
    edges = sawtooth_edges(16, 8, 0.125) * 1.001
    expected = measure.spur_dbc(sawtooth_edges(16, 8, 0.125), 16 * F_REF, F_REF)
    assert measure.spur_dbc(edges, 16 * F_REF, F_REF) == pytest.approx(expected, abs=0.01)


def sine_edges(ratio, amplitudes, periods=4):
    index = np.arange(periods * ratio + 1)
    error = np.zeros(index.size)
    for harmonic, amplitude in amplitudes.items():
        error += amplitude * np.sin(2 * np.pi * harmonic * index / ratio + 0.3 * harmonic)
    return edges_with(error, ratio * F_REF)


@pytest.mark.parametrize("ratio", [12, 16])
@pytest.mark.parametrize("amplitudes, largest", [
    ({1: 0.5 * PS, 5: 0.1 * PS}, 0.5 * PS),
    ({1: 0.1 * PS, 5: 0.5 * PS}, 0.5 * PS),
    ({2: 0.05 * PS, 3: 0.2 * PS, 4: 0.05 * PS}, 0.2 * PS),
])
def test_spur_of_sine_components(ratio, amplitudes, largest):
    f_out = ratio * F_REF
    edges = sine_edges(ratio, amplitudes)
    expected = 20 * math.log10(math.pi * f_out * largest)
    assert measure.spur_dbc(edges, f_out, F_REF) == pytest.approx(expected, abs=1e-6)
    each = measure.spur_harmonics_dbc(edges, f_out, F_REF)
    assert each.size == 5
    for harmonic, amplitude in amplitudes.items():
        assert each[harmonic - 1] == pytest.approx(20 * math.log10(math.pi * f_out * amplitude),
                                                   abs=1e-6)


def test_spur_harmonics_stop_below_half_the_ratio():
    edges = sine_edges(4, {1: 0.5 * PS})
    assert measure.spur_harmonics_dbc(edges, 4 * F_REF, F_REF).size == 1


@pytest.mark.parametrize("edges, f_out, message", [
    (sawtooth_edges(16, 1, 0.125, extra=0), 16 * F_REF, "at least 17"),
    (sawtooth_edges(16, 4, 0.125), 12 * F_REF, "not near f_out"),
    (sawtooth_edges(16, 4, 0.125), 16.5 * F_REF, "whole ratio"),
    (sawtooth_edges(16, 4, 0.125)[::-1], 16 * F_REF, "increase"),
    (np.delete(sawtooth_edges(16, 4, 0.125), 20), 16 * F_REF, "missing or extra|not near"),
])
def test_spur_bad_input_raises(edges, f_out, message):
    with pytest.raises(ValueError, match=message):
        measure.spur_dbc(edges, f_out, F_REF)


# cycles_between and count_error

RING_PERIOD = 250 * PS


def ring_and_injection(ratio=16, references=4, delay=3 * PS):
    ring = np.arange(ratio * references + 3) * RING_PERIOD + delay
    injection = np.arange(references + 1) * ratio * RING_PERIOD
    return ring, injection


@pytest.mark.parametrize("delay", [3 * PS, 0.0])
def test_cycles_between_locked_x16(delay):
    ring, injection = ring_and_injection(delay=delay)
    np.testing.assert_array_equal(measure.cycles_between(ring, injection), [16, 16, 16, 16])


def test_cycles_between_counts_edge_on_injection_in_interval_it_opens():
    ring = np.arange(16) * RING_PERIOD
    injection = np.array([0, 16]) * RING_PERIOD
    np.testing.assert_array_equal(measure.cycles_between(ring, injection), [16])
    np.testing.assert_array_equal(measure.cycles_between(ring[1:], injection), [15])


def test_cycles_between_locked_x12():
    ring, injection = ring_and_injection(ratio=12)
    np.testing.assert_array_equal(measure.cycles_between(ring, injection), [12, 12, 12, 12])


def test_cycles_between_dropped_edge():
    ring, injection = ring_and_injection()
    counts = measure.cycles_between(np.delete(ring, 20), injection)
    np.testing.assert_array_equal(counts, [16, 15, 16, 16])
    assert measure.count_error(counts, 16) == 1


def test_cycles_between_bad_input_raises():
    ring, injection = ring_and_injection()
    with pytest.raises(ValueError, match="at least 2"):
        measure.cycles_between(ring, injection[:1])
    with pytest.raises(ValueError, match="increase"):
        measure.cycles_between(ring[::-1], injection)
    with pytest.raises(ValueError, match="NaN"):
        measure.cycles_between(np.r_[ring, np.nan], injection)


@pytest.mark.parametrize("counts, worst", [
    ([16, 15], 1), ([15, 16], 1), ([16, 18, 15], 2), ([15, 18, 16], 2), ([16, 16], 0), ([17], 1),
])
def test_count_error(counts, worst):
    assert measure.count_error(counts, 16) == worst


@pytest.mark.parametrize("counts", [[], [16, 15.5], [16, np.nan]])
def test_count_error_bad_input_raises(counts):
    with pytest.raises(ValueError):
        measure.count_error(counts, 16)


# duty

def test_duty_forty_percent():
    rises = np.arange(6) * 1e-9
    falls = rises + 0.4e-9
    cycles, mean = measure.duty(rises, falls)
    np.testing.assert_allclose(cycles, 0.40)
    assert cycles.size == 5
    assert mean == pytest.approx(0.40)


def test_duty_from_waveform_crossings():
    # trapezoid with 20 ps edges, high 400 ps of every 1 ns at half swing
    period, high, edge = 1e-9, 400 * PS, 20 * PS
    corners_t, corners_v = [], []
    for start in np.arange(4) * period:
        corners_t += [start, start + edge, start + high, start + high + edge]
        corners_v += [0.0, 0.7, 0.7, 0.0]
    t = np.arange(0, 4 * period, 1 * PS)
    v = np.interp(t, corners_t, corners_v)
    cycles, mean = measure.duty(measure.crossings(t, v, 0.35, "rise"),
                                measure.crossings(t, v, 0.35, "fall"))
    assert mean == pytest.approx(0.40, abs=1e-9)


def test_duty_per_cycle_and_mean():
    rises = np.array([0, 1, 2, 3]) * 1e-9
    falls = rises[:3] + np.array([0.4, 0.5, 0.6]) * 1e-9
    cycles, mean = measure.duty(rises, falls)
    np.testing.assert_allclose(cycles, [0.4, 0.5, 0.6])
    assert mean == pytest.approx(0.5)


@pytest.mark.parametrize("rises, falls, message", [
    ([0, 1, 2], [0.4, 0.6, 1.4], "2 falling"),
    ([0, 1, 2], [0.4], "0 falling"),
    ([0, 1, 2], [], "at least 1"),
    ([0], [0.4], "at least 2"),
    ([0, 1, np.nan], [0.4, 1.4], "NaN"),
    ([0, 1, 2], [1.4, 0.4], "increase"),
])
def test_duty_bad_input_raises(rises, falls, message):
    with pytest.raises(ValueError, match=message):
        measure.duty(np.array(rises) * 1e-9, np.array(falls) * 1e-9)


# edge_offset

INJECTED = np.arange(5) * 4e-9 + 1e-9


def test_edge_offset_late_natural_is_positive():
    offsets = measure.edge_offset(INJECTED + 3 * PS, INJECTED, 20 * PS)
    np.testing.assert_allclose(offsets, 3 * PS, rtol=0, atol=1e-6 * PS)


def test_edge_offset_mixed_signs():
    shifts = np.array([3, -2, 0, 5, -7]) * PS
    offsets = measure.edge_offset(INJECTED + shifts, INJECTED, 20 * PS)
    np.testing.assert_allclose(offsets, shifts, rtol=0, atol=1e-6 * PS)


def test_edge_offset_pairs_with_nearest():
    natural = INJECTED[[1, 3]] - 4 * PS
    offsets = measure.edge_offset(natural, INJECTED, 20 * PS)
    np.testing.assert_allclose(offsets, -4 * PS, rtol=0, atol=1e-6 * PS)


@pytest.mark.parametrize("natural, message", [
    (np.r_[INJECTED[:2] + 3 * PS, INJECTED[2] + 30 * PS], "no injected edge"),
    (np.r_[INJECTED[0] + 3 * PS, 30e-9], "no injected edge"),
    (np.r_[INJECTED[0] - 3 * PS, INJECTED[0] + 3 * PS], "share"),
    (np.r_[INJECTED[0], np.nan], "NaN"),
    (np.array([]), "at least 1"),
])
def test_edge_offset_bad_input_raises(natural, message):
    with pytest.raises(ValueError, match=message):
        measure.edge_offset(natural, INJECTED, 20 * PS)


def test_edge_offset_bad_tolerance_raises():
    with pytest.raises(ValueError, match="tolerance"):
        measure.edge_offset(INJECTED, INJECTED, 0.0)
