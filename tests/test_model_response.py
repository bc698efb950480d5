import math
from dataclasses import replace

import numpy as np
import pytest

from model import plant, response

F_REF = 250e6
T_REF = 1 / F_REF


def first_order(alpha):
    """A loop that removes the fraction alpha of each cycle's error: natural duration y, reference period P."""

    def runner(offsets):
        settle = 2000
        cycles = len(offsets)
        phase = np.concatenate([offsets[-settle:], offsets, offsets[:1]])
        reference = np.arange(phase.size) * T_REF + phase
        periods = np.diff(reference)
        durations = np.empty(periods.size)
        duration = T_REF
        for index, period in enumerate(periods):
            durations[index] = duration
            duration += alpha * (period - duration)
        return reference[settle:settle + cycles + 1], durations[settle:settle + cycles]

    return runner


def exact_bandwidth(alpha):
    cosine = (1 + (1 - alpha) ** 2 - 2 * alpha ** 2) / (2 * (1 - alpha))
    return math.acos(cosine) * F_REF / (2 * math.pi)


@pytest.mark.parametrize("alpha", [0.05, 0.08, 0.12])
def test_first_order_loop_gives_its_bandwidth_and_no_peaking(alpha):
    result = response.frequency_response(first_order(alpha), F_REF, cycles=1 << 13)
    assert result.bandwidth() == pytest.approx(exact_bandwidth(alpha), rel=0.02)
    assert result.peaking() == pytest.approx(0, abs=0.02)


def test_bandwidth_takes_the_first_fall_and_peaking_the_highest_point():
    frequencies = np.array([1, 2, 3, 4, 5, 6]) * 1e6
    result = response.Response(frequencies, 10 ** (np.array([0.2, 1.5, 0.7, -2, -4, -1]) / 20))
    assert result.bandwidth() == pytest.approx(10 ** np.interp(-3.0103, [-4, -2], np.log10([5e6, 4e6])))
    assert result.peaking() == pytest.approx(1.5)
    reverse = response.Response(frequencies, 10 ** (np.array([0.2, 0.7, 1.5, -4, -2, -1]) / 20))
    assert reverse.peaking() == pytest.approx(1.5)
    assert reverse.bandwidth() == pytest.approx(10 ** np.interp(-3.0103, [-4, 1.5], np.log10([4e6, 3e6])))


def test_a_response_that_never_falls_fails():
    with pytest.raises(response.ResponseError):
        response.Response(np.array([1e6, 2e6]), np.ones(2)).bandwidth()


def test_runner_returning_the_wrong_length_fails():
    def short(offsets):
        return np.zeros(len(offsets)), np.zeros(len(offsets))

    with pytest.raises(response.ResponseError):
        response.frequency_response(short, F_REF, cycles=1 << 12)


# phase step and the model's agreement

def reference_change(alpha, step, cycles):
    return alpha * step * (1 - alpha) ** np.arange(cycles)


def test_model_without_loop_gain_fails_the_limit():
    reference = reference_change(0.08, 20e-12, 24)
    assert response.model_error_pct(np.zeros(24), reference) == pytest.approx(100)


def test_model_with_twice_the_gain_fails_the_limit():
    reference = reference_change(0.08, 20e-12, 24)
    assert response.model_error_pct(reference_change(0.16, 20e-12, 24), reference) > 20


def test_model_close_to_the_transistors_passes():
    reference = reference_change(0.08, 20e-12, 24)
    assert response.model_error_pct(reference_change(0.088, 20e-12, 24), reference) < 20
    assert response.model_error_pct(reference, reference) == 0


def test_model_error_is_normalised_to_the_transistor_run():
    small, large = reference_change(0.08, 10e-12, 24), reference_change(0.08, 20e-12, 24)
    assert response.model_error_pct(large, small) == pytest.approx(100)
    assert response.model_error_pct(small, large) == pytest.approx(50)


@pytest.mark.parametrize("model, transistor", [(np.zeros(5), np.zeros(6)), (np.zeros(5), np.zeros(5)),
                                               (np.full(5, np.nan), np.ones(5))])
def test_model_error_rejects_bad_input(model, transistor):
    with pytest.raises(response.ResponseError):
        response.model_error_pct(model, transistor)


def test_plant_step_changes_the_natural_period_with_the_loop_gain():
    params = plant.Parameters()
    change = response.step_change(params, 20e-12, 24)
    assert change.shape == (24,)
    assert change.max() > 0.5e-12
    assert change[-1] < 0.5 * change.max()
    stronger = response.step_change(replace(params, icp=2 * params.icp), 20e-12, 24)
    assert response.model_error_pct(stronger, change) > 20
    weaker = response.step_change(replace(params, icp=1e-9), 20e-12, 24)
    assert response.model_error_pct(weaker, change) > 90
    early = response.step_change(params, -20e-12, 24)
    assert early == pytest.approx(-change, abs=0.02e-12)


