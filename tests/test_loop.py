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
    """refp, p0 and nat for a locked x16 ring: p0 rises injected_delay after each reference edge and then
    every period; nat rises where p0 would have risen without injection, offset after the injected edge."""
    time = np.arange(0, loop.FIRST_EDGE + (cycles + 1) * loop.T_REF, STEP)
    reference = [loop.FIRST_EDGE + k * loop.T_REF for k in range(cycles + 1)]
    ring, natural = [], []
    for edge in reference:
        start = edge + injected_delay
        ring += [start + k * period for k in range(16)]
        natural += [start + k * period for k in range(1, 16)] + [start + offset]
    if drop is not None:
        ring.pop(drop)
    return time, square(time, reference, 2e-9), square(time, ring, period / 2), square(time, natural, period / 2)


@pytest.mark.parametrize("offset", [3e-12, -4e-12])
def test_cycles_read_offset_and_count(offset):
    time, refp, p0, nat = waves(offset)
    cycles = loop.cycles_of(time, refp, p0, nat, VDD)
    assert np.allclose((cycles.natural - cycles.injected) * 1e12, offset * 1e12, atol=0.05)
    assert set(cycles.counts) == {16}


def test_lock_error_takes_the_worst_magnitude_of_the_last_cycles():
    time, refp, p0, nat = waves(2e-12, cycles=10)
    cycles = loop.cycles_of(time, refp, p0, nat, VDD)
    cycles.natural = cycles.injected + np.array([9, 0, 1, -6, 2, 1, 0, 1, 1, 0]) * 1e-12
    assert loop.lock_error_ps(cycles) == pytest.approx(6.0)
    cycles.natural = cycles.injected + np.array([9, 0, 1, 6, 2, 1, -2, 1, 1, 0]) * 1e-12
    assert loop.lock_error_ps(cycles) == pytest.approx(6.0)
    assert loop.lock_error_ps(cycles, last=3) == pytest.approx(1.0)


def test_lock_error_needs_enough_cycles():
    time, refp, p0, nat = waves(1e-12, cycles=3)
    with pytest.raises(spice.SimulationError):
        loop.lock_error_ps(loop.cycles_of(time, refp, p0, nat, VDD))


def test_dropped_ring_edge_changes_the_count():
    time, refp, p0, nat = waves(0.0, drop=20)
    counts = loop.cycles_of(time, refp, p0, nat, VDD).counts
    assert sorted(set(counts)) == [15, 16]


def test_natural_duration_runs_from_one_injection_to_the_next_natural_edge():
    time, refp, p0, nat = waves(5e-12)
    durations = loop.natural_durations(loop.cycles_of(time, refp, p0, nat, VDD))
    assert np.allclose(durations, loop.T_REF + 5e-12, atol=0.1e-12)


def test_missing_injection_fails():
    time, refp, p0, nat = waves(0.0, injected_delay=150e-12)
    with pytest.raises(spice.SimulationError):
        loop.cycles_of(time, refp, p0, nat, VDD)


def test_inj_early_balance_counts_high_samples():
    time = np.arange(0, 20e-9, 10e-12)
    reference = np.array([2e-9, 6e-9, 10e-9, 14e-9])
    value = np.where((time > 6e-9) & (time < 10e-9), VDD, 0.0)
    assert loop.inj_early_balance(time, value, reference, VDD) == pytest.approx(0.25)
    assert loop.inj_early_balance(time, VDD - value, reference, VDD) == pytest.approx(0.75)
