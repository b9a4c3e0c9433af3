"""Controller through the stock ORFS flow on sky130hd, then timed at the slow and fast Liberty."""

import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
TIMING = ROOT / "flow" / "timing.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


class FlowError(Exception):
    pass


def route_markers(path):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    count = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("violation type: "):
            count += 1
        elif count and (line.startswith("\tsrcs: ") or line.startswith("\tbbox = ")):
            continue
        elif line.strip():
            raise FlowError(f"{path.name} line {number} is not understood: {line!r}")
    return count


def router_count(log):
    """The last violation count that the detailed router logged."""
    if not log.is_file():
        raise FlowError(f"{log} is missing")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log.read_text())
    if not counts:
        raise FlowError(f"{log.name} gives no violation count")
    return int(counts[-1])


def antenna_violations(log, report):
    """Nets and pins that the last check_antennas of the routing step found. Its report lists only
    violations, so an empty report must go with a count of zero."""
    for path in (log, report):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    text = log.read_text()
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if not nets or not pins:
        raise FlowError(f"{log.name} gives no antenna count")
    nets, pins = int(nets[-1]), int(pins[-1])
    if (nets == 0) != (report.read_text().strip() == ""):
        raise FlowError(f"{report.name} does not agree with {nets} net violations in {log.name}")
    return nets, pins


def klayout_items(path, top):
    """Markers in the KLayout DRC database of the final GDS."""
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        database = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path.name} cannot be read: {error}") from error
    items = database.find("items")
    if database.tag != "report-database" or items is None or database.findtext("top-cell") != top:
        raise FlowError(f"{path.name} is not a DRC database of {top}")
    if database.find("categories") is None or not database.findall("categories/category"):
        raise FlowError(f"{path.name} lists no rule")
    return len(items.findall("item"))


def timing_figures(text):
    """setup_slack_ns and hold_slack_ns from the output of flow/timing.tcl."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    missing = {"setup_slack_ns", "hold_slack_ns"} - set(figures)
    if missing:
        raise FlowError(f"timing printed no {', '.join(sorted(missing))}")
    return figures


def flow_variables(work, names):
    result = subprocess.run([str(RUN), str(work)] + [f"print-{name}" for name in names],
                            capture_output=True, text=True, check=True)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    if set(values) != set(names) or not all(values.values()):
        raise FlowError(f"the flow gives no value for {sorted(set(names) - set(values))}")
    return values


def run_logged(command, log, environment=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("flow: SIGNOFF_DIR is not set", file=sys.stderr)
        sys.exit(1)
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = folder / "orfs"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        # always from the RTL, never from an earlier build
        shutil.rmtree(work, ignore_errors=True)
        run_logged([str(RUN), str(work), "finish", "drc"], folder / "flow.log")

        places = flow_variables(work, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "DESIGN_NAME"] + list(CORNERS.values()))
        results, reports, logs = (Path(places[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

        markers = route_markers(reports / "5_route_drc.rpt")
        logged = router_count(logs / "5_2_route.log")
        metrics = json.loads((logs / "5_2_route.json").read_text()).get("detailedroute__route__drc_errors")
        if not markers == logged == metrics:
            raise FlowError(f"the router's counts disagree: report {markers}, log {logged}, metrics {metrics}")
        nets, pins = antenna_violations(logs / "5_2_route.log", reports / "drt_antennas.log")
        layout = klayout_items(reports / "6_drc.lyrdb", places["DESIGN_NAME"])
        print(f"route DRC markers: {markers}, antenna nets: {nets} ({pins} pins), KLayout DRC markers: {layout}")

        slack = {}
        for corner, variable in CORNERS.items():
            libraries = places[variable].split()
            if len(libraries) != 1:
                raise FlowError(f"{variable} should name one Liberty file: {places[variable]}")
            environment = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
                               FLOW_LIB=libraries[0], FLOW_SDC=str(SDC))
            log = folder / f"timing_{corner}.log"
            run_logged(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING)], log, environment)
            slack[corner] = timing_figures(log.read_text())
    except (FlowError, OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"violations = {markers + nets + layout}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[corner]['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    main()
