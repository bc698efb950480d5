import math

import numpy as np
import pytest
from scipy import signal

from model import noise

F0 = 4e9


# period jitter and phase noise

def test_white_period_jitter_has_its_sigma():
    values = noise.period_jitter(1 << 18, 0.15e-12, F0)
    assert np.std(values) == pytest.approx(0.15e-12, rel=0.01)
    assert abs(np.mean(values)) < 0.01 * 0.15e-12


def test_accumulated_white_jitter_gives_the_phase_noise_of_its_sigma():
    sigma = 0.1e-12
    tie = np.cumsum(noise.period_jitter(1 << 20, sigma, F0, rng=np.random.default_rng(5)))
    frequencies, density = noise.jitter_density(tie, F0, 1 << 16)
    pick = (frequencies > 2e6) & (frequencies < 20e6)
    measured = noise.to_phase_noise(density[pick], F0)
    white, _ = noise.phase_noise(frequencies[pick], F0, sigma ** 2)
    assert np.median(10 * np.log10(measured / white)) == pytest.approx(0, abs=0.5)


def test_phase_noise_of_a_known_sigma():
    white, flicker = noise.phase_noise([1e6], F0, (100e-15) ** 2)
    assert 10 * math.log10(white[0]) == pytest.approx(-91.94, abs=0.01)
    assert flicker[0] == 0


def test_period_variance_inverts_the_phase_noise():
    white, _ = noise.phase_noise([3e6], F0, (80e-15) ** 2)
    assert math.sqrt(noise.period_variance(white[0], 3e6, F0)) == pytest.approx(80e-15, rel=1e-9)


@pytest.mark.parametrize("level, offset, f0", [(0, 1e6, F0), (1e-9, -1e6, F0), (1e-9, 1e6, 0)])
def test_period_variance_rejects_non_positive_inputs(level, offset, f0):
    with pytest.raises(noise.NoiseError):
        noise.period_variance(level, offset, f0)


def test_flicker_corner_is_where_both_parts_meet():
    variance, weight = (120e-15) ** 2, 3e-16 ** 2
    corner = noise.flicker_corner(F0, variance, weight)
    white, flicker = noise.phase_noise([corner], F0, variance, weight)
    assert flicker[0] == pytest.approx(white[0], rel=1e-9)


# flicker filter

def filter_gain_db(corner, frequencies):
    _, response = signal.sosfreqz(noise.flicker_sos(corner, F0), worN=frequencies, fs=F0)
    return 20 * np.log10(np.abs(response))


def test_flicker_filter_has_four_poles_and_zeros_sqrt10_apart():
    poles, zeros = noise.flicker_zpk(2e6)
    assert len(poles) == len(zeros) == 4
    assert np.allclose(zeros / poles, math.sqrt(10))
    assert np.allclose(poles[1:] / zeros[:-1], math.sqrt(10))


def test_flicker_filter_slope_is_ten_db_a_decade():
    corner = 1e6
    poles, zeros = noise.flicker_zpk(corner)
    low, high = poles[0] * 3, zeros[-1] / 3
    gain = filter_gain_db(corner, np.array([low, high]))
    slope = (gain[1] - gain[0]) / math.log10(high / low)
    assert slope == pytest.approx(-10, abs=0.7)


def test_flicker_filter_follows_one_over_f_and_is_flat_above():
    corner = 1e6
    frequencies = np.geomspace(corner / 1e3, corner / 10, 9)
    gain = filter_gain_db(corner, frequencies)
    assert np.max(np.abs(gain - 10 * np.log10(1 + corner / frequencies))) < 1.5
    assert filter_gain_db(corner, np.array([100 * corner]))[0] == pytest.approx(0, abs=0.05)


def test_flicker_filtered_jitter_follows_the_filter():
    corner, sigma = 10e6, 0.1e-12
    values = noise.period_jitter(1 << 20, sigma, F0, corner=corner)
    frequencies, density = signal.welch(values, fs=F0, nperseg=1 << 16)
    low = (frequencies > corner / 30) & (frequencies < corner / 10)
    expected = np.mean(10 ** (filter_gain_db(corner, frequencies[low]) / 10)) * 2 * sigma ** 2 / F0
    assert 10 * math.log10(np.mean(density[low]) / expected) == pytest.approx(0, abs=1)
    high = (frequencies > corner * 10) & (frequencies < corner * 100)
    assert np.mean(density[high]) == pytest.approx(2 * sigma ** 2 / F0, rel=0.1)


def test_flicker_corner_near_the_sample_rate_fails():
    with pytest.raises(noise.NoiseError):
        noise.flicker_sos(F0, F0)


# cyclostationary terms of one node

