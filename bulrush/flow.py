import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "bc_ctrl" / "config.mk"
PLATFORM = "asap7"
DESIGN = "bc_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")


class FlowBenchError(RuntimeError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowBenchError(f"missing report {path}")
    return path.read_text(errors="replace")


# routing and antenna reports

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_MARKER = re.compile(r"^\s*violation type:", re.MULTILINE)


def route_violations(log_path, drc_path):
    """Violations left by detailed routing: the last count in its log, checked against its marker report."""
    counts = ROUTE_COUNT.findall(read_text(log_path))
    if not counts:
        raise FlowBenchError(f"no count of routing violations in {log_path}")
    count = int(counts[-1])
    markers = len(ROUTE_MARKER.findall(read_text(drc_path)))
    if markers != count:
        raise FlowBenchError(f"{log_path} counts {count} routing violations but {drc_path} lists {markers}")
    return count


ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")


def antenna_violations(log_path):
    """Net violations of the antenna check after routing, from the last check in the route log."""
    text = read_text(log_path)
    nets = ANTENNA_NETS.findall(text)
    pins = ANTENNA_PINS.findall(text)
    if not nets or not pins:
        raise FlowBenchError(f"no antenna check result in {log_path}")
    return int(nets[-1])


# slack at each corner

SLACK_LINE = re.compile(r"^(\w+) (setup|hold) (-?\d+(?:\.\d+)?)$")


def corner_slack(path):
    """{(corner, check): worst slack in ps} from the flow's per-corner slack report."""
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0] != "time unit ps":
        raise FlowBenchError(f"{path} does not state its time unit as ps")
    slack = {}
    for line in lines[1:]:
        match = SLACK_LINE.match(line)
        if match is None:
            raise FlowBenchError(f"unparsed line in {path}: {line!r}")
        key = (match.group(1), match.group(2))
        if key in slack:
            raise FlowBenchError(f"{path} gives {key[0]} {key[1]} twice")
        value = float(match.group(3))
        if abs(value) >= 1e6:
            raise FlowBenchError(f"{path} has no constrained {key[1]} path at {key[0]} ({value:g} ps)")
        slack[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FlowBenchError(f"{path} lacks {', '.join(missing)}")
    return slack


def worst_at(slack, corner):
    return min(slack[(corner, check)] for check in CHECKS)


# size of the layout

def layout_size(metrics_path):
    """(standard cells, die area in um2) from the flow's final metrics."""
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise FlowBenchError(f"unreadable metrics {metrics_path}: {error}") from error
    try:
        cells = int(metrics["finish__design__instance__count__stdcell"])
        die = float(metrics["finish__design__die__area"])
    except (KeyError, TypeError, ValueError) as error:
        raise FlowBenchError(f"{metrics_path} lacks {error}") from error
    return cells, die


# flow run

def run_flow(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowBenchError("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowBenchError(f"missing tool: {tool}")

    # a stale result would be reused by make, so every run starts empty
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", "NUM_CORES=1", "finish"]
    log = folder / "flow.log"
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowBenchError(f"make finish exited with {done.returncode}; see {log}")


def bench(folder):
    """Runs the flow in folder and returns its figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    run_flow(folder)

    part = Path(PLATFORM) / DESIGN / VARIANT
    logs = folder / "logs" / part
    reports = folder / "reports" / part
    routing = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    antenna = antenna_violations(logs / "5_2_route.log")
    slack = corner_slack(reports / "6_corner_slack.rpt")
    cells, die = layout_size(logs / "6_report.json")
    return {"routing": routing, "antenna": antenna, "slack": slack, "cells": cells, "die": die}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    start = time.monotonic()
    try:
        result = bench(folder)
    except FlowBenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    slack = result["slack"]
    for corner in CORNERS:
        print(f"{corner} corner: setup slack {slack[(corner, 'setup')]:.1f} ps, "
              f"hold slack {slack[(corner, 'hold')]:.1f} ps")
    print(f"routing violations {result['routing']}, antenna violations {result['antenna']}")
    print(f"flow bench took {time.monotonic() - start:.0f} s")
    print(f"violations = {result['routing'] + result['antenna']}")
    print(f"slack_slow_ps = {worst_at(slack, 'slow'):.1f}")
    print(f"slack_fast_ps = {worst_at(slack, 'fast'):.1f}")
    print(f"cells = {result['cells']}")
    print(f"die_area_um2 = {result['die']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
