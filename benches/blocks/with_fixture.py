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
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from havris.extract import ngspice  # noqa: E402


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
    output = ngspice(run, "run", lines)
    for name, value in output.figures:
        print("%s = %s" % (name, value))
    if output.returncode or output.errors or not output.figures:
        for line in output.errors[:5]:
            print(line, file=sys.stderr)
        sys.exit("ngspice failed (exit %d, %d error lines, %d figures); see %s"
                 % (output.returncode, len(output.errors), len(output.figures), run / "run.log"))


if __name__ == "__main__":
    main()
