import math

import numpy as np
from scipy import optimize, signal

FLICKER_SECTIONS = 4
FLICKER_SPACING = math.sqrt(10)


class NoiseError(ValueError):
    pass


def periodic(phases, values, grid):
    """Linear interpolation of samples taken at phases in [0, 1) onto grid, wrapping at 1."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2:
        raise NoiseError("phases and values must be two or more samples of equal length")
    if not np.all(np.isfinite(values)):
        raise NoiseError("samples hold NaN or infinity")
    order = np.argsort(phases)
    return np.interp(grid, phases[order], values[order], period=1.0)


def node_terms(isf_phases, isf, noise_phases, white, flicker, period, points=1024):
    """White period variance (s^2) and flicker weight (s) that one node adds to every ring cycle.

    isf is the lasting time shift per unit charge (s/C), white the short-circuit current noise density
    (A^2/Hz, one-sided) and flicker its 1/f coefficient (A^2), at the bias points noise_phases.
    """
    grid = (np.arange(points) + 0.5) / points
    sensitivity = periodic(isf_phases, isf, grid)
    white_level = periodic(noise_phases, white, grid)
    flicker_level = periodic(noise_phases, flicker, grid)
    if np.any(white_level < 0) or np.any(flicker_level < 0):
        raise NoiseError("noise densities must not be negative")
    variance = period * np.mean(sensitivity ** 2 * white_level) / 2
    # a node is pulled up while a positive charge advances it and down while it delays it, by other
    # devices, so the two lobes of its sensitivity take independent flicker
    coherent = sensitivity * np.sqrt(flicker_level)
    lobes = [period * np.mean(np.where(sign * sensitivity > 0, coherent, 0.0)) for sign in (1, -1)]
    return float(variance), float(math.hypot(*lobes))


def phase_noise(offsets, f0, variance, flicker_weight_squared=0.0):
    """Single-sideband phase noise (1/Hz) of a free-running ring: white period jitter of variance
    per cycle and flicker of summed squared weight per cycle."""
    offsets = np.asarray(offsets, dtype=float)
    white = f0 ** 3 * variance / offsets ** 2
    flicker = f0 ** 4 * flicker_weight_squared / (2 * offsets ** 3)
    return white, flicker


def period_variance(phase_noise_level, offset, f0):
    """Period jitter variance per cycle from the white part of L at one offset."""
    if not (phase_noise_level > 0 and offset > 0 and f0 > 0):
        raise NoiseError("phase noise, offset and frequency must be positive")
    return phase_noise_level * offset ** 2 / f0 ** 3


def flicker_corner(f0, variance, flicker_weight_squared):
    if variance <= 0:
        raise NoiseError("white period variance must be positive")
    return f0 * flicker_weight_squared / (2 * variance)


def flicker_zpk(corner):
    """Poles and zeros (Hz) of the flicker filter: four of each, alternating, sqrt(10) apart.

    The filter's power gain follows 1 + corner/f over the four decades below the corner, and is flat
    above it. The whole set is slid along the axis until the gain's mean error in dB over that range is
    zero.
    """
    if not corner > 0:
        raise NoiseError(f"flicker corner {corner} must be positive")
    steps = FLICKER_SPACING ** np.arange(2 * FLICKER_SECTIONS)
    test = np.logspace(math.log10(corner) - 3.5, math.log10(corner) - 0.5, 61)
    target = 10 * np.log10(1 + corner / test)

    def shape(lowest):
        frequencies = lowest * steps
        return frequencies[0::2], frequencies[1::2]

    def error(log_lowest):
        poles, zeros = shape(10 ** log_lowest)
        return np.mean(analog_gain_db(test, poles, zeros) - target)

    start = math.log10(corner) - (2 * FLICKER_SECTIONS - 1) / 2
    log_lowest = optimize.brentq(error, start - 2, start + 2)
    return shape(10 ** log_lowest)


def analog_gain_db(frequencies, poles, zeros):
    f = np.asarray(frequencies, dtype=float)[:, None] ** 2
    ratio = (f + np.asarray(zeros) ** 2) / (f + np.asarray(poles) ** 2)
    return 10 * np.sum(np.log10(ratio), axis=1)


def flicker_sos(corner, rate):
    """The flicker filter in discrete time at the given sample rate, unity gain at high frequency."""
    poles, zeros = flicker_zpk(corner)
    if zeros[-1] > 0.2 * rate:
        raise NoiseError(f"flicker corner {corner:.3g} Hz is too close to the sample rate {rate:.3g} Hz")
    z, p, k = signal.bilinear_zpk(-2 * np.pi * zeros, -2 * np.pi * poles, 1.0, rate)
    return signal.zpk2sos(z, p, k)


def flicker_filtered(white, sigma, rate, corner, rng):
    """A white sequence through the flicker filter. The filter starts from rest, so a lead-in as long
    as the sequence is drawn and dropped."""
    lead = rng.standard_normal(white.size) * sigma
    return signal.sosfilt(flicker_sos(corner, rate), np.concatenate([lead, white]))[white.size:]


def period_jitter(count, sigma, rate, corner=None, rng=None):
    """Gaussian period deviations (s) of one ring cycle each; white of the given sigma, with flicker
    below the corner when a corner is given."""
    if count < 1 or not sigma >= 0:
        raise NoiseError("count must be positive and sigma not negative")
    rng = rng or np.random.default_rng(1)
    white = rng.standard_normal(int(count)) * sigma
    if corner is None:
        return white
    return flicker_filtered(white, sigma, rate, corner, rng)


def averaged_variance(frequencies, density, interval):
    """Variance of a voltage averaged over interval, from its one-sided density (V^2/Hz)."""
    f = np.asarray(frequencies, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.size < 2 or f.shape != s.shape or np.any(np.diff(f) <= 0) or np.any(s < 0):
        raise NoiseError("density needs increasing frequencies and non-negative values")
    fine = np.logspace(math.log10(f[0]), math.log10(f[-1]), 2000)
    return float(np.trapezoid(averaged(fine, np.interp(np.log(fine), np.log(f), s), interval), fine))


def averaged(frequencies, density, interval):
    """The density of a signal's mean over each interval, sampled once an interval, below half that rate."""
    return np.asarray(density, dtype=float) * np.sinc(np.asarray(frequencies, dtype=float) * interval) ** 2


