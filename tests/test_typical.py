# ----------------------------------------------------------------------------
# test_typical.py   Report of make typical on synthetic run folders
# ----------------------------------------------------------------------------

import importlib.util
import io
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("typical", ROOT / "tools" / "typical.py")
typical = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(typical)

LIMITS = {"spec": [
    {"name": "residue_gain", "figure": "residue.gain", "min": 1.992, "max": 2.008, "unit": "V/V"},
    {"name": "thd", "figure": "thd.thd_dbc", "max": -62, "unit": "dBc"},
    {"name": "power", "figure": "power.total_mw", "max": 1.0, "unit": "mW"},
    {"name": "power_stretch", "figure": "power.total_mw", "max": 0.6, "unit": "mW", "stretch": True},
]}
CONFIG = {"cell": [{"name": "havris_ota", "layout": "build/gds/havris_ota.gds"},
                   {"name": "havris_capdac", "layout": "build/gds/havris_capdac.gds"}]}
NETLIST = "* The cells\n* havris_capdac, extracted by Magic\n* havris_ota, extracted by Magic\n* havris_bias\n"


def bench_run(out, bench, rows, post=None, deck="", netlist=NETLIST):
    """The files that signoff sim leaves for one bench at tt."""
    run = out / bench / "spec" / bench / "tt"
    run.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{name},tt,{value},,configured" for name, value in rows]
    (out / bench / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (run / "cells.spice").write_text(netlist)
    (run / "run.log").write_text("Circuit: * run at tt\nvdd                                1.5\n" + deck)
    if post is not None:
        (run / "post.log").write_text(post)


def report(out, benches):
    stream = io.StringIO()
    failures = typical.report(out, benches, LIMITS, CONFIG, 700.0, stream)
    return failures, stream.getvalue()


def test_rows_with_limits_and_margins(tmp_path):
    bench_run(tmp_path, "thd", [("thd", -67.5)], post="thd_dbc = -67.5\ngain = 1.99703\nsampling_delay_ns = 0.41\n")
    bench_run(tmp_path, "residue", [("residue_gain", 1.9973)], post="gain = 1.9973\nmemory_mv = 0.02\n")
    bench_run(tmp_path, "power", [("power", 0.366), ("power_stretch", 0.366)],
              deck="ivdd                =  -2.4e-04 from=  1e-06 to=  2e-06\nvdd_mw = 0.3\ntotal_mw = 0.366\n")
    failures, text = report(tmp_path, ["thd", "residue", "power"])
    assert failures == []
    assert "thd            -67.5 dBc   <= -62 dBc          +5.5 dBc     met\n" in text
    # The nearer bound sets the margin
    assert "residue_gain   1.9973 V/V  1.992 to 2.008 V/V  +0.0053 V/V  met\n" in text
    assert "power_stretch  0.366 mW    <= 0.6 mW           +0.234 mW    met (stretch)\n" in text
    assert "thd: gain 1.99703, sampling_delay 0.41 ns" in text
    assert "power: vdd 0.3 mW" in text and "ivdd" not in text
    assert "Extracted by Magic: havris_capdac, havris_ota" in text
    assert text.rstrip().endswith("typical: 3 rows met, 0 missed, stretch 1 met and 0 missed, 0 results missing; 700 s wall; ok")


@pytest.mark.parametrize("values", [(-67.5, -61.0), (-61.0, -67.5)])
def test_worst_value_is_judged_in_either_order(tmp_path, values):
    bench_run(tmp_path, "thd", [("thd", value) for value in values])
    failures, text = report(tmp_path, ["thd"])
    assert failures == ["1 rows missed"]
    assert "-61 dBc" in text and "-1 dBc" in text and "MISSED" in text
    assert "0 rows met, 1 missed" in text and text.rstrip().endswith("FAIL")


def test_missing_values_fail_and_are_named(tmp_path):
    bench_run(tmp_path, "thd", [("thd", -67.5)])
    (tmp_path / "thd" / "spec" / "values.csv").unlink()
    failures, text = report(tmp_path, ["thd"])
    assert failures and f"error: thd: no result, {tmp_path / 'thd' / 'spec' / 'values.csv'} is missing" in text
    assert "1 results missing" in text and text.rstrip().endswith("FAIL")


def test_row_without_a_value_fails(tmp_path):
    bench_run(tmp_path, "power", [("power", 0.366)])
    failures, text = report(tmp_path, ["power"])
    assert failures == [f"power: row power_stretch has no value in {tmp_path / 'power' / 'spec' / 'values.csv'}"]


@pytest.mark.parametrize("value", ["abc", "nan", ""])
def test_unparsable_value_fails(tmp_path, value):
    bench_run(tmp_path, "thd", [("thd", value)])
    failures, _ = report(tmp_path, ["thd"])
    assert len(failures) == 1 and "gives row thd the value" in failures[0]


def test_garbled_post_figure_fails(tmp_path):
    bench_run(tmp_path, "thd", [("thd", -67.5)], post="thd_dbc = -67.5\ngain = nan\n")
    failures, _ = report(tmp_path, ["thd"])
    assert len(failures) == 1 and "post.log: gain is nan" in failures[0]


def test_cell_left_schematic_is_noted(tmp_path):
    bench_run(tmp_path, "thd", [("thd", -67.5)], netlist="* havris_ota, extracted by Magic\n* havris_capdac\n")
    _, text = report(tmp_path, ["thd"])
    assert "Extracted by Magic: havris_ota;" in text
    assert "note: drawn in signoff/havris.toml but not extracted in every run: havris_capdac" in text


def test_report_of_a_missing_run_exits_1(tmp_path):
    assert typical.main(["--report", str(tmp_path), "power", "settle", "residue", "thd"]) == 1


def test_every_typical_bench_has_rows_in_the_limits():
    limits = typical.read_toml(ROOT / typical.LIMITS)
    for bench in ("power", "settle", "residue", "thd"):
        assert typical.rows_of(limits, bench)
    assert typical.drawn_cells(typical.read_toml(ROOT / typical.CONFIG))


def test_failed_run_with_rows_met_fails(tmp_path):
    bench_run(tmp_path, "thd", [("thd", -67.5)])
    stream = io.StringIO()
    failures = typical.report(tmp_path, ["thd"], LIMITS, CONFIG, 700.0, stream, statuses={"thd": 1})
    assert failures == [f"thd: signoff sim ended with exit status 1; see {tmp_path / 'thd'}.log"]


FAKE_SIGNOFF = """#!/bin/sh
# Stands in for signoff sim: writes one bench's files into --out, or none
while [ $# -gt 1 ]; do [ "$1" = --out ] && out=$2; shift; done
[ -n "$FAKE_FAIL" ] && exit 2
mkdir -p "$out/spec/thd/tt"
printf 'row,where,value,unit,netlist\\nthd,tt,-67.5,dBc,configured\\n' > "$out/spec/values.csv"
printf '* havris_ota, extracted by Magic\\n* havris_capdac, extracted by Magic\\n' > "$out/spec/thd/tt/cells.spice"
echo 'Circuit: thd' > "$out/spec/thd/tt/run.log"
printf 'thd_dbc = -67.5\\ngain = 1.997\\n' > "$out/spec/thd/tt/post.log"
"""


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "signoff").write_text(FAKE_SIGNOFF)
    (folder / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return tmp_path / "typical"


def test_runs_then_reports(fake_signoff, capsys):
    assert typical.main(["--cores", "1", str(fake_signoff), "thd"]) == 0
    text = capsys.readouterr().out
    assert "thd: ended after" in text and "thd: gain 1.997" in text
    assert "typical: 1 rows met, 0 missed, 0 results missing;" in text and text.rstrip().endswith("ok")


def test_failed_run_leaves_no_older_result(fake_signoff, capsys, monkeypatch):
    assert typical.main([str(fake_signoff), "thd"]) == 0
    monkeypatch.setenv("FAKE_FAIL", "1")
    assert typical.main([str(fake_signoff), "thd"]) == 1
    text = capsys.readouterr().out
    assert "exit status 2" in text and f"error: thd: no result, {fake_signoff / 'thd' / 'spec' / 'values.csv'}" in text
