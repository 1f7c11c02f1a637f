"""Figures of the flow bench: violations of the routed logic and its worst slack at the slow and fast corners."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = "sky130hd/irotrip_ctrl/base"
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


class FlowError(Exception):
    """A report of the flow is missing or garbled, or a tool failed."""


def drc_errors(text):
    """Violations listed in the detailed router's DRC report; an empty report means none."""
    if not text.strip():
        return 0
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0:
        raise FlowError("the DRC report is not empty but lists no violation type")
    return count


def antenna_nets(text):
    """Nets that break an antenna rule, from check_antennas."""
    found = re.findall(r"ANT-0002\]\s+Found\s+(\d+)\s+net violations", text)
    if len(found) != 1:
        raise FlowError(f"expected one antenna net count from check_antennas, found {len(found)}")
    return int(found[0])


def database_nets(text):
    """Signal nets of the database as name -> (terminals, has a wire)."""
    nets = {}
    for line in text.splitlines():
        if not line.startswith("flow: net "):
            continue
        words = line.split()
        if len(words) != 5 or not words[3].isdigit() or words[4] not in ("0", "1"):
            raise FlowError(f"unreadable net line: {line}")
        nets[words[2].replace("\\", "")] = (int(words[3]), words[4] == "1")
    if not nets:
        raise FlowError("the database listed no signal net")
    return nets


def reset_paths(text):
    """Flop outputs that reach an asynchronous clear or set."""
    pins = re.findall(r"^flow: asynchronous pins (\d+)$", text, re.MULTILINE)
    paths = re.findall(r"^flow: reset paths (\d+)$", text, re.MULTILINE)
    if len(pins) != 1 or len(paths) != 1:
        raise FlowError("the reset path check did not finish")
    if int(pins[0]) == 0:
        raise FlowError("the reset path check found no asynchronous pin, so it checked nothing")
    return int(paths[0])


def spef_nets(text):
    """Each net of a SPEF file as name -> (pins, resistor edges)."""
    names, nets = {}, {}
    section, current = None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("*") and not words[0][1:].isdigit() and words[0] != "*":
            section = words[0]
            if section == "*D_NET":
                if len(words) < 2:
                    raise FlowError(f"unreadable SPEF line: {line}")
                current = names.get(words[1], words[1]).replace("\\", "")
                nets[current] = (set(), [])
            elif section == "*END":
                current = None
            elif section in ("*I", "*P") and current and len(words) >= 2:
                nets[current][0].add(words[1])
            continue
        if section == "*NAME_MAP" and len(words) == 2:
            names[words[0]] = words[1]
        elif section == "*RES" and current:
            if len(words) != 4:
                raise FlowError(f"unreadable SPEF resistor: {line}")
            nets[current][1].append((words[1], words[2]))
    if not nets:
        raise FlowError("the SPEF file holds no net")
    return nets


def split_nets(nets):
    """Nets whose pins the extracted resistor network does not join into one piece."""
    split = []
    for name, (pins, edges) in nets.items():
        if len(pins) < 2:
            continue
        parent = {}

        def find(node):
            parent.setdefault(node, node)
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for first, second in edges:
            parent[find(first)] = find(second)
        if len({find(pin) for pin in pins}) > 1:
            split.append(name)
    return sorted(split)


def open_nets(database, extracted):
    """Nets of two or more terminals that have no wire, no extraction, or pins left apart."""
    open_ = set(split_nets(extracted))
    for name, (terms, wired) in database.items():
        if terms >= 2 and (not wired or name not in extracted):
            open_.add(name)
    return sorted(open_)


def corner_slack(text):
    """Worse of the worst setup and the worst hold slack in ns, from report_worst_slack."""
    slack = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind}\s+(\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one worst {kind} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst {kind} slack is not a number: {found[0]}") from None
        if not math.isfinite(value):
            raise FlowError(f"worst {kind} slack is {found[0]}, so no path was timed")
        slack[kind] = value
    return min(slack.values())


def openroad(script, environment):
    result = subprocess.run(
        ["openroad", "-no_splash", "-no_init", "-exit", str(script)],
        env={**os.environ, **environment}, capture_output=True, text=True, check=False,
    )
    if result.returncode != 0 or re.search(r"^\[?ERROR", result.stdout + result.stderr, re.MULTILINE):
        raise FlowError(f"openroad {script.name} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=str(ROOT / "build/flow"), help="WORK_HOME of the flow run")
    parser.add_argument("--sdc", default=str(ROOT / "flow/irotrip_ctrl.sdc"))
    arguments = parser.parse_args()

    work = Path(arguments.work)
    results, reports = work / "results" / RUN, work / "reports" / RUN
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef, Path(arguments.sdc)):
        read_text(path)
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIB

    # ROUTING AND DATABASE
    drc = drc_errors(read_text(reports / "5_route_drc.rpt"))
    database = openroad(ROOT / "measure/flow_database.tcl", {"FLOW_ODB": str(odb), "FLOW_LIBERTY": str(library / CORNERS["slow"])})
    antennas = antenna_nets(database)
    opens = open_nets(database_nets(database), spef_nets(read_text(spef)))
    resets = reset_paths(database)
    for name in opens:
        print(f"flow: open or unrouted net {name}")
    print(f"flow: {drc} routing DRC errors, {antennas} antenna nets, {len(opens)} open or unrouted nets, "
          f"{resets} flop outputs on asynchronous pins")

    # TIMING, ONE CORNER A SESSION
    slack = {}
    for corner, liberty in CORNERS.items():
        text = openroad(ROOT / "measure/flow_timing.tcl", {
            "FLOW_ODB": str(odb), "FLOW_SPEF": str(spef), "FLOW_SDC": arguments.sdc, "FLOW_LIBERTY": str(library / liberty),
        })
        slack[corner] = corner_slack(text)
        print(f"flow: {corner} corner, " + ", ".join(re.findall(r"^worst slack \S+ \S+", text, re.MULTILINE)) + " ns")

    print(f"violations = {drc + antennas + len(opens) + resets}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
