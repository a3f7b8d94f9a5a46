# ----------------------------------------------------------------------------
# model.py   Sample-by-sample pipeline model of the Havris stage
# ----------------------------------------------------------------------------
"""Pipeline model of the Havris stage with an ideal back end.

Usage: python3 -m havris.model
       python3 -m havris.model records PARAMETERS.json [...] --out FOLDER
       python3 -m havris.model mc PARAMETERS.json --out FOLDER [--draws N] [--seed S] [--commit TEXT]

Without arguments the stage is extracted at the corner of $SIGNOFF_DIR
(build/model/ when unset), and its figures are printed as 'name = value'.
With 'records', long SNDR and linearity records are written for each
parameter file. With 'mc', a seeded Monte Carlo of MIM unit mismatch and
comparator offsets gives each draw's SNDR and step errors, written to
FOLDER/mc_CORNER.md and .csv. Any failure ends with a non-zero exit status.
"""

import argparse
import dataclasses
import importlib
import json
import math
import os
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import measure

SAMPLE_RATE = 10e6
BITS = 10
CODES = 2 ** BITS
SEED = 2024

LEVEL_DBFS = -0.5
FREQUENCY_HZ = 2e6
SAMPLES = 8192

# The OTA table must reach the residue that comparator offsets can give
SWING = 5 / 8

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Capacitances of the array that are positive when extracted (coupling_f may
# be of either sign)
ARRAY_FIELDS = ("unit_f", "cs_f", "c1_f", "ch_f", "node_f")


# == Parameters ==============================================================

@dataclasses.dataclass(frozen=True)
class Stage:
    """Parameters of the first stage at one corner (volts and ns)."""

    corner: str
    vr: float
    charge_gain: float
    beta: float
    ota_output: tuple[float, ...]
    ota_input: tuple[float, ...]
    tau_ns: float
    slew_v_per_ns: float
    hold_ns: float
    thresholds: tuple[float, float, float]
    switch_input: tuple[float, ...]
    switch_delay_ns: tuple[float, ...]
    sample_noise_v: float
    hold_noise_v: float
    # C_S / C_1 and C_H / C_1 as the array is built; empty: from the charge gain
    reference_gain: tuple[float, ...] = ()
    # One side of the array in the half circuit (farad), as extracted: the MIM
    # unit at this corner, C_S, C_1 and C_H with their wiring, the whole
    # summing node with the OTA's input, and the OTA's input-to-output
    # coupling, which adds to C_1 in hold. All zero when not extracted.
    unit_f: float = 0.0
    cs_f: float = 0.0
    c1_f: float = 0.0
    ch_f: float = 0.0
    node_f: float = 0.0
    coupling_f: float = 0.0

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ValueError("corner must be a non-empty string")
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.type is float:
                object.__setattr__(self, field.name, _number(field.name, value))
            elif field.name != "corner":
                object.__setattr__(self, field.name, _table(field.name, value))

        positive = {"vr": self.vr, "charge_gain": self.charge_gain, "beta": self.beta,
                    "slew_v_per_ns": self.slew_v_per_ns, "hold_ns": self.hold_ns}
        for name, value in positive.items():
            if value <= 0:
                raise ValueError(f"{name} must be positive, not {value}")
        if self.beta > 1:
            raise ValueError(f"beta of {self.beta} exceeds 1")
        for name in ("tau_ns", "sample_noise_v", "hold_noise_v"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative")
        array = [getattr(self, name) for name in ARRAY_FIELDS]
        if any(array) and min(array) <= 0:
            raise ValueError(f"the array's capacitances must be all zero or all positive, not {array}")

        _ascending("ota_output", self.ota_output, strict=True)
        _ascending("switch_input", self.switch_input, strict=True)
        _ascending("thresholds", self.thresholds, strict=True)
        # A flat stretch of the input is infinite gain; a falling one is a sign error
        _ascending("ota_input", self.ota_input, strict=False)
        _paired("ota_output", self.ota_output, "ota_input", self.ota_input)
        _paired("switch_input", self.switch_input, "switch_delay_ns", self.switch_delay_ns)
        if len(self.reference_gain) not in (0, 2) or min(self.reference_gain, default=1) <= 0:
            raise ValueError(f"reference_gain must be empty or two positive ratios, not {self.reference_gain}")
        if len(self.thresholds) != 3:
            raise ValueError(f"three thresholds are needed, {len(self.thresholds)} given")
        if min(self.switch_delay_ns) < 0:
            raise ValueError("a tracking delay is negative")
        reach = SWING * self.vr * (1 - 1e-6)
        if self.ota_output[0] > -reach or self.ota_output[-1] < reach:
            raise ValueError(f"the OTA table spans {self.ota_output[0]:.3f} to {self.ota_output[-1]:.3f} V, "
                             f"not the +-{SWING * self.vr:.3f} V of the residue")

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=2, allow_nan=False) + "\n"

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except (TypeError, json.JSONDecodeError) as error:
            raise measure.MeasureError(f"stage parameters are not JSON ({error})") from None
        if not isinstance(data, dict):
            raise measure.MeasureError("stage parameters are not a JSON object")
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in data]
        unknown = [name for name in data if name not in names]
        if missing or unknown:
            raise measure.MeasureError(f"stage parameters miss {missing} and have unknown {unknown}")
        return cls(**data)


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return float(value)


