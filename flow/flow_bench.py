#!/usr/bin/env python3
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "sibstream_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
MAX_CORES = 3


class FlowError(Exception):
    pass


def parse_timing(text, corners=CORNERS):
    """Worst setup and hold slack of each corner from the report script's lines."""
    slack = {}
    for kind in ("setup_slack_ns", "hold_slack_ns"):
        for corner in corners:
            found = re.findall(rf"(?m)^report {kind} {corner} (\S+)\s*$", text)
            if len(found) != 1:
                raise FlowError(f"the timing report gives {kind} at {corner} {len(found)} times")
            try:
                value = float(found[0])
            except ValueError:
                raise FlowError(f"{kind} at {corner} reads {found[0]!r}") from None
            if value != value or abs(value) > 1e6:
                raise FlowError(f"{kind} at {corner} reads {found[0]!r}")
            slack[(kind, corner)] = value
    return slack


def worst_slack(slack, kind):
    values = [value for (name, _), value in slack.items() if name == kind]
    if not values:
        raise FlowError(f"no {kind} to take the worst of")
    return min(values)


def parse_count(text, name):
    """A count that the report script printed as 'report NAME N'."""
    found = re.findall(rf"(?m)^report {name} (\S+)\s*$", text)
    if len(found) != 1 or not re.fullmatch(r"\d+", found[0]):
        raise FlowError(f"the report does not give one count of {name}")
    return int(found[0])


def parse_antennas(text):
    """Nets with antenna violations, from check_antennas' own summary lines."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("the report holds no single antenna summary")
    return int(nets[0]), int(pins[0])


def parse_route_drc(text):
    """Markers in the detailed router's DRC report; an empty report is a clean route."""
    markers = len(re.findall(r"(?m)^\s*violation type:", text))
    stray = [line for line in text.splitlines()
             if line.strip() and not re.match(r"\s*(violation type:|srcs:|bbox\s*=|congestion information|$)", line)]
    if stray:
        raise FlowError(f"unexpected line in the router's DRC report: {stray[0]!r}")
    return markers


def route_metric(metrics):
    try:
        value = metrics["detailedroute__route__drc_errors"]
    except KeyError:
        raise FlowError("the route metrics give no drc_errors") from None
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"the route metrics give drc_errors = {value!r}")
    return value


def parse_lyrdb(text):
    """Markers of the KLayout deck: (rule markers, density and coverage markers, rules hit).

    Density and coverage rules judge a finished chip after fill and are kept apart.
    """
    if "<report-database>" not in text or "</report-database>" not in text:
        raise FlowError("the KLayout report is not a whole report database")
    descriptions = dict(re.findall(
        r"<category>\s*<name>(.*?)</name>\s*<description>(.*?)</description>", text, re.S))
    if not descriptions:
        raise FlowError("the KLayout report lists no rules")
    rules = 0
    density = 0
    hit = {}
    for item in re.findall(r"<item>(.*?)</item>", text, re.S):
        match = re.search(r"<category>'?(.*?)'?</category>", item)
        if not match or match.group(1) not in descriptions:
            raise FlowError("a KLayout marker names no known rule")
        name = match.group(1)
        multiplicity = re.search(r"<multiplicity>(\d+)</multiplicity>", item)
        count = int(multiplicity.group(1)) if multiplicity else 1
        if re.search(r"density|coverage ratio", descriptions[name], re.I):
            density += count
        else:
            rules += count
            hit[name] = hit.get(name, 0) + count
    return rules, density, hit


def cores():
    return max(1, min(MAX_CORES, len(os.sched_getaffinity(0))))


def run(command, log, env, cwd):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = pathlib.Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... exited with {status}:\n" + "\n".join(tail))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "")).resolve()
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise FlowError("SIGNOFF_DIR is not a folder")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME holds no OpenROAD flow")

    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()
    env = dict(os.environ, WORK_HOME=str(work), NUM_CORES=str(cores()))
    make = ["make", "-f", str(pathlib.Path(flow_home, "Makefile")), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={cores()}"]

    # place and route, then the flow's own DRC deck
    run(make + ["finish"], folder / "flow.log", env, folder)
    run(make + ["drc"], folder / "drc.log", env, folder)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    platform = pathlib.Path(flow_home, "platforms", PLATFORM, "lib")
    env.update(RESULTS_DIR=str(results),
               SLOW_LIB_FILES=str(platform / "sg13g2_stdcell_slow_1p08V_125C.lib"),
               FAST_LIB_FILES=str(platform / "sg13g2_stdcell_fast_1p32V_m40C.lib"))
    run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "report.tcl")], folder / "report.log", env, folder)

    # figures
    text = (folder / "report.log").read_text(errors="replace")
    slack = parse_timing(text)
    drv = sum(parse_count(text, name) for name in
              ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations"))
    unrouted = parse_count(text, "unrouted_nets")
    antenna_nets, antenna_pins = parse_antennas(text)

    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowError(f"{drc_report} is missing")
    route_markers = parse_route_drc(drc_report.read_text(errors="replace"))
    route_errors = route_metric(json.loads((logs / "5_2_route.json").read_text()))
    route = max(route_markers, route_errors)

    lyrdb = reports / "6_drc.lyrdb"
    if not lyrdb.is_file():
        raise FlowError(f"{lyrdb} is missing")
    rules, density, hit = parse_lyrdb(lyrdb.read_text(errors="replace"))

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[('setup_slack_ns', corner)]:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[('hold_slack_ns', corner)]:.4f}")
    print(f"route_drc_violations = {route}")
    print(f"antenna_violations = {antenna_nets}")
    print(f"antenna_pin_violations = {antenna_pins}")
    print(f"electrical_violations = {drv}")
    print(f"unrouted_nets = {unrouted}")
    print(f"klayout_drc_violations = {rules}")
    for name, count in sorted(hit.items()):
        print(f"klayout rule {name}: {count}")
    print(f"density_markers = {density}")
    print("density and coverage rules judge the filled chip, not a block, and are not counted")
    print(f"violations = {route + antenna_nets + drv + unrouted + rules}")
    print(f"setup_slack_ns = {worst_slack(slack, 'setup_slack_ns'):.4f}")
    print(f"hold_slack_ns = {worst_slack(slack, 'hold_slack_ns'):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, ValueError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
