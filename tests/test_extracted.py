import importlib.util
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[1] / "layout" / "extracted.py"
spec = importlib.util.spec_from_file_location("extracted", SOURCE)
extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extracted)

SCHEMATIC = ".subckt pump VDD VSS OUT\n.ends\n"
DEVICES = [
    "X0 OUT a#1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1 as=2 pd=3 ps=4",
    "X1 VSS a#1 OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=2 as=1 pd=4 ps=3",
    "X2 VDD OUT sky130_fd_pr__diode_pd2nw_05v5 area=4e12 perim=8e6",
]
CAPACITORS = ["C0 OUT VSS 1.5f", "C1 a#1 VDD 0.2f", "C2 VDD a#1 0.3f", "C3 OUT OUT 1f"]


def netlist(devices, capacitors):
    body = "\n".join(devices + capacitors)
    magic = f".subckt pump_flat VDD VSS OUT\n{body}\n.ends\n"
    ports, found, plates = extracted.convert(magic, SCHEMATIC)
    return extracted.write(ports, *extracted.ordered(extracted.merged(found), plates))


def test_the_order_of_magic_lines_does_not_change_the_netlist():
    first = netlist(DEVICES, CAPACITORS)
    second = netlist(DEVICES[::-1], [CAPACITORS[2], CAPACITORS[0], CAPACITORS[3], CAPACITORS[1]])
    assert first == second


def test_fingers_merge_and_diode_units_convert():
    lines = netlist(DEVICES, CAPACITORS).splitlines()
    mos = [line for line in lines if "nfet" in line]
    assert len(mos) == 1 and "m=2" in mos[0] and " OUT a1 VSS VSS " in mos[0] and "ad=1 as=2" in mos[0]
    assert any("area=4 " in line and line.endswith("perim=8") for line in lines if "diode" in line)
    assert not [line for line in lines if line.startswith("C") and "OUT OUT" in line]