def _table(name, values):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__iter__"):
        raise ValueError(f"{name} must be a list of numbers, not {values!r}")
    return tuple(_number(name, value) for value in values)


def _ascending(name, values, strict):
    if len(values) < 2:
        raise ValueError(f"{name} needs two or more entries")
    steps = np.diff(values)
    if np.any(steps <= 0) if strict else np.any(steps < 0):
        raise ValueError(f"{name} is not in ascending order")


def _paired(first, one, second, other):
    if len(one) != len(other):
        raise ValueError(f"{first} has {len(one)} entries and {second} {len(other)}")


def ideal_stage(vr=1.2, corner="ideal"):
    """A stage of exact charge gain and thresholds, infinite gain, no noise or delay."""
    swing = np.linspace(-vr, vr, 5)
    return Stage(corner=corner, vr=vr, charge_gain=2.0, beta=0.36,
                 ota_output=tuple(swing), ota_input=(0.0,) * swing.size,
                 tau_ns=0.0, slew_v_per_ns=1e9, hold_ns=47.0,
                 thresholds=(-vr / 2, 0.0, vr / 2),
                 switch_input=(-vr, vr), switch_delay_ns=(0.0, 0.0),
                 sample_noise_v=0.0, hold_noise_v=0.0)


def noiseless(stage):
    return dataclasses.replace(stage, sample_noise_v=0.0, hold_noise_v=0.0)


def sampled_noise_v(node_f, sampled_f, celsius):
    """Input-referred rms noise that bottom-plate sampling freezes, in V.

    The top-plate switch opens first and isolates each summing node, whose
    charge then holds kT times its whole capacitance node_f (C_1 / beta,
    every plate and wire on the node with the OTA's input) as its variance,
    whatever the resistances of the switches that fed it: the sampling
    switches' own noise is part of it. The two sides freeze independent
    charges, and in hold each side's charge reaches the output over C_1 and
    the input at the charge gain (C_S + C_1) / C_1, so the differential
    input sees sqrt(2 k T node_f) / (C_S + C_1), sampled_f = C_S + C_1.
    """
    node_f, sampled_f, celsius = (_number(name, value) for name, value in
                                  (("node_f", node_f), ("sampled_f", sampled_f), ("celsius", celsius)))
    if node_f <= 0 or sampled_f <= 0:
        raise ValueError(f"capacitances must be positive, not {node_f} and {sampled_f}")
    kelvin = celsius + KELVIN
    if kelvin <= 0:
        raise ValueError(f"{celsius} C is below absolute zero")
    return math.sqrt(2 * BOLTZMANN * kelvin * node_f) / sampled_f


# == First stage =============================================================

class Conversion(NamedTuple):
    vin_sampled: np.ndarray
    k: np.ndarray
    vo_static: np.ndarray
    vo: np.ndarray
    settling_error_v: np.ndarray


def _line(x, xp, fp):
    """Piecewise-linear interpolation, the end segments extended beyond the table."""
    x, xp, fp = np.asarray(x, dtype=float), np.asarray(xp, dtype=float), np.asarray(fp, dtype=float)
    y = np.interp(x, xp, fp)
    below = fp[0] + (x - xp[0]) * (fp[1] - fp[0]) / (xp[1] - xp[0])
    above = fp[-1] + (x - xp[-1]) * (fp[-1] - fp[-2]) / (xp[-1] - xp[-2])
    return np.where(x < xp[0], below, np.where(x > xp[-1], above, y))


def ota_input_at(stage, vo):
    """Differential input the OTA needs for the output vo."""
    return _line(vo, stage.ota_output, stage.ota_input)


def decide(stage, vin):
    """K of each sample against the three thresholds."""
    vin = np.asarray(vin, dtype=float)
    above = sum((vin > threshold).astype(float) for threshold in stage.thresholds)
    return above - 1.5


def switch_signs(k):
    """s1 (C_S) and s2 (C_H) of the charge plan, each +-1, from K = s1 + s2 / 2."""
    k = np.asarray(k, dtype=float)
    s1 = np.where(k > 0, 1.0, -1.0)
    return s1, 2 * (k - s1)


def reference_weights(stage):
    """C_S / C_1 and C_H / C_1.

    The extraction gives both from the array as built. Without them, both
    plates that take the references are taken as units of the array that
    also sets the charge gain G = 1 + C_S / C_1, so C_S / C_1 = G - 1, and
    C_H is half of C_S. A ratio error thus moves the reference steps with
    the gain.
    """
    if stage.reference_gain:
        return stage.reference_gain
    ratio = stage.charge_gain - 1
    return ratio, ratio / 2


def static_residue(stage, vin, k):
    """Settled residue of vo + ota_input(vo) / beta = G vin - (C_S s1 + C_H s2) / C_1 VR.

    The left side is piecewise linear and rising in vo, so it is inverted
    exactly on the table's knots.
    """
    s1, s2 = switch_signs(k)
    sampled, held = reference_weights(stage)
    target = stage.charge_gain * np.asarray(vin, dtype=float) - (sampled * s1 + held * s2) * stage.vr
    output = np.asarray(stage.ota_output)
    knots = output + np.asarray(stage.ota_input) / stage.beta
    return _line(target, knots, output)


