from pathlib import Path

import numpy as np
import pytest

from bulrush import dcc, spice

VDD = 0.7
CASES = Path(__file__).parent / "cases"
NETLIST = """* two cells and a bystander
.subckt bc_dcc vdd vss in clk_en fb out
NP_a out in vdd vdd pmos_lvt nfin=2 l=20n
NN_a out in vss vss nmos_lvt nfin=2 l=20n
C_a out vss {1f*cscale}
.ends bc_dcc
.subckt bc_spine vdd vss in out
NP1 out in vdd vdd pmos_lvt nfin=4 l=20n
NN1 out in vss vss nmos_lvt nfin=3 l=20n
.ends bc_spine
.subckt bc_other vdd vss a y
NP_x y a vdd vdd pmos_lvt nfin=1 l=20n
.ends bc_other
"""


def clock(pieces, step=0.5e-12, edge=4e-12, start=100e-12):
    """Full-swing clock from (period, duty, cycles) pieces, with linear edges; returns time, value and rises."""
    rises, falls = [], []
    time = start
    for period, duty, cycles in pieces:
        for _ in range(cycles):
            rises.append(time)
            falls.append(time + duty * period)
            time += period
    grid = np.arange(0, time + 200e-12, step)
    value = np.zeros_like(grid)
    for rise, fall in zip(rises, falls):
        up = np.clip((grid - rise) / edge + 0.5, 0, 1)
        down = np.clip((grid - fall) / edge + 0.5, 0, 1)
        value += up - down
    return grid, VDD * np.clip(value, 0, 1), np.array(rises)


# stimulus

def test_schedule_has_every_cycle_at_its_duty():
    bounds, rises, falls = dcc.schedule()
    assert rises.size == sum(segment.cycles for segment in dcc.PLAN)
    start, end = bounds["3g0_in60"]
    inside = (rises >= start) & (rises < end)
    assert np.allclose((falls - rises)[inside] / (1 / 3e9), 0.6)
    assert end - start == pytest.approx(45 / 3e9)
    assert bounds["4g0_in40"][0] == pytest.approx(dcc.FIRST_EDGE)


def test_enable_falls_and_rises_inside_the_gate_case():
    bounds, _, _ = dcc.schedule()
    start, end = bounds["gate"]
    phases = set()
    for seed in dcc.SEEDS:
        off, on = dcc.enable_times(bounds, seed)
        assert start < off < on < end
        phases.add(round((off - start) * 3e9 % 1, 3))
    assert len(phases) == len(dcc.SEEDS)


# mismatch

def test_mismatch_reaches_every_device_of_both_cells_and_nothing_else():
    text, count = dcc.with_mismatch(NETLIST, 0.01, 3)
    assert count == 4
    shifted = [line.split()[0] for line in text.splitlines() if "delvtrand=" in line]
    assert shifted == ["NP_a", "NN_a", "NP1", "NN1"]
    assert "delvtrand" not in text.split(".subckt bc_other")[1]


