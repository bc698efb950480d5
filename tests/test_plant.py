import math
from dataclasses import replace

import numpy as np
import pytest

from model.plant import Controls, Parameters, Plant

NOMINAL = Parameters()


def plant_off_by(factor, ratio=16, **changes):
    """A plant whose ring at the ideal band and vmid runs with factor times the target period."""
    params = replace(NOMINAL, **changes)
    band = params.ideal_band(ratio)
    f_fast = params.f_fast * params.band_period(band) * ratio / params.t_ref / factor
    return Plant(replace(params, f_fast=f_fast)), band


def restart(plant, controls, release_early=False):
    """The sequencer's restart: hold, then the launch with pfd_rst released at the next falling ref_clk."""
    held = replace(controls, hold=1, pfd_rst=1, div_rst_n=0, cp_en=0)
    plant.step(held)
    plant.step(replace(held, hold=0))
    launched = replace(held, hold=0, div_rst_n=1)
    plant.step(replace(launched, pfd_rst=0) if release_early else launched, replace(launched, pfd_rst=0))
    return replace(launched, pfd_rst=0)


def run(plant, controls, cycles, cp_delay=None):
    readings = []
    for cycle in range(cycles):
        pump = int(cp_delay is not None and cycle >= cp_delay)
        readings.append(plant.step(replace(controls, cp_en=pump)))
    return readings


def natural_errors(plant, controls, cycles):
    errors = []
    for cycle in range(cycles):
        plant.step(replace(controls, cp_en=1))
        errors.append(16 * plant.natural_period() - NOMINAL.t_ref)
    return np.array(errors)


def bits(readings, name):
    return "".join(str(getattr(reading, name)) for reading in readings)


@pytest.mark.parametrize("n16, ratio", [(1, 16), (0, 12)])
def test_free_ring_gives_one_fbg_edge_for_every_n_periods(n16, ratio):
    plant, band = plant_off_by(1.2, ratio)
    controls = restart(plant, Controls(band=band, n16=n16))
    run(plant, controls, 40)
    period = plant.natural_period()
    intervals = np.diff(plant.fbg_edges)
    assert len(plant.fbg_edges) == pytest.approx(40 * NOMINAL.t_ref / (ratio * period), abs=1.5)
    assert np.allclose(intervals, ratio * period, rtol=1e-9)
    assert plant.fbg_edges[0] - plant.launches[0].time == pytest.approx(ratio * period + NOMINAL.fbg_delay, rel=1e-9)


# with C2 the pump charge reaches vctrl through R2, so the loop runs a little faster than (C1 + C2) alone gives
@pytest.mark.parametrize("c2, tolerance", [(1e-16, 0.03), (0.1e-12, 0.1)])
@pytest.mark.parametrize("factor", [1.01, 1 / 1.01])
def test_loop_settles_with_its_time_constant(c2, tolerance, factor):
    plant, band = plant_off_by(factor, c2=c2)
    controls = restart(plant, Controls(band=band, inj_en=1, lf_preset=0))
    errors = natural_errors(plant, controls, 60)
    errors = np.abs(errors[10:50])
    slope = np.polyfit(np.arange(errors.size), np.log(errors), 1)[0]
    gain = NOMINAL.t_ref * NOMINAL.kvco_f * NOMINAL.icp / (NOMINAL.c1 + c2)
    assert -1 / slope == pytest.approx(-1 / math.log(1 - gain), rel=tolerance)
    assert abs(plant.phase_error) < 1e-12
    assert plant.locked


def test_time_constant_follows_c1_alone_when_c2_vanishes():
    plant, band = plant_off_by(1.01, c2=1e-16)
    controls = restart(plant, Controls(band=band, inj_en=1, lf_preset=0))
    errors = natural_errors(plant, controls, 40)
    ratio = errors[21] / errors[20]
    assert 1 - ratio == pytest.approx(NOMINAL.t_ref * NOMINAL.icp * NOMINAL.kvco_f / NOMINAL.c1, rel=0.05)


@pytest.mark.parametrize("factor, up, dn", [(1.01, 1, 0), (1 / 1.01, 0, 1), (1.0001, 0, 0), (1 / 1.0001, 0, 0)])
def test_error_bits_with_injection_have_the_right_sign(factor, up, dn):
    plant, band = plant_off_by(factor)
    controls = restart(plant, Controls(band=band, inj_en=1, lf_preset=0))
    readings = run(plant, controls, 6)
    assert bits(readings, "err_up") == str(up) * 6
    assert bits(readings, "err_dn") == str(dn) * 6
    assert plant.injections >= 5


