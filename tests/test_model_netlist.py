import pytest

from model import netlist

TEXT = """* two cells
.subckt bc_lf vdd vss cp_out vctrl
+ vmid lf_preset
C1 cp_out vss {0.5p*cscale} m=1
R2 cp_out vctrl {40k*rscale} m=1
C2 vctrl vss {0.1p*cscale} m=2
Cw_x x vss {cwire}
.ends bc_lf
.subckt bc_stage vdd vss inp outp outn
NBP outn xa vdd vdd pmos_lvt nfin=20 l=20n
NBN outn xa vss vss nmos_lvt nfin=20 l=20n
NCP outp xb vdd vdd pmos_lvt nfin=20 l=20n
NCN outp xb vss vss nmos_lvt nfin=20 l=20n
NIN xa inp tail vss nmos_lvt nfin=4 l=20n
.ends bc_stage
"""
SCALES = {"cscale": 1.2, "rscale": 0.8}


def test_subcircuits_join_continued_lines():
    lf = netlist.find(TEXT, "bc_lf")
    assert lf.ports == ["vdd", "vss", "cp_out", "vctrl", "vmid", "lf_preset"]
    assert netlist.find(TEXT, "BC_STAGE").ports == ["vdd", "vss", "inp", "outp", "outn"]


def test_missing_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.find(TEXT, "bc_bias")


def test_unclosed_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuits(".subckt a x y\nR1 x y 1k\n")


def test_instance_follows_the_port_order():
    lf = netlist.find(TEXT, "bc_lf")
    nets = {"lf_preset": "p", "vmid": "m", "vctrl": "v", "cp_out": "c", "vss": "0", "vdd": "d"}
    assert netlist.instance("xlf", lf, nets) == "xlf d 0 c v m p bc_lf"


def test_instance_with_an_undriven_port_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.instance("xlf", netlist.find(TEXT, "bc_lf"), {"vdd": "d"})


def test_values_take_scales_and_multipliers():
    lf = netlist.find(TEXT, "bc_lf")
    assert netlist.between(lf, "c", "cp_out", "vss", SCALES) == pytest.approx(0.6e-12)
    assert netlist.between(lf, "r", "vctrl", "cp_out", SCALES) == pytest.approx(32e3)
    assert netlist.between(lf, "c", "vctrl", "vss", SCALES) == pytest.approx(0.24e-12)
    assert netlist.between(lf, "c", "cp_out", "vctrl", SCALES) is None


@pytest.mark.parametrize("text, value", [("1.5meg", 1.5e6), ("20f", 20e-15), ("{3k*rscale}", 2.4e3), ("'2*cscale'", 2.4)])
def test_value_forms(text, value):
    assert netlist.value(text, SCALES) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "{1p*unknown}", "{1p**2}"])
def test_garbled_values_fail(text):
    with pytest.raises(netlist.NetlistError):
        netlist.value(text, SCALES)


def test_drivers_are_the_gates_on_an_output():
    stage = netlist.find(TEXT, "bc_stage")
    assert netlist.drivers(stage, "outp") == {"xb"}
    assert netlist.drivers(stage, "outn") == {"xa"}
    assert netlist.drivers(stage, "xa") == set()