def settle(stage, final):
    """Residue at the end of hold and its signed error against the final value.

    The hold starts from zero. The output slews until it is within slew x tau
    of the final value and then settles with the single pole.
    """
    final = np.asarray(final, dtype=float)
    size = np.abs(final)
    linear = stage.slew_v_per_ns * stage.tau_ns
    slewing_ns = np.maximum(size - linear, 0.0) / stage.slew_v_per_ns
    left_ns = stage.hold_ns - slewing_ns
    start = np.minimum(size, linear)

    if stage.tau_ns > 0:
        decay = np.exp(-np.maximum(left_ns, 0.0) / stage.tau_ns)
    else:
        decay = np.zeros_like(size)
    short = np.where(left_ns > 0, start * decay, size - stage.slew_v_per_ns * stage.hold_ns)
    error = -np.sign(final) * short
    return final + error, error


def convert(stage, vin, slope_v_per_ns=0.0, rng=None):
    """First-stage conversion of each sample.

    vin is the differential input at the sampling instant and slope its rate
    of change. The sampled input lags by the tracking delay at its level, to
    first order, and beyond the switch table the end delays are held. Noise
    is drawn from rng, and none is added without one.
    """
    vin = np.asarray(vin, dtype=float)
    delay = np.interp(vin, stage.switch_input, stage.switch_delay_ns)
    sampled = vin - delay * slope_v_per_ns
    if rng is not None:
        sampled = sampled + rng.normal(0.0, stage.sample_noise_v, vin.shape)

    k = decide(stage, sampled)
    final = static_residue(stage, sampled, k)
    vo, error = settle(stage, final)
    if rng is not None:
        vo = vo + rng.normal(0.0, stage.hold_noise_v, vin.shape)
    return Conversion(sampled, k, final, vo, error)


# == Back end ================================================================

def _pipeline(vr):
    """Gain and thresholds of each back-end stage, in order."""
    return ((2, (-vr / 4, vr / 4)),
            (2, (-vr / 4, vr / 4)),
            (4, tuple(step * vr / 8 for step in (-5, -3, -1, 1, 3, 5))),
            (4, tuple(step * vr / 8 for step in (-5, -3, -1, 1, 3, 5))))


def back_end(residue, vr):
    """Estimate of the residue from an ideal back end.

    The back end is ideal: two 1.5-bit stages, two 2.5-bit stages and a 3-bit
    flash, each with range +-VR. Every error shown by the model is therefore
    the first stage's. Digital correction adds each decision at its weight.
    """
    value = np.asarray(residue, dtype=float)
    estimate = np.zeros_like(value)
    weight = 1.0
    for gain, thresholds in _pipeline(vr):
        decision = sum((value > threshold).astype(float) for threshold in thresholds) - len(thresholds) / 2
        weight /= gain
        estimate += decision * vr * weight
        value = gain * value - decision * vr

    step = vr / 4
    flash = np.clip(np.floor((value + vr) / step), 0, 7)
    return estimate + ((flash + 0.5) * step - vr) * weight


def codes_of(stage, k, vo):
    """10-bit output codes over -VR..+VR from the first stage's K and residue."""
    vin = (k * stage.vr + back_end(vo, stage.vr)) / 2
    return np.clip(np.floor((vin + stage.vr) / measure.lsb(stage.vr)), 0, CODES - 1).astype(int)


# == Records =================================================================