@pytest.mark.parametrize("factor, name", [(1.2, "err_up"), (1 / 1.2, "err_dn"), (1.002, "err_up"), (1 / 1.002, "err_dn")])
def test_free_ring_reads_its_frequency_error(factor, name):
    plant, band = plant_off_by(factor)
    controls = restart(plant, Controls(band=band))
    readings = run(plant, controls, 16)
    other = "err_dn" if name == "err_up" else "err_up"
    assert bits(readings, name).count("1") >= 12
    assert bits(readings, other).count("1") == 0


def test_fifteen_against_sixteen_clears_the_last_reading():
    plant, band = plant_off_by(16 / 15)
    controls = restart(plant, Controls(band=band))
    readings = run(plant, controls, 16)
    assert bits(readings, "err_up") == "1" * 15 + "0"


def test_launch_edge_without_partner_reads_a_fast_ring_as_slow():
    released_late, band = plant_off_by(1 / 1.05)
    controls = restart(released_late, Controls(band=band))
    assert bits(run(released_late, controls, 8), "err_dn") == "1" * 8
    assert released_late.launches[0].pfd_rst_at_ref == 1
    assert released_late.launches[0].pfd_rst_at_fbg == 0

    released_early, band = plant_off_by(1 / 1.05)
    controls = restart(released_early, Controls(band=band), release_early=True)
    readings = run(released_early, controls, 8)
    assert bits(readings, "err_up") == "1" * 8
    assert bits(readings, "err_dn") == "0" * 8
    assert released_early.launches[0].pfd_rst_at_ref == 0


def test_lost_fbg_edge_latches_the_pfd_until_it_is_cleared():
    plant, band = plant_off_by(1 / 1.05)
    controls = restart(plant, Controls(band=band, inj_en=1, lf_preset=0))
    assert bits(run(plant, controls, 4), "err_dn") == "1111"
    plant.lose_fbg()
    readings = run(plant, controls, 10)
    assert bits(readings, "err_up")[-8:] == "1" * 8
    assert bits(readings, "err_dn")[-8:] == "0" * 8

    plant.step(controls, replace(controls, pfd_rst=1))
    plant.step(replace(controls, pfd_rst=1), controls)
    readings = run(plant, controls, 10)
    assert bits(readings, "err_up")[-8:] == "0" * 8
    assert bits(readings, "err_dn")[-8:] == "1" * 8


def test_lost_fbg_edge_in_lock_kicks_vctrl_for_one_cycle():
    plant, band = plant_off_by(1.0)
    controls = restart(plant, Controls(band=band, inj_en=1, lf_preset=0))
    run(plant, controls, 20, cp_delay=0)
    before = plant.vctrl
    plant.lose_fbg()
    plant.step(replace(controls, cp_en=1))
    plant.step(replace(controls, cp_en=1))
    kick = NOMINAL.icp * NOMINAL.t_ref / (NOMINAL.c1 + NOMINAL.c2)
    assert plant.vctrl - before == pytest.approx(kick, rel=0.3)
    readings = run(plant, controls, 80, cp_delay=0)
    assert "1" in bits(readings, "err_dn")
    assert bits(readings, "err_dn")[-16:] == "0" * 16
    assert plant.locked


@pytest.mark.parametrize("trim", [10, 50])
def test_trim_moves_the_lock_point_by_its_step(trim):
    plant, band = plant_off_by(1.0)
    controls = restart(plant, Controls(band=band, trim=trim, inj_en=1, lf_preset=0))
    run(plant, controls, 150, cp_delay=0)
    expected = NOMINAL.trim_lsb * (trim - 32) + NOMINAL.pdd_delay - NOMINAL.fbg_delay
    assert plant.offset == pytest.approx(expected, abs=0.05e-12)
    assert plant.inj_early == int(expected > 0)


@pytest.mark.parametrize("detector_offset, early", [(3e-12, 1), (-3e-12, 0)])
def test_trim_detector_offset_moves_its_decision(detector_offset, early):
    plant, band = plant_off_by(1.0, bbpd_offset=detector_offset)
    controls = restart(plant, Controls(band=band, inj_en=1, lf_preset=0))
    readings = run(plant, controls, 150, cp_delay=0)
    assert abs(plant.offset) < 0.1e-12
    assert bits(readings, "inj_early")[-10:] == str(early) * 10


