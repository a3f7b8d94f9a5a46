# ----------------------------------------------------------------------------
# test_bsw_cells.py   The fixed-size switch cells agree with their source
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_committed_cells_are_generated(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools" / "bsw_cells.py"), str(tmp_path)], check=True)
    for size in (2, 4, 10):
        name = "havris_bsw%d.spice" % size
        assert (tmp_path / name).read_text() == (ROOT / "cells" / name).read_text(), \
            "cells/%s differs from tools/bsw_cells.py's output: rerun the script" % name


def test_sizes_are_numbers():
    for size in (2, 4, 10):
        text = (ROOT / "cells" / ("havris_bsw%d.spice" % size)).read_text()
        assert "{" not in text and ".param" not in text
        assert "w=%g l=0.15" % size in text.replace("w=%d " % size, "w=%g " % size)