def shaped(count, rate, frequencies, density, rng=None):
    """Gaussian sequence at rate whose one-sided density (units^2/Hz) follows the given one, which is
    interpolated on log frequency and held at its ends."""
    f = np.asarray(frequencies, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.size < 2 or f.shape != s.shape or np.any(np.diff(f) <= 0) or np.any(f <= 0) or np.any(s < 0):
        raise NoiseError("density needs increasing positive frequencies and non-negative values")
    if not np.all(np.isfinite(s)):
        raise NoiseError("density holds NaN or infinity")
    rng = rng or np.random.default_rng(2)
    spectrum = np.fft.rfft(rng.standard_normal(int(count)))
    bins = np.fft.rfftfreq(int(count), 1 / rate)
    level = np.interp(np.log(np.maximum(bins, f[0])), np.log(f), s)
    return np.fft.irfft(spectrum * np.sqrt(level * rate / 2), int(count))


def jitter_density(tie, rate, segment):
    """One-sided density (s^2/Hz) of a time-interval-error sequence sampled at rate."""
    values = np.asarray(tie, dtype=float)
    if values.ndim != 1 or values.size < segment or not np.all(np.isfinite(values)):
        raise NoiseError(f"jitter sequence needs {segment} or more finite samples")
    return signal.welch(values - values.mean(), fs=rate, window="hann", nperseg=segment, detrend="linear")


def integrated(frequencies, density, low, high):
    """rms of a density integrated from low to high."""
    f = np.asarray(frequencies, dtype=float)
    s = np.asarray(density, dtype=float)
    if not (f[0] <= low < high <= f[-1]):
        raise NoiseError(f"band {low:.3g} to {high:.3g} Hz lies outside {f[0]:.3g} to {f[-1]:.3g} Hz")
    inside = (f >= low) & (f <= high)
    edges = np.concatenate([[low], f[inside], [high]])
    levels = np.interp(edges, f, s)
    return float(math.sqrt(np.trapezoid(levels, edges)))


def to_phase_noise(density, f0):
    """L(f) in 1/Hz from a jitter density in s^2/Hz."""
    return (2 * math.pi * f0) ** 2 * np.asarray(density) / 2