def test_ideal_trim_balances_the_offset():
    params = replace(NOMINAL, pdd_delay=NOMINAL.fbg_delay + 6e-12)
    trim = params.ideal_trim()
    assert params.balance_offset(trim) <= 0 < params.balance_offset(trim + 1)
    assert trim == 32 - 10


def test_preset_and_idle_pump_hold_vctrl():
    plant, band = plant_off_by(1.01)
    controls = restart(plant, Controls(band=band, inj_en=1, lf_preset=1))
    run(plant, controls, 10, cp_delay=0)
    assert plant.vctrl == NOMINAL.vmid
    idle = replace(controls, lf_preset=0)
    run(plant, idle, 10)
    assert plant.vctrl == pytest.approx(NOMINAL.vmid, abs=1e-12)
    run(plant, idle, 10, cp_delay=0)
    assert plant.vctrl > NOMINAL.vmid + 0.005


def test_band_bank_covers_both_targets_in_small_steps():
    periods = np.array([NOMINAL.band_period(band) for band in range(128)])
    steps = periods[1:] / periods[:-1] - 1
    assert steps.max() <= 0.013
    assert np.all(steps > 0)
    for ratio in (12, 16):
        band = NOMINAL.ideal_band(ratio)
        assert 2 <= band <= 125
        assert NOMINAL.band_period(band) <= NOMINAL.t_ref / ratio < NOMINAL.band_period(band + 1)


def test_kvco_over_f_at_the_lock_point():
    band = NOMINAL.ideal_band(16)
    period = NOMINAL.natural_period
    slope = (1 / period(band, 0.36) - 1 / period(band, 0.34)) / 0.02
    assert slope * period(band, 0.35) == pytest.approx(0.5, rel=0.01)


def test_period_noise_is_drawn_once_per_ring_cycle():
    draws = []

    def noise():
        draws.append(1)
        return 0.0

    params = replace(NOMINAL)
    plant = Plant(params, period_noise=noise)
    band = params.ideal_band(16)
    controls = restart(plant, Controls(band=band))
    run(plant, controls, 10)
    edges = 1 + int((10 * params.t_ref + params.t_ref - params.logic_delay) / plant.natural_period())
    assert abs(len(draws) - edges) <= 1


def test_n16_change_while_the_divider_runs_is_recorded():
    plant, band = plant_off_by(1.0)
    controls = restart(plant, Controls(band=band))
    run(plant, controls, 2)
    plant.step(replace(controls, n16=0))
    assert plant.violations


@pytest.mark.parametrize("changes", [{"band": 128}, {"band": -1}, {"trim": 64}, {"hold": 2}, {"band": 3.5}])
def test_garbled_controls_fail(changes):
    with pytest.raises(ValueError):
        Controls(**changes)


@pytest.mark.parametrize("changes", [{"c1": -0.5e-12}, {"icp": float("nan")}, {"band_weights": (1, 2, 4)},
                                     {"logic_delay": 3e-9}, {"pdd_delay": float("inf")}])
def test_garbled_parameters_fail(changes):
    with pytest.raises(ValueError):
        replace(NOMINAL, **changes)


# pump charge from the pfd and pump measured together

def linear_table(icp=NOMINAL.icp, offset_charge=0.0, offsets=(-30, -20, -10, -5, -2, 0, 2, 5, 10, 20, 30)):
    return tuple((value * 1e-12, icp * value * 1e-12 + offset_charge) for value in offsets)


def locked_phase_error(params, cycles=200):
    plant, band = plant_off_by(1.0, **params)
    controls = restart(plant, Controls(band=band, inj_en=1, lf_preset=0))
    run(plant, controls, cycles, cp_delay=0)
    return plant


def test_linear_table_reproduces_the_currents_exactly():
    plain, band = plant_off_by(1.01)
    tabled, _ = plant_off_by(1.01, charge_table=linear_table())
    errors = [natural_errors(plant, restart(plant, Controls(band=band, inj_en=1, lf_preset=0)), 60)
              for plant in (plain, tabled)]
    assert errors[1] == pytest.approx(errors[0], abs=1e-18)
    assert tabled.vctrl == pytest.approx(plain.vctrl, abs=1e-12)


