#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctrl_sim.py   Icarus runs of the test controller's testbenches
# ----------------------------------------------------------------------------
#
#   python3 tools/ctrl_sim.py bench|reset
#
# Runs the testbench on rtl/havris_ctrl.sv and on the synthesised netlist
# build/ctrl/havris_ctrl.v with the kit cells' Verilog models, which is
# rebuilt with `make ctrl` when it is missing or older than the RTL. Logs
# and compiled files go to $SIGNOFF_DIR (build/ctrl_sim/ when unset).
#
# Prints each run's figures with a suffix (failures_rtl, failures_gates) and
# then their sum as the last line: `failures = N` for the bench,
# `unknown_outputs = N` for the reset test. Exits non-zero when a compile or
# a simulation fails, or when a run's last line is missing or garbled.

import fcntl
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = Path("rtl/havris_ctrl.sv")
SYNTH = Path("rtl/synth.ys")
NETLIST = Path("build/ctrl/havris_ctrl.v")
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
TIME_LIMIT = 600

# bench name: (testbench, top module, figure)
BENCHES = {
    "bench": ("rtl/tb/havris_ctrl_tb.sv", "havris_ctrl_tb", "failures"),
    "reset": ("rtl/tb/havris_ctrl_reset_tb.sv", "havris_ctrl_reset_tb", "unknown_outputs"),
}


class SimError(Exception):
    pass


# == Output parsing ==========================================================

def final_figure(text, name):
    """The value of `name = N` on the last non-blank line of text."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    # Icarus reports $finish on a line of its own after the bench's last one
    if lines and re.search(r"\$finish called at", lines[-1]):
        lines.pop()
    if not lines:
        raise SimError("the simulation printed nothing")
    match = re.fullmatch(r"%s = (\d+)" % re.escape(name), lines[-1])
    if not match:
        raise SimError("the last line is not '%s = N': %r" % (name, lines[-1][:120]))
    return int(match.group(1))


def check_count(text):
    """The value of `checks = M`, which must be positive."""
    found = re.findall(r"^checks = (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise SimError("expected one 'checks = M' line, found %d" % len(found))
    if int(found[0]) == 0:
        raise SimError("the testbench made no check")
    return int(found[0])


# == Netlist =================================================================

def netlist_stale():
    if not NETLIST.exists():
        return True
    built = NETLIST.stat().st_mtime
    return any(source.stat().st_mtime > built for source in (RTL, SYNTH))


def ensure_netlist():
    """Builds the gate netlist under a lock, since both benches may start at once."""
    if not netlist_stale():
        return
    NETLIST.parent.mkdir(parents=True, exist_ok=True)
    with open(NETLIST.parent / ".ctrl_sim.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not netlist_stale():
            return
        result = subprocess.run(["make", "ctrl"], capture_output=True, text=True)
        if result.returncode or not NETLIST.exists():
            sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
            raise SimError("%s is missing or older than %s, and `make ctrl` could not build it"
                           % (NETLIST, RTL))


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimError("PDK_ROOT is not set, so the kit cells' Verilog models cannot be found")
    folder = Path(pdk) / KIT_VERILOG
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.exists():
            raise SimError("kit cell model %s is missing" % model)
    return models


# == Runs ====================================================================

def run(kind, testbench, top, figure, folder):
    """Compiles and runs one testbench; returns (figure value, checks)."""
    if kind == "rtl":
        options, sources = [], [RTL]
    else:
        options = ["-DGATES", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"]
        sources = kit_models() + [NETLIST]
    image = folder / ("%s_%s.vvp" % (top, kind))
    log = folder / ("%s_%s.log" % (top, kind))

    command = ["iverilog", "-g2012", *options, "-s", top, "-o", str(image),
               testbench, *map(str, sources)]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT)
    except FileNotFoundError:
        raise SimError("iverilog is not installed") from None
    (folder / ("%s_%s_compile.log" % (top, kind))).write_text(
        " ".join(command) + "\n" + compiled.stdout + compiled.stderr)
    if compiled.returncode or not image.exists():
        sys.stderr.write(compiled.stderr[-2000:])
        raise SimError("iverilog failed on the %s run (exit %d)" % (kind, compiled.returncode))

    try:
        simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                   timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise SimError("the %s run took over %d s" % (kind, TIME_LIMIT)) from None
    log.write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode:
        raise SimError("vvp failed on the %s run (exit %d); see %s" % (kind, simulated.returncode, log))
    try:
        return final_figure(simulated.stdout, figure), check_count(simulated.stdout)
    except SimError as error:
        raise SimError("%s run: %s; see %s" % (kind, error, log)) from None


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        sys.exit("usage: ctrl_sim.py %s" % "|".join(BENCHES))
    testbench, top, figure = BENCHES[arguments[0]]
    os.chdir(ROOT)
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/ctrl_sim").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        kit_models()
        ensure_netlist()
        total = 0
        for kind in ("rtl", "gates"):
            value, checks = run(kind, testbench, top, figure, folder)
            print("checks_%s = %d" % (kind, checks))
            print("%s_%s = %d" % (figure, kind, value))
            total += value
    except SimError as error:
        sys.exit("ctrl_sim: %s" % error)
    print("%s = %d" % (figure, total))


if __name__ == "__main__":
    main(sys.argv[1:])
