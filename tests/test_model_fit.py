import numpy as np
import pytest

from model import fit

PERIOD = 250e-12


def ring_edges(kicks, shifts, cycles=60, offset=10e-12, drift=0.0):
    """Edges of a ring whose phase steps by each shift one period after its kick; the edges of the
    period right after a kick are moved by half the shift, as a disturbance still settling."""
    edges = []
    for index in range(cycles):
        nominal = offset + index * PERIOD + drift * index ** 2
        moved = sum(shift for kick, shift in zip(kicks, shifts) if nominal > kick + PERIOD)
        partly = sum(shift / 2 for kick, shift in zip(kicks, shifts) if kick < nominal <= kick + PERIOD)
        edges.append(nominal + moved + partly)
    return np.array(edges)


def test_kick_shifts_recover_unequal_shifts_of_both_signs():
    kicks = np.array([1.1e-9, 1.9e-9, 2.6e-9, 3.4e-9, 4.2e-9])
    shifts = np.array([0.8e-12, -1.3e-12, 0.05e-12, 2.1e-12, -0.4e-12])
    sets = [ring_edges(kicks, shifts, offset=offset) for offset in (10e-12, 70e-12, 140e-12)]
    found = fit.kick_shifts(sets, kicks, PERIOD)
    assert found == pytest.approx(shifts, abs=1e-15)


def test_kick_shifts_follow_a_slowly_drifting_period():
    kicks = np.array([2.1e-9, 4.3e-9, 6.6e-9])
    shifts = np.array([0.5e-12, -0.5e-12, 1.0e-12])
    found = fit.kick_shifts([ring_edges(kicks, shifts, drift=2e-16)], kicks, PERIOD)
    assert found == pytest.approx(shifts, abs=10e-15)


def test_kicks_closer_than_the_settling_time_fail():
    with pytest.raises(fit.FitError):
        fit.kick_shifts([ring_edges([], [])], np.array([1e-9, 1.2e-9]), PERIOD)


def test_kick_shifts_need_edges():
    with pytest.raises(fit.FitError):
        fit.kick_shifts([np.array([1e-9, 2e-9])], np.array([1.5e-9]), PERIOD)


def test_kick_phases_from_the_reference_edges():
    reference = np.arange(10) * PERIOD
    phases = fit.kick_phases(np.array([0.25, 3.5, 7.9]) * PERIOD, reference)
    assert phases == pytest.approx([0.25, 0.5, 0.9])
    with pytest.raises(fit.FitError):
        fit.kick_phases(np.array([12 * PERIOD]), reference)


def test_white_and_flicker_of_a_known_density():
    frequencies = np.geomspace(1e3, 1e10, 29)
    density = 4e-23 + 2e-17 / frequencies
    white, flicker = fit.white_and_flicker(frequencies, density, 1e9)
    assert white == pytest.approx(4e-23, rel=1e-3)
    assert flicker == pytest.approx(2e-17, rel=1e-3)


def test_white_and_flicker_reject_garbled_densities():
    frequencies = np.geomspace(1e3, 1e10, 29)
    with pytest.raises(fit.FitError):
        fit.white_and_flicker(frequencies, np.full(29, np.nan), 1e9)
    with pytest.raises(fit.FitError):
        fit.white_and_flicker(frequencies[-3:], np.ones(3), 1e9)


OFFSETS = np.array([0, 0.5, -0.5, 1, -1, 2, -2, 4, -4, 8, -8, 20, -20]) * 1e-12


def widths(net):
    up = 110e-12 + np.maximum(net, 0)
    down = 110e-12 + np.maximum(-net, 0)
    return up, down


def test_linear_pfd_has_no_dead_zone():
    up, down = widths(OFFSETS)
    zone, reset = fit.dead_zone(OFFSETS, up - down, up, down)
    assert zone == 0
    assert reset == pytest.approx(110e-12)


def test_dead_zone_is_the_widest_offset_that_the_pfd_does_not_follow():
    net = np.sign(OFFSETS) * np.maximum(np.abs(OFFSETS) - 1.5e-12, 0)
    up, down = widths(net)
    zone, _ = fit.dead_zone(OFFSETS, net, up, down)
    assert zone == pytest.approx(2e-12)


def test_swapped_up_and_down_fail():
    up, down = widths(OFFSETS)
    with pytest.raises(fit.FitError):
        fit.dead_zone(OFFSETS, down - up, down, up)


def test_dead_zone_needs_both_sides():
    offsets = np.array([0, 1, 2]) * 1e-12
    with pytest.raises(fit.FitError):
        fit.dead_zone(offsets, offsets, offsets, offsets)


# net charge of pfd events

STEP = 2e-12
LEAK = -0.3e-9


def pulses(events, tail=None, stop=8e-9):
    """A current of rectangular pulses (start, width, current) on a leakage, with an optional slow tail
    (amplitude, time constant) after the first pulse."""
    time = np.arange(0, stop + STEP / 2, STEP)
    current = np.full(time.size, LEAK)
    for start, width, level in events:
        current[(time >= start) & (time < start + width)] += level
    if tail is not None:
        amplitude, constant = tail
        start = events[0][0] + events[0][1]
        late = time >= start
        current[late] += amplitude * np.exp(-(time[late] - start) / constant)
    return time, current


# starts half a step off the grid, so the trapezoids see exact widths
EVENTS = [(1.201e-9, 40e-12, 20e-6), (3.201e-9, 10e-12, -20e-6), (5.201e-9, 170e-12, 5e-6)]
WINDOWS = [(1.1e-9, 3.1e-9), (3.1e-9, 5.1e-9), (5.1e-9, 7.1e-9)]


def test_event_charges_of_known_pulses_less_the_leakage():
    time, current = pulses(EVENTS)
    charges, leakage = fit.event_charges(time, current, WINDOWS, (0.7e-9, 1.0e-9))
    assert leakage == pytest.approx(LEAK, rel=1e-9)
    assert charges == pytest.approx([0.8e-15, -0.2e-15, 0.85e-15], abs=1e-20)


def test_event_charges_in_the_other_order():
    time, current = pulses([(start, width, level) for (_, width, level), (start, _, _) in zip(EVENTS[::-1], EVENTS)])
    charges, _ = fit.event_charges(time, current, WINDOWS, (0.7e-9, 1.0e-9))
    assert charges == pytest.approx([0.85e-15, -0.2e-15, 0.8e-15], abs=1e-20)


def test_event_that_has_not_settled_fails():
    time, current = pulses(EVENTS, tail=(200e-9, 1e-9))
    with pytest.raises(fit.FitError, match="event 0"):
        fit.event_charges(time, current, WINDOWS, (0.7e-9, 1.0e-9))


@pytest.mark.parametrize("garble", ["nan", "short run", "shapes", "backwards"])
def test_garbled_current_fails(garble):
    time, current = pulses(EVENTS)
    if garble == "nan":
        current[2000] = np.nan
    elif garble == "short run":
        time, current = time[:3000], current[:3000]
    elif garble == "shapes":
        current = current[:-1]
    else:
        time = time[::-1]
    with pytest.raises(fit.FitError):
        fit.event_charges(time, current, WINDOWS, (0.7e-9, 1.0e-9))
