# ----------------------------------------------------------------------------
# measure.py   Residue, reconstruction, settling and spectral figures
# ----------------------------------------------------------------------------
"""Figures of the stage from sampled residues and decisions."""

import numpy as np

BITS = 10


class MeasureError(Exception):
    """Data that cannot give the figure asked for."""


# == Decisions ===============================================================

def k_of(do, k1, k2):
    """Reference multiple K of each conversion from the three decisions."""
    do, k1, k2 = (np.asarray(bit, dtype=bool) for bit in (do, k1, k2))
    s2 = np.where(do, k1, k2)
    return np.where(do, 1.0, -1.0) + np.where(s2, 0.5, -0.5)


def bits_of(levels, vdd):
    """Logic levels to booleans; a level between 30 % and 70 % of vdd is an error."""
    levels = np.asarray(levels, dtype=float)
    unsure = (levels > 0.3 * vdd) & (levels < 0.7 * vdd)
    if np.any(unsure):
        raise MeasureError(f"{int(unsure.sum())} decision levels lie between 30 % and 70 % of vdd")
    return levels > 0.5 * vdd


def ideal_k(vin, vr):
    """K that an ideal stage picks: thresholds at 0 and +-VR/2."""
    vin = np.asarray(vin, dtype=float)
    return np.select([vin > vr / 2, vin > 0, vin > -vr / 2], [1.5, 0.5, -0.5], -1.5)


# == Residue =================================================================

def reconstruct(vo, k, vr):
    """Input rebuilt from residue and decision with ideal weights."""
    return (np.asarray(vo, dtype=float) + np.asarray(k, dtype=float) * vr) / 2


def gain_fit(vin, vo, k):
    """Least-squares slope of VO against VIN, one offset for each segment K."""
    vin, vo, k = (np.asarray(x, dtype=float) for x in (vin, vo, k))
    if not (vin.shape == vo.shape == k.shape) or vin.size < 3:
        raise MeasureError("gain fit needs three or more points of equal length")
    segments = sorted(set(k.tolist()))
    columns = [vin] + [(k == segment).astype(float) for segment in segments]
    design = np.column_stack(columns)
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasureError("gain fit is singular: a segment needs two distinct inputs")
    solution, *_ = np.linalg.lstsq(design, vo, rcond=None)
    return float(solution[0])


def segment_fits(vin, vo, k):
    """Slope and residual of VO against each row of vin, one offset for each segment K.

    vin holds one row of inputs for each candidate (for example VIN read at
    several instants); vo and k are shared. Returns (slopes, sums of squared
    residuals), one of each a row: the fit of gain_fit, done for every row at
    once by taking each segment's mean out of VIN and VO.
    """
    vin = np.atleast_2d(np.asarray(vin, dtype=float))
    vo, k = np.asarray(vo, dtype=float), np.asarray(k, dtype=float)
    if vin.shape[1:] != vo.shape or vo.shape != k.shape or vo.size < 3:
        raise MeasureError("segment fits need three or more points of equal length")
    vin_c, vo_c = vin.copy(), vo.copy()
    for segment in set(k.tolist()):
        inside = k == segment
        vin_c[:, inside] -= vin[:, inside].mean(axis=1, keepdims=True)
        vo_c[inside] -= vo[inside].mean()
    spread = np.sum(vin_c ** 2, axis=1)
    if np.any(spread <= 1e-12 * vo.size):
        raise MeasureError("segment fit is singular: the inputs do not vary within their segments")
    cross = vin_c @ vo_c
    slopes = cross / spread
    residuals = np.maximum(np.sum(vo_c ** 2) - slopes * cross, 0.0)
    return slopes, residuals


def lsb(vr, bits=BITS):
    """LSB of the converter: full scale 2 VR differential."""
    return 2 * vr / 2 ** bits


def recon_error_lsb(vin, vo, k, vr, bits=BITS):
    """Worst absolute reconstruction error over the points, in LSB."""
    error = reconstruct(vo, k, vr) - np.asarray(vin, dtype=float)
    return float(np.max(np.abs(error)) / lsb(vr, bits))


def settling_error_mv(at_end, settled):
    """Worst absolute difference between end-of-hold and settled residues, in mV."""
    at_end, settled = np.asarray(at_end, dtype=float), np.asarray(settled, dtype=float)
    if at_end.size == 0 or at_end.shape != settled.shape:
        raise MeasureError("settling needs pairs of residues")
    return float(np.max(np.abs(at_end - settled)) * 1e3)


# == Spectra =================================================================

def _spectrum(samples, cycles):
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 8:
        raise MeasureError("a spectrum needs eight or more samples")
    if not 0 < cycles < count / 2 or np.gcd(int(cycles), count) != 1:
        raise MeasureError(f"{cycles} cycles in {count} samples is not a coherent prime record")
    power = np.abs(np.fft.rfft(samples)) ** 2
    # A record of another frequency would read its own fundamental as a harmonic
    largest = int(np.argmax(power[1:])) + 1
    if largest != cycles:
        raise MeasureError(f"the largest component is in bin {largest}, not in the fundamental's bin {cycles}")
    return power, count


def harmonic_bins(cycles, count, highest=31):
    """Bins of harmonics 2..highest after aliasing, less DC and the fundamental."""
    bins = set()
    for harmonic in range(2, highest + 1):
        place = (harmonic * cycles) % count
        place = min(place, count - place)
        if place not in (0, cycles):
            bins.add(place)
    return sorted(bins)


def thd_dbc(samples, cycles, highest=31):
    """THD over harmonics 2..highest after aliasing, in dBc."""
    power, count = _spectrum(samples, cycles)
    harmonics = sum(power[place] for place in harmonic_bins(cycles, count, highest))
    if power[cycles] <= 0:
        raise MeasureError("no fundamental")
    return float(10 * np.log10(harmonics / power[cycles]))


def sndr_db(samples, cycles):
    """Signal to noise and distortion: every bin but DC and the fundamental."""
    power, count = _spectrum(samples, cycles)
    rest = power[1:].sum() - power[cycles]
    if power[cycles] <= 0 or rest <= 0:
        raise MeasureError("no fundamental, or a record with nothing but it")
    return float(10 * np.log10(power[cycles] / rest))


def fundamental_amplitude(samples, cycles):
    power, count = _spectrum(samples, cycles)
    return float(2 * np.sqrt(power[cycles]) / count)
