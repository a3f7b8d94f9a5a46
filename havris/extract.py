# ----------------------------------------------------------------------------
# extract.py   Block simulations that give the model its parameters
# ----------------------------------------------------------------------------
"""Stage parameters at one corner, from ngspice runs of the blocks.

Every run includes the header and the netlist that signoff wrote for the
corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), so drawn cells are simulated as
extracted. Nothing is read from another bench or an earlier run.
"""

import math
import os
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import model, post, waves

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I)
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class ExtractError(Exception):
    """A block run that failed or gave no usable figure."""


# == Running a block deck ====================================================

def expand(path):
    """Deck lines with project includes inlined, cell files dropped.

    The cells come from signoff's netlist, which holds the extracted views
    of the drawn ones, so a cell file included by a level above is skipped.
    """
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1)).resolve()
        if target.parent == ROOT / "cells":
            continue
        lines.extend(expand(target))
    return lines


class Output(NamedTuple):
    """What one ngspice run printed: its figures in order, as printed."""
    stdout: str
    errors: list
    returncode: int
    figures: list


def ngspice(folder, name, lines):
    """Write NAME.sp and .spiceinit into folder and run ngspice on them.

    The log goes to NAME.log. Lines that name an error are collected, since
    ngspice exits 0 after most of them.
    """
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    figures = [match.groups() for match in map(FIGURE.match, result.stdout.splitlines()) if match]
    return Output(result.stdout, errors, result.returncode, figures)


def simulate(folder, deck, environment):
    """Run one deck under the corner's header and netlist; its figures."""
    try:
        header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise ExtractError(f"{missing} is not set: the model runs as a signoff command bench") from None
    source = ROOT / deck
    body = expand(source)
    output = ngspice(folder, source.stem, [body[0], f".include {header}", f".include {netlist}"] + body[1:])
    if output.returncode or output.errors:
        raise ExtractError(f"{deck}: ngspice exit {output.returncode}, {len(output.errors)} error lines "
                           f"(first: {output.errors[0] if output.errors else '-'}); "
                           f"see {folder / (source.stem + '.log')}")
    return {name: float(value) for name, value in output.figures}, output.stdout


