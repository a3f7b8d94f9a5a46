#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# typical.py   The stage at typical, benches side by side
# ----------------------------------------------------------------------------
"""Run the typical benches side by side and print their rows against the limits.

Usage: typical.py [--cores N] [--report] OUT BENCH...

Each bench runs as `signoff sim signoff/havris.toml BENCH --corner tt --out
OUT/BENCH`, its output in OUT/BENCH.log, longest first as given. The rows come
from each run's spec/values.csv and the limits from signoff/havris.limits.toml;
the other figures from the post and deck logs of the run. --report prints the
report of runs already in OUT. A missing or unparsable result, or a missed
row, ends with exit status 1.
"""

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/havris.toml"
LIMITS = "signoff/havris.limits.toml"
CORNERS = "signoff/havris.corners.toml"
CORNER = "tt"

# A deck's echo gives 'name = number' alone on a line; a post prints nothing else
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ECHOED = re.compile(rf"^([A-Za-z_]\w*) = ({NUMBER})$")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
UNITS = {"mv": "mV", "v": "V", "ns": "ns", "us": "us", "mw": "mW", "db": "dB", "dbc": "dBc", "lsb": "LSB",
         "pct": "%", "deg": "deg"}


class ReportError(Exception):
    """A bench result that is missing or cannot be read."""


# == Limits and cells ========================================================

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None


def rows_of(limits, bench):
    """The [[spec]] rows whose figure the bench prints."""
    return [row for row in limits.get("spec", []) if str(row.get("figure", "")).split(".")[0] == bench]


def drawn_cells(config):
    return sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))


def extracted_in(run):
    """Cells that the run's netlist took from Magic's extraction."""
    netlist = run / "cells.spice"
    if not netlist.is_file():
        raise ReportError(f"{netlist}: no such netlist")
    return set(re.findall(r"(?m)^\* (\w+), extracted by Magic$", netlist.read_text(errors="replace")))


# == One bench's results =====================================================

def values_of(folder, bench):
    """{row: [values]} of the bench's spec/values.csv."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise ReportError(f"{bench}: no result, {path} is missing")
    values = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if not table.fieldnames or not {"row", "value"} <= set(table.fieldnames):
            raise ReportError(f"{bench}: {path} has no row and value columns")
        for line in table:
            try:
                number = float(line["value"])
            except (TypeError, ValueError):
                raise ReportError(f"{bench}: {path} gives row {line['row']} the value {line['value']!r}") from None
            if not math.isfinite(number):
                raise ReportError(f"{bench}: {path} gives row {line['row']} the value {number}")
            values.setdefault(line["row"], []).append(number)
    return values


def figures_of(run):
    """{name: value} of the deck's echoed figures and of the post's log."""
    deck, post = run / "run.log", run / "post.log"
    if not deck.is_file():
        raise ReportError(f"{deck}: no such log")
    figures = {}
    for found in map(ECHOED.match, deck.read_text(errors="replace").splitlines()):
        if found:
            figures[found.group(1).lower()] = float(found.group(2))
    if post.is_file():
        for found in map(PRINTED.match, post.read_text(errors="replace").splitlines()):
            if not found:
                continue
            try:
                figures[found.group(1).lower()] = float(found.group(2))
            except ValueError:
                raise ReportError(f"{post}: {found.group(1)} is {found.group(2)!r}, not a number") from None
            if not math.isfinite(figures[found.group(1).lower()]):
                raise ReportError(f"{post}: {found.group(1)} is {found.group(2)}, not a finite number")
    return figures


def judge(row, value):
    """(margin, met) of a value against the row's min and max; the margin is the nearer one."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    if not margins:
        raise ReportError(f"row {row['name']} has neither min nor max")
    margin = min(margins)
    return margin, margin >= 0


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return f">= {row['min']:g}{unit}" if "min" in row else f"<= {row['max']:g}{unit}"


def number(value):
    return f"{value:.6g}"


def named(name, value):
    """A figure with the unit that its name ends in."""
    stem, _, suffix = name.rpartition("_")
    if stem and suffix in UNITS:
        return f"{stem} {number(value)} {UNITS[suffix]}"
    return f"{name} {number(value)}"


# == Report ==================================================================

