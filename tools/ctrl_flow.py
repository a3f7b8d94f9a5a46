#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctrl_flow.py   Test controller through the stock OpenROAD flow
# ----------------------------------------------------------------------------
"""Run the controller from RTL to routed GDS and print its figures.

Usage: python3 tools/ctrl_flow.py   (from the project's root)

The flow runs in $SIGNOFF_DIR (build/ctrl_flow when unset) with its own
slow and fast Liberty. The figures come from the flow's JSON metrics. A
failed step, a time-out or a missing figure ends with exit status 1.
"""

import json
import math
import os
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "havris_ctrl" / "config.mk"
RESULTS = Path("logs") / "sky130hd" / "havris_ctrl" / "base"

# The run takes about three minutes, so the bound only catches a hung step
WALL_LIMIT_S = 1800

ROUTE_KEY = "detailedroute__route__drc_errors"
SLACK_KEY = "ctrl__slack_{check}_{corner}"
CORNERS = ("slow", "fast")
CELL_KEY = "finish__design__instance__count__stdcell"
TAP_KEY = "finish__design__instance__count__class:tap_cell"
AREA_KEY = "finish__design__core__area"


class FlowError(Exception):
    pass


# == Figures =================================================================

def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise FlowError(f"{path} is not JSON ({error})") from None


def number(metrics, key, path):
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} in {path} is not a finite number: {value!r}")
    return value


def figures(route_json, report_json):
    """Route violations, then the worse of setup and hold at each corner."""
    route = read_json(route_json)
    report = read_json(report_json)
    violations = number(route, ROUTE_KEY, route_json)
    if violations != int(violations) or violations < 0:
        raise FlowError(f"{ROUTE_KEY} in {route_json} is not a count: {violations!r}")

    found = {"route_violations": int(violations)}
    for corner in CORNERS:
        setup = number(report, SLACK_KEY.format(check="setup", corner=corner), report_json)
        hold = number(report, SLACK_KEY.format(check="hold", corner=corner), report_json)
        found[f"slack_{corner}_ns"] = min(setup, hold)
        found[f"setup_slack_{corner}_ns"] = setup
        found[f"hold_slack_{corner}_ns"] = hold
    # Taps and fill aside
    found["cell_count"] = int(number(report, CELL_KEY, report_json) - number(report, TAP_KEY, report_json))
    found["core_area_um2"] = number(report, AREA_KEY, report_json)
    return found


def print_figures(found):
    for name, value in found.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")


# == Flow ====================================================================

def run_flow(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the stock flow")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    log_path = folder / "flow.log"

    # make starts in the run folder, because some steps write into the
    # folder they start in. One make job of two threads, since the flow's
    # steps run in sequence and make -j 2 lost the rule of a copied SDC.
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), "-j", "1",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2", "finish"]
    start = time.monotonic()
    with open(log_path, "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        try:
            process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                       start_new_session=True)
        except OSError as error:
            raise FlowError(f"cannot start make: {error.strerror}") from None
        try:
            status = process.wait(timeout=WALL_LIMIT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"the flow ran past {WALL_LIMIT_S} s; see {log_path}") from None
    wall = time.monotonic() - start
    if status:
        raise FlowError(f"make failed with status {status} after {wall:.0f} s; see {log_path}")
    return work / RESULTS, wall


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl_flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        logs, wall = run_flow(folder)
        found = figures(logs / "5_2_route.json", logs / "6_report.json")
    except FlowError as error:
        sys.exit(f"ctrl_flow: {error}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_figures(found)
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {children.ru_utime + children.ru_stime:.0f}")


if __name__ == "__main__":
    main()