def _is_prime(number):
    return number > 1 and all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def coherent_cycles(frequency_hz, samples):
    """The prime cycle count nearest to frequency_hz in a record of samples."""
    wanted = frequency_hz * samples / SAMPLE_RATE
    for distance in range(samples // 2):
        for cycles in (math.floor(wanted) - distance, math.ceil(wanted) + distance):
            if 2 <= cycles < samples / 2 and _is_prime(cycles) and samples % cycles:
                return cycles
    raise measure.MeasureError(f"no prime cycle count fits {samples} samples near {frequency_hz:g} Hz")


class SineRecord(NamedTuple):
    codes: np.ndarray
    conversion: Conversion
    cycles: int
    frequency_hz: float
    amplitude_v: float


def sine_record(stage, amplitude_dbfs=LEVEL_DBFS, frequency_hz=FREQUENCY_HZ, samples=SAMPLES, seed=SEED):
    """Coherent sine at amplitude_dbfs of the +-VR full scale, through the stage."""
    cycles = coherent_cycles(frequency_hz, samples)
    amplitude = stage.vr * 10 ** (amplitude_dbfs / 20)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples + 0.3
    frequency = cycles * SAMPLE_RATE / samples
    vin = amplitude * np.sin(phase)
    slope = amplitude * 2 * np.pi * frequency * np.cos(phase) * 1e-9
    conversion = convert(stage, vin, slope, np.random.default_rng(seed))
    return SineRecord(codes_of(stage, conversion.k, conversion.vo), conversion, cycles, frequency, amplitude)


def sndr_db(stage, amplitude_dbfs=LEVEL_DBFS, frequency_hz=FREQUENCY_HZ, samples=SAMPLES, seed=SEED):
    """SNDR of the output codes for a coherent sine."""
    record = sine_record(stage, amplitude_dbfs, frequency_hz, samples, seed)
    return measure.sndr_db(record.codes, record.cycles)


class ResidueFit(NamedTuple):
    vo: np.ndarray
    k: np.ndarray
    gain: float


def residue_gain(stage, vin):
    """End-of-hold residue and K at DC inputs, with the least-squares gain.

    DC inputs have no tracking error, and no noise is added, so the gain
    holds the charge gain, the finite OTA gain and incomplete settling.
    """
    conversion = convert(stage, vin)
    return ResidueFit(conversion.vo, conversion.k, measure.gain_fit(vin, conversion.vo, conversion.k))


def static_gain(stage, vin):
    """Least-squares gain of the settled residue, without settling error."""
    conversion = convert(stage, vin)
    return measure.gain_fit(vin, conversion.vo_static, conversion.k)


def gain_agreement_pp(model_gain, transistor_gain):
    """Difference of the two residue gains in percentage points of the nominal 2."""
    return 100 * abs(model_gain - transistor_gain) / 2


def settling_error_lsb(error_v, vr):
    """Worst settling error of the residue, referred to the input, in LSB."""
    error_v = np.asarray(error_v, dtype=float)
    if error_v.size == 0 or not np.all(np.isfinite(error_v)):
        raise measure.MeasureError("settling errors are missing or not finite")
    return float(np.max(np.abs(error_v)) / 2 / measure.lsb(vr))


class Linearity(NamedTuple):
    codes: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    worst_dnl: float
    worst_inl: float
    missing: int


def inl_dnl(codes, count=CODES):
    """DNL and INL in LSB from a code-density test of a ramp.

    The end codes take the over-range and are left out. INL is the running
    sum of DNL, so it lies on the end-point line of the inner codes.
    """
    codes = np.asarray(codes)
    if codes.size == 0:
        raise measure.MeasureError("no codes")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise measure.MeasureError("codes must be whole numbers")
    if codes.min() < 0 or codes.max() > count - 1:
        raise measure.MeasureError(f"codes outside 0..{count - 1}")
    hits = np.bincount(codes.astype(int), minlength=count)[1:-1].astype(float)
    if hits.mean() < 4:
        raise measure.MeasureError(f"{hits.mean():.1f} hits a code are too few for a code-density test")
    dnl = hits / hits.mean() - 1
    inl = np.cumsum(dnl)
    return Linearity(np.arange(1, count - 1), dnl, inl, float(np.max(np.abs(dnl))),
                     float(np.max(np.abs(inl))), int(np.sum(hits == 0)))


def ramp_codes(stage, hits=64, seed=SEED, overrange=0.02):
    """Codes of a slow ramp over +-VR with a little over-range, about hits a code."""
    span = 2 * stage.vr * (1 + overrange)
    samples = int(round(hits * CODES * (1 + overrange)))
    vin = np.linspace(-span / 2, span / 2, samples)
    slope = span / samples * SAMPLE_RATE * 1e-9
    conversion = convert(stage, vin, slope, np.random.default_rng(seed))
    return codes_of(stage, conversion.k, conversion.vo)


# == Sign-off figures ========================================================

def _stair(stair):
    try:
        vin, k, vo = (np.asarray(stair[name], dtype=float) for name in ("vin", "k", "vo"))
    except (KeyError, TypeError, ValueError) as error:
        raise measure.MeasureError(f"the transistor stair lacks vin, k or vo ({error})") from None
    if not (vin.shape == k.shape == vo.shape) or vin.ndim != 1:
        raise measure.MeasureError("the transistor stair's arrays differ in length")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(k)) and np.all(np.isfinite(vo))):
        raise measure.MeasureError("the transistor stair holds values that are not finite")
    return vin, k, vo


NOISE_LABEL = ("# noise figures are estimates from .noise and kT, input-referred unless named. "
               "sample: kT frozen on each summing node (C_1 / beta) of both sides, over C_S + C_1; "
               "hold, at the residue: the OTA's input noise density from .noise over the closed loop, "
               "without the feedback network's kT/C; estimate: both at the input")


def figures(stage, stair):
    """Sign-off figures of the model at one corner, in print order."""
    vin, k, vo = _stair(stair)
    record = sine_record(stage)
    clean = measure.sndr_db(sine_record(noiseless(stage)).codes, record.cycles)
    sndr = measure.sndr_db(record.codes, record.cycles)
    model = residue_gain(stage, vin).gain
    transistors = measure.gain_fit(vin, vo, k)
    hold_at_input = stage.hold_noise_v / stage.charge_gain
    return {
        "sndr_db": sndr,
        "sndr_no_noise_db": clean,
        "enob": (sndr - 1.76) / 6.02,
        "input_dbfs": LEVEL_DBFS,
        "input_mhz": record.frequency_hz / 1e6,
        "gain_model": model,
        "gain_transistors": transistors,
        "gain_agreement_pp": gain_agreement_pp(model, transistors),
        "noise_estimate_uv": math.hypot(stage.sample_noise_v, hold_at_input) * 1e6,
        "sample_noise_uv": stage.sample_noise_v * 1e6,
        "hold_noise_uv": stage.hold_noise_v * 1e6,
        "gain_error_static_pct": 100 * (static_gain(stage, vin) - 2) / 2,
        "settling_error_lsb": settling_error_lsb(record.conversion.settling_error_v, stage.vr),
    }


