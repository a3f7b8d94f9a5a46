# ----------------------------------------------------------------------------
# test_datasheet_plots.py   Datasheet figures from synthetic run folders
# ----------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

from test_post import CASES, residue_table

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "tools" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

DECK = """* run at tt, 1.5 V, 27 C
.temp 27
.param vdd=1.5
.param vrefp=1.35
.param vrefn=0.15
.param fclk=20000000.0
"""


def residue_run(tmp_path, deck=DECK):
    folder = tmp_path / "run" / "spec" / "residue" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    return tmp_path / "run", folder


def test_residue_table_gives_a_png(tmp_path):
    run, folder = residue_run(tmp_path)
    residue_table(folder)
    size = plots.residue_transfer(run, tmp_path, corners=("tt",))
    picture = (tmp_path / "residue_transfer.png").read_bytes()
    assert picture.startswith(b"\x89PNG") and size == len(picture) < 60_000
    assert str(run).encode() in picture


@pytest.mark.parametrize("case", ["garbled.dat", "truncated.dat"])
def test_garbled_table_fails_and_is_named(tmp_path, capsys, case):
    run, folder = residue_run(tmp_path)
    shutil.copy(CASES / case, folder / "residue.dat")
    assert plots.main([str(run), str(tmp_path / "out")]) == 1
    assert f"error: residue_transfer.png: {folder / 'residue.dat'}" in capsys.readouterr().err
    assert not (tmp_path / "out" / "residue_transfer.png").exists()


def test_missing_table_fails(tmp_path):
    run, folder = residue_run(tmp_path)
    with pytest.raises(plots.waves.WaveError, match="residue.dat: no such table"):
        plots.residue_transfer(run, tmp_path, corners=("tt",))


def test_deck_without_references_fails(tmp_path):
    run, folder = residue_run(tmp_path, DECK.replace(".param vrefp=1.35\n", ""))
    residue_table(folder)
    with pytest.raises(plots.PlotError, match="run.sp: vdd, vrefp, vrefn or fclk"):
        plots.residue_transfer(run, tmp_path, corners=("tt",))


def test_garbled_mc_log_fails(tmp_path):
    for number in (1, 2):
        folder = tmp_path / "spec" / "mc" / f"ss_cold_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(DECK)
        (folder / "post.log").write_text("pass = 1\ndecisions_wrong = 0\nresidue_fs_pos_v = 0.6\nresidue_fs_neg_v = -0.6\n")
    (folder / "post.log").write_text("pass = 1\nTraceback (most recent call last):\n")
    with pytest.raises(plots.PlotError, match="ss_cold_sample_2/post.log: unparsed line"):
        plots.mc_residue(tmp_path, tmp_path)


def comp_samples(folder, logs):
    for number, text in enumerate(logs, 1):
        sample = folder / "spec" / "comp" / f"ss_cold_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(text)


def test_thresholds_of_known_samples(tmp_path):
    comp_samples(tmp_path, ["th0_mv = 1.0\nthp_mv = -2.0\nthn_mv = 3.0\n",
                            "th0_mv = -1.0\nthp_mv = 2.0\nthn_mv = 5.0\n"])
    assert plots.thresholds(tmp_path, tmp_path) > 0
    assert (tmp_path / "thresholds.png").is_file()


def test_thresholds_with_a_missing_figure_fail(tmp_path):
    comp_samples(tmp_path, ["th0_mv = 1.0\nthp_mv = -2.0\nthn_mv = 3.0\n",
                            "th0_mv = -1.0\nthn_mv = 5.0\n"])
    with pytest.raises(plots.PlotError, match="ss_cold_sample_2/run.log: no thp_mv"):
        plots.thresholds(tmp_path, tmp_path)


def test_failed_model_record_fails(tmp_path):
    (tmp_path / "records.md").write_text("## 1. Corner tt (tt.json)\n\n"
                                         "| SNDR against level | no parameters | none | failed |\n")
    with pytest.raises(plots.PlotError, match="level record of corner tt failed"):
        plots.model_sndr(tmp_path, tmp_path)
