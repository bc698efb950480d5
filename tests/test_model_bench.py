import math
from pathlib import Path

import numpy as np
import pytest

from bulrush import model as bench
from model import netlist, noise

STAGE = """.subckt bc_ring_stage vdd vss vctrl band0 band1 band2 band3 band4 band5 band6 inp inn outp outn
NIN xa inp foot vss nmos_lvt nfin=20 l=20n
NBAP outn xa vdd vdd pmos_lvt nfin=20 l=20n
NBAN outn xa vss vss nmos_lvt nfin=20 l=20n
NBBP outp xb vdd vdd pmos_lvt nfin=20 l=20n
NBBN outp xb vss vss nmos_lvt nfin=20 l=20n
.ends bc_ring_stage
.subckt bc_lf vdd vss cp_out vctrl vmid lf_preset
C1 cp_out vss {0.5p*cscale} m=1
R2 cp_out vctrl {40k*rscale} m=1
C2 vctrl vss {0.1p*cscale} m=1
.ends bc_lf
.subckt bc_bias vdd vss ref_clk icp ibias vmid
R1 icp vss 1k
.ends bc_bias
"""


def corner(text=STAGE, scale=1.2):
    return bench.Corner("ss", 0.665, 125, Path("."), {"rscale": scale, "cscale": scale}, text)


def test_kicked_stage_is_the_second_plain_stage():
    name, nets = bench.kicked_stage(bench.ring_level())
    assert name == "xstage3"
    assert nets[-4:] == ["p1", "n1", "p2", "n2"]


def test_storage_nodes_drive_the_outputs():
    assert bench.storage_nodes(netlist.find(STAGE, "bc_ring_stage")) == {"outp": "xb", "outn": "xa"}


def test_a_stage_without_one_driver_fails():
    text = STAGE.replace("NBBN outp xb vss", "NBBN outp xc vss")
    with pytest.raises(bench.BenchError):
        bench.storage_nodes(netlist.find(text, "bc_ring_stage"))


def test_filter_values_follow_the_corner():
    c1, r2, c2 = bench.filter_values(corner())
    assert (c1, r2, c2) == pytest.approx((0.6e-12, 48e3, 0.12e-12))


def test_filter_without_its_resistor_fails():
    with pytest.raises(bench.BenchError):
        bench.filter_values(corner(STAGE.replace("R2 cp_out vctrl", "R2 cp_out vmid")))


def test_bias_with_a_reference_clock_gets_one():
    lines = bench.bias_lines(corner())
    assert lines[0] == "xbias vdd 0 ref_clk icp ibias vmid bc_bias"
    assert any(line.startswith("vref_clk ") for line in lines)
    plain = bench.bias_lines(corner(STAGE.replace("vss ref_clk icp", "vss icp")))
    assert not any("ref_clk" in line for line in plain)


def test_bias_with_an_unknown_port_fails():
    with pytest.raises(netlist.NetlistError):
        bench.bias_lines(corner(STAGE.replace("vss ref_clk icp", "vss trim icp")))


def test_corner_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(bench.BenchError):
        bench.Corner.from_environment()


def measured(kvco=0.55, vlock=0.33):
    lock = bench.LockPoint(40, vlock, kvco, {39: 4.05e9, 40: 4.01e9, 41: 3.97e9})
    phases = np.arange(16) / 16
    isf = bench.Sensitivity(250e-12, 37e-12, {"out": phases, "core": phases}, {"out": np.full(16, 300.0),
                            "core": np.full(16, 600.0)}, phases, {}, {"outp": "xb", "outn": "xa"})
    stage = bench.StageNoise({key: np.full(16, 4e-23) for key in ("outp", "outn", "corep", "coren")},
                             {key: np.full(16, 1e-18) for key in ("outp", "outn", "corep", "coren")})
    frequencies = np.geomspace(1e4, 1e10, 61)
    density = 4e-16 / (1 + (frequencies / 40e6) ** 2)
    table = ((-20e-12, -0.4e-15), (0.0, 0.1e-15), (20e-12, 0.5e-15))
    return bench.Measured(lock, isf, stage, frequencies, density, 20.4e-6, 20.2e-6, 0.6e-12, 48e3, 0.12e-12, 0.0,
                          110e-12, table, 0.0, -0.3e-9, 4)


def test_parameters_put_the_lock_point_where_the_ring_bench_found_it():
    values = measured()
    params = bench.parameters(values, corner())
    assert params.natural_period(40, 0.33) == pytest.approx(1 / bench.F_OUT, rel=1e-12)
    assert params.ideal_band(16) == 40
    step = params.band_period(41) / params.band_period(40) - 1
    assert step == pytest.approx((1 / 3.97e9 - 1 / 4.05e9) / 2 * 4.01e9, rel=1e-9)
    assert params.icp == pytest.approx(20.4e-6)
    assert params.dn_mismatch == pytest.approx(20.2 / 20.4 - 1)
    assert params.tau_win - params.pfd_reset == pytest.approx(20e-12)
    assert params.c1 == pytest.approx(0.6e-12)


def test_ring_noise_adds_every_node_of_every_stage():
    values = measured()
    part = bench.ring_noise(values)
    one = 250e-12 * (300.0 ** 2 + 600.0 ** 2) * 4e-23 / 2 * 2
    assert part.variance == pytest.approx(4 * one, rel=1e-6)
    white, _ = noise.phase_noise([bench.PN_OFFSET], 4e9, part.variance)
    assert part.pn_white == pytest.approx(white[0], rel=1e-9)


