#!/usr/bin/env python3
"""Flow figures of the routed control logic"""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib"}
DESIGN = "sky130hd/sar_logic/base"
SOURCES = {
    "sar_logic": ("rtl/sar_logic.sv", "flow/constraint.sdc", "flow/config.mk", "flow/no_res_pin.tcl"),
    "sar_logic10": ("rtl/sar_logic.sv", "flow/sar_logic10.sv", "flow/constraint.sdc", "flow/config.mk",
                    "flow/config10.mk", "flow/pins10.tcl"),
}
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
FIGURE = re.compile(r"^(slow|fast) (\w+) = (-?\d+(?:\.\d+)?)$")
PATH = re.compile(r"^(slow|fast) (\w+_path): (.+)$")
STA_FIGURES = ("flip_flops", "registers", "setup_slack_ns", "hold_slack_ns", "endpoints")


def fail(message):
    print(f"flow: error: {message}", file=sys.stderr)
    sys.exit(1)


def need(path):
    if not path.is_file():
        fail(f"{path} is missing")
    if path.stat().st_size == 0 and path.suffix != ".rpt":
        fail(f"{path} is empty")
    return path


def routed_design(work):
    """Name the one design that the flow routed in this work folder."""
    platform = work / "results" / "sky130hd"
    names = sorted(folder.name for folder in platform.iterdir() if folder.is_dir()) if platform.is_dir() else []
    if len(names) != 1:
        fail(f"{platform} holds {len(names)} designs ({', '.join(names) or 'none'}), one expected")
    if names[0] not in SOURCES:
        fail(f"{names[0]} is not a design of this project")
    return names[0]


def route_violations(work, design=DESIGN):
    """Violations left by detailed routing, from the route log, its metrics and its marker report."""
    log = need(work / "logs" / design / "5_2_route.log")
    counts = [int(match[1]) for match in ROUTE_COUNT.finditer(log.read_text())]
    if not counts:
        fail(f"{log} reports no violation count")
    metrics = json.loads(need(work / "logs" / design / "5_2_route.json").read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        fail("the route metrics hold no detailedroute__route__drc_errors")
    markers = need(work / "reports" / design / "5_route_drc.rpt").read_text()
    listed = len(re.findall(r"^\s*violation type:", markers, flags=re.M))
    if not counts[-1] == metrics["detailedroute__route__drc_errors"] == listed:
        fail(f"route counts disagree: log {counts[-1]}, metrics "
             f"{metrics['detailedroute__route__drc_errors']}, marker report {listed}")
    print(f"flow: detailed route: {len(counts)} iterations, last with {counts[-1]} violations")
    return counts[-1]


def corner_timing(corner, liberty, results, out, name):
    """Time the routed netlist with its parasitics at one corner in its own OpenSTA session."""
    environment = dict(os.environ,
                       LOGIC_DESIGN=name,
                       LOGIC_CORNER=corner,
                       LOGIC_LIBERTY=str(need(liberty)),
                       LOGIC_NETLIST=str(need(results / "6_final.v")),
                       LOGIC_SPEF=str(need(results / "6_final.spef")),
                       LOGIC_SDC=str(need(ROOT / "flow" / "constraint.sdc")))
    log = out / f"timing_{corner}.log"
    print(f"flow: timing at {corner} ({liberty.name}), log {log}")
    with log.open("w") as handle:
        status = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "flow" / "timing.tcl")],
                                stdout=handle, stderr=subprocess.STDOUT, env=environment).returncode
    text = log.read_text()
    if status != 0:
        fail(f"OpenSTA stopped with status {status} at {corner}, see {log}")
    trouble = [line for line in text.splitlines() if re.match(r"\s*(Error|Warning|\[ERROR|\[WARNING)", line)]
    if trouble:
        fail(f"OpenSTA complained at {corner}: " + "; ".join(trouble[:5]))
    figures, paths = {}, {}
    for line in text.splitlines():
        if line.startswith(f"{corner} "):
            match = FIGURE.match(line) or PATH.match(line)
            if not match:
                fail(f"cannot read '{line}' in {log}")
            if match.re is FIGURE:
                figures[match[2]] = float(match[3])
            else:
                paths[match[2]] = match[3]
    missing = [name for name in STA_FIGURES if name not in figures]
    if missing or len(paths) != 3:
        fail(f"{log} lacks {', '.join(missing) or 'a worst path'}")
    if figures["endpoints"] == 0 or figures["registers"] == 0:
        fail(f"nothing was timed at {corner}")
    for name, path in paths.items():
        print(f"flow: {corner} {name.replace('_', ' ')}: {path}")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Print the flow figures of the routed sar_logic.")
    parser.add_argument("--work", default="build/flow", help="the flow's WORK_HOME")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="folder for the timing logs")
    arguments = parser.parse_args()
    if not arguments.out:
        fail("no --out folder and no SIGNOFF_DIR")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    work = Path(arguments.work).resolve()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    name = routed_design(work)
    design = f"sky130hd/{name}/base"
    results = work / "results" / design
    print(f"flow: {name} routed in {work}")

    # Refuse a routed design older than its sources
    routed = need(results / "6_final.odb").stat().st_mtime
    for source in SOURCES[name]:
        if need(ROOT / source).stat().st_mtime > routed:
            fail(f"{source} is newer than the routed design; run make flow")

    violations = route_violations(work, design)

    # Time each corner alone
    timing = {corner: corner_timing(corner, Path(os.environ["PDK_ROOT"]) / KIT_LIB / liberty, results, out, name)
              for corner, liberty in CORNERS.items()}
    counts = {figures["registers"] for figures in timing.values()}
    if len(counts) != 1:
        fail(f"the corners count different registers: {sorted(counts)}")

    print(f"flip_flops = {counts.pop():.0f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(figures['setup_slack_ns'] for figures in timing.values()):.3f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_ns'] for figures in timing.values()):.3f}")


if __name__ == "__main__":
    main()
