#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_plots.py   Datasheet figures from a sign-off run
# ----------------------------------------------------------------------------
"""Draw the datasheet figures of the Havris stage from a sign-off run.

Usage: datasheet_plots.py RUN_FOLDER OUT_FOLDER [--model RECORDS_FOLDER] [--ota OTA_RUN_FOLDER]

RUN_FOLDER is a run of signoff/havris.toml (build/signoff/havris), and
OTA_RUN_FOLDER defaults to the havris_ota run beside it. Without --model the
model figure is skipped.

Every input is checked before any figure is written: a missing one is named
and ends with exit status 1, leaving OUT_FOLDER as it was. The figures are
then drawn into a temporary folder inside OUT_FOLDER, and replace the ones
there only once every figure is complete, so a garbled input also leaves
every figure in OUT_FOLDER as it was (exit status 1).
"""

import argparse
import inspect
import math
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from havris import measure, model, post, waves  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
STYLES = {"tt": ("tab:blue", "o"), "ss_cold": ("tab:green", "s"), "ff_hot": ("tab:red", "^")}
SIZE_IN = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    """An input that is missing or garbled, or one that gives no figure."""


# == Inputs ==================================================================

PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class Run:
    """Corner values of one bench run, read from its deck."""

    def __init__(self, folder):
        deck = Path(folder) / "run.sp"
        if not deck.is_file():
            raise PlotError(f"{deck}: no such deck")
        values, temperature = {}, None
        for line in deck.read_text(errors="replace").splitlines():
            found = PARAMETER.match(line)
            if found:
                name, value = found.group(1).lower(), found.group(2)
                if values.setdefault(name, value) != value:
                    raise PlotError(f"{deck}: {name} is given as {values[name]} and as {value}")
            elif line.lower().startswith(".temp"):
                temperature = line.split()[1] if len(line.split()) > 1 else None
        try:
            self.corner = post.Corner({"SIGNOFF_VDD": values.get("vdd"), "SIGNOFF_VREFP": values.get("vrefp"),
                                       "SIGNOFF_VREFN": values.get("vrefn")})
            self.clock_hz = float(values.get("fclk", "nan"))
        except (TypeError, ValueError, waves.WaveError) as error:
            raise PlotError(f"{deck}: vdd, vrefp, vrefn or fclk is missing or not a number ({error})") from None
        self.folder = Path(folder)
        self.name = self.folder.name.split("_sample_")[0]
        self.label = f"{self.name}, {self.corner.vdd:g} V, {temperature} C" if temperature else self.name


def figures_of(path):
    """{name: value} of a 'name = value' log."""
    if not path.is_file():
        raise PlotError(f"{path}: no such log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        found = FIGURE.match(line)
        if not found:
            raise PlotError(f"{path}: unparsed line {line!r}")
        try:
            figures[found.group(1)] = waves.finite(float(found.group(2)), found.group(1))
        except (ValueError, waves.WaveError):
            raise PlotError(f"{path}: {found.group(1)} is not a finite number") from None
    if not figures:
        raise PlotError(f"{path}: no figures")
    return figures


def bench(run, name, corner):
    folder = Path(run) / "spec" / name / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    return folder


# == Figures =================================================================

def new_figure(rows=1, heights=None):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True,
                                gridspec_kw={"height_ratios": heights} if heights else None)
    return figure, np.atleast_1d(axes)


def save(figure, path, title, source):
    """Write the figure to a temporary file beside path, then put it in path's place."""
    partial = path.with_name(f".{path.stem}.{os.getpid()}.partial.png")
    try:
        figure.savefig(partial, dpi=DPI, metadata={"Title": title, "Source": str(source)},
                       pil_kwargs={"optimize": True})
        os.replace(partial, path)
    finally:
        plt.close(figure)
        partial.unlink(missing_ok=True)
    return path.stat().st_size


