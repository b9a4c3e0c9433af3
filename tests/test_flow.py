import pytest

from cicada_lift.flow import (FlowError, antenna_violations, klayout_items, route_markers, router_count,
                              timing_figures)

MARKERS = """violation type: Metal Spacing
\tsrcs: net:clknet_2_0__leaf_clk
\tbbox = (17.8700, 20.1150) - (17.9050, 20.3450) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_073_ net:VSS
\tbbox = (15.7200, 24.2950) - (15.8000, 24.6650) on Layer met2
"""

DATABASE = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>cicada_ctrl</top-cell>
 <categories>
  <category><name>m1.1</name></category>
 </categories>
 <items>
{items}
 </items>
</report-database>
"""


def test_router_markers_are_counted(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(MARKERS)
    assert route_markers(report) == 2
    report.write_text("")
    assert route_markers(report) == 0


def test_an_unknown_line_in_the_router_report_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(MARKERS + "congestion: 3\n")
    with pytest.raises(FlowError, match="line 7"):
        route_markers(report)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        route_markers(tmp_path / "5_route_drc.rpt")


def test_the_router_log_gives_its_last_count(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 5.\n[INFO DRT-0199]   Number of violations = 0.\n")
    assert router_count(log) == 0
    log.write_text("[INFO DRT-0195] Start detail routing.\n")
    with pytest.raises(FlowError, match="no violation count"):
        router_count(log)


def test_antenna_counts_must_agree_with_the_report(tmp_path):
    log, report = tmp_path / "5_2_route.log", tmp_path / "drt_antennas.log"
    log.write_text("[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n")
    report.write_text("")
    assert antenna_violations(log, report) == (0, 0)
    report.write_text("Net: _012_\n")
    with pytest.raises(FlowError, match="does not agree"):
        antenna_violations(log, report)


def test_klayout_markers_are_counted(tmp_path):
    database = tmp_path / "6_drc.lyrdb"
    database.write_text(DATABASE.format(items="<item><category>'m1.1'</category></item>" * 3))
    assert klayout_items(database, "cicada_ctrl") == 3
    database.write_text(DATABASE.format(items=""))
    assert klayout_items(database, "cicada_ctrl") == 0
    with pytest.raises(FlowError, match="not a DRC database"):
        klayout_items(database, "other_top")
    database.write_text(DATABASE.format(items="")[:120])
    with pytest.raises(FlowError, match="cannot be read"):
        klayout_items(database, "cicada_ctrl")


def test_timing_needs_both_figures():
    assert timing_figures("setup_slack_ns = 10.0173\nhold_slack_ns = -0.0120\n") == {
        "setup_slack_ns": 10.0173, "hold_slack_ns": -0.012}
    with pytest.raises(FlowError, match="hold_slack_ns"):
        timing_figures("setup_slack_ns = 10.0173\n")
