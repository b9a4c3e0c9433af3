import io

import pytest

from cicada_lift.bench import BenchError, Context, number, report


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
