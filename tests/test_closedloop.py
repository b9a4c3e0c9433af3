import re

import numpy as np
import pytest

from cicada_lift import bench, closedloop

DECKS = ["accuracy.sp", "parked.sp", "parked_drift.sp"]


class Flat:
    def __init__(self, netlist):
        self.netlist = netlist


@pytest.fixture
def flat(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pump VDD VSS\nc1 xs_4a_n3 VSS 1f\n.ends\n")
    return Flat(netlist)


def test_regulation_start_takes_the_shared_levels(flat):
    text = closedloop.regulation_start(flat, 3, 1.8e-6, "iload vout 0 dc 10u")
    assert ".param trim_code = 3" in text
    assert ".param release = 1.8e-06" in text
    for path in closedloop.START:
        assert f"* {path.relative_to(bench.ROOT)}" in text
    assert "v(xpump.xs_4d_xstack_pw3)" in text and "xpump.xs_4d.xstack" not in text
    cards = [line.split()[0].lower() for line in text.splitlines() if line.strip() and line[0] not in "*.+"]
    assert cards.count("iload") == 1
    assert not [card for card in cards if card.startswith("vtrim")]


def test_every_deck_that_starts_in_regulation_gets_the_held_sources():
    held = (bench.ROOT / "spice" / "regulation_held.spice").read_text()
    assert re.search(r"(?m)^iload vout 0 5u$", held)
    start = (bench.ROOT / "spice" / "regulation_start.spice").read_text()
    assert not re.search(r"(?im)^(vtrim|iload)", start)
    for name in DECKS:
        text = (bench.ROOT / "benches" / name).read_text()
        includes = re.findall(r"(?m)^\.include \.\./spice/(regulation_\w+)\.spice$", text)
        assert includes[:2] == ["regulation_start", "regulation_held"], name


def test_efficiency_window_is_after_the_release():
    start, stop = closedloop.EFFICIENCY
    assert closedloop.RELEASE < start < stop
    assert (stop - start) / closedloop.PERIOD == pytest.approx(round((stop - start) / closedloop.PERIOD))


def test_regulation_figures_over_a_window():
    time = np.linspace(0, 4e-6, 4001)
    vectors = {"time": time, "v(vout)": 10.0 + 0.05 * np.sin(2 * np.pi * time / 1e-6), "i(vsupply)": np.full_like(time, -0.3e-3)}
    figures = closedloop.regulation(vectors, 3.3, 10e-6, (1e-6, 3e-6))
    assert figures["vout_avg_v"] == pytest.approx(10.0, abs=1e-4)
    assert figures["ripple_mv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(0.99)
    assert figures["efficiency_pct"] == pytest.approx(100 * 10.0 * 10e-6 / 0.99e-3, rel=1e-4)