def test_node_terms_of_a_flat_sensitivity():
    period, h, white = 250e-12, 800.0, 3e-23
    phases = np.arange(16) / 16
    variance, _ = noise.node_terms(phases, np.full(16, h), phases, np.full(16, white), np.zeros(16), period)
    assert variance == pytest.approx(period * h * h * white / 2, rel=1e-9)


def test_flicker_of_the_two_lobes_adds_in_power():
    period, h, flicker = 250e-12, 500.0, 4e-18
    phases = np.arange(32) / 32
    sensitivity = np.where(phases < 0.5, h, -h)
    _, weight = noise.node_terms(phases, sensitivity, phases, np.zeros(32), np.full(32, flicker), period, points=4096)
    assert weight == pytest.approx(period / 2 * h * math.sqrt(flicker) * math.sqrt(2), rel=0.01)


def test_interpolation_wraps_the_cycle():
    values = noise.periodic([0.9, 0.1], [0.0, 10.0], np.array([0.0, 0.5, 0.95]))
    assert values == pytest.approx([5.0, 5.0, 2.5])


def test_node_terms_reject_garbled_samples():
    phases = np.arange(8) / 8
    with pytest.raises(noise.NoiseError):
        noise.node_terms(phases, np.full(8, np.nan), phases, np.ones(8), np.ones(8), 1e-10)
    with pytest.raises(noise.NoiseError):
        noise.node_terms(phases, np.ones(8), phases, -np.ones(8), np.ones(8), 1e-10)
    with pytest.raises(noise.NoiseError):
        noise.node_terms(phases[:1], np.ones(1), phases, np.ones(8), np.ones(8), 1e-10)


# loop filter noise

def test_averaged_variance_of_white_noise():
    frequencies = np.geomspace(1e3, 1e13, 400)
    interval = 4e-9
    variance = noise.averaged_variance(frequencies, np.full(400, 2e-16), interval)
    assert variance == pytest.approx(2e-16 / (2 * interval), rel=0.02)


def test_averaged_density_vanishes_at_the_averaging_rate():
    values = noise.averaged(np.array([1.0, 250e6, 125e6]), np.full(3, 1e-16), 4e-9)
    assert values == pytest.approx([1e-16, 0, 1e-16 * (2 / math.pi) ** 2], abs=1e-22)


def test_shaped_white_noise_has_its_variance():
    rate = 250e6
    values = noise.shaped(1 << 18, rate, np.array([1e3, 1e9]), np.full(2, 2e-16))
    assert np.var(values) == pytest.approx(2e-16 * rate / 2, rel=0.02)


def test_shaped_noise_follows_a_low_pass_density():
    rate, corner = 250e6, 20e6
    frequencies = np.geomspace(1e3, 1e9, 121)
    density = 4e-16 / (1 + (frequencies / corner) ** 2) + 1e-12 / frequencies
    values = noise.shaped(1 << 18, rate, frequencies, density)
    found, estimate = signal.welch(values, fs=rate, nperseg=1 << 12)
    for frequency in (0.3e6, 5e6, 60e6):
        index = np.argmin(np.abs(found - frequency))
        expected = np.interp(found[index], frequencies, density)
        assert 10 * math.log10(np.mean(estimate[index - 2:index + 3]) / expected) == pytest.approx(0, abs=1)


@pytest.mark.parametrize("frequencies, density", [
    (np.array([1e3, 1e6]), np.array([1e-16, np.nan])),
    (np.array([1e3, 1e6]), np.array([1e-16, -1e-16])),
    (np.array([1e6, 1e3]), np.array([1e-16, 1e-16])),
])
def test_shaped_noise_rejects_garbled_densities(frequencies, density):
    with pytest.raises(noise.NoiseError):
        noise.shaped(1024, 250e6, frequencies, density)


# integrated jitter

def test_integrated_white_jitter_over_the_whole_band_is_its_sigma():
    tie = np.random.default_rng(3).standard_normal(1 << 18) * 0.3e-12
    frequencies, density = noise.jitter_density(tie, F0, 1 << 14)
    assert noise.integrated(frequencies, density, frequencies[1], frequencies[-1]) == pytest.approx(0.3e-12, rel=0.02)
    quarter = noise.integrated(frequencies, density, frequencies[1], F0 / 8)
    assert quarter == pytest.approx(0.3e-12 / 2, rel=0.03)


def test_integration_band_outside_the_density_fails():
    frequencies, density = np.linspace(0, 1e9, 11), np.ones(11)
    with pytest.raises(noise.NoiseError):
        noise.integrated(frequencies, density, 1e3, 2e9)


def test_jitter_density_needs_a_whole_segment():
    with pytest.raises(noise.NoiseError):
        noise.jitter_density(np.zeros(100), F0, 1024)
    with pytest.raises(noise.NoiseError):
        noise.jitter_density(np.full(4096, np.nan), F0, 1024)