def needed(figures, names, deck):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise ExtractError(f"{deck} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


# == OTA =====================================================================

def ota(folder, environment):
    """Transfer over the swing, GBW, input load, coupling, noise and slew."""
    figures, _ = simulate(folder, "benches/model/ota.sp", environment)
    a0, gbw_mhz, cin_free, cin_held, cunit, slew = needed(
        figures, ("a0", "gbw_mhz", "cin_free_ff", "cin_held_ff", "cunit_ff", "slew_v_per_ns"), "ota.sp")
    output, input_ = solved(waves.read_table(folder / "ota_dc.dat", ("vod", "vid", "target")))
    noise = waves.read_table(folder / "ota_noise.dat", ("frequency", "inoise_spectrum"))
    return {
        "output": output, "input": input_,
        "gbw_hz": gbw_mhz * 1e6,
        # Miller current through the input-to-output coupling, over the gain
        "coupling_f": (cin_free - cin_held) * 1e-15 / a0,
        "input_f": cin_held * 1e-15,
        "unit_f": cunit * 1e-15,
        "slew_v_per_ns": slew,
        "noise_frequency": noise["frequency"], "noise_density": noise["inoise_spectrum"],
    }


def solved(transfer, tolerance=1e-3, least=30):
    """Points of the DC sweep where the loop holds vod at its target.

    A point that ngspice returns unsolved sits far from its target, since
    the loop's own gain error is a few hundred microvolts at most.
    """
    vod, vid, target = transfer["vod"], transfer["vid"], transfer["target"]
    good = np.abs(vod - target) < tolerance
    if good.sum() < least:
        raise ExtractError(f"only {int(good.sum())} of {vod.size} points of the OTA sweep are solved")
    vod, vid = vod[good], vid[good]
    if np.any(np.diff(vod) <= 0):
        raise ExtractError("the OTA's output difference does not rise over the swing sweep")
    return vod, vid


# == Capacitor array, read from the netlist ==================================

def subcircuit(netlist, name):
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside:
            lines.append(words)
    raise ExtractError(f"no subcircuit {name} in {netlist}")


def array(netlist, unit_f):
    """Capacitance between each pair of nets of havris_capdac, in farad.

    MIM units count at the unit value simulated at this corner; extracted
    wiring capacitors count at their values.
    """
    between = {}
    for words in subcircuit(netlist, "havris_capdac"):
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        if "sky130_fd_pr__cap_mim_m3_1" in words:
            size = dict(word.split("=", 1) for word in words if "=" in word)
            if abs(float(size["w"]) - 7) > 1e-6 or abs(float(size["l"]) - 7) > 1e-6:
                continue
            value = unit_f
        elif words[0][0] in "cC" and len(words) >= 4:
            try:
                value = float(words[3])
            except ValueError:
                raise ExtractError(f"capacitor {words[0]} of havris_capdac has no plain value: {words[3]}") from None
        else:
            continue
        pair = frozenset(words[1:3])
        between[pair] = between.get(pair, 0.0) + value
    return between


def side(between, top, other, names):
    """Signal capacitances of one side's summing node in the half circuit.

    A net of the other side carries the opposite signal, so its coupling
    counts with a minus sign; the coupling between the two summing nodes
    counts twice.
    """
    def c(a, b):
        return between.get(frozenset((a, b)), 0.0)

    def signal(net):
        return c(top, names[net][0]) - c(top, names[net][1])

    total = sum(value for pair, value in between.items() if top in pair and len(pair) == 2)
    total += c(top, other)
    return {"s": signal("s"), "one": signal("one"), "h": signal("h"), "total": total}


def capacitances(netlist, unit_f):
    between = array(netlist, unit_f)
    p = side(between, "sump", "sumn", {"s": ("bsp", "bsn"), "one": ("b1p", "b1n"), "h": ("bhp", "bhn")})
    n = side(between, "sumn", "sump", {"s": ("bsn", "bsp"), "one": ("b1n", "b1p"), "h": ("bhn", "bhp")})
    mean = {key: (p[key] + n[key]) / 2 for key in p}
    if min(mean.values()) <= 0:
        raise ExtractError(f"the array's capacitances are not all positive: {mean}")
    return mean


# == Sampling switch =========================================================

def switch(folder, environment):
    figures, stdout = simulate(folder, "benches/model/switch.sp", environment)
    (noise_uv,) = needed(figures, ("sample_noise_uv",), "switch.sp")
    points = [line.split()[1:4] for line in stdout.splitlines() if line.startswith("switch_point")]
    try:
        table = np.array(points, dtype=float)
    except ValueError:
        raise ExtractError("switch.sp printed a garbled switch_point line") from None
    if table.shape != (13, 3) or not np.all(np.isfinite(table)):
        raise ExtractError(f"switch.sp printed {len(points)} of 13 on-resistance points")
    return {"level": table[:, 0], "ron": table[:, 1], "noise_v": noise_uv * 1e-6}


# == Comparators =============================================================

def comparators(folder, environment, vr):
    """Differential input thresholds of the three comparators, in V."""
    figures, _ = simulate(folder, "benches/blocks/comp.sp", environment)
    thn, th0, thp = needed(figures, ("thn_mv", "th0_mv", "thp_mv"), "comp.sp")
    return (-vr / 2 + thn * 1e-3, th0 * 1e-3, vr / 2 + thp * 1e-3)


# == Core on a short stair ===================================================

def core(folder, environment, corner):
    """The transistors' residues at DC stair points, and the hold length."""
    simulate(folder, "benches/model/core_gain.sp", environment)
    table = waves.read_table(folder / "core_gain.dat", ("v(vinp)", "v(vinn)", post.VOP, post.VON,
                                                       post.HOLD, *post.DOUT, "v(tag)"))
    pairs = post.holds(table, corner.vdd)
    vin, vo, k = post.conversions(table, corner, pairs)
    tag = np.rint(waves.at(table["time"], table["v(tag)"], pairs[:, 0] + 1e-9))
    used = tag == 1
    if used.sum() != 8:
        raise ExtractError(f"{int(used.sum())} of 8 stair points were converted")
    length = pairs[:, 1] - pairs[:, 0]
    return {"vin": vin[used], "vo": vo[used], "k": k[used]}, float(np.median(length) * 1e9)


# == Stage parameters ========================================================

def hold_noise(ota_figures, beta):
    """Residue noise of the hold loop: OTA input noise over the closed loop.

    Single-pole closed loop at beta times the GBW, noise gain 1/beta. The
    feedback network's own kT/C is left out.
    """
    frequency, density = ota_figures["noise_frequency"], ota_figures["noise_density"]
    closed = beta * ota_figures["gbw_hz"]
    power = density ** 2 / beta ** 2 / (1 + (frequency / closed) ** 2)
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def tracking_delay(switch_figures, sampled_f, vicm, vr):
    """Tracking delay of the differential input, mean of the two sides."""
    level, ron = switch_figures["level"], switch_figures["ron"]
    vin = np.linspace(-vr, vr, 25)
    if vicm - vr / 2 < level[0] - 1e-9 or vicm + vr / 2 > level[-1] + 1e-9:
        raise ExtractError("the switch sweep does not cover the input range")
    delay = (np.interp(vicm + vin / 2, level, ron) + np.interp(vicm - vin / 2, level, ron)) / 2 * sampled_f
    return vin, delay * 1e9


def temperature(environment):
    """The corner's temperature in C, from $SIGNOFF_TEMP."""
    try:
        value = float(environment["SIGNOFF_TEMP"])
    except KeyError:
        raise ExtractError("SIGNOFF_TEMP is not set: the model runs as a signoff command bench") from None
    except ValueError:
        raise ExtractError(f"SIGNOFF_TEMP is not a number: {environment['SIGNOFF_TEMP']!r}") from None
    if not -273.15 < value < 1000:
        raise ExtractError(f"SIGNOFF_TEMP of {value} C is not a temperature")
    return value


def run(folder, environment):
    """(Stage fields, stair) at the corner that signoff set in the environment."""
    corner = post.Corner(environment)
    vicm = float(environment.get("SIGNOFF_VICM", 0.75))
    celsius = temperature(environment)
    ota_figures = ota(folder, environment)
    caps = capacitances(environment["SIGNOFF_NETLIST"], ota_figures["unit_f"])
    feedback = caps["one"] + ota_figures["coupling_f"]
    # The whole summing node of the half circuit: the array's top plates with
    # their wiring (the coupling to the other side twice) and the OTA's input
    node = caps["total"] + ota_figures["input_f"]
    beta = feedback / node
    # The switch's own kT/C into 200 fF (switch.sp's .noise) is not the
    # sampled noise: the top-plate switch opens first and freezes kT over the
    # whole summing node, the sampling switches' noise included
    switch_figures = switch(folder, environment)
    thresholds = comparators(folder, environment, corner.vr)
    stair, hold_ns = core(folder, environment, corner)
    switch_input, switch_delay = tracking_delay(switch_figures, caps["s"], vicm, corner.vr)

    parameters = dict(
        corner=environment.get("SIGNOFF_CORNER", "unknown"),
        vr=corner.vr,
        charge_gain=(caps["s"] + caps["one"]) / feedback,
        reference_gain=(caps["s"] / feedback, caps["h"] / feedback),
        beta=beta,
        ota_output=tuple(ota_figures["output"]),
        ota_input=tuple(ota_figures["input"]),
        tau_ns=1e9 / (2 * math.pi * beta * ota_figures["gbw_hz"]),
        slew_v_per_ns=ota_figures["slew_v_per_ns"],
        hold_ns=hold_ns,
        thresholds=thresholds,
        switch_input=tuple(switch_input),
        switch_delay_ns=tuple(switch_delay),
        sample_noise_v=model.sampled_noise_v(node, caps["s"] + caps["one"], celsius),
        hold_noise_v=hold_noise(ota_figures, beta),
        unit_f=ota_figures["unit_f"],
        cs_f=caps["s"],
        c1_f=caps["one"],
        ch_f=caps["h"],
        node_f=node,
        coupling_f=ota_figures["coupling_f"],
    )
    return parameters, stair
