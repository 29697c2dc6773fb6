#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
FLOW = PROJECT / "flow"
DESIGN = "llano_ctrl"
CORNERS = ["slow", "fast"]


class FlowError(Exception):
    pass


def run(command, log, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=log.parent)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


def number(pattern, text, source):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise FlowError(f"no '{pattern}' in {source}")
    try:
        value = float(match.group(1))
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FlowError(f"'{pattern}' is {match.group(1)} in {source}")
    return value


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = PROJECT / "build" / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, NUM_CORES="1")

    # a calling make's flags and variables must not reach the flow's own make
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)

    # stock flow to the final database
    start = time.monotonic()
    run(["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         "NUM_CORES=1", "finish"], work / "flow.log", env)
    flow_minutes = (time.monotonic() - start) / 60
    results = work / "results" / "sky130hd" / DESIGN / "base"
    reports = work / "reports" / "sky130hd" / DESIGN / "base"
    for path in (results / "6_final.odb", results / "6_final.gds", reports / "5_route_drc.rpt"):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    # detailed route: the report holds the last iteration's markers, and is empty when clean
    drc_text = (reports / "5_route_drc.rpt").read_text()
    drc = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    route_log = (work / "logs" / "sky130hd" / DESIGN / "base" / "5_2_route.log").read_text()
    final = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not final:
        raise FlowError("no violation count in the detailed route's log")
    if int(final[-1]) != drc:
        raise FlowError(f"detailed route reports {final[-1]} violations and its report holds {drc}")

    # sign-off timing, one corner a session
    openroad = ["openroad", "-exit", "-no_init", "-threads", "1"]
    session = dict(env, FLOW_RESULTS=str(results), FLOW_WORK=str(work), FLOW_SDC=str(FLOW / f"{DESIGN}.sdc"))
    slacks = {}
    for corner in CORNERS:
        text = run(openroad + [str(FLOW / "timing.tcl")], work / f"timing_{corner}.log", dict(session, FLOW_CORNER=corner))

        # a constraint that names nothing, or a cell without timing, leaves paths out
        warnings = re.findall(r"^\[WARNING STA-\d+\].*$", text, re.MULTILINE)
        if warnings:
            raise FlowError(f"timing_{corner}.log: {warnings[0]}")
        slacks[corner] = {
            "setup_ns": number(r"^worst slack max (\S+)", text, f"timing_{corner}.log"),
            "hold_ns": number(r"^worst slack min (\S+)", text, f"timing_{corner}.log"),
        }

    # antennas and size
    text = run(openroad + [str(FLOW / "layout.tcl")], work / "layout.log", session)
    antenna = int(number(r"^antenna_violations (\d+)$", text, "layout.log"))
    die = [number(rf"^die_{side}_um (\S+)$", text, "layout.log") for side in ("width", "height")]

    summary = {
        "cells": int(number(r"^cells (\d+)$", text, "layout.log")),
        "cell_area_um2": number(r"^cell_area_um2 (\S+)$", text, "layout.log"),
        "die_um": die,
        "slack": slacks,
        "drc_violations": drc,
        "antenna_violations": antenna,
        "flow_minutes": round(flow_minutes, 1),
    }
    (work / "summary.json").write_text(json.dumps(summary, indent=2) + "\n")

    setup = min(corner["setup_ns"] for corner in slacks.values())
    hold = min(corner["hold_ns"] for corner in slacks.values())
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {drc + antenna}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