def report(out, benches, limits, config, seconds=None, stream=None, statuses=None):
    """Print every row of the benches with its limit and margin; returns the failures.

    statuses gives the exit status of each bench's signoff sim, where known:
    a failed run whose rows all read as met is a failure of its own.
    """
    statuses, stream = statuses or {}, stream or sys.stdout
    failures, lines, others = [], [], []
    met = missed = stretch_met = stretch_missed = 0
    extracted = None
    for bench in benches:
        folder = out / bench
        run = folder / "spec" / bench / CORNER
        try:
            values = values_of(folder, bench)
            extracted = extracted_in(run) if extracted is None else extracted & extracted_in(run)
            figures = figures_of(run)
        except ReportError as error:
            failures.append(str(error))
            continue
        rows = rows_of(limits, bench)
        if not rows:
            failures.append(f"{bench}: no row of {LIMITS} names a figure of this bench")
        missed_before = missed
        for row in rows:
            found = values.get(row["name"])
            if not found:
                failures.append(f"{bench}: row {row['name']} has no value in {folder / 'spec' / 'values.csv'}")
                continue
            judged = [judge(row, value) for value in found]
            margin, ok = min(judged)
            value = found[judged.index((margin, ok))]
            stretch = bool(row.get("stretch"))
            if stretch:
                stretch_met, stretch_missed = stretch_met + ok, stretch_missed + (not ok)
            else:
                met, missed = met + ok, missed + (not ok)
            unit = f" {row['unit']}" if row.get("unit") else ""
            status = ("met" if ok else "MISSED") + " (stretch)" * stretch
            lines.append((row["name"], f"{number(value)}{unit}", limit_text(row), f"{margin:+.4g}{unit}", status))
        if statuses.get(bench, 0) and missed == missed_before:
            failures.append(f"{bench}: signoff sim ended with exit status {statuses[bench]}; see {out / bench}.log")
        shown = {str(row["figure"]).split(".", 1)[1] for row in rows}
        rest = [named(name, value) for name, value in figures.items() if name not in shown]
        if rest:
            others.append(f"{bench}: " + ", ".join(rest))

    drawn = drawn_cells(config)
    if extracted is not None:
        print(f"Corner {CORNER}. Extracted by Magic: {', '.join(sorted(extracted)) or 'none'}; "
              "every other cell from its schematic.", file=stream)
        if set(drawn) - extracted:
            print(f"note: drawn in {CONFIG} but not extracted in every run: "
                  f"{', '.join(sorted(set(drawn) - extracted))}", file=stream)
    if lines:
        widths = [max(len(line[column]) for line in lines + [("row", "value", "limit", "margin", "")])
                  for column in range(5)]
        print("", file=stream)
        for line in [("row", "value", "limit", "margin", "status")] + lines:
            print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip(), file=stream)
    if others:
        print("", file=stream)
        for line in others:
            print(line, file=stream)
    for failure in failures:
        print(f"error: {failure}", file=stream)

    stretch = f", stretch {stretch_met} met and {stretch_missed} missed" if stretch_met + stretch_missed else ""
    wall = f"{seconds:.0f} s wall" if seconds is not None else "wall time not measured (report of earlier runs)"
    verdict = "FAIL" if failures or missed else "ok"
    print(f"\ntypical: {met} rows met, {missed} missed{stretch}, {len(failures)} results missing; {wall}; {verdict}",
          file=stream)
    return failures + [f"{missed} rows missed"] * bool(missed)


# == Runs ====================================================================

def run_benches(out, benches, cores):
    """Run the benches at most cores at once, in the order given; print each as it ends.

    Returns the wall time and {bench: exit status}. Each bench's folder is
    emptied first, so a run that fails early leaves no older result behind.
    """
    out.mkdir(parents=True, exist_ok=True)
    waiting, running, statuses = list(benches), {}, {}
    started = time.monotonic()
    while waiting or running:
        while waiting and len(running) < cores:
            bench = waiting.pop(0)
            shutil.rmtree(out / bench, ignore_errors=True)
            log = open(out / f"{bench}.log", "w")
            command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--out", str(out / bench)]
            try:
                running[bench] = (subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log)
            except OSError as error:
                log.close()
                statuses[bench] = 127
                print(f"{bench}: not started ({error})", flush=True)
        time.sleep(1)
        for bench, (process, log) in list(running.items()):
            if process.poll() is None:
                continue
            log.close()
            del running[bench]
            statuses[bench] = process.returncode
            status = "" if process.returncode == 0 else f", exit status {process.returncode} (see {out / bench}.log)"
            print(f"{bench}: ended after {time.monotonic() - started:.0f} s{status}", flush=True)
    return time.monotonic() - started, statuses


def main(arguments=None):
    parser = argparse.ArgumentParser(description="The Havris stage at typical, with each row against its limit.")
    parser.add_argument("out", type=Path, help="folder for the runs and their logs")
    parser.add_argument("benches", nargs="+", help="benches, longest first")
    parser.add_argument("--cores", type=int, default=4, help="benches run at once")
    parser.add_argument("--report", action="store_true", help="report the runs already in OUT")
    options = parser.parse_args(arguments)
    try:
        limits, config = read_toml(ROOT / LIMITS), read_toml(ROOT / CONFIG)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    seconds, statuses = (None, {}) if options.report else run_benches(options.out, options.benches,
                                                                       max(1, options.cores))
    return 1 if report(options.out, options.benches, limits, config, seconds, statuses=statuses) else 0


if __name__ == "__main__":
    sys.exit(main())