def test_mismatch_is_fixed_by_the_seed_and_scales_with_sigma():
    first, _ = dcc.with_mismatch(NETLIST, 0.01, 5)
    again, _ = dcc.with_mismatch(NETLIST, 0.01, 5)
    other, _ = dcc.with_mismatch(NETLIST, 0.01, 6)
    double, _ = dcc.with_mismatch(NETLIST, 0.02, 5)
    shifts = lambda text: np.array([float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand=" in line])
    assert first == again
    assert first != other
    assert shifts(double) == pytest.approx(2 * shifts(first), rel=1e-4)


def test_mismatch_spread_matches_sigma():
    many = ".subckt bc_dcc vdd vss\n" + "".join(f"NN{k} a b vss vss nmos_lvt nfin=1 l=20n\n" for k in range(4000)) + ".ends\n"
    text, _ = dcc.with_mismatch(many, 0.01, 1)
    shifts = np.array([float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand=" in line])
    assert np.std(shifts) == pytest.approx(0.01, rel=0.05)
    assert abs(np.mean(shifts)) < 0.001


@pytest.mark.parametrize("sigma", [0.0, -0.01])
def test_mismatch_rejects_a_sigma_that_is_not_positive(sigma):
    with pytest.raises(dcc.BenchError):
        dcc.with_mismatch(NETLIST, sigma, 1)


def test_mismatch_fails_without_the_cells():
    with pytest.raises(dcc.BenchError):
        dcc.with_mismatch(NETLIST.replace("bc_dcc", "bc_x").replace("bc_spine", "bc_y"), 0.01, 1)


def test_mismatch_refuses_a_second_shift():
    shifted, _ = dcc.with_mismatch(NETLIST, 0.01, 1)
    with pytest.raises(dcc.BenchError):
        dcc.with_mismatch(shifted, 0.01, 2)


# duty

def test_window_reads_each_segment_and_its_order():
    time, value, _ = clock([(250e-12, 0.42, 30), (1 / 3e9, 0.57, 30)])
    rises, duties = dcc.cycle_duties(time, value, VDD)
    first_end = 100e-12 + 30 * 250e-12
    last, previous = dcc.window(rises, duties, 100e-12, first_end)
    assert last == pytest.approx(0.42, abs=2e-4)
    assert previous == pytest.approx(0.42, abs=2e-4)
    last, _ = dcc.window(rises, duties, first_end, first_end + 30 / 3e9)
    assert last == pytest.approx(0.57, abs=2e-4)


def test_window_of_an_inverted_clock_reads_the_other_phase():
    time, value, _ = clock([(250e-12, 0.42, 30)])
    rises, duties = dcc.cycle_duties(time, VDD - value, VDD)
    last, _ = dcc.window(rises, duties, 0, 100e-12 + 30 * 250e-12)
    assert last == pytest.approx(0.58, abs=2e-4)


def test_window_sees_the_settling_between_its_halves():
    pieces = [(250e-12, 0.45, 9), (250e-12, 0.48, 9)]
    time, value, _ = clock(pieces)
    rises, duties = dcc.cycle_duties(time, value, VDD)
    last, previous = dcc.window(rises, duties, 0, 100e-12 + 18 * 250e-12)
    assert (last, previous) == pytest.approx((0.48, 0.45), abs=2e-4)


def test_window_needs_enough_cycles():
    time, value, _ = clock([(250e-12, 0.5, 12)])
    rises, duties = dcc.cycle_duties(time, value, VDD)
    with pytest.raises(dcc.BenchError):
        dcc.window(rises, duties, 0, 1e-6)


def test_a_flat_output_fails():
    time = np.linspace(0, 5e-9, 1000)
    with pytest.raises(dcc.BenchError):
        dcc.cycle_duties(time, np.zeros_like(time), VDD)


# gate

def test_a_clean_gated_clock_has_no_runts():
    time, value, rises = clock([(1 / 3e9, 0.5, 10)])
    value[(time > rises[4] - 10e-12) & (time < rises[8] - 10e-12)] = 0.0
    period = 1 / 3e9
    assert dcc.runts(time, value, VDD, period, 0, time[-1]) == 0
    kept = np.append(rises[:4], rises[8:])
    assert dcc.pulses_between(kept, rises[4], rises[8]) == 0
    assert dcc.pulses_between(kept, rises[2] - 1e-12, rises[9]) == 3


def test_a_short_pulse_and_a_short_gap_are_runts():
    period = 1 / 3e9
    time = np.linspace(0, 2e-9, 4001)
    short = (time > 1e-9) & (time < 1e-9 + 0.2 * period)
    assert dcc.runts(time, np.where(short, VDD, 0.0), VDD, period, 0, time[-1]) == 1
    gap = (time > 100e-12 + 2.2 * period) & (time < 100e-12 + 2.3 * period)
    assert dcc.runts(time, np.where(gap, 0.0, VDD), VDD, period, 0, time[-1]) == 1


@pytest.mark.parametrize("low_first", [True, False])
def test_a_partial_swing_is_a_runt_from_either_rail(low_first):
    time = np.linspace(0, 2e-9, 4001)
    bump = 0.45 * VDD * np.exp(-((time - 1e-9) / 50e-12) ** 2)
    value = bump if low_first else VDD - bump
    assert dcc.runts(time, value, VDD, 250e-12, 0, time[-1]) == 1


def test_runts_need_samples():
    time, value, _ = clock([(250e-12, 0.5, 4)])
    with pytest.raises(dcc.BenchError):
        dcc.runts(time, value, VDD, 250e-12, 5e-9, 6e-9)


# bandwidth

@pytest.mark.parametrize("tau", [0.4e-9, 0.8e-9])
def test_decay_time_of_an_exponential(tau):
    times = np.arange(0, 8e-9, 250e-12)
    errors = 12.0 * np.exp(-times / tau)
    assert dcc.decay_time(times, errors) == pytest.approx(tau, rel=0.01)
    assert dcc.decay_time(times, -errors) == pytest.approx(tau, rel=0.01)


def test_decay_time_stops_at_the_first_overshoot():
    times = np.arange(0, 6e-9, 250e-12)
    errors = 4.0 * np.exp(-times / 1e-9)
    errors[times > 2e-9] *= -20
    assert dcc.decay_time(times, errors) == pytest.approx(1e-9, rel=0.01)


def test_decay_time_of_a_step_that_lands_in_the_noise_is_an_upper_bound():
    times = np.arange(6) * 250e-12
    errors = np.array([9.0, 0.03, 0.05, -0.02, 0.04, 0.01])
    assert dcc.decay_time(times, errors) == pytest.approx(250e-12 / np.log(90), rel=1e-6)


def test_decay_time_of_a_step_that_settles_in_one_cycle_is_an_upper_bound():
    times = np.arange(6) * 250e-12
    errors = np.array([12.0, 0.3, 0.4, 0.35, 0.38, 0.36])
    assert dcc.decay_time(times, errors) == pytest.approx(250e-12 / np.log(40), rel=1e-6)


def test_decay_time_of_a_single_cycle_step_is_short():
    times = np.arange(10) * 250e-12
    errors = np.array([15.0, 3.0, 0.05, 0.0, 0.01, 0.0, 0.0, 0.0, 0.0, 0.0])
    assert dcc.decay_time(times, errors) < 0.1e-9


@pytest.mark.parametrize("errors", [np.full(8, 9.0), np.array([3.0, 3.5, 4.0, 4.5]), np.array([0.05, 0.02, 0.01]),
                                    np.array([12.0, 3.0, 3.5, 4.0]), np.array([1.0, np.nan, 0.5])])
def test_decay_time_rejects_what_does_not_decay(errors):
    with pytest.raises(dcc.BenchError):
        dcc.decay_time(np.arange(errors.size) * 1e-10, errors)


def test_decay_time_of_a_step_that_overshoots_uses_the_cycle_before():
    times = np.arange(6) * 250e-12
    errors = np.array([6.4, 0.75, -0.71, 0.12, 0.01, 0.0])
    assert dcc.decay_time(times, errors) == pytest.approx(250e-12 / np.log(6.4 / 0.75), rel=1e-6)


def test_decay_time_of_a_ringing_step_is_bounded_by_its_first_cycle():
    times = np.arange(8) * 1 / 3e9
    errors = np.array([15.21, 4.06, -1.07, -1.02, 0.09, 0.19, 0.01, -0.03])
    assert dcc.decay_time(times, errors) == pytest.approx((1 / 3e9) / np.log(15.21 / 4.06), rel=1e-6)


def test_decay_time_of_a_step_that_overshoots_past_its_first_band_cycle():
    times = np.arange(12) * 1 / 3e9
    errors = np.array([16.05, 6.09, 0.63, -0.83, -0.34, 0.04, 0.06, 0.01, -0.01, -0.01, 0.0, 0.0])
    assert dcc.decay_time(times, errors) == pytest.approx((1 / 3e9) / np.log(6.09 / 0.63), rel=1e-6)


def test_overshoot_is_the_largest_error_of_the_other_sign():
    assert dcc.overshoot([14.0, -0.25, -1.17, 0.2]) == pytest.approx(1.17 / 14 * 100)
    assert dcc.overshoot([-7.0, -1.0, 0.7, 0.1]) == pytest.approx(10.0)
    assert dcc.overshoot([5.0, 1.0, 0.2]) == 0.0
    with pytest.raises(dcc.BenchError):
        dcc.overshoot([])


def test_power_is_current_from_the_supply_times_vdd():
    time = np.linspace(0, 1e-9, 101)
    assert dcc.mean_power(time, np.full(101, -40e-6), VDD, 0, 1e-9) == pytest.approx(28e-6)


# waveform files

def test_a_file_without_the_spine_current_fails():
    data = spice.read_wrdata(CASES / "dcc_no_spine_current.txt")
    bounds, _, _ = dcc.schedule()
    with pytest.raises(dcc.BenchError):
        dcc.analyse(data, VDD, bounds, dcc.enable_times(bounds, 1))


def test_a_garbled_file_fails():
    with pytest.raises(ValueError):
        spice.read_wrdata(CASES / "dcc_garbled.txt")
