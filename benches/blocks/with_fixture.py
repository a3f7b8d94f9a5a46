#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# with_fixture.py   A block deck on a drawn cell, with schematic neighbours
# ----------------------------------------------------------------------------
#
#   python3 benches/blocks/with_fixture.py DECK CELL [CELL ...]
#
# The row of a drawn block runs its block deck on the block's extracted
# netlist ($SIGNOFF_NETLIST, under $SIGNOFF_HEADER's models and corner) with
# the neighbours that feed it in the core, which stay schematic there too:
# the OTA bench takes its bias from havris_bias, the array bench its gate
# drive from havris_decode. Each CELL is read from cells/CELL.spice.
#
# Writes run.sp and run.log in $SIGNOFF_DIR, prints every "name = number"
# line that ngspice printed, and exits non-zero when ngspice fails, reports
# an error, or prints no figure.

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: with_fixture.py DECK [CELL ...]")
    deck = (ROOT / sys.argv[1]).read_text().splitlines()
    run = Path(os.environ["SIGNOFF_DIR"])
    lines = [deck[0],
             ".include %s" % os.environ["SIGNOFF_HEADER"],
             ".include %s" % os.environ["SIGNOFF_NETLIST"]]
    lines += [".include %s" % (ROOT / "cells" / (cell + ".spice")) for cell in sys.argv[2:]]
    lines += deck[1:]
    (run / "run.sp").write_text("\n".join(lines) + "\n")
    (run / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / "run.log").write_text(log)
    figures = [m.groups() for m in map(FIGURE.match, result.stdout.splitlines()) if m]
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    for name, value in figures:
        print("%s = %s" % (name, value))
    if result.returncode or errors or not figures:
        for line in errors[:5]:
            print(line, file=sys.stderr)
        sys.exit("ngspice failed (exit %d, %d error lines, %d figures); see %s"
                 % (result.returncode, len(errors), len(figures), run / "run.log"))


if __name__ == "__main__":
    main()
