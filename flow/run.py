#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "constraint.sdc"
REPORT_TCL = FLOW_DIR / "report.tcl"

TIMED = ("slow", "fast", "slow_cold", "fast_hot")

SLACKS = ("setup_slack_ns", "hold_slack_ns", "code_setup_slack_ns", "code_hold_slack_ns")
CODE_PATH = ("code_setup_slack_ns", "code_hold_slack_ns", "clk_to_code_max_ns", "clk_to_code_min_ns")

# physical-only instances, left out of the cell count
PHYSICAL_TYPES = {"CORE_WELLTAP", "CORE_SPACER", "CORE_ANTENNACELL"}


class ReportError(Exception):
    pass


def one_number(text, pattern, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if len(matches) != 1:
        raise ReportError(f"{what}: expected one line, found {len(matches)}")
    try:
        value = float(matches[0])
    except ValueError:
        raise ReportError(f"{what}: '{matches[0]}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{matches[0]}' is not finite")
    return value


def parse_corner(text):
    """Figures of one corner's session of report.tcl."""
    if one_number(text, r"^constraints_complete (\S+)\s*$", "check_setup") != 1:
        raise ReportError("check_setup found unconstrained endpoints, missing clocks or loops")
    figures = {
        "setup_slack_ns": one_number(text, r"^worst slack max (\S+)\s*$", "setup slack"),
        "hold_slack_ns": one_number(text, r"^worst slack min (\S+)\s*$", "hold slack"),
        "code_setup_slack_ns": one_number(text, r"^code_slack max (\S+)\s*$", "code setup slack"),
        "code_hold_slack_ns": one_number(text, r"^code_slack min (\S+)\s*$", "code hold slack"),
        "clk_to_code_max_ns": one_number(text, r"^clk_to_code max (\S+)\s*$", "latest CLK to CODE"),
        "clk_to_code_min_ns": one_number(text, r"^clk_to_code min (\S+)\s*$", "earliest CLK to CODE"),
        "power_uw": 1e6 * one_number(text, r"^Total(?:\s+\S+){3}\s+(\S+)\s+100\.0%\s*$", "total power"),
        "cell_area_um2": one_number(text, r"^Design area (\S+) um\^2", "design area"),
        "area_um2": one_number(text, r"^core_area_um2 (\S+)\s*$", "core area"),
        "antenna_nets": one_number(text, r"^antenna_nets (\S+)\s*$", "antenna check"),
    }
    types = dict(re.findall(r"^instances (\S+) (\d+)\s*$", text, re.MULTILINE))
    if "CORE" not in types:
        raise ReportError("instance count: no CORE cells listed")
    figures["cells"] = sum(int(count) for kind, count in types.items() if kind not in PHYSICAL_TYPES)
    return figures


def worse(*corners):
    """The lowest slacks of the corners."""
    return {name: min(corner[name] for corner in corners) for name in SLACKS}


def route_violations(route_log, drc_report):
    """Detailed routing's last violation count, checked against its DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("detailed routing log: no violation count")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != int(counts[-1]):
        raise ReportError(f"detailed routing: log says {counts[-1]} violations, DRC report lists {listed}")
    return listed


def klayout_violations(report_database):
    try:
        root = ElementTree.fromstring(report_database)
    except ElementTree.ParseError as error:
        raise ReportError(f"KLayout report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError("KLayout report: no report database with an item list")
    return len(items.findall("item"))


def run(command, log, env=None, cwd=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise ReportError(f"{command[0]} exited with {result.returncode}, see {log}")


def make_files(make, names):
    output = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True,
                            check=True).stdout
    files = {}
    for name in names:
        match = re.search(rf"^{name}: (\S+)\s*$", output, re.MULTILINE)
        if not match or not Path(match.group(1)).is_file():
            raise ReportError(f"{name} names no file")
        files[name] = match.group(1)
    return files


# The stock deck checks metal only and runs on four threads. A run-time copy checks the front end too
# (the tie cell's npc spacing is one of its rules) on one thread.
def klayout_deck(stock, copy):
    text = Path(stock).read_text()
    for old, new in (("FEOL    = false", "FEOL    = true"), ("threads(4)", "threads(1)")):
        if text.count(old) != 1:
            raise ReportError(f"KLayout deck: '{old}' not found once")
        text = text.replace(old, new)
    Path(copy).write_text(text)


def main():
    # orfs/ below the folder is removed first, so the project's own folders are refused
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder.strip():
        raise ReportError("give the output folder as an argument or in SIGNOFF_DIR")
    out = Path(folder).resolve()
    if out == FLOW_DIR.parent or out in FLOW_DIR.parents or out == FLOW_DIR:
        raise ReportError(f"{out} holds the project; give a folder under build/")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.environ.get("PDK_ROOT"):
        raise ReportError("FLOW_HOME and PDK_ROOT must be set")
    work = out / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # flow, synthesis to the merged GDS
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    run(make, out / "flow.log")
    results = work / "results/sky130hd/glert_ctrl/base"
    reports = work / "reports/sky130hd/glert_ctrl/base"
    logs = work / "logs/sky130hd/glert_ctrl/base"

    # timing, power and area of the routed design, one corner a session
    files = make_files(make, [f"{corner.upper()}_LIB_FILES" for corner in TIMED]
                       + ["TYPICAL_LIB_FILE", "KLAYOUT_DRC_FILE"])
    libraries = {corner: files[f"{corner.upper()}_LIB_FILES"] for corner in TIMED}
    libraries["typical"] = files["TYPICAL_LIB_FILE"]
    corners = {}
    for corner, liberty in libraries.items():
        env = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
                   FLOW_SDC=str(SDC), FLOW_LIBERTY=liberty)
        log = out / f"report_{corner}.log"
        run(["openroad", "-no_init", "-exit", "-threads", "2", str(REPORT_TCL)], log, env=env)
        corners[corner] = parse_corner(log.read_text())

    # violations
    # Counted are detailed routing's DRC markers after its last iteration, the routed nets that break an
    # antenna rule, and KLayout's DRC of the final GDS with the front-end rules on.
    routing = route_violations((logs / "5_2_route.log").read_text(), (reports / "5_route_drc.rpt").read_text())
    antenna = int(corners["typical"]["antenna_nets"])
    deck = out / "drc.lydrc"
    klayout_deck(files["KLAYOUT_DRC_FILE"], deck)
    database = out / "drc.lyrdb"
    database.unlink(missing_ok=True)
    run(["klayout", "-b", "-zz", "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={database}",
         "-r", str(deck)], out / "drc.log")
    drc = klayout_violations(database.read_text())

    figures = worse(*(corners[corner] for corner in TIMED))
    for corner in TIMED:
        figures[f"setup_slack_ns_{corner}"] = corners[corner]["setup_slack_ns"]
        figures[f"hold_slack_ns_{corner}"] = corners[corner]["hold_slack_ns"]
    for corner in TIMED + ("typical",):
        for name in CODE_PATH:
            figures[f"{name}_{corner}"] = corners[corner][name]
    figures["violations"] = routing + antenna + drc
    figures["route_drc_violations"] = routing
    figures["antenna_violations"] = antenna
    figures["klayout_drc_violations"] = drc
    for name in ("area_um2", "cell_area_um2", "cells", "power_uw"):
        figures[name] = corners["typical"][name]
    lines = [f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}"
             for name, value in figures.items()]
    (out / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"flow: {error}")