def residue_transfer(run, out, corners=CORNERS):
    figure, (upper, lower) = new_figure(2, (3, 1))
    vr = None
    for corner in corners:
        folder = bench(run, "residue", corner)
        setting = Run(folder)
        table = waves.read_table(folder / "residue.dat", ("v(vinp)", "v(vinn)", post.VOP, post.VON, post.HOLD,
                                                         *post.DOUT, "v(tag)"))
        pairs = post.holds(table, setting.corner.vdd)
        vin, vo, k = post.conversions(table, setting.corner, pairs)

        # Stair and threshold points only, as the residue row uses them
        tag = np.rint(waves.at(table["time"], table["v(tag)"], pairs[:, 0] + 1e-9))
        used = np.isin(tag, (1, 2, 3))
        if not used.any():
            raise PlotError(f"{folder / 'residue.dat'}: no stair or threshold conversions")
        vin, vo, k = vin[used], vo[used], k[used]
        vr = setting.corner.vr
        color, marker = STYLES.get(corner, ("black", "x"))
        upper.plot(vin, vo, marker, color=color, markersize=4, fillstyle="none", label=setting.label)
        lower.plot(vin, (vo - (2 * vin - k * vr)) * 1e3, marker, color=color, markersize=4, fillstyle="none")

    for low, high in zip((-vr, -vr / 2, 0, vr / 2), (-vr / 2, 0, vr / 2, vr)):
        segment = np.array([low, high])
        ideal_k = measure.ideal_k((low + high) / 2, vr)
        upper.plot(segment, 2 * segment - ideal_k * vr, "-", color="0.5", linewidth=1,
                   label="ideal, 2 VIN - K VR" if low == -vr else None)
    upper.set_ylabel("VO (V)")
    upper.set_title(f"Residue transfer, VR = {vr:g} V")
    upper.legend(fontsize=8, loc="upper left")
    upper.grid(alpha=0.3)
    lower.set_ylabel("error (mV)")
    lower.set_xlabel("VIN, differential (V)")
    lower.grid(alpha=0.3)
    figure.align_ylabels()
    figure.tight_layout()
    return save(figure, out / "residue_transfer.png", "Residue transfer", run)


def spectrum(run, out, corner="tt"):
    folder = bench(run, "thd", corner)
    setting = Run(folder)
    if not math.isfinite(setting.clock_hz):
        raise PlotError(f"{folder / 'run.sp'}: no fclk")
    defaults = inspect.signature(post.thd).parameters
    samples, cycles = defaults["samples"].default, defaults["cycles"].default

    # The reconstruction of the thd row
    table = waves.read_table(folder / "thd.dat", ("v(vinp)", "v(vinn)", post.VOP, post.VON, post.HOLD, *post.DOUT))
    pairs = post.holds(table, setting.corner.vdd)
    if len(pairs) < samples:
        raise PlotError(f"{folder / 'thd.dat'}: {len(pairs)} holds, {samples} needed")
    _, vo, k = post.conversions(table, setting.corner, pairs[-samples:])
    rebuilt = measure.reconstruct(vo, k, setting.corner.vr)
    thd = measure.thd_dbc(rebuilt, cycles)
    sndr = measure.sndr_db(rebuilt, cycles)

    amplitude = 2 * np.abs(np.fft.rfft(rebuilt)) / samples
    amplitude[0] /= 2
    floor = -140.0
    level = np.maximum(20 * np.log10(np.maximum(amplitude, 1e-30) / setting.corner.vr), floor)
    frequency = np.arange(level.size) * setting.clock_hz / 2 / samples / 1e6
    harmonics = measure.harmonic_bins(cycles, samples)

    figure, (axis,) = new_figure()
    axis.vlines(frequency, floor, level, color="tab:blue", linewidth=1.2, label=setting.label)
    axis.plot(frequency[harmonics], level[harmonics], "v", color="tab:red", markersize=4,
              label="harmonics 2 to 31, aliased")
    axis.plot(frequency[cycles], level[cycles], "o", color="tab:blue", markersize=4)
    axis.set_ylim(floor, 5)
    axis.set_xlim(-0.1, frequency[-1] + 0.1)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("amplitude (dBFS)")
    axis.set_title(f"Reconstructed input, {samples} samples, THD {thd:.1f} dBc, SNDR {sndr:.1f} dB")
    axis.legend(fontsize=8, loc="upper right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    return save(figure, out / "spectrum.png", "Reconstructed spectrum", run)


def unity_crossing(frequency, gain_db, phase_deg):
    """Frequency and phase where the gain first falls through 0 dB."""
    below = np.nonzero(gain_db < 0)[0]
    if not below.size or below[0] == 0:
        raise PlotError("the gain never falls through 0 dB")
    index = below[0]
    share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
    log_f = np.log10(frequency[index - 1]) + share * np.log10(frequency[index] / frequency[index - 1])
    return 10 ** log_f, phase_deg[index - 1] + share * (phase_deg[index] - phase_deg[index - 1])


def loop_gain(ota_run, out, corners=CORNERS):
    figure, (gain, phase) = new_figure(2, (1, 1))
    for corner in corners:
        folder = bench(ota_run, "ota_ac", corner)
        path = folder / "ota_ac.dat"
        if not path.is_file():
            raise PlotError(f"{path}: no such curve, so the OTA's gain is missing "
                            "(the ota_ac bench must write mag and phs with wrdata)")
        table = waves.read_table(path, ("mag", "phs"))
        frequency = table["time"]
        if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
            raise PlotError(f"{path}: frequencies are not positive and rising")
        try:
            unity, phase_at_unity = unity_crossing(frequency, table["mag"], table["phs"])
        except PlotError as error:
            raise PlotError(f"{path}: {error}") from None
        color, _ = STYLES.get(corner, ("black", "x"))
        label = f"{corner}, {unity / 1e6:.0f} MHz, PM {180 + phase_at_unity:.0f} deg"
        gain.semilogx(frequency, table["mag"], color=color, label=label)
        phase.semilogx(frequency, table["phs"], color=color)

    gain.axhline(0, color="0.5", linewidth=0.8)
    gain.set_ylabel("gain (dB)")
    gain.set_title("havris_ota open loop, differential, 0.75 pF a side")
    gain.legend(fontsize=8, loc="lower left")
    gain.grid(alpha=0.3, which="both")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3, which="both")
    figure.align_ylabels()
    figure.tight_layout()
    return save(figure, out / "loop_gain.png", "OTA open-loop gain", ota_run)