def test_sources_take_sigma_from_the_phase_noise_at_one_offset():
    values = measured()
    params = bench.parameters(values, corner())
    found, part = bench.sources(values, params)
    assert found.sigma == pytest.approx(math.sqrt(part.variance), rel=1e-9)
    assert found.filter_density is values.filter_density


def test_repeated_time_points_are_dropped():
    data = {"time": np.array([0.0, 1.0, 1.0, 2.0]), "v(up)": np.array([0.0, 0.1, 0.2, 0.3])}
    kept = bench.increasing(data)
    assert kept["time"].tolist() == [0.0, 1.0, 2.0]
    assert kept["v(up)"].tolist() == [0.0, 0.1, 0.3]


def test_time_running_backwards_fails():
    with pytest.raises(bench.BenchError):
        bench.increasing({"time": np.array([0.0, 2.0, 1.0, 3.0])})


def test_parameters_need_no_noise_runs():
    values = measured()
    values.isf = values.noise = values.filter_frequencies = values.filter_density = None
    assert bench.parameters(values, corner()).ideal_band(16) == 40


# charge table from the pfd events

ICP = 20.3e-6


def pfd_events(offset_charge=130e-18, drift=0.0, up_scale=1.0, down_scale=1.0, leakage=-0.35e-9):
    # the pins see fbg a little early, as the pfd's input loads differ
    offsets = np.array(bench.PFD_OFFSETS) - 0.35e-12
    charges = ICP * offsets * np.where(offsets > 0, up_scale, down_scale) + offset_charge
    charges[0] -= 8e-18
    charges[-1] += drift
    widths = 48e-12 + np.maximum(offsets, 0)
    return bench.PfdEvents(offsets, widths, widths - offsets, charges, leakage)


def test_charge_table_is_sorted_read_once_at_zero_and_takes_the_leakage_of_a_cycle():
    table, drift, once = bench.charge_table(pfd_events(), ICP, ICP)
    offsets = [row[0] for row in table]
    assert offsets == sorted(offsets)
    assert offsets.count(-0.35e-12) == 1
    assert len(table) == len(bench.PFD_OFFSETS) - 2
    assert not once[0] and not once[-1] and once[1:-1].all()
    per_cycle = -0.35e-9 / bench.F_REF
    charges = dict(table)
    assert charges[-0.35e-12] == pytest.approx(ICP * -0.35e-12 + 130e-18 + per_cycle, rel=1e-9)
    assert charges[29.65e-12] == pytest.approx(ICP * 29.65e-12 + 130e-18 + per_cycle, rel=1e-9)
    assert charges[-30.35e-12] == pytest.approx(ICP * -30.35e-12 + 130e-18 + per_cycle, rel=1e-9)
    assert drift == 0


@pytest.mark.parametrize("drift", [15e-18, -15e-18])
def test_charge_table_whose_zero_moves_over_the_run_fails(drift):
    with pytest.raises(bench.BenchError, match="zero offset"):
        bench.charge_table(pfd_events(drift=drift), ICP, ICP)


@pytest.mark.parametrize("scales, label", [((0.5, 1.0), "up"), ((1.5, 1.0), "up"), ((1.0, 0.5), "down"),
                                           ((1.0, 1.5), "down")])
def test_charge_table_off_the_pump_current_fails(scales, label):
    with pytest.raises(bench.BenchError, match=label):
        bench.charge_table(pfd_events(up_scale=scales[0], down_scale=scales[1]), ICP, ICP)


def test_charge_table_with_an_event_missing_fails():
    events = pfd_events()
    events.charges = events.charges[:-1]
    with pytest.raises(bench.BenchError):
        bench.charge_table(events, ICP, ICP)


def test_charge_table_with_a_swapped_pump_fails():
    events = pfd_events()
    events.charges = -events.charges
    with pytest.raises(ValueError):
        bench.charge_table(events, ICP, ICP)


def test_parameters_take_the_charge_table():
    values = measured()
    assert bench.parameters(values, corner()).charge_table == values.charge_table


def test_bias_hold_pulls_each_settled_node_back_until_just_before_the_first_clock_edge():
    lines = bench.bias_hold(corner(), "xmdll.xcore.xbias", 2e-9, 0.5e-9)
    assert lines[0] == "vhold_xmdll_xcore_xbias hold_xmdll_xcore_xbias 0 pwl(0 1 1.9e-09 1 1.92e-09 0)"
    held = {line.split()[1]: line for line in lines[1:]}
    assert set(held) == {f"xmdll.xcore.xbias.{node}" for node in bench.BIAS_SETTLED["ss"]}
    assert held["xmdll.xcore.xbias.pg"].endswith(
        "i = 0.01 * v(hold_xmdll_xcore_xbias) * (v(xmdll.xcore.xbias.pg) - 0.3570)")


def test_bias_hold_refuses_a_release_within_the_supply_ramp_and_an_unknown_corner():
    with pytest.raises(bench.BenchError, match="too soon"):
        bench.bias_hold(corner(), "xbias", 0.6e-9, 0.5e-9)
    unknown = bench.Corner("sf", 0.7, 25, Path("."), {"rscale": 1.0, "cscale": 1.0}, STAGE)
    with pytest.raises(bench.BenchError, match="sf"):
        bench.bias_hold(unknown, "xbias", 2e-9, 0.5e-9)


def test_bias_presets_start_the_held_nodes_and_stb_at_the_supply():
    terms = bench.bias_presets(corner(), "xbias")
    assert "v(xbias.x)=0.3567" in terms and "v(xbias.sc2)=0.0000" in terms
    assert terms[-1] == "v(xbias.stb)=0.6650"
