import io

import pytest

from cicada_lift.bench import (BenchError, Context, inner_nets, instance_names, number, report, subcircuit_names, top_text,
                               without_subcircuits)


def test_report_prints_figures_and_failures():
    out = io.StringIO()
    report({"settle_us": 4.25, "recover_us": None}, out)
    assert out.getvalue().splitlines() == ["settle_us = 4.25", "recover_us = failed"]


@pytest.mark.parametrize("word, value", [("10u", 10e-6), ("2.5meg", 2.5e6), ("1.2", 1.2), ("5e-6", 5e-6), ("3k", 3e3)])
def test_spice_numbers(word, value):
    assert number(word) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(BenchError):
        number("ten")


def test_context_needs_the_signoff_environment():
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        Context({})


def test_drawn_level_is_left_to_the_netlist():
    text = ".subckt pump A B\nx1 A B slice\n.ends pump\n.subckt other A\nr1 A 0 1k\n.ends\n"
    kept = without_subcircuits(text, {"pump"})
    assert ".subckt pump" not in kept and "x1 A B slice" not in kept
    assert kept == ".subckt other A\nr1 A 0 1k\n.ends\n"
    assert without_subcircuits(text, set()) == text


def test_subcircuit_names_ignore_case():
    assert subcircuit_names(".SUBCKT Pump A\n.ends\n.subckt slice B\n.ends\n") == {"pump", "slice"}


def test_unclosed_subcircuit_fails():
    with pytest.raises(BenchError):
        without_subcircuits(".subckt pump A\nx1 A slice\n", {"pump"})


def test_top_level_without_the_drawn_pump(tmp_path):
    extracted = tmp_path / "cells.spice"
    extracted.write_text(".subckt pump VDD VSS\nc1 VDD VSS 1f\n.ends\n")
    text = top_text(extracted)
    assert ".subckt pump" not in text.lower()
    assert ".subckt cicada_lift" in text.lower()
    assert ".subckt pump" in top_text().lower()


FLAT_PUMP = ".subckt pump VDD VSS VD\nc1 xs_4a_n3 VSS 1f\nc2 xs_1_xchain_m2 VSS 1f\n.ends\n"
HIERARCHICAL_PUMP = ".subckt pump VDD VSS VD\nxs_4a VDD VSS p1 p2 VD VOUT slice\nXS_1 VDD VSS p1 p2 VD VOUT slice\n.ends\n"
START = ".ic v(xpump.xs_4a.n3)=1 v(xpump.xs_1.xchain.m2)=2\n+ v(xpump.vd_1)=3 v(xdivider.t0)=4 v(vout)=5\n"


def test_instances_of_one_subcircuit(tmp_path):
    text = HIERARCHICAL_PUMP + ".subckt other A\nx9 A 0 wire\n.ends\n"
    assert instance_names(text, "PUMP") == {"xs_4a", "xs_1"}
    assert instance_names(text, "other") == {"x9"}


def test_inner_nets_of_the_extraction_are_flat(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT_PUMP)
    assert inner_nets(START, netlist) == (".ic v(xpump.xs_4a_n3)=1 v(xpump.xs_1_xchain_m2)=2\n"
                                          "+ v(xpump.vd_1)=3 v(xdivider.t0)=4 v(vout)=5\n")


def test_inner_nets_of_the_schematic_keep_their_paths(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(HIERARCHICAL_PUMP)
    assert inner_nets(START, netlist) == START