@pytest.mark.parametrize("offset_charge", [0.13e-15, -0.05e-15])
def test_offset_charge_moves_the_balance_by_its_time(offset_charge):
    plant = locked_phase_error({"charge_table": linear_table(offset_charge=offset_charge)})
    assert plant.phase_error == pytest.approx(-offset_charge / NOMINAL.icp, abs=0.05e-12)
    assert plant.params.charge_balance() == pytest.approx(-offset_charge / NOMINAL.icp, rel=1e-9)
    plain = locked_phase_error({})
    assert abs(plain.phase_error) < 0.05e-12


def test_table_slope_sets_the_loop_gain():
    plant, band = plant_off_by(1.01, c2=1e-16, charge_table=linear_table(icp=2 * NOMINAL.icp))
    controls = restart(plant, Controls(band=band, inj_en=1, lf_preset=0))
    errors = natural_errors(plant, controls, 40)
    ratio = errors[11] / errors[10]
    assert 1 - ratio == pytest.approx(2 * NOMINAL.t_ref * NOMINAL.icp * NOMINAL.kvco_f / NOMINAL.c1, rel=0.05)


def test_pump_charge_interpolates_and_runs_on_at_the_end_slopes():
    table = ((-10e-12, -300e-18), (0.0, 100e-18), (5e-12, 150e-18), (10e-12, 350e-18))
    params = replace(NOMINAL, charge_table=table)
    assert params.pump_charge(-5e-12) == pytest.approx(-100e-18)
    assert params.pump_charge(2e-12) == pytest.approx(120e-18)
    assert params.pump_charge(-20e-12) == pytest.approx(-700e-18)
    assert params.pump_charge(20e-12) == pytest.approx(750e-18)
    assert params.charge_balance() == pytest.approx(-2.5e-12)
    high = replace(NOMINAL, charge_table=((-10e-12, 50e-18), (0.0, 60e-18), (10e-12, 260e-18)))
    assert high.charge_balance() == pytest.approx(-60e-12)
    low = replace(NOMINAL, charge_table=((-10e-12, -500e-18), (0.0, -300e-18), (10e-12, -100e-18)))
    assert low.charge_balance() == pytest.approx(15e-12)


def test_table_read_back_from_json_becomes_tuples():
    rows = [[-10e-12, -0.2e-15], [0.0, 0.0], [10e-12, 0.2e-15]]
    params = replace(NOMINAL, charge_table=rows)
    assert params.charge_table == ((-10e-12, -0.2e-15), (0.0, 0.0), (10e-12, 0.2e-15))
    assert hash(params)


@pytest.mark.parametrize("table", [
    ((-10e-12, 0.1e-15), (0.0, -0.1e-15), (10e-12, 0.2e-15)),
    ((-10e-12, -0.2e-15), (0.0, 0.1e-15), (10e-12, 0.0)),
    ((-10e-12, -0.2e-15), (0.0, 0.1e-15), (10e-12, float("nan"))),
    ((-10e-12, -0.2e-15), (10e-12, 0.2e-15)),
    ((0.0, 0.0), (5e-12, 0.1e-15), (10e-12, 0.2e-15)),
    ((-10e-12, -0.2e-15), (10e-12, 0.2e-15), (0.0, 0.0)),
    ((-10e-12, -0.2e-15), (0.0, "none"), (10e-12, 0.2e-15)),
    ((-10e-12, -0.2e-15, 1), (0.0, 0.0, 1), (10e-12, 0.2e-15, 1)),
    ((-10e-12, -0.2e-15), (-5e-12, -0.2e-15), (0.0, 0.0), (10e-12, 0.2e-15)),
])
def test_garbled_or_falling_tables_fail(table):
    with pytest.raises(ValueError):
        replace(NOMINAL, charge_table=table)


@pytest.mark.parametrize("offset_charge, codes", [(0.12e-15, 9), (-0.05e-15, -4)])
def test_ideal_trim_takes_up_the_charge_balance(offset_charge, codes):
    params = replace(NOMINAL, charge_table=linear_table(offset_charge=offset_charge))
    trim = params.ideal_trim()
    assert trim - NOMINAL.ideal_trim() == codes
    plant, band = plant_off_by(1.0, charge_table=params.charge_table)
    controls = restart(plant, Controls(band=band, trim=trim, inj_en=1, lf_preset=0))
    run(plant, controls, 200, cp_delay=0)
    assert plant.offset == pytest.approx(params.balance_offset(trim), abs=0.05e-12)
    assert -NOMINAL.trim_lsb < plant.offset <= 0
