from pathlib import Path

import pytest

from cicada_lift.netlist import NetlistError, devices

CASES = Path(__file__).parent / "cases"


def read(name):
    return [(CASES / name).read_text()]


def test_flattens_with_ngspice_node_names():
    found = {device.path: device for device in devices(read("two_level.spice"), "xdut")}
    assert set(found) == {f"xdut.{x}.{d}" for x in ("x1", "x2") for d in ("xmn", "xmp", "xc1")}
    assert found["xdut.x1.xmn"].nodes == ("in", "xdut.x1.g", "0", "0")
    assert found["xdut.x2.xmp"].nodes == ("xdut.x2.g", "xdut.mid", "out", "out")
    assert found["xdut.x2.xc1"].kind == "mim"
    assert found["xdut.x2.xc1"].nodes == ("xdut.mid", "xdut.x2.g")


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError, match="no .subckt cell"):
        devices(read("missing_subckt.spice"), "xdut")


def test_wrong_port_count_fails():
    with pytest.raises(NetlistError, match="nodes for the 3 ports"):
        devices(read("wrong_ports.spice"), "xdut")


def test_unknown_top_instance_fails():
    with pytest.raises(NetlistError):
        devices(read("two_level.spice"), "xnone")


def test_garbled_text_fails():
    with pytest.raises(NetlistError):
        devices(["+ dangling continuation\n"], "xdut")
    with pytest.raises(NetlistError):
        devices([".subckt open A\nR1 A 0 1\n"], "xdut")
