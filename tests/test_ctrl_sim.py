# ----------------------------------------------------------------------------
# test_ctrl_sim.py   Parsing and planted-fault run of the controller benches
# ----------------------------------------------------------------------------

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "ctrl_freeze_ignores_gates.patch"

spec = importlib.util.spec_from_file_location("ctrl_sim", ROOT / "tools" / "ctrl_sim.py")
ctrl_sim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_sim)

FINISH = "rtl/tb/havris_ctrl_tb.sv:600: $finish called at 744812157 (1ps)"


# == Parsing =================================================================

def test_final_line_is_read():
    text = "checks = 12\nfailures = 3\n" + FINISH + "\n"
    assert ctrl_sim.final_figure(text, "failures") == 3
    assert ctrl_sim.check_count(text) == 12


@pytest.mark.parametrize("text", [
    "",
    FINISH + "\n",
    "checks = 12\n",
    "failures = 3\nchecks = 12\n",
    "failures = three\n",
    "failures = -1\n",
    "failures = 3 of 12\n",
    "failures =\n",
    "unknown_outputs = 0\n",
])
def test_missing_or_garbled_final_line_is_refused(text):
    with pytest.raises(ctrl_sim.SimError):
        ctrl_sim.final_figure(text, "failures")


@pytest.mark.parametrize("text", ["failures = 0\n", "checks = 0\nfailures = 0\n",
                                  "checks = 4\nchecks = 4\nfailures = 0\n"])
def test_missing_or_empty_check_count_is_refused(text):
    with pytest.raises(ctrl_sim.SimError):
        ctrl_sim.check_count(text)


# == Planted fault ===========================================================

def test_bench_fails_on_the_planted_fault(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "tools", copy / "tools", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)

    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, "tools/ctrl_sim.py", "bench"], cwd=copy,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    assert int(figures["failures_rtl"]) > 0
    assert int(figures["failures_gates"]) > 0
    assert result.stdout.strip().splitlines()[-1] == "failures = %d" % (
        int(figures["failures_rtl"]) + int(figures["failures_gates"]))
