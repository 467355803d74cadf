import pytest

from simmer import MeasurementError
from simmer.branch_noise import cut_branch

CORE = """* lna_core, extracted by Magic
.subckt lna_core rfin src rfout gate diode casc_bias casc fc fc_b vdd vss
X1 src gate mid vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 xfastcharge_charge fc gate vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 gate fc_b xfastcharge_charge vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X4 xfastcharge_charge inner vss rppd l=4.75u w=0.5u b=0
X5 diode inner vss rppd l=4.75u w=0.5u b=0
X6 gate rfin cap_cmim l=36.5u w=36.5u
X7 gate rb_inner vss rppd l=31.25u w=0.5u b=0
X8 diode rb_inner vss rppd l=31.25u w=0.5u b=0
Cw1 gate xfastcharge_charge 4.35e-15
Cw2 fc gate 2.7e-16
Cw3 gate vss 1.6e-14
Cw4 inner vss 3.3e-16
Cw5 casc gate 1.5e-16
.ends lna_core
"""


def names(text):
    return [line.split()[0] for line in text.splitlines() if line[:1] in "XC"]


def test_branch_is_cut_by_net_name():
    text, removed = cut_branch(CORE)
    assert sorted(removed) == ["Cw1", "Cw2", "Cw4", "X2", "X3", "X4", "X5"]
    assert names(text) == ["X1", "X6", "X7", "X8", "Cw3", "Cw5"]
    assert text.splitlines()[1].startswith(".subckt lna_core") and text.splitlines()[-1] == ".ends lna_core"


def test_a_core_without_the_charge_node_fails():
    with pytest.raises(MeasurementError, match="xfastcharge_charge"):
        cut_branch(CORE.replace("xfastcharge_charge", "net_39_61_2_5"))


def test_a_core_without_the_gate_port_fails():
    with pytest.raises(MeasurementError, match="no port gate"):
        cut_branch(CORE.replace("rfout gate diode", "rfout diode"))


def test_a_schematic_core_fails():
    with pytest.raises(MeasurementError, match="0 times"):
        cut_branch(CORE.replace(".subckt lna_core", ".subckt lna_stage"))


def test_an_unknown_element_fails():
    with pytest.raises(MeasurementError, match="unknown element"):
        cut_branch(CORE.replace("X6 gate rfin cap_cmim", "X6 gate rfin mystery"))
