import math
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from bulrush import logic
from model.plant import Controls, Parameters, Plant

CASES = Path(__file__).resolve().parent.parent / "cases"
NOMINAL = Parameters()


def test_results_mark_failures_and_skips():
    outcome = logic.read_results(CASES / "logic_results.xml", ["lock_x16", "cal_fail_slow", "clk_force"])
    assert outcome == {"lock_x16": True, "cal_fail_slow": False, "clk_force": False, "reset_test": True}


def test_results_missing_a_case_fail():
    with pytest.raises(logic.LogicBenchError, match="no result for lock_x12"):
        logic.read_results(CASES / "logic_results.xml", ["lock_x16", "lock_x12"])


@pytest.mark.parametrize("name", ["logic_results_garbled.xml", "no_such_file.xml"])
def test_garbled_or_missing_results_fail(name):
    with pytest.raises(logic.LogicBenchError):
        logic.read_results(CASES / name, ["lock_x16"])


def test_case_lines_are_read_by_name():
    lines = logic.read_lines(CASES / "logic_cases.jsonl")
    assert lines["cal_fail_slow"]["passed"] is False
    assert lines["reset"]["unknown_outputs"] == 3


def test_garbled_case_line_fails():
    with pytest.raises(logic.LogicBenchError, match="garbled"):
        logic.read_lines(CASES / "logic_cases_garbled.jsonl")


def test_missing_simulator_fails_the_bench(monkeypatch, tmp_path, capsys):
    which = shutil.which
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "iverilog" else which(tool))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1
    assert "missing tool: iverilog" in capsys.readouterr().err


def test_broken_rtl_fails_the_build(monkeypatch, tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    shutil.copy(CASES / "logic_broken.sv", rtl / "bc_ctrl.sv")
    monkeypatch.setattr(logic, "RTL", rtl)
    with pytest.raises(logic.LogicBenchError, match="Icarus build failed"):
        logic.simulate(tmp_path / "run", ["lock_x16"], {})


def test_relock_from_the_preset_band_is_the_lock_count(tmp_path):
    # from the ideal band at vmid the error bits stay clear, so lock is 64 readings after the launch
    time = logic.relock_us(NOMINAL, folder=tmp_path)
    cycles = time / (NOMINAL.t_ref * 1e6)
    assert 64 + 3 <= cycles <= 64 + 12


def test_relock_after_a_step_takes_longer(tmp_path):
    preset = logic.relock_us(NOMINAL, folder=tmp_path / "preset")
    stepped = logic.relock_us(NOMINAL, after=replace(NOMINAL, f_fast=NOMINAL.f_fast * 0.98), folder=tmp_path / "step")
    assert preset < stepped < 2.0


def test_relock_out_of_reach_is_infinite(tmp_path):
    band = NOMINAL.ideal_band(16) + 40
    assert math.isinf(logic.relock_us(NOMINAL, band=band, max_cycles=300, folder=tmp_path))


def test_relock_rejects_a_ratio():
    with pytest.raises(ValueError):
        logic.relock_us(NOMINAL, ratio=14)


def twelve_ps_off(params):
    """The same plant with f_fast set so that the preset band at vmid leaves the natural edge 12 ps early:
    inside the 20 ps error window, beyond the lock row's 5 ps."""
    band = params.ideal_band(16)
    load = sum(weight for bit, weight in enumerate(params.band_weights) if band >> bit & 1)
    shifted = replace(params, f_fast=(1 + params.band_step * load) * 16 / (params.t_ref - 12e-12))
    assert shifted.ideal_band(16) == band
    assert 16 * shifted.band_period(band) - shifted.t_ref == pytest.approx(-12e-12, abs=1e-15)
    return shifted


def test_relock_with_the_pump_cut_never_ends_from_twelve_ps_off(tmp_path):
    start = twelve_ps_off(NOMINAL)
    assert logic.relock_us(start, folder=tmp_path / "nominal") < 2.0
    cut = replace(start, icp=start.icp / 1000)
    assert math.isinf(logic.relock_us(cut, max_cycles=600, folder=tmp_path / "cut"))


def test_relock_at_half_the_pump_current_takes_longer_from_the_worst_start(tmp_path):
    nominal, _ = logic.worst_relock_us(NOMINAL, folder=tmp_path / "nominal")
    half, _ = logic.worst_relock_us(replace(NOMINAL, icp=NOMINAL.icp / 2), folder=tmp_path / "half")
    assert nominal < half


def test_relock_starts_are_a_band_step_either_side_and_a_frequency_step_either_way():
    starts = {name: (band, after) for name, band, after in logic.relock_starts(NOMINAL)}
    ideal = NOMINAL.ideal_band(16)
    assert starts["band_slow"] == (ideal + 1, None)
    assert starts["band_fast"] == (ideal - 1, None)
    assert starts["step_slow"][1].f_fast == pytest.approx(NOMINAL.f_fast * 0.97)
    assert starts["step_fast"][1].f_fast == pytest.approx(NOMINAL.f_fast * 1.03)


def test_relock_starts_need_a_band_that_reaches_the_target():
    with pytest.raises(ValueError):
        logic.relock_starts(replace(NOMINAL, f_fast=1e9))


# range flags and the end of the fine range

def test_range_flags_switch_at_their_fractions_of_vdd():
    assert NOMINAL.range_flags(0.47) == (1, 0)
    assert NOMINAL.range_flags(0.455) == (0, 0)
    assert NOMINAL.range_flags(0.35) == (0, 0)
    assert NOMINAL.range_flags(0.25) == (0, 0)
    assert NOMINAL.range_flags(0.24) == (0, 1)


def test_range_flags_follow_the_supply():
    low_supply = replace(NOMINAL, vdd=0.665)
    assert low_supply.range_flags(0.445) == (1, 0)
    assert NOMINAL.range_flags(0.445) == (0, 0)
    assert low_supply.range_flags(0.235) == (0, 0)
    assert NOMINAL.range_flags(0.235) == (0, 1)


def test_ring_period_holds_beyond_the_fine_range():
    band, vmid = 33, NOMINAL.vmid
    end = NOMINAL.natural_period(band, vmid + 0.14)
    assert NOMINAL.natural_period(band, vmid + 0.30) == end
    assert NOMINAL.natural_period(band, vmid - 0.30) == NOMINAL.natural_period(band, vmid - 0.14)
    assert NOMINAL.natural_period(band, vmid + 0.10) / NOMINAL.band_period(band) == pytest.approx(math.exp(-0.05))
    assert end / NOMINAL.band_period(band) == pytest.approx(math.exp(-0.07))


@pytest.mark.parametrize("fields", [{"flag_high": 0.4}, {"flag_high": 1.2}, {"flag_low": 0.6}, {"flag_low": 0.0},
                                    {"fine_span": 0.0}, {"fine_span": -0.1}])
def test_bad_range_parameters_fail(fields):
    with pytest.raises(ValueError):
        replace(NOMINAL, **fields)


def test_plant_readings_carry_the_flags():
    plant = Plant(NOMINAL)
    plant.step(Controls(lf_preset=0))
    plant.v1 = plant.v2 = 0.50
    readings = plant.step(Controls(lf_preset=0))
    assert (readings.vctrl_high, readings.vctrl_low) == (1, 0)
    plant.v1 = plant.v2 = 0.20
    readings = plant.step(Controls(lf_preset=0))
    assert (readings.vctrl_high, readings.vctrl_low) == (0, 1)