def test_linear_charge_table_gives_the_same_step_and_tones():
    params = plant.Parameters()
    table = tuple((value * 1e-12, params.icp * value * 1e-12) for value in (-30, -10, -2, 0, 2, 10, 30))
    tabled = replace(params, charge_table=table)
    assert response.step_change(tabled, 20e-12, 12) == pytest.approx(response.step_change(params, 20e-12, 12), abs=1e-18)
    plain = response.frequency_response(response.plant_runner(params), F_REF, cycles=1 << 11, count=8)
    same = response.frequency_response(response.plant_runner(tabled), F_REF, cycles=1 << 11, count=8)
    assert same.gain == pytest.approx(plain.gain, rel=1e-9)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_charge_table_slope_scales_the_first_step_cycle(scale):
    params = plant.Parameters()
    table = tuple((value * 1e-12, scale * params.icp * value * 1e-12) for value in (-30, -10, 0, 10, 30))
    change = response.step_change(replace(params, charge_table=table), 20e-12, 4)
    reference = response.step_change(replace(params, icp=scale * params.icp), 20e-12, 4)
    assert change[0] == pytest.approx(reference[0], rel=0.05)


def test_plant_response_is_low_pass_near_the_first_order_bandwidth():
    params = plant.Parameters()
    result = response.frequency_response(response.plant_runner(params), F_REF, cycles=1 << 12, count=20)
    alpha = params.t_ref * params.kvco_f * params.icp / params.c1
    assert 0.7 < result.bandwidth() / exact_bandwidth(alpha) < 1.1
    assert result.peaking() < 1


def test_reference_offsets_beyond_the_plant_window_fail():
    with pytest.raises(response.ResponseError):
        response.step_change(plant.Parameters(), 40e-12, 4)


# output jitter

def test_white_period_jitter_accumulates_between_injections():
    params = plant.Parameters()
    sigma = 0.2e-12
    sources = response.NoiseSources(sigma, 0.0, np.array([1e3, 1e9]), np.zeros(2))
    count = response.RATIO * (2048 + response.SETTLE + 64)
    values = response.perturbations(params, sources, count, ("white",))
    assert np.std(values) == pytest.approx(sigma, rel=0.02)
    source = iter(values)
    loop = response.locked(params, period_noise=lambda: next(source), record_edges=True)
    start = len(loop.edges)
    response.run(loop, 2048)
    tie = response.random_tie(np.frombuffer(loop.edges, dtype=float)[start:], params.t_ref / response.RATIO)
    spread = tie.reshape(-1, response.RATIO).std(axis=0)
    # edge m of a cycle carries m cycles of jitter; the loop's correction is far slower
    assert spread[response.RATIO - 1] == pytest.approx(sigma * math.sqrt(response.RATIO - 1), rel=0.08)
    assert spread[4] == pytest.approx(sigma * 2, rel=0.1)


def test_random_tie_removes_the_repeated_pattern():
    period = 250e-12
    pattern = np.tile(np.linspace(0, 3e-12, response.RATIO), 200)
    jitter = np.random.default_rng(4).standard_normal(pattern.size) * 0.1e-12
    edges = np.arange(pattern.size) * period + pattern + jitter
    tie = response.random_tie(edges, period)
    assert np.std(tie) == pytest.approx(0.1e-12, rel=0.05)


def test_random_tie_with_a_missing_edge_fails():
    edges = np.delete(np.arange(200) * 250e-12, 50)
    with pytest.raises(response.ResponseError):
        response.random_tie(edges, 250e-12)


def test_filter_noise_moves_every_ring_cycle_of_a_reference_cycle_alike():
    params = plant.Parameters()
    level = 5e-16
    sources = response.NoiseSources(0.0, 0.0, np.array([1e3, 1e10]), np.full(2, level))
    values = response.perturbations(params, sources, response.RATIO * 8192, ("filter",))
    cycles = values.reshape(-1, response.RATIO)
    assert np.all(cycles == cycles[:, :1])
    grid = np.linspace(0, params.f_ref / 2, 4001)
    variance = np.trapezoid(level * np.sinc(grid * params.t_ref) ** 2, grid)
    expected = params.t_ref / response.RATIO * params.kvco_f * math.sqrt(variance)
    assert np.std(cycles[:, 0]) == pytest.approx(expected, rel=0.03)
