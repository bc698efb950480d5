from pathlib import Path

import numpy as np
import pytest

from bulrush import bbpd, spice

PS = 1e-12
VDD = 0.7
STEP = 0.25 * PS
CASES = Path(__file__).parent / "cases"


# flip of inj_early

@pytest.mark.parametrize("remainder", [0.7 * PS, -1.3 * PS])
def test_flip_brackets_a_known_remainder(remainder):
    offsets = np.arange(-3, 3.01, 0.25) * PS
    below, above = bbpd.flip(offsets, (offsets > remainder).astype(int))
    assert below < remainder < above
    assert above - below == pytest.approx(0.25 * PS)
    assert (below + above) / 2 == pytest.approx(remainder, abs=0.13 * PS)


def test_flip_ignores_the_order_of_the_injections():
    offsets = np.array([2, -1, 0.5, -3, 1, 0, -2]) * PS
    readings = (offsets > 0.2 * PS).astype(int)
    assert bbpd.flip(offsets, readings) == pytest.approx((0.0, 0.5 * PS))
    assert bbpd.flip(offsets[::-1], readings[::-1]) == pytest.approx((0.0, 0.5 * PS))


def test_flip_outside_the_sweep_says_which_side():
    offsets = np.arange(-2, 3) * PS
    with pytest.raises(bbpd.FlipOutside) as low:
        bbpd.flip(offsets, np.ones(5, dtype=int))
    assert low.value.side == -1
    with pytest.raises(bbpd.FlipOutside) as high:
        bbpd.flip(offsets, np.zeros(5, dtype=int))
    assert high.value.side == 1


@pytest.mark.parametrize("offsets, readings, message", [
    ([-1, 0, 1, 2], [0, 1, 0, 1], "monotonic"),
    ([-1, 0, 1, 2], [1, 1, 0, 0], "monotonic"),
    ([-1, 0, 1], [0, 2, 1], "0 or 1"),
    ([-1, np.nan, 1], [0, 0, 1], "NaN"),
    ([-1, 0, 1], [0, 1], "shapes"),
    ([0], [1], "shapes"),
])
def test_flip_rejects_garbled_readings(offsets, readings, message):
    with pytest.raises(ValueError, match=message):
        bbpd.flip(np.array(offsets) * PS, np.array(readings))


@pytest.mark.parametrize("volts, bit", [(0.69, 1), (0.6, 1), (0.01, 0), (0.1, 0)])
def test_reading_of_settled_levels(volts, bit):
    assert bbpd.reading(volts, VDD, "case") == bit


@pytest.mark.parametrize("volts", [0.3, 0.5, 0.2])
def test_reading_refuses_an_unsettled_level(volts):
    with pytest.raises(ValueError, match="neither"):
        bbpd.reading(volts, VDD, "case")


# a sweep as the deck writes it

def pulses(time, rises, width):
    value = np.zeros_like(time)
    for rise in rises:
        value = np.maximum(value, np.clip((time - rise) / (4 * PS) + 0.5, 0, 1) * np.clip((rise + width - time) / (4 * PS) + 0.5, 0, 1))
    return VDD * value


def sweep_data(offsets, remainder, phase=80 * PS, nat_error=0.0, swap=False):
    """p0, nat and inj_early of a run: free cycles, then one injection a cycle, each offset early of the natural edge."""
    setting = bbpd.Setting(VDD, Path("."), 0.01, every=1, phase=phase)
    cycles = bbpd.injection_cycles(setting, len(offsets))
    stop = phase + (cycles[-1] + 1 + bbpd.CLOSE) * bbpd.PERIOD
    time = np.arange(0, stop, STEP)
    natural = [phase + k * bbpd.PERIOD for k in range(cycles[-1] + 2)]
    injected = {cycle: offset for cycle, offset in zip(cycles, offsets)}
    p0_rises = [edge - injected.get(k, 0.0) for k, edge in enumerate(natural)]
    nat_rises = [edge + nat_error for edge in natural]
    early = np.zeros_like(time)
    for cycle, offset in zip(cycles, offsets):
        decided = phase + (cycle + bbpd.CLOSE) * bbpd.PERIOD
        early = np.where(time >= decided, VDD * float(offset > remainder), early)
    p0, nat = pulses(time, p0_rises, bbpd.PERIOD / 2), pulses(time, nat_rises, bbpd.PERIOD / 2)
    if swap:
        p0, nat = nat, p0
    return setting, {"time": time, "v(p0)": p0, "v(nat)": nat, "v(inj_early)": early}


@pytest.mark.parametrize("remainder", [0.6 * PS, -0.9 * PS])
def test_analyse_recovers_offsets_and_readings(remainder):
    offsets = np.arange(-2, 2.01, 0.5) * PS
    setting, data = sweep_data(offsets, remainder, nat_error=-0.4 * PS)
    result = bbpd.analyse(data, setting, len(offsets))
    np.testing.assert_allclose(result.offsets, offsets, atol=0.01 * PS)
    np.testing.assert_array_equal(result.readings, (offsets > remainder).astype(int))
    assert result.nat_free == pytest.approx(-0.4 * PS, abs=0.01 * PS)
    np.testing.assert_allclose(result.nat_injected, -0.4 * PS, atol=0.01 * PS)
    below, above = bbpd.flip(result.offsets, result.readings)
    assert below < remainder < above


