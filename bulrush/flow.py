import collections
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "bc_ctrl" / "config.mk"
PLATFORM = "asap7"
DESIGN = "bc_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
FLOW_MINUTES = 40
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


# rules that the stock flow's own blocks on this kit break though the router ends clean: the kit's cells,
# their abutment and the vias onto their pins, wire rules that the technology LEF does not give the router,
# and the via arrays of the platform's supply grid
STOCK_RULES = frozenset({
    *"GATE.ACTIVE.S.4 GATE.S.1 LIG.LISD.S.7 LIG.S.4-5 LIG.SDT.S.8 NSELECT.W.1 PSELECT.W.1 V0.S.1 V1.S.4".split(),
    *"M1.S.2 M1.S.4-5 M1.S.6 M5.W.2 V8.M8.EN.1 V8.M9.EN.2".split(),
    *(f"M{layer}.S.{rule}" for layer in range(4, 8) for rule in (3, 4, 5)),
    *(f"M{layer}.{rule}" for layer in (8, 9) for rule in ("S.3", "S.6", "S.7", "S.8", "W.2", "W.3", "W.4")),
    *(f"V{layer}.M{layer + 1}.AUX.2" for layer in range(1, 8)),
})


def rule_name(name, description):
    """The deck leaves one rule's name blank and runs some names into their text, so the description leads."""
    rule = ((description or "").strip() or name.strip()).split(" :")[0].strip()
    half = len(rule) // 2
    if half and rule == rule[:half] * 2:
        rule = rule[:half]
    if not rule:
        raise FlowBenchError(f"a DRC category has neither name nor description ({name!r})")
    return rule


def drc_markers(path):
    """{rule: markers} from the KLayout deck's marker database."""
    read_text(path)
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowBenchError(f"unreadable DRC markers {path}: {error}") from error
    categories, items = root.find("categories"), root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise FlowBenchError(f"{path} is not a KLayout marker database")
    rules = {}
    for category in categories.findall("category"):
        name = category.findtext("name") or ""
        rules[name] = rule_name(name, category.findtext("description"))

    markers = collections.Counter()
    for item in items.findall("item"):
        name = item.findtext("category")
        if name is None:
            raise FlowBenchError(f"a marker in {path} names no category")
        if name.startswith("'") and name.endswith("'") and len(name) > 1:
            name = name[1:-1]
        if name not in rules:
            raise FlowBenchError(f"a marker in {path} names an unknown category {name[:60]!r}")
        markers[rules[name]] += 1
    return markers


def drc_split(markers):
    """(markers of rules that stock blocks keep, markers of stock rules)."""
    beyond = sum(count for rule, count in markers.items() if rule not in STOCK_RULES)
    return beyond, sum(markers.values()) - beyond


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

def single_thread_deck(flow_home, folder):
    """A run-time copy of the platform's KLayout deck on one thread, since the stock deck asks for eight."""
    deck = flow_home / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc"
    read_text(deck)
    text = deck.read_bytes()
    threads = re.compile(rb"^threads\(\d+\)", re.MULTILINE)
    if len(threads.findall(text)) != 1:
        raise FlowBenchError(f"{deck} does not set its threads once")
    copy = folder / deck.name
    copy.write_bytes(threads.sub(b"threads(1)", text))
    return copy


def run_flow(folder, minutes=FLOW_MINUTES):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowBenchError("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowBenchError(f"missing tool: {tool}")

    # a stale result would be reused by make, so every run starts empty
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", "NUM_CORES=1",
               f"KLAYOUT_DRC_FILE={single_thread_deck(Path(flow_home), folder)}"]
    log = folder / "flow.log"
    with open(log, "w") as stream:
        for target in ("finish", "drc"):
            try:
                done = subprocess.run([*command, target], stdout=stream, stderr=subprocess.STDOUT,
                                      timeout=minutes * 60)
            except subprocess.TimeoutExpired as error:
                raise FlowBenchError(f"make {target} ran out of its {minutes} minutes; see {log}") from error
            if done.returncode:
                raise FlowBenchError(f"make {target} exited with {done.returncode}; see {log}")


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
    markers = drc_markers(reports / "6_drc.lyrdb")
    slack = corner_slack(reports / "6_corner_slack.rpt")
    cells, die = layout_size(logs / "6_report.json")
    return {"routing": routing, "antenna": antenna, "markers": markers, "slack": slack, "cells": cells, "die": die}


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
    drc, stock = drc_split(result["markers"])
    for rule, count in sorted(result["markers"].items()):
        print(f"KLayout DRC {rule}: {count} markers{', broken by stock blocks too' if rule in STOCK_RULES else ''}")
    print(f"routing violations {result['routing']}, antenna violations {result['antenna']}, "
          f"KLayout DRC markers {drc} (and {stock} in rules that stock blocks break too)")
    print(f"flow bench took {time.monotonic() - start:.0f} s")
    print(f"violations = {result['routing'] + result['antenna'] + drc}")
    print(f"drc_stock_markers = {stock}")
    print(f"slack_slow_ps = {worst_at(slack, 'slow'):.1f}")
    print(f"slack_fast_ps = {worst_at(slack, 'fast'):.1f}")
    print(f"cells = {result['cells']}")
    print(f"die_area_um2 = {result['die']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
