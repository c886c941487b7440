#!/usr/bin/env python3
"""sar_ctrl through the stock ORFS flow on ihp-sg13g2, then timing and power of the routed block."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
WORK = ROOT / "build" / "flow"
SOURCES = ["flow/config.mk", "flow/sar_ctrl.sdc", "flow/make_tracks.tcl", "flow/fastroute.tcl",
           "rtl/sar_ctrl.sv"]
RESULTS = WORK / "results" / "ihp-sg13g2" / "sar_ctrl" / "base"
ROUTE_LOG = WORK / "logs" / "ihp-sg13g2" / "sar_ctrl" / "base" / "5_2_route.log"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=WORK, env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {status}, see {log.relative_to(ROOT)}")


def figure(text, name, source):
    found = re.findall(rf"^{name} = (-?[0-9.]+(?:e-?[0-9]+)?)$", text, re.MULTILINE)
    if len(found) != 1:
        fail(f"no single '{name} = number' line in {source}")
    return float(found[0])


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not point at OpenROAD-flow-scripts")
    for source in SOURCES:
        if not (ROOT / source).is_file():
            fail(f"{source} missing: run from the project root")

    # Fresh work folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    for source in SOURCES:
        shutil.copy(ROOT / source, WORK)

    # Yosys's abc can hang with a long TMPDIR, so the flow gets /tmp.
    env = dict(os.environ, TMPDIR="/tmp")
    start = time.time()
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={WORK}/config.mk"], WORK / "make.log", env)
    for result in ["6_final.odb", "6_final.spef"]:
        if not (RESULTS / result).is_file():
            fail(f"the flow left no {result}")

    # Violations left by the detailed router
    if not ROUTE_LOG.is_file():
        fail(f"no detailed routing log {ROUTE_LOG.relative_to(ROOT)}")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", ROUTE_LOG.read_text())
    if not counts:
        fail("the detailed routing log gives no count of violations")
    route_violations = int(counts[-1])

    # Timing and power
    env.update(FLOW_RESULTS=str(RESULTS), FLOW_SDC=str(WORK / "sar_ctrl.sdc"),
               PLATFORM_DIR=f"{flow_home}/platforms/ihp-sg13g2")
    sta_log = WORK / "sta.log"
    run(["openroad", "-exit", "-no_init", str(ROOT / "flow" / "sta.tcl")], sta_log, env)
    text = sta_log.read_text()
    if re.search(r"^(Error|\[ERROR)", text, re.MULTILINE):
        fail(f"errors in {sta_log.relative_to(ROOT)}")
    setup = min(figure(text, f"setup_slack_{corner}", "sta.log") for corner in ["slow", "fast"])
    hold = min(figure(text, f"hold_slack_{corner}", "sta.log") for corner in ["slow", "fast"])
    power = figure(text, "power_typ_uw", "sta.log")
    cells = int(figure(text, "cells", "sta.log"))
    area = figure(text, "cell_area_um2", "sta.log")

    # An unconstrained design reports an unbounded slack, and one with no activity no power.
    if max(abs(setup), abs(hold)) > 1e3:
        fail("a worst slack is unbounded: no path was timed")
    if power <= 0 or cells == 0:
        fail("the power or the cell count read back as zero")

    print(f"flow: {cells} cells, {area:.0f} um2 of cells, {time.time() - start:.0f} s", file=sys.stderr)
    print(f"route_violations = {route_violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"power_uw = {power:.2f}")


if __name__ == "__main__":
    main()
