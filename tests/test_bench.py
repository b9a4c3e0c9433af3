import io

import pytest

from cicada_lift.bench import BenchError, Context, number, report, subcircuit_names, top_text, without_subcircuits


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
