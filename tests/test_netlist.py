import pytest

from bellow.devices.mos import Mos
from bellow.netlist import Instance, NetlistError, Subckt, deck


def inverter():
    subckt = Subckt("inv", ["a", "y", "vdd", "vss"])
    subckt.add(Instance("XN", ["y", "a", "vss", "vss"], "sg13_lv_nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}))
    subckt.add(Instance("XP", ["y", "a", "vdd", "vdd"], "sg13_lv_pmos", {"w": "1u", "l": "0.13u", "ng": 1}))
    return subckt


def test_subckt_text():
    assert inverter().text() == (
        ".subckt inv a y vdd vss\n"
        "XN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1\n"
        "XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1\n"
        ".ends inv\n")


def test_deck_starts_with_title():
    assert deck("inverter", [inverter()]).startswith("* inverter\n\n.subckt inv ")


@pytest.mark.parametrize("name", ["MN1", "R1", "1X", "X 1", ""])
def test_instance_name_refused(name):
    with pytest.raises(NetlistError):
        Instance(name, ["a"], "sg13_lv_nmos")


@pytest.mark.parametrize("net", ["a b", "1x", ""])
def test_net_name_refused(net):
    with pytest.raises(NetlistError):
        Instance("X1", ["a", net], "sg13_lv_nmos")


@pytest.mark.parametrize("port", ["a b", "1x", ""])
def test_port_name_never_written(port):
    with pytest.raises(NetlistError):
        subckt = Subckt("cell", ["a", port])
        subckt.add(Instance("X1", ["a"], "res"))
        subckt.text()


@pytest.mark.parametrize("port", ["a b", "1x", ""])
def test_port_name_refused_when_subckt_made(port):
    with pytest.raises(NetlistError):
        Subckt("cell", ["a", port])


def test_port_listed_twice_refused():
    with pytest.raises(NetlistError):
        Subckt("cell", ["a", "b", "a"])


def test_port_reaching_no_device_refused():
    subckt = Subckt("cell", ["a", "b", "spare"])
    subckt.add(Instance("X1", ["a", "b"], "res"))
    with pytest.raises(NetlistError, match="spare"):
        subckt.text()


def test_duplicate_instance_refused():
    subckt = inverter()
    with pytest.raises(NetlistError, match="XN"):
        subckt.add(Instance("XN", ["y", "a"], "res"))


def test_mos_line_gives_total_width():
    line = Mos("sg13_lv_nmos", 2.0, 0.13, nf=8).instance("XM4", "d", "g", "s", "b").line()
    assert line == "XM4 d g s b sg13_lv_nmos w=16u l=0.13u ng=8"


def test_mos_line_single_finger():
    line = Mos("sg13_lv_pmos", 0.15, 10.0).instance("XM2", "d", "g", "s", "vnw").line()
    assert line == "XM2 d g s vnw sg13_lv_pmos w=0.15u l=10u ng=1"