def test_analyse_with_p0_and_nat_swapped_reads_other_offsets():
    offsets = np.array([1.5, 2.0]) * PS
    setting, data = sweep_data(offsets, 0.0, swap=True)
    result = bbpd.analyse(data, setting, len(offsets))
    np.testing.assert_allclose(result.nat_injected, -offsets, atol=0.01 * PS)
    np.testing.assert_allclose(result.offsets, 0.0, atol=0.01 * PS)


def test_analyse_needs_every_column():
    setting, data = sweep_data(np.array([0.0, 1.0]) * PS, 0.0)
    del data["v(inj_early)"]
    with pytest.raises(ValueError, match="inj_early"):
        bbpd.analyse(data, setting, 2)


def test_analyse_fails_on_a_missing_injected_edge():
    offsets = np.array([0.0, 1.0, 2.0]) * PS
    setting, data = sweep_data(offsets, 0.0)
    cut = data["time"] > setting.phase + (bbpd.injection_cycles(setting, 3)[-1] - 0.4) * bbpd.PERIOD
    data["v(p0)"] = np.where(cut, 0.0, data["v(p0)"])
    with pytest.raises(ValueError, match="injection 2"):
        bbpd.analyse(data, setting, 3)


def test_analyse_fails_when_the_run_ends_before_the_last_reading():
    offsets = np.array([0.0, 1.0]) * PS
    setting, data = sweep_data(offsets, 0.0)
    keep = data["time"] < setting.phase + (bbpd.injection_cycles(setting, 2)[-1] + 0.45) * bbpd.PERIOD
    data = {name: values[keep] for name, values in data.items()}
    with pytest.raises(ValueError, match="ends before"):
        bbpd.analyse(data, setting, 2)


def test_free_cycles_must_be_one_period_apart():
    rises = np.array([80, 330, 580.5]) * PS
    with pytest.raises(ValueError, match="settled"):
        bbpd.free_phase(rises, [1, 2], 80 * PS)
    assert bbpd.free_phase(np.array([80, 330, 580]) * PS, [1, 2], 80 * PS) == pytest.approx(80 * PS)


def test_garbled_wrdata_file_fails():
    with pytest.raises(ValueError):
        spice.read_wrdata(CASES / "bbpd_garbled.txt")


# mismatch

def test_every_transistor_of_the_compared_cells_gets_its_own_shift():
    source = (CASES / "bbpd_cells.spice").read_text()
    text = bbpd.seed_netlist(source, 3, 0.01)
    shifted = [line for line in text.splitlines() if "delvtrand=" in line]
    counted = sum(bbpd.device_count(body) for body in bbpd.subcircuits(source, bbpd.MISMATCH_CELLS).values())
    assert len(shifted) == counted == 7
    assert not any("delvtrand" in line for line in bbpd.subcircuits(text, ["bc_ring_stage"])["bc_ring_stage"].splitlines())
    assert len({line.split("delvtrand=")[1] for line in shifted}) == len(shifted)


def test_seeds_are_fixed_and_differ():
    source = (CASES / "bbpd_cells.spice").read_text()
    assert bbpd.seed_netlist(source, 4, 0.01) == bbpd.seed_netlist(source, 4, 0.01)
    assert bbpd.seed_netlist(source, 4, 0.01) != bbpd.seed_netlist(source, 5, 0.01)
    assert "delvtrand" not in bbpd.seed_netlist(source, None, 0.01)


def test_shifts_follow_the_sigma():
    body = ".subckt bc_bbpd vdd vss\n" + "\n".join(f"N{k} a b c vss nmos_lvt nfin=1 l=20n" for k in range(4000)) + "\n.ends bc_bbpd"
    shifts = np.random.default_rng(1).normal(0.0, 0.01, 4000)
    values = [float(line.split("delvtrand=")[1]) for line in bbpd.with_mismatch(body, shifts).splitlines() if "delvtrand" in line]
    assert np.std(values) == pytest.approx(0.01, rel=0.05)


def test_shift_count_must_match_the_transistors():
    body = ".subckt bc_bbpd vdd vss\nN1 a b c vss nmos_lvt nfin=1 l=20n\n.ends bc_bbpd"
    with pytest.raises(ValueError, match="2 threshold shifts for 1"):
        bbpd.with_mismatch(body, [0.01, 0.02])


def test_a_missing_cell_fails():
    with pytest.raises(spice.SimulationError, match="bc_bbpd"):
        bbpd.subcircuits(".subckt bc_ring_inj vdd vss\n.ends bc_ring_inj\n", ["bc_ring_inj", "bc_bbpd"])


# the figures for the loop bench

def test_worst_takes_the_largest_magnitude_in_either_order():
    for values in ([0.3, -1.2, 0.9], [0.9, -1.2, 0.3], [-0.2, 1.1, -0.4]):
        result = bbpd.Remainders(0.1 * PS, np.array(values) * PS, (1, 2, 3), 0.01, 0.0, 0.0, 0.1 * PS, 0.0)
        assert result.worst == pytest.approx(max(values, key=abs) * PS)


def test_sigma_of_the_seeds():
    result = bbpd.Remainders(0.0, np.array([-1.0, 0.0, 1.0]) * PS, (1, 2, 3), 0.01, 0.0, 0.0, 0.1 * PS, 0.0)
    assert result.sigma == pytest.approx(1.0 * PS)


def test_deltas_are_taken_from_the_nominal():
    result = bbpd.Remainders(0.5 * PS, np.array([0.2, 1.5]) * PS, (1, 2), 0.01, 0.0, 0.0, 0.1 * PS, 0.0)
    np.testing.assert_allclose(result.deltas, np.array([-0.3, 1.0]) * PS)