SAMPLE = re.compile(r"^\w+_sample_(\d+)$")


def samples(bench):
    """Mismatch sample folders of a bench, in sample order; two or more."""
    numbered = []
    for folder in bench.glob("*_sample_*"):
        match = SAMPLE.match(folder.name)
        if match:
            numbered.append((int(match.group(1)), folder))
    if len(numbered) < 2:
        raise PlotError(f"{bench}: {len(numbered)} Monte Carlo samples, 2 or more needed")
    return [folder for _, folder in sorted(numbered)]


def mc_residue(run, out):
    """Histogram of the mc samples' full-scale residues.

    The mc bench prints no comparator thresholds, only the checks of its
    windows, so the picture shows the residue at +-FS against its ideal VR / 2.
    """
    folders = samples(Path(run) / "spec" / "mc")
    positive, negative, passed, wrong = [], [], 0, 0
    corners = set()
    for folder in folders:
        log = folder / "post.log"
        values = figures_of(log)
        missing = [name for name in ("pass", "decisions_wrong", "residue_fs_pos_v", "residue_fs_neg_v")
                   if name not in values]
        if missing:
            raise PlotError(f"{log}: no {', '.join(missing)}")
        setting = Run(folder)
        corners.add(setting.label)
        positive.append((values["residue_fs_pos_v"] - setting.corner.vr / 2) * 1e3)
        negative.append((values["residue_fs_neg_v"] + setting.corner.vr / 2) * 1e3)
        passed += int(values["pass"])
        wrong += int(values["decisions_wrong"])
    if len(corners) != 1:
        raise PlotError(f"{Path(run) / 'spec' / 'mc'}: samples of more than one corner ({', '.join(sorted(corners))})")

    figure, (axis,) = new_figure()
    edges = np.histogram_bin_edges(positive + negative, bins=16)
    label = corners.pop()
    axis.hist(positive, bins=edges, color="tab:blue", alpha=0.6, label=f"+FS, {label}")
    axis.hist(negative, bins=edges, color="tab:orange", alpha=0.6, label=f"-FS, {label}")
    axis.set_xlabel("residue at full scale less ideal +-VR/2 (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Monte Carlo, {len(folders)} samples: {passed} pass, {wrong} wrong decisions "
                   "within 30 mV of a threshold", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    return save(figure, out / "mc_residue.png", "Monte Carlo full-scale residue", run)


THRESHOLDS = (("thn_mv", "-VR/2", "tab:red"), ("th0_mv", "0", "tab:blue"), ("thp_mv", "+VR/2", "tab:green"))


def thresholds(comp_run, out):
    """Histogram of the comparator thresholds over a comp bench Monte Carlo run."""
    folders = samples(Path(comp_run) / "spec" / "comp")
    values = {name: [] for name, _, _ in THRESHOLDS}
    corners = set()
    for folder in folders:
        log = folder / "run.log"
        if not log.is_file():
            raise PlotError(f"{log}: no such log")
        # An ngspice log: only the echoed figure lines are read
        printed = {}
        for line in log.read_text(errors="replace").splitlines():
            found = FIGURE.match(line)
            if found and found.group(1) in values:
                try:
                    printed[found.group(1)] = waves.finite(float(found.group(2)), found.group(1))
                except (ValueError, waves.WaveError):
                    raise PlotError(f"{log}: {found.group(1)} is not a finite number") from None
        missing = [name for name in values if name not in printed]
        if missing:
            raise PlotError(f"{log}: no {', '.join(missing)}")
        for name in values:
            values[name].append(printed[name])
        corners.add(folder.name.split("_sample_")[0])
    if len(corners) != 1:
        raise PlotError(f"{Path(comp_run) / 'spec' / 'comp'}: samples of more than one corner")

    figure, (axis,) = new_figure()
    edges = np.arange(-30, 30.5, 2.5)
    for name, label, color in THRESHOLDS:
        data = np.array(values[name])
        axis.hist(data, bins=edges, histtype="step", linewidth=1.5, color=color,
                  label=f"{label}: mean {data.mean():+.2f}, sigma {data.std(ddof=1):.2f} mV")
    axis.set_xlabel("threshold less ideal (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Comparator thresholds, {len(folders)} mismatch samples at {corners.pop()}", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    return save(figure, out / "thresholds.png", "Comparator thresholds", comp_run)


LEVEL_RECORD = next(title for title, name, _ in model.RECORDS if name == "sndr_level")
SECTION = re.compile(r"^## \d+\. Corner (\S+) \((.+)\)\s*$")


def level_records(folder):
    """[(corner, csv path)] of the level records named in records.md."""
    summary = Path(folder) / "records.md"
    if not summary.is_file():
        raise PlotError(f"{summary}: no such summary")
    found, corner = [], None
    for line in summary.read_text(errors="replace").splitlines():
        section = SECTION.match(line)
        if section:
            corner = section.group(1)
        elif line.startswith(f"| {LEVEL_RECORD} |"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if corner is None or len(cells) != 4:
                raise PlotError(f"{summary}: unparsed line {line!r}")
            if cells[3] == "failed" or cells[2] == "none":
                raise PlotError(f"{summary}: the level record of corner {corner} failed ({cells[1]})")
            found.append((corner, Path(folder) / cells[2]))
    if not found:
        raise PlotError(f"{summary}: no level record")
    files = [path for _, path in found]
    if len(set(files)) != len(files):
        raise PlotError(f"{summary}: two corners name the same level record")
    return found


def read_csv(path, header):
    if not path.is_file():
        raise PlotError(f"{path}: no such record")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].split(",") != list(header):
        raise PlotError(f"{path}: header is not {','.join(header)}")
    try:
        rows = np.array([[float(word) for word in line.split(",")] for line in lines[1:]])
    except ValueError as error:
        raise PlotError(f"{path}: unparsed number ({error})") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise PlotError(f"{path}: fewer than two rows, or rows that do not match the header")
    return rows


def model_sndr(records, out):
    figure, (axis,) = new_figure()
    frequencies = set()
    for corner, path in level_records(records):
        rows = read_csv(path, ("level_dbfs", "frequency_mhz", "sndr_db"))
        frequencies.update(np.round(rows[:, 1], 4))
        color, marker = STYLES.get(corner, ("black", "x"))
        axis.plot(rows[:, 0], rows[:, 2], "-" + marker, color=color, markersize=4, label=corner)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    near = ", ".join(f"{frequency:.4g}" for frequency in sorted(frequencies))
    axis.set_title(f"Model SNDR at {near} MHz, ideal back end")
    axis.legend(fontsize=8, loc="upper left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    return save(figure, out / "model_sndr.png", "Model SNDR against level", records)


# == Inputs of each figure ===================================================

def inputs_of(name, source):
    """The files that the figure reads from its source folder, before any is parsed.

    Sample folders and the model's records are listed from what is there, so
    a missing listing is itself the missing input.
    """
    source = Path(source)
    if name == "residue_transfer.png":
        return [source / "spec" / "residue" / corner / file for corner in CORNERS for file in ("run.sp", "residue.dat")]
    if name == "spectrum.png":
        return [source / "spec" / "thd" / "tt" / file for file in ("run.sp", "thd.dat")]
    if name == "loop_gain.png":
        return [source / "spec" / "ota_ac" / corner / "ota_ac.dat" for corner in CORNERS]
    if name == "mc_residue.png":
        return [folder / file for folder in samples(source / "spec" / "mc") for file in ("run.sp", "post.log")]
    if name == "thresholds.png":
        return [folder / "run.log" for folder in samples(source / "spec" / "comp")]
    if name == "model_sndr.png":
        return [source / "records.md"] + [path for _, path in level_records(source)]
    raise PlotError(f"no figure {name}")


def missing_inputs(plots):
    """[(figure, what is missing)] over every figure, before anything is drawn."""
    missing = []
    for name, source, _ in plots:
        if not Path(source).is_dir():
            missing.append((name, f"missing input {source} (no such folder)"))
            continue
        try:
            missing += [(name, f"missing input {path}") for path in inputs_of(name, source) if not path.is_file()]
        except PlotError as error:
            missing.append((name, str(error)))
    return missing


# == Command =================================================================

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet figures from a sign-off run of the Havris stage.")
    parser.add_argument("run", type=Path, help="run folder of signoff/havris.toml")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--model", type=Path, help="folder of python3 -m havris.model records")
    parser.add_argument("--ota", type=Path, help="run folder of signoff/havris_ota.toml (default: beside RUN)")
    parser.add_argument("--comp", type=Path, help="run folder of make comp-mc (default: havris.sim.comp beside RUN)")
    options = parser.parse_args(arguments)
    ota_run = options.ota or options.run.parent / "havris_ota"
    comp_run = options.comp or options.run.parent / "havris.sim.comp"

    plots = [("residue_transfer.png", options.run, residue_transfer),
             ("spectrum.png", options.run, spectrum),
             ("loop_gain.png", ota_run, loop_gain),
             ("mc_residue.png", options.run, mc_residue),
             ("thresholds.png", comp_run, thresholds)]
    if options.model:
        plots.append(("model_sndr.png", options.model, model_sndr))
    else:
        print("model_sndr.png: skipped, no records folder given (--model)", file=sys.stderr)

    # Every input first: a missing one leaves every figure as it was
    missing = missing_inputs(plots)
    if missing:
        for name, what in missing:
            print(f"error: {name}: {what}", file=sys.stderr)
        print(f"error: {len(missing)} inputs missing or unreadable; no figure written, "
              f"those in {options.out} are unchanged", file=sys.stderr)
        return 1

    # Every figure into a folder of its own, which replaces the committed
    # ones only once all are complete
    options.out.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=".datasheet_plots.", dir=options.out))
    try:
        failed, drawn = [], []
        for name, source, draw in plots:
            try:
                size = draw(source, staging)
            except (PlotError, waves.WaveError, measure.MeasureError, OSError) as error:
                plt.close("all")
                failed.append(name)
                print(f"error: {name}: {error}", file=sys.stderr)
                continue
            drawn.append((name, source, size))
        if failed:
            print(f"error: {len(failed)} of {len(plots)} figures failed: {', '.join(failed)}; no figure written, "
                  f"those in {options.out} are unchanged", file=sys.stderr)
            return 1
        for name, source, size in drawn:
            os.replace(staging / name, options.out / name)
            print(f"{options.out / name}: {size} bytes, from {source}")
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
