import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "layout" / "extracted.py"
spec = importlib.util.spec_from_file_location("extracted", SOURCE)
extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extracted)

MAGIC_NETLIST = ROOT / "build" / "layout" / "pump.magic.spice"

def floating_nets():
    if not MAGIC_NETLIST.is_file():
        pytest.fail(f"{MAGIC_NETLIST} is missing: run make layout")
    return extracted.unconnected(MAGIC_NETLIST.read_text())


def test_a_net_on_capacitors_alone_is_found():
    magic = (".subckt pump_flat VDD VSS OUT\n"
             "X0 OUT a#1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1 as=2 pd=3 ps=4\n"
             "C0 OUT VSS 1.5f\nC1 dw_10_20# VSS 3f\nC2 dw_10_20# a#1 0.2f\n.ends\n")
    assert extracted.unconnected(magic) == ["dw_10_20#"]


# A well or ring that reaches no device terminal floats on silicon, and neither LVS nor a
# simulation of the extraction can show it, since the extraction holds no well junction.
def test_every_net_of_the_drawn_pump_reaches_a_device():
    floating = floating_nets()
    assert not floating, f"{len(floating)} nets reach no device terminal: {', '.join(floating)}"