def signoff(environment):
    folder = Path(environment.get("SIGNOFF_DIR") or "build/model")
    folder.mkdir(parents=True, exist_ok=True)
    extract = importlib.import_module("havris.extract")
    parameters, stair = extract.run(folder, environment)
    stage = Stage(**parameters)
    (folder / "parameters.json").write_text(stage.to_json())

    results = figures(stage, stair)
    bad = [name for name, value in results.items() if not math.isfinite(value)]
    if bad:
        raise measure.MeasureError(f"figures not finite: {', '.join(bad)}")
    print(f"# model figures at corner {stage.corner}, ideal back end")
    for name, value in results.items():
        if name == "noise_estimate_uv":
            print(NOISE_LABEL)
        print(f"{name} = {value:.6g}")


# == Long records ============================================================

RECORD_LEVELS = np.arange(-40.0, 0.1, 2.0)
RECORD_FREQUENCIES_MHZ = (0.1, 0.25, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 4.95)


def _write_csv(path, header, rows):
    lines = [",".join(header)] + [",".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def _level_record(stage, path):
    rows = []
    for level in RECORD_LEVELS:
        record = sine_record(stage, level)
        rows.append((level, record.frequency_hz / 1e6, measure.sndr_db(record.codes, record.cycles)))
    _write_csv(path, ("level_dbfs", "frequency_mhz", "sndr_db"), rows)
    best = max(rows, key=lambda row: row[2])
    return f"peak {best[2]:.2f} dB at {best[0]:.0f} dBFS"


def _frequency_record(stage, path):
    rows = []
    for frequency in RECORD_FREQUENCIES_MHZ:
        record = sine_record(stage, LEVEL_DBFS, frequency * 1e6)
        rows.append((record.frequency_hz / 1e6, LEVEL_DBFS, measure.sndr_db(record.codes, record.cycles)))
    _write_csv(path, ("frequency_mhz", "level_dbfs", "sndr_db"), rows)
    worst = min(rows, key=lambda row: row[2])
    return f"lowest {worst[2]:.2f} dB at {worst[0]:.3f} MHz ({LEVEL_DBFS} dBFS)"


def _linearity_record(stage, path):
    result = inl_dnl(ramp_codes(stage))
    _write_csv(path, ("code", "dnl_lsb", "inl_lsb"), zip(result.codes, result.dnl, result.inl))
    return f"DNL {result.worst_dnl:.3f} LSB, INL {result.worst_inl:.3f} LSB, {result.missing} missing codes"


RECORDS = (("SNDR against level", "sndr_level", _level_record),
           ("SNDR against frequency", "sndr_frequency", _frequency_record),
           ("INL and DNL, code density", "linearity", _linearity_record))


def records(parameters, out):
    """Writes the long records of each parameter file; True when all were written."""
    out.mkdir(parents=True, exist_ok=True)
    text = ["# Havris model records", "",
            "Written by python3 -m havris.model records, which `make model-records` runs; do not edit.", "",
            "The records come from the pipeline model of the first stage with an ideal back end at "
            f"{SAMPLE_RATE / 1e6:.0f} MS/s, one set for each parameter file. SNDR is read from coherent "
            f"records of {SAMPLES} samples, and linearity from a code-density ramp of about 64 hits a code. "
            "The noise in the parameters is an estimate: the sampled noise is kT frozen on each summing "
            "node (C_1 / beta) over C_S + C_1, and the hold noise the OTA's input noise from .noise over "
            "the closed loop.", ""]
    complete = True
    used = set()
    for number, path in enumerate(parameters, 1):
        path = Path(path)
        try:
            stage = Stage.from_json(path.read_text())
            corner, failure = stage.corner, None
        except (OSError, ValueError, TypeError, measure.MeasureError) as error:
            stage, corner, failure = None, path.stem, f"parameters unreadable ({error})"

        prefix = corner if corner not in used else f"{corner}_{number}"
        used.add(prefix)
        text += [f"## {number}. Corner {corner} ({path.name})", "",
                 "The records of this corner are listed in the following table.", "",
                 "| record | result | file | status |", "|---|---|---|---|"]
        for title, name, run in RECORDS:
            target = out / f"{prefix}_{name}.csv"
            try:
                if failure:
                    raise measure.MeasureError(failure)
                result, status = run(stage, target), "written"
            except Exception as error:
                complete = False
                result, status = str(failure or error).replace("|", "/"), "failed"
                target.unlink(missing_ok=True)
            text.append(f"| {title} | {result} | {target.name if target.exists() else 'none'} | {status} |")
        text.append("")

    (out / "records.md").write_text("\n".join(text))
    return complete


# == Mismatch Monte Carlo ====================================================

# The kit's combined library (continuous/models_capacitors.spice) draws each
# cap_mim_m3_1 instance on its own, sigma = sw_mm_cmim / sqrt(W x L in um^2)
# with sw_mm_cmim = 0.47 % (models_global.spice): 0.067 % for a 7 x 7 um unit.
# The kit takes W and L widened by sw_cap_mim_dw (0.245 um at high C, 0.15 um
# nominal), which gives 0.065 % at ss_cold: the drawn area errs 3 % wide.
MIM_MISMATCH = 0.0047
UNIT_AREA_UM2 = 7.0 * 7.0
UNIT_SIGMA = MIM_MISMATCH / math.sqrt(UNIT_AREA_UM2)
# Threshold sigmas of `make comp-mc` at ss_cold (300 samples, doc/blocks.md),
# in the order of the stage's thresholds: -VR/2, 0, +VR/2
COMPARATOR_SIGMA_V = (5.57e-3, 5.16e-3, 5.95e-3)
# The units of one side, in the order of a draw's errors
UNITS = ("C_S a", "C_S b", "C_1 a", "C_1 b", "C_H")
SIDES = ("p", "n")
MC_DRAWS = 200
MC_SEED = 1
TRANSITIONS = ("-VR/2", "0", "+VR/2")

# Half the input step on either side of a threshold where a step is read (V)
STEP_PROBE_V = 1e-9

STEP_DEFINITION = (
    "The step error at a transition is the jump of the first stage's reconstructed input "
    "(VO + K VR) / 2 across that comparator's threshold, from an input just below it to one just "
    "above it, in LSB of 10 bits (2 VR / 1024). VO is the model's end-of-hold residue for a DC input "
    "without noise, from the hold's charge balance, the OTA's transfer and the settling, so the "
    "step error is the residue's discontinuity less its ideal VR, referred to the input. It is zero "
    "for an ideal stage; a positive step leaves codes missing and a negative one repeats codes. The "
    "largest step error of a draw is the largest magnitude of the three.")


class Draws(NamedTuple):
    units: np.ndarray       # (draws, sides p and n, UNITS) relative errors of the MIM units
    offsets_v: np.ndarray   # (draws, 3) threshold offsets, in the order of the thresholds


def draw(count, seed):
    """Seeded draws of the ten MIM units' errors and the three comparators' offsets."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"the number of draws must be a whole number of 1 or more, not {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise ValueError(f"the seed must be a whole number of 0 or more, not {seed!r}")
    rng = np.random.default_rng(seed)
    units = rng.normal(0.0, UNIT_SIGMA, (count, len(SIDES), len(UNITS)))
    offsets = rng.normal(0.0, 1.0, (count, 3)) * np.asarray(COMPARATOR_SIGMA_V)
    return Draws(units, offsets)


class Side(NamedTuple):
    gain: float
    sampled: float   # C_S / C_1
    held: float      # C_H / C_1
    beta: float


def side(stage, errors):
    """One side's charge gain, reference weights and feedback factor with its units' errors.

    C_S and C_1 hold two units each and C_H one, each at unit_f (1 + error),
    besides the extracted wiring; in hold C_1 carries the OTA's coupling too.
    Every unit's top plate is on the summing node.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (len(UNITS),) or not np.all(np.isfinite(errors)):
        raise ValueError(f"a side needs {len(UNITS)} finite unit errors, not {errors!r}")
    if not all(getattr(stage, name) > 0 for name in ARRAY_FIELDS):
        raise measure.MeasureError("the parameters carry no array capacitances (unit_f, cs_f, c1_f, ch_f, "
                                   "node_f): they do not come from an extraction of the array")
    unit = stage.unit_f
    sampled = stage.cs_f + unit * (errors[0] + errors[1])
    one = stage.c1_f + unit * (errors[2] + errors[3])
    held = stage.ch_f + unit * errors[4]
    node = stage.node_f + unit * errors.sum()
    feedback = one + stage.coupling_f
    return Side((sampled + one) / feedback, sampled / feedback, held / feedback, feedback / node)


def mismatched(stage, units=None, offsets_v=(0.0, 0.0, 0.0)):
    """The stage with drawn MIM units and comparator offsets.

    The units enter the hold's charge balance through each side's C_S, C_1
    and C_H. The differential balance
        VO + Vid(VO) / beta = G VIN - (s1 C_S + s2 C_H) / C_1 VR
    then holds the mean of the two sides' G, C_S / C_1 and C_H / C_1, and
    the harmonic mean of their feedback factors; the loop's time constant
    follows beta. The offsets add to the thresholds. The terms that
    mismatch takes from the common modes (a constant offset of the residue)
    are left out. The nominal capacitances must give the stage's own charge
    gain, reference weights and beta, so that no draw adds an error of its own.
    """
    units = np.zeros((len(SIDES), len(UNITS))) if units is None else np.asarray(units, dtype=float)
    offsets_v = np.asarray(offsets_v, dtype=float)
    if units.shape != (len(SIDES), len(UNITS)):
        raise ValueError(f"a draw has {len(SIDES)} x {len(UNITS)} unit errors, not the shape {units.shape}")
    if offsets_v.shape != (3,) or not np.all(np.isfinite(offsets_v)):
        raise ValueError(f"a draw has three finite threshold offsets, not {offsets_v!r}")

    nominal = side(stage, np.zeros(len(UNITS)))
    expected = (stage.charge_gain, *reference_weights(stage), stage.beta)
    for name, value, wanted in zip(("charge gain", "C_S / C_1", "C_H / C_1", "beta"), nominal, expected):
        if abs(value - wanted) > 1e-6 * abs(wanted):
            raise measure.MeasureError(f"the array's capacitances give a {name} of {value:.8g}, "
                                       f"the parameters {wanted:.8g}")

    p, n = side(stage, units[0]), side(stage, units[1])
    beta = 2 / (1 / p.beta + 1 / n.beta)
    return dataclasses.replace(
        stage,
        charge_gain=(p.gain + n.gain) / 2,
        reference_gain=((p.sampled + n.sampled) / 2, (p.held + n.held) / 2),
        beta=beta,
        tau_ns=stage.tau_ns * stage.beta / beta,
        thresholds=tuple(np.asarray(stage.thresholds) + offsets_v))


def step_errors_lsb(stage):
    """Step error at each transition, in the order of the thresholds (STEP_DEFINITION)."""
    thresholds = np.asarray(stage.thresholds)
    vin = np.concatenate([thresholds - STEP_PROBE_V, thresholds + STEP_PROBE_V])
    conversion = convert(stage, vin)
    if not np.array_equal(np.diff(conversion.k[:3]), [1.0, 1.0]) or \
            not np.array_equal(conversion.k[3:] - conversion.k[:3], [1.0, 1.0, 1.0]):
        raise measure.MeasureError("the decisions around the thresholds are not in order")
    reconstructed = (conversion.vo + conversion.k * stage.vr) / 2
    return (reconstructed[3:] - reconstructed[:3]) / measure.lsb(stage.vr)


class MonteCarlo(NamedTuple):
    draws: Draws
    sndr_db: np.ndarray      # (draws,)
    steps_lsb: np.ndarray    # (draws, 3)
    nominal_sndr_db: float
    nominal_steps_lsb: np.ndarray


def largest_step_lsb(steps_lsb):
    """The step error of largest magnitude of each draw, with its sign."""
    steps = np.atleast_2d(steps_lsb)
    return steps[np.arange(steps.shape[0]), np.argmax(np.abs(steps), axis=1)]


def monte_carlo(stage, count=MC_DRAWS, seed=MC_SEED):
    """SNDR and step errors of the stage in each seeded draw.

    Each draw's SNDR is the model's main figure, a -0.5 dBFS sine near 2 MHz
    with the model's noise, from the model's own noise seed in every draw,
    so the draws differ by their mismatch alone.
    """
    drawn = draw(count, seed)
    sndr, steps = np.empty(count), np.empty((count, 3))
    for index in range(count):
        stage_drawn = mismatched(stage, drawn.units[index], drawn.offsets_v[index])
        sndr[index] = sndr_db(stage_drawn)
        steps[index] = step_errors_lsb(stage_drawn)
    nominal = mismatched(stage)
    return MonteCarlo(drawn, sndr, steps, sndr_db(nominal), step_errors_lsb(nominal))


def circuits_commit(root=None):
    """The last commit that changed the circuits (cells, top, layout, benches), and HEAD."""
    root = Path(__file__).resolve().parents[1] if root is None else Path(root)
    paths = ["cells", "top", "layout", "benches"]

    def git(*words):
        result = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
        if result.returncode:
            raise OSError(result.stderr.strip() or "git failed")
        return result.stdout.strip()

    try:
        last = git("log", "-1", "--format=%h", "--", *paths)
        head = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--", *paths)
    except OSError as error:
        return f"unknown ({error})"
    text = f"{last} (the last commit to change {', '.join(p + '/' for p in paths)} at HEAD {head})"
    return text + (", with uncommitted changes to them" if changed else "")


def _signoff_command(path):
    """The signoff run that wrote a parameters file in its usual place, or None."""
    parts = Path(path).parts
    if len(parts) >= 5 and parts[-4:-2] == ("spec", "model") and parts[-1] == "parameters.json":
        return f"signoff sim signoff/havris.toml model --corner {parts[-2]} --out {Path(*parts[:-4])}"
    return None


def _summary(values, worst):
    values = np.asarray(values, dtype=float)
    return (float(np.median(values)), float(np.std(values, ddof=1)) if values.size > 1 else 0.0, worst(values))


def mc_record(parameters, out, count=MC_DRAWS, seed=MC_SEED, commit=None, command=None):
    """Runs the Monte Carlo on one parameters file and writes its record; the record's path.

    A missing, garbled or incomplete parameters file raises before anything
    is written.
    """
    parameters = Path(parameters)
    try:
        text = parameters.read_text()
    except OSError as error:
        raise measure.MeasureError(f"parameters unreadable ({error})") from None
    try:
        stage = Stage.from_json(text)
    except (ValueError, TypeError) as error:
        raise measure.MeasureError(f"parameters garbled ({error})") from None
    result = monte_carlo(stage, count, seed)
    largest = largest_step_lsb(result.steps_lsb)
    figures = [result.sndr_db, *result.steps_lsb.T, largest]
    if not all(np.all(np.isfinite(values)) for values in figures):
        raise measure.MeasureError("a draw gave a figure that is not finite")

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    name = f"mc_{stage.corner}"
    columns = ["draw", "sndr_db"] + [f"step_{label}_lsb" for label in ("low", "mid", "high")] + \
              ["largest_step_lsb"] + [f"unit_{s}_{u.replace(' ', '').replace('_', '').lower()}_ppm"
                                      for s in SIDES for u in UNITS] + \
              [f"offset_{label}_mv" for label in ("low", "mid", "high")]
    rows = [(index + 1, result.sndr_db[index], *result.steps_lsb[index], largest[index],
             *(result.draws.units[index].ravel() * 1e6), *(result.draws.offsets_v[index] * 1e3))
            for index in range(count)]
    _write_csv(out / f"{name}.csv", columns, rows)

    def lowest(values):
        return float(np.min(values))

    def greatest(values):
        return float(values[np.argmax(np.abs(values))])

    table = [("SNDR (dB)", result.nominal_sndr_db, *_summary(result.sndr_db, lowest), "lowest")]
    for label, values, nominal in zip(TRANSITIONS, result.steps_lsb.T, result.nominal_steps_lsb):
        table.append((f"step error at {label} (LSB)", nominal, *_summary(values, greatest), "largest magnitude"))
    table.append(("largest step error of a draw (LSB)", float(largest_step_lsb(result.nominal_steps_lsb)[0]),
                  *_summary(largest, greatest), "largest magnitude"))

    source = _signoff_command(parameters)
    lines = [
        f"# Havris model Monte Carlo at {stage.corner}", "",
        "Written by python3 -m havris.model mc (havris/model.py), which `make model-mc` runs; do not edit.", "",
        f"- command: `{command or f'python3 -m havris.model mc {parameters} --draws {count} --seed {seed} --out {out}'}`",
        f"- parameters: {parameters}" + (f", written by `{source}`" if source else ""),
        f"- circuits: {commit or circuits_commit()}",
        f"- draws: {count}, seed {seed}", "",
        f"Each draw gives each of the ten MIM units of the array (C_S and C_1 two units a side, C_H one) a "
        f"relative error of sigma {100 * UNIT_SIGMA:.4f} % (the kit's combined library: 0.47 % over the "
        f"square root of the unit's drawn 7 x 7 um area; the kit's area widened by sw_cap_mim_dw gives "
        f"0.065 % at ss_cold), and each comparator an offset of sigma "
        f"{', '.join(f'{1e3 * s:.2f}' for s in COMPARATOR_SIGMA_V)} mV at -VR/2, 0 and +VR/2 (`make comp-mc` "
        f"at ss_cold, doc/blocks.md). The units enter the hold's charge balance as each side's drawn C_S, C_1 "
        f"and C_H, besides the extracted wiring; the constant residue offset that mismatch takes from the "
        f"common modes is left out. The SNDR is the model's main figure ({LEVEL_DBFS} dBFS near "
        f"{FREQUENCY_HZ / 1e6:.0f} MHz, {SAMPLES} samples, ideal back end) with the sampled and hold noise of "
        f"the parameters, drawn from the same noise seed in every draw, so draws differ by mismatch alone.", "",
        STEP_DEFINITION, "",
        "The spread is the standard deviation over the draws; the worst is the lowest SNDR and the step "
        f"error of largest magnitude, with its sign. Each draw's figures, unit errors (ppm) and offsets (mV) "
        f"are in {name}.csv.", "",
        "| figure | nominal | median | spread | worst | worst is |",
        "|---|---|---|---|---|---|"]
    for label, nominal, median, spread, worst, kind in table:
        digits = 2 if "SNDR" in label else 3
        lines.append(f"| {label} | {nominal:.{digits}f} | {median:.{digits}f} | {spread:.{digits}f} | "
                     f"{worst:.{digits}f} | {kind} |")
    lines.append("")
    record = out / f"{name}.md"
    record.write_text("\n".join(lines))
    return record


# == Command =================================================================

def main(arguments=None, environment=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    environment = os.environ if environment is None else environment

    if arguments and arguments[0] == "records":
        parser = argparse.ArgumentParser(prog="python3 -m havris.model records")
        parser.add_argument("parameters", nargs="+", type=Path)
        parser.add_argument("--out", required=True, type=Path)
        options = parser.parse_args(arguments[1:])
        if records(options.parameters, options.out):
            return 0
        print(f"error: model: some records failed; see {options.out / 'records.md'}", file=sys.stderr)
        return 1

    if arguments and arguments[0] == "mc":
        parser = argparse.ArgumentParser(prog="python3 -m havris.model mc")
        parser.add_argument("parameters", type=Path)
        parser.add_argument("--out", required=True, type=Path)
        parser.add_argument("--draws", type=int, default=MC_DRAWS)
        parser.add_argument("--seed", type=int, default=MC_SEED)
        parser.add_argument("--commit", help="the commit of the circuits, when not this work tree's")
        options = parser.parse_args(arguments[1:])
        command = "python3 -m havris.model " + " ".join(arguments)
        try:
            record = mc_record(options.parameters, options.out, options.draws, options.seed, options.commit, command)
        except Exception as error:
            print(f"error: model mc: {type(error).__name__}: {error}", file=sys.stderr)
            return 1
        print(record.read_text())
        return 0

    if arguments:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        signoff(environment)
    except Exception as error:
        print(f"error: model: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
