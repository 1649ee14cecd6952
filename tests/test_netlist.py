import pytest

import netlist
from conftest import CASES


def test_flatten_names_nodes_as_ngspice_does():
    subcircuits = netlist.read_subcircuits([(CASES / "two_level.spice").read_text()])
    devices = netlist.flatten(subcircuits, [("xdut", ["a", "y", "vdd"], "outer")])
    by_path = {device.path: device for device in devices}
    assert sorted(by_path) == ["xdut.x1.xmn", "xdut.x1.xmp", "xdut.x2.xmn", "xdut.x2.xmp"]
    assert (by_path["xdut.x1.xmn"].drain, by_path["xdut.x1.xmn"].gate, by_path["xdut.x1.xmn"].source) == ("xdut.n1", "a", "0")
    assert by_path["xdut.x2.xmp"].body == "xdut.x2.mid"
    assert by_path["xdut.x2.xmp"].kind == "p" and by_path["xdut.x2.xmn"].drain == "y"


def test_wrong_node_count_fails():
    subcircuits = netlist.read_subcircuits([(CASES / "two_level.spice").read_text()])
    with pytest.raises(netlist.NetlistError, match="2 nodes for outer"):
        netlist.flatten(subcircuits, [("xdut", ["a", "y"], "outer")])


def test_unclosed_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="never closed"):
        netlist.read_subcircuits([".subckt lost a b\nr1 a b 1k\n"])
