#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = "hebrailamp_calibration"
PLATFORM = "ihp-sg13g2"
CORES = 2  # shared machine

CORNER_LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def worst_slacks(text):
    """Setup and hold slack (ns) from one session's report_worst_slack lines."""
    found = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)$", text, re.MULTILINE):
        if kind in found:
            raise FlowError(f"two 'worst slack {kind}' lines")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"'worst slack {kind} {value}' is not a number") from None
        if not math.isfinite(found[kind]):
            raise FlowError(f"'worst slack {kind} {value}': no path is timed")
    missing = {"max", "min"} - set(found)
    if missing:
        raise FlowError(f"no 'worst slack {' or '.join(sorted(missing))}' line")
    return found["max"], found["min"]


def antenna_nets(text):
    """Nets that break the antenna rule, from check_antennas."""
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{len(found)} antenna summaries, expected exactly one")
    return int(found[0])


def routing_violations(report):
    """Violations that the detailed router left, from its report (empty when clean)."""
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    return len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))


def constraint_warnings(text):
    """check_setup's warnings: unconstrained endpoints, unclocked registers, loops."""
    return re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, re.MULTILINE)


def cell_count(report):
    """Cells after synthesis, from Yosys's statistics."""
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    found = re.findall(r"^\s*(\d+)\s+\S+\s+cells$", report.read_text(), re.MULTILINE)
    if not found:
        raise FlowError(f"no cell count in {report}")
    return int(found[-1])


def run(command, log, environment=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-30:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n{tail}")


def stock_flow(flow_home):
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
         f"NUM_CORES={CORES}", "finish"], WORK / "make.log")


def figures(flow_home):
    """Slack at each corner with only its own Liberty loaded, routing and antenna violations."""
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    setup, hold, antennas = [], [], []
    for corner, library in CORNER_LIBRARIES.items():
        environment = dict(os.environ, RESULTS_DIR=str(results), SDC_FILE=str(FLOW / "constraint.sdc"),
                           REPORT_LIB_FILES=str(Path(flow_home) / "platforms" / PLATFORM / "lib" / library))
        log = WORK / f"report_{corner}.log"
        run(["openroad", "-exit", "-no_init", "-threads", str(CORES), str(FLOW / "report.tcl")], log, environment)
        text = log.read_text()
        warnings = constraint_warnings(text)
        if warnings:
            raise FlowError(f"{corner}: " + " | ".join(warnings))
        corner_setup, corner_hold = worst_slacks(text)
        setup.append(corner_setup)
        hold.append(corner_hold)
        antennas.append(antenna_nets(text))
        print(f"note: {corner}: setup slack {corner_setup:.3f} ns, hold slack {corner_hold:.3f} ns", file=sys.stderr)

    drc = routing_violations(reports / "5_route_drc.rpt")
    print(f"note: {drc} routing violations, {max(antennas)} antenna nets, "
          f"{cell_count(reports / 'synth_stat.txt')} cells after synthesis", file=sys.stderr)
    return min(setup), min(hold), drc + max(antennas)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    start = time.monotonic()
    stock_flow(flow_home)
    print(f"note: the stock flow took {time.monotonic() - start:.0f} s", file=sys.stderr)
    setup, hold, violations = figures(flow_home)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
