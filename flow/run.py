#!/usr/bin/env python3
# ==============================================================================
# run.py  self-test logic through the OpenROAD flow
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
WORK     = ROOT / "build" / "flow"
STAGE    = Path("sky130hd") / "self_test" / "base"
RESULTS  = WORK / "results" / STAGE
LOGS     = WORK / "logs" / STAGE

# Liberty of each flow corner, as in config.mk
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

FIGURE = re.compile(r"^(setup_slack_ns|hold_slack_ns)\s*=\s*(\S+)\s*$", re.M)
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.", re.M)
DRC_ENTRY = re.compile(r"^violation type:", re.M)


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def parse_corner_timing(text):
    """Worst setup and hold slack (ns) from one corner's timing report."""
    values = {}
    for name, number in FIGURE.findall(text):
        if name in values:
            raise FlowError(f"{name} printed twice")
        try:
            value = float(number)
        except ValueError:
            raise FlowError(f"{name} is not a number: {number!r}") from None
        # OpenSTA reports an unconstrained design as a slack of about 1e30.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{name} has no constrained path: {number}")
        values[name] = value
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in values:
            raise FlowError(f"{name} missing from the timing report")
    return values["setup_slack_ns"], values["hold_slack_ns"]


def worst_timing(corners):
    """Worst setup and hold slack over {corner: (setup, hold)}."""
    if not corners:
        raise FlowError("no corner was timed")
    setup = min(slacks[0] for slacks in corners.values())
    hold = min(slacks[1] for slacks in corners.values())
    return setup, hold


def count(number, what):
    if not re.fullmatch(r"\d+", number):
        raise FlowError(f"{what} is not a count: {number!r}")
    return int(number)


def parse_route_log(text):
    """Design-rule violations left by the last detailed routing pass, and
    antenna nets from the check that follows it."""
    passes = list(ROUTE_COUNT.finditer(text))
    if not passes:
        raise FlowError("the route log holds no detailed routing result")
    last = passes[-1]
    drc = count(last.group(1), "routing violations")
    antennas = ANTENNA_NETS.findall(text, last.end())
    if not antennas:
        raise FlowError("the route log holds no antenna check after detailed routing")
    return drc, count(antennas[-1], "antenna violations")


def parse_drc_report(text):
    """Violations listed in the detailed router's DRC report."""
    return len(DRC_ENTRY.findall(text))


def route_violations(log_text, report_text):
    drc, antennas = parse_route_log(log_text)
    listed = parse_drc_report(report_text)
    if listed != drc:
        raise FlowError(f"the DRC report lists {listed} violations and the route log {drc}")
    return drc + antennas


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def environment():
    env = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name):
            raise FlowError(f"${name} is not set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    return env


def run_logged(command, log, env):
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} exited {status} (log {log}):\n" + "\n".join(tail))


def run_flow(env):
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    command = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={WORK}"]
    run_logged(command, WORK / "flow.log", env)


def time_corner(name, liberty, env):
    corner_env = dict(env)
    corner_env.update({
        "CORNER_NAME":   name,
        "CORNER_LIB":    str(Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / liberty),
        "FINAL_ODB":     str(RESULTS / "6_final.odb"),
        "FINAL_SPEF":    str(RESULTS / "6_final.spef"),
        "SELF_TEST_SDC": str(FLOW_DIR / "self_test.sdc"),
    })
    for key in ("CORNER_LIB", "FINAL_ODB", "FINAL_SPEF"):
        if not Path(corner_env[key]).is_file():
            raise FlowError(f"missing {corner_env[key]}")
    report = WORK / f"timing_{name}.rpt"
    run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW_DIR / "corner_sta.tcl")],
               report, corner_env)
    return parse_corner_timing(report.read_text())


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def main():
    try:
        env = environment()
        run_flow(env)
        corners = {name: time_corner(name, liberty, env) for name, liberty in CORNERS.items()}
        setup, hold = worst_timing(corners)
        violations = route_violations(read(LOGS / "5_2_route.log"),
                                      read(WORK / "reports" / STAGE / "5_route_drc.rpt"))
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    figures = {}
    for name, (corner_setup, corner_hold) in corners.items():
        figures[f"setup_slack_{name}_ns"] = f"{corner_setup:.4f}"
        figures[f"hold_slack_{name}_ns"] = f"{corner_hold:.4f}"
    figures["setup_slack_ns"] = f"{setup:.4f}"
    figures["hold_slack_ns"] = f"{hold:.4f}"
    figures["violations"] = str(violations)
    print("\n".join(f"{name} = {value}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
