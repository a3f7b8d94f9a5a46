# ----------------------------------------------------------------------------
# test_datasheet_plots.py   Datasheet figures from synthetic run folders
# ----------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from test_post import CASES, residue_table, thd_table, write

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


# == Every input of make datasheet-plots =====================================

FIGURES = ("residue_transfer.png", "spectrum.png", "loop_gain.png", "mc_residue.png", "thresholds.png",
           "model_sndr.png")


@pytest.fixture(scope="module")
def made_inputs(tmp_path_factory):
    """A sign-off run, the OTA's run, a comparator Monte Carlo and model records,
    laid out as make datasheet-plots finds them, made once for the module."""
    tmp_path = tmp_path_factory.mktemp("inputs")
    run = tmp_path / "signoff" / "havris"
    for corner in plots.CORNERS:
        folder = run / "spec" / "residue" / corner
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(DECK)
        residue_table(folder)
    folder = run / "spec" / "thd" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(DECK)
    thd_table(folder, gain=2 * (1 - 0.0015))
    frequency = np.logspace(3, 10, 120)
    for corner in plots.CORNERS:
        folder = tmp_path / "signoff" / "havris_ota" / "spec" / "ota_ac" / corner
        folder.mkdir(parents=True)
        write(folder / "ota_ac.dat", {"frequency": frequency,
                                      "mag": 66 - 10 * np.log10(1 + (frequency / 60e3) ** 2),
                                      "phs": -np.degrees(np.arctan(frequency / 60e3) + np.arctan(frequency / 400e6))})
    for number in (1, 2):
        folder = run / "spec" / "mc" / f"ss_cold_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(DECK)
        (folder / "post.log").write_text(f"pass = 1\ndecisions_wrong = 0\nresidue_fs_pos_v = {0.6 + number * 1e-3}\n"
                                         "residue_fs_neg_v = -0.6\n")
    comp_samples(tmp_path / "signoff" / "havris.sim.comp", ["th0_mv = 1.0\nthp_mv = -2.0\nthn_mv = 3.0\n",
                                                            "th0_mv = -1.0\nthp_mv = 2.0\nthn_mv = 5.0\n"])
    model = tmp_path / "model"
    model.mkdir()
    (model / "records.md").write_text("## 1. Corner tt (parameters.json)\n\n"
                                      f"| {plots.LEVEL_RECORD} | peak 60 dB | tt_sndr_level.csv | written |\n")
    (model / "tt_sndr_level.csv").write_text("level_dbfs,frequency_mhz,sndr_db\n-20,1.998,40.1\n0,1.998,60.2\n")
    return tmp_path


@pytest.fixture
def complete_inputs(made_inputs, tmp_path):
    """A copy of the inputs of make datasheet-plots; returns its arguments."""
    for part in ("signoff", "model"):
        shutil.copytree(made_inputs / part, tmp_path / part)
    return [str(tmp_path / "signoff" / "havris"), str(tmp_path / "img"), "--model", str(tmp_path / "model")]


def committed(tmp_path):
    """An image folder holding a committed copy of each figure, and its bytes."""
    out = tmp_path / "img"
    out.mkdir()
    for number, name in enumerate(FIGURES):
        (out / name).write_bytes(b"\x89PNG committed figure " + bytes([number]) * 64)
    return out, {path.name: path.read_bytes() for path in out.iterdir()}


def test_complete_inputs_replace_every_figure(tmp_path, capsys, complete_inputs):
    arguments = complete_inputs
    out, before = committed(tmp_path)
    assert plots.main(arguments) == 0, capsys.readouterr().err
    after = {path.name: path.read_bytes() for path in out.iterdir()}
    assert sorted(after) == sorted(FIGURES)
    assert all(after[name] != before[name] and after[name].startswith(b"\x89PNG\r\n") for name in FIGURES)


@pytest.mark.parametrize("gone", ["spec/thd/tt/thd.dat", "spec/residue/ff_hot/run.sp", "spec/mc"])
def test_missing_input_fails_and_leaves_every_figure(tmp_path, capsys, complete_inputs, gone):
    arguments = complete_inputs
    out, before = committed(tmp_path)
    path = Path(arguments[0]) / gone
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    assert plots.main(arguments) == 1
    error = capsys.readouterr().err
    assert f"missing input {path}" in error or f"{path}: 0 Monte Carlo samples" in error
    assert "no figure written" in error
    # Byte for byte as committed, and nothing else left in the folder
    assert {path.name: path.read_bytes() for path in out.iterdir()} == before


@pytest.mark.parametrize("case", ["garbled.dat", "truncated.dat"])
def test_garbled_table_fails_and_is_named(tmp_path, capsys, complete_inputs, case):
    arguments = complete_inputs
    out, before = committed(tmp_path)
    folder = Path(arguments[0]) / "spec" / "residue" / "tt"
    shutil.copy(CASES / case, folder / "residue.dat")
    assert plots.main(arguments) == 1
    assert f"error: residue_transfer.png: {folder / 'residue.dat'}" in capsys.readouterr().err
    assert {path.name: path.read_bytes() for path in out.iterdir()} == before


def test_no_out_folder_is_made_when_an_input_is_missing(tmp_path):
    run, folder = residue_run(tmp_path)
    assert plots.main([str(run), str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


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
