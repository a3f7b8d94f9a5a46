# ----------------------------------------------------------------------------
# post.py   Bench post-processing, prints figures for sign-off
# ----------------------------------------------------------------------------
"""Figures of the Havris benches from their waveform tables.

Usage: python3 -m havris.post BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. The corner's vdd, vrefp and vrefn come from
$SIGNOFF_VDD, $SIGNOFF_VREFP and $SIGNOFF_VREFN. Each figure is printed as
'name = value'. Any missing or garbled input ends with exit status 1.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, waves

VOP, VON, HOLD = "v(vop)", "v(von)", "v(ph_hold)"
DOUT = ("v(dout2)", "v(dout1)", "v(dout0)")


class Corner:
    def __init__(self, environment):
        try:
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.vrefn = float(environment["SIGNOFF_VREFN"])
            self.vr = float(environment["SIGNOFF_VREFP"]) - self.vrefn
        except KeyError as missing:
            raise waves.WaveError(f"the corner value {missing} is not set") from None
        except ValueError as error:
            raise waves.WaveError(f"a corner value is not a number ({error})") from None


# == Holds ===================================================================

def holds(table, vdd):
    """(start, end) of every complete ph_hold pulse, from its pin."""
    time, level = table["time"], table[HOLD]
    starts = waves.crossings(time, level, vdd / 2, rising=True)
    ends = waves.crossings(time, level, vdd / 2, rising=False)
    pairs = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            pairs.append((start, later[0]))
    if not pairs:
        raise waves.WaveError("ph_hold never completes a pulse")
    return np.array(pairs)


def conversions(table, corner, pairs):
    """Residue and K at the end of each hold; VIN at its start."""
    time = table["time"]
    starts, ends = pairs[:, 0], pairs[:, 1]
    vo = waves.at(time, waves.differential(table, VOP, VON), ends)
    bits = [measure.bits_of(waves.at(time, table[name], ends), corner.vdd) for name in DOUT]
    k = measure.k_of(do=bits[1], k1=bits[0], k2=bits[2])
    vin = waves.at(time, waves.differential(table, "v(vinp)", "v(vinn)"), starts) if "v(vinp)" in table else None
    return vin, vo, k


# == Benches =================================================================

def residue(folder, corner):
    table = waves.read_table(folder / "residue.dat", ("v(vinp)", "v(vinn)", VOP, VON, HOLD, *DOUT, "v(tag)"))
    pairs = holds(table, corner.vdd)
    vin, vo, k = conversions(table, corner, pairs)
    tag = np.rint(waves.at(table["time"], table["v(tag)"], pairs[:, 0] + 1e-9))

    used = np.isin(tag, (1, 2, 3))
    if used.sum() < 24:
        raise waves.WaveError(f"only {int(used.sum())} stair and threshold points were converted, 24 planned")
    after_plus, after_minus = vo[tag == 5], vo[tag == 6]
    if after_plus.size != 1 or after_minus.size != 1:
        raise waves.WaveError("the memory pair is incomplete")

    wrong = np.sum((measure.ideal_k(vin, corner.vr) != k) & used
                   & (np.min(np.abs(vin[:, None] - np.array([-corner.vr / 2, 0, corner.vr / 2])), axis=1) > 0.03))
    return {
        "gain": measure.gain_fit(vin[used], vo[used], k[used]),
        "recon_error_lsb": measure.recon_error_lsb(vin[used], vo[used], k[used], corner.vr),
        "memory_mv": abs(after_plus[0] - after_minus[0]) * 1e3,
        "vo_peak_v": float(np.max(np.abs(vo[used]))),
        "decision_errors": int(wrong),
        "points": int(used.sum()),
    }


def settle(folder, corner):
    table = waves.read_table(folder / "settle.dat", (VOP, VON, HOLD))
    pairs = holds(table, corner.vdd)
    length = pairs[:, 1] - pairs[:, 0]
    normal = np.median(length[length < 2 * length.min()])
    frozen = pairs[length > 5 * normal]
    if len(frozen) < 2:
        raise waves.WaveError(f"{len(frozen)} frozen holds found, 2 planned")
    time, vo = table["time"], waves.differential(table, VOP, VON)
    at_end = waves.at(time, vo, frozen[:, 0] + normal)
    settled = waves.at(time, vo, frozen[:, 1])
    if np.sign(settled).min() >= 0 or np.sign(settled).max() <= 0:
        raise waves.WaveError("the frozen holds do not cover steps of both signs")
    start = frozen[:, 0] - 0.1e-9
    figures = {"error_mv": measure.settling_error_mv(at_end, settled), "hold_ns": normal * 1e9}
    for index, (plus, minus) in enumerate(zip(waves.at(time, table[VOP], start), waves.at(time, table[VON], start))):
        figures[f"vop_end_c{index}"] = plus
        figures[f"von_end_c{index}"] = minus
    figures["step_v"] = float(np.max(np.abs(settled)))
    return figures


# The charge is frozen when the top-plate reset opens, ahead of the rising
# crossing of ph_seb (its gate) by the driver's slope, plus the tracking lag
# of the sampled node: about 0.97 ns at ss_cold. The instant is found from the
# waveforms, as the delay before the crossing at which VIN best explains VO
# (doc/notes/thd-sampling-instant.md), searched from 1 ns after the crossing to
# 4 ns before it.
INSTANT_WINDOW = (-1e-9, 4e-9)
INSTANT_STEP = 10e-12
INSTANT_MARGIN = 0.1e-9
INSTANT_CONTRAST = 4.0  # of the squared residual, worst over best


def fit_at_delay(time, vin_wave, crossings, vo, k, delays):
    """Gain and squared residual of VO against VIN read each delay before the crossings."""
    delays = np.atleast_1d(np.asarray(delays, dtype=float))
    instants = crossings[None, :] - delays[:, None]
    vin = waves.at(time, vin_wave, instants.ravel()).reshape(instants.shape)
    return measure.segment_fits(vin, vo, k)


def sampling_delay(time, vin_wave, crossings, vo, k, window=INSTANT_WINDOW, step=INSTANT_STEP):
    """Delay before the ph_seb crossings at which the segment fit of VO on VIN is best.

    A wrong instant leaves a quadrature error on a sine, so the residual has one
    clear minimum. The search fails if that minimum lies on the window's bound
    or if the residual hardly changes across the window (a held or garbled input).
    """
    low, high = window
    coarse = np.arange(low, high + step / 2, step)
    _, residuals = fit_at_delay(time, vin_wave, crossings, vo, k, coarse)
    best = int(np.argmin(residuals))
    if residuals.max() < INSTANT_CONTRAST * max(residuals[best], 1e-30):
        raise waves.WaveError("the fit of VO on VIN barely changes with the sampling instant "
                              f"(residual {np.sqrt(residuals[best] / vo.size) * 1e3:.3g} mV rms at best, "
                              f"{np.sqrt(residuals.max() / vo.size) * 1e3:.3g} at worst), "
                              "so VIN does not follow a sine that VO tracks")
    if coarse[best] - low < INSTANT_MARGIN or high - coarse[best] < INSTANT_MARGIN:
        raise waves.WaveError(f"the sampling instant lies on the bound of its search, {coarse[best] * 1e9:.2f} ns "
                              f"before the ph_seb crossing (searched {low * 1e9:g} to {high * 1e9:g} ns)")
    fine = np.linspace(coarse[best] - step, coarse[best] + step, 201)
    _, residuals = fit_at_delay(time, vin_wave, crossings, vo, k, fine)
    return float(fine[int(np.argmin(residuals))])


def thd(folder, corner, samples=64, cycles=13):
    table = waves.read_table(folder / "thd.dat", ("v(vinp)", "v(vinn)", "v(xdut.ph_seb)", VOP, VON, HOLD, *DOUT))
    pairs = holds(table, corner.vdd)
    if len(pairs) < samples:
        raise waves.WaveError(f"{len(pairs)} holds, {samples} needed")
    pairs = pairs[-samples:]
    _, vo, k = conversions(table, corner, pairs)
    rebuilt = measure.reconstruct(vo, k, corner.vr)
    figures = {"thd_dbc": measure.thd_dbc(rebuilt, cycles), "sndr_db": measure.sndr_db(rebuilt, cycles)}

    # Input at the sampling instant, found before the rising crossing of ph_seb
    # (the gate of the top-plate reset PMOS) that precedes each hold
    time = table["time"]
    rises = waves.crossings(time, table["v(xdut.ph_seb)"], corner.vdd / 2, rising=True)
    if rises.size == 0 or rises[0] >= pairs[0, 0]:
        raise waves.WaveError("ph_seb does not rise before the first measured hold")
    crossings = np.array([rises[rises < start][-1] for start in pairs[:, 0]])
    vin_wave = waves.differential(table, "v(vinp)", "v(vinn)")
    delay = sampling_delay(time, vin_wave, crossings, vo, k)
    vin = waves.at(time, vin_wave, crossings - delay)
    figures["gain"] = measure.gain_fit(vin, vo, k)
    figures["sampling_delay_ns"] = delay * 1e9
    figures["amplitude_v"] = measure.fundamental_amplitude(rebuilt, cycles)
    return figures


# Conversions of the mc bench: a window 30 mV either side of 0, +VR/2 and -VR/2
# (the DOUT column of the comparator that decides there), then +-FS and 40 mV
# either side of each threshold for the residue range. The residue points
# start at the 7th conversion after reset, later than the 3rd from which the
# startup bench finds the residue valid at every corner.
MC_WINDOW = 0.03
MC_EDGE = 0.04
MC_COMPARATORS = ((0.0, 1), (0.5, 0), (-0.5, 2))


def mc_plan(vr):
    window = [threshold * vr + side * MC_WINDOW for threshold, _ in MC_COMPARATORS for side in (1, -1)]
    edges = [threshold * vr + side * MC_EDGE for threshold, _ in MC_COMPARATORS for side in (1, -1)]
    return np.array(window + [vr, -vr] + edges)


def mc(folder, corner):
    table = waves.read_table(folder / "mc.dat", ("v(vinp)", "v(vinn)", VOP, VON, HOLD, *DOUT))
    plan = mc_plan(corner.vr)
    pairs = holds(table, corner.vdd)
    if len(pairs) != plan.size:
        raise waves.WaveError(f"{len(pairs)} holds, {plan.size} planned")
    time = table["time"]
    vin = waves.at(time, waves.differential(table, "v(vinp)", "v(vinn)"), pairs[:, 0])
    if np.max(np.abs(vin - plan)) > 2e-3:
        raise waves.WaveError("the sampled inputs do not follow the plan of the mc bench")
    bits = [measure.bits_of(waves.at(time, table[name], pairs[:, 1]), corner.vdd) for name in DOUT]

    wrong = 0
    for index, (_, column) in enumerate(MC_COMPARATORS):
        above, below = bits[column][2 * index], bits[column][2 * index + 1]
        wrong += int(not above) + int(below)

    judged = 2 * len(MC_COMPARATORS)
    vo = waves.at(time, waves.differential(table, VOP, VON), pairs[judged:, 1])
    peak = float(np.max(np.abs(vo)))
    return {
        "pass": int(wrong == 0 and peak <= 5 / 8 * corner.vr),
        "decisions_wrong": wrong,
        "residue_peak_v": peak,
        "residue_fs_pos_v": vo[0],
        "residue_fs_neg_v": vo[1],
    }


def startup(folder, corner, tolerance=1e-3, ideal_within=5e-3, cm_within=0.05):
    table = waves.read_table(folder / "startup.dat", ("v(vdd)", "v(rst_n)", "v(vinp)", "v(vinn)", VOP, VON, HOLD))
    time = table["time"]
    ramp = waves.crossings(time, table["v(vdd)"], 0.9 * corner.vdd, rising=True)
    release = waves.crossings(time, table["v(rst_n)"], corner.vdd / 2, rising=True)
    if not ramp.size or not release.size:
        raise waves.WaveError("vdd never reaches 90 %, or rst_n is never released")
    pairs = holds(table, corner.vdd)
    pairs = pairs[pairs[:, 0] > release[-1]]
    vin = waves.at(time, waves.differential(table, "v(vinp)", "v(vinn)"), pairs[:, 0])
    vo = waves.at(time, waves.differential(table, VOP, VON), pairs[:, 1])
    cm = waves.at(time, (table[VOP] + table[VON]) / 2, pairs[-1:, 1])[0] if len(pairs) else 0.0

    # Every input level must take its own code, and each is judged against
    # the last residue it gave
    levels = np.unique(np.round(vin, 3))
    codes = np.unique(measure.ideal_k(levels, corner.vr))
    if len(vo) < 8 or codes.size < 2:
        raise waves.WaveError(f"{len(vo)} holds after reset over {codes.size} codes; 8 holds and 2 codes needed")
    settled = np.empty_like(vo)
    for level in levels:
        same = np.round(vin, 3) == level
        settled[same] = vo[same][-1]
    ideal = 2 * vin - measure.ideal_k(vin, corner.vr) * corner.vr
    ideal_error = float(np.max(np.abs(settled - ideal)))
    target_cm = corner.vr / 2 + corner.vrefn
    if ideal_error > ideal_within or abs(cm - target_cm) > cm_within:
        raise measure.MeasureError(f"the stage settles {ideal_error * 1e3:.1f} mV from the ideal residue "
                                   f"with its output common mode at {cm:.3f} V, so it does not work")

    off = np.nonzero(np.abs(vo - settled) > tolerance)[0]
    first = off[-1] + 1 if off.size else 0
    if len(vo) - first < 4:
        raise waves.WaveError("the residue is not settled for four holds before the end of the run")
    return {
        "valid_after_us": (pairs[first, 1] - ramp[0]) * 1e6,
        "conversions_to_valid": first + 1,
        "ideal_error_mv": ideal_error * 1e3,
        "output_cm_v": cm,
    }


def powerdown(folder, corner, tolerance=1e-3, read_after=425e-9):
    """Wake time after pd falls, and the hold that a freeze set while asleep takes."""
    columns = ("v(pd)", VOP, VON, HOLD)
    wake = waves.read_table(folder / "powerdown_wake.dat", columns)
    frozen = waves.read_table(folder / "powerdown_freeze.dat", columns)

    # Plain wake: every hold after pd falls, judged against the last one
    time = wake["time"]
    falls = waves.crossings(time, wake["v(pd)"], corner.vdd / 2, rising=False)
    if not falls.size:
        raise waves.WaveError("pd never falls in the wake run")
    pairs = holds(wake, corner.vdd)
    pairs = pairs[pairs[:, 0] > falls[0]]
    if len(pairs) < 4:
        raise waves.WaveError(f"{len(pairs)} holds after pd falls; 4 needed")
    vo = waves.at(time, waves.differential(wake, VOP, VON), pairs[:, 1])
    steady = vo[-1]
    if abs(vo[-2] - steady) > tolerance / 4:
        raise measure.MeasureError(f"the last two holds differ by {abs(vo[-2] - steady) * 1e3:.3f} mV, "
                                   "so the run ends before the residue is steady")
    off = np.nonzero(np.abs(vo - steady) > tolerance)[0]
    first = off[-1] + 1 if off.size else 0
    length = float(np.median(pairs[:, 1] - pairs[:, 0]))
    wake_us = (pairs[first, 1] - falls[0]) * 1e6

    # Wake with freeze set: the frozen hold is the first that outlasts a
    # normal hold by half, or never ends
    time = frozen["time"]
    falls = waves.crossings(time, frozen["v(pd)"], corner.vdd / 2, rising=False)
    if not falls.size:
        raise waves.WaveError("pd never falls in the freeze run")
    starts = waves.crossings(time, frozen[HOLD], corner.vdd / 2, rising=True)
    ends = waves.crossings(time, frozen[HOLD], corner.vdd / 2, rising=False)
    starts = starts[starts > falls[0]]
    lasting = np.array([(ends[ends > start][0] if np.any(ends > start) else time[-1]) - start
                        for start in starts])
    long = np.nonzero(lasting > 1.5 * length)[0]
    if not long.size:
        raise measure.MeasureError("no hold is frozen after the wake")
    # Read as a tester does, 425 ns after ph_hold rises
    frozen_start = starts[long[0]]
    if time[-1] < frozen_start + read_after:
        raise waves.WaveError("the run ends before the frozen hold is read")
    read = waves.at(time, waves.differential(frozen, VOP, VON), np.array([frozen_start + read_after]))[0]
    return {
        "wake_us": wake_us,
        "first_valid_hold": first + 1,
        "frozen_hold": int(long[0]) + 1,
        "freeze_error_mv": abs(read - steady) * 1e3,
    }


BENCHES = {"residue": residue, "settle": settle, "thd": thd, "mc": mc, "startup": startup,
           "powerdown": powerdown}


def main(arguments=None, environment=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    environment = os.environ if environment is None else environment
    if not arguments or arguments[0] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(arguments[1] if len(arguments) > 1 else environment.get("SIGNOFF_DIR", ""))
    try:
        if not str(folder) or not folder.is_dir():
            raise waves.WaveError(f"no run folder {folder}")
        figures = BENCHES[arguments[0]](folder, Corner(environment))
    except (waves.WaveError, measure.MeasureError) as error:
        print(f"error: {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
