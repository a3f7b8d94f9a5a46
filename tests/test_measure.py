# ----------------------------------------------------------------------------
# test_measure.py   Known-answer tests of the stage figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from havris import measure

VR = 1.2


def stage(vin, gain=2.0, offset=0.0):
    k = measure.ideal_k(vin, VR)
    return gain * vin - gain / 2 * k * VR + offset, k


# == Decisions ===============================================================

@pytest.mark.parametrize("do, k1, k2, k", [(1, 1, 1, 1.5), (1, 0, 1, 0.5), (0, 0, 1, -0.5), (0, 0, 0, -1.5)])
def test_k_of_table(do, k1, k2, k):
    assert measure.k_of(do, k1, k2) == k


def test_k_of_uses_k1_only_when_do_is_set():
    assert measure.k_of(1, 0, 0) == 0.5
    assert measure.k_of(0, 1, 1) == -0.5


def test_ideal_k_thresholds():
    vin = np.array([-0.61, -0.59, -0.01, 0.01, 0.59, 0.61])
    assert measure.ideal_k(vin, VR).tolist() == [-1.5, -0.5, -0.5, 0.5, 0.5, 1.5]


def test_bits_reject_midrail():
    assert measure.bits_of([0.0, 1.5], 1.5).tolist() == [False, True]
    with pytest.raises(measure.MeasureError):
        measure.bits_of([0.75], 1.5)


# == Residue gain and reconstruction =========================================

def test_gain_fit_exact():
    vin = np.linspace(-1.2, 1.2, 32)
    vo, k = stage(vin, gain=1.99)
    assert measure.gain_fit(vin, vo, k) == pytest.approx(1.99, abs=1e-9)


def test_gain_fit_ignores_segment_offsets():
    vin = np.linspace(-1.2, 1.2, 32)
    vo, k = stage(vin)
    vo = vo + 0.01 * k
    assert measure.gain_fit(vin, vo, k) == pytest.approx(2.0, abs=1e-9)


def test_gain_fit_catches_half_gain_and_sign():
    vin = np.linspace(-1.2, 1.2, 32)
    vo, k = stage(vin, gain=1.0)
    assert measure.gain_fit(vin, vo, k) == pytest.approx(1.0, abs=1e-9)
    assert measure.gain_fit(vin, -vo, k) == pytest.approx(-1.0, abs=1e-9)


def test_gain_fit_rejects_short_or_unequal():
    with pytest.raises(measure.MeasureError):
        measure.gain_fit([0.1, 0.2], [0.2, 0.4], [0.5, 0.5])
    with pytest.raises(measure.MeasureError):
        measure.gain_fit([0.1, 0.2, 0.3], [0.2, 0.4], [0.5, 0.5, 0.5])


def test_reconstruction_exact_for_ideal_stage():
    vin = np.linspace(-1.2, 1.2, 32)
    vo, k = stage(vin)
    assert measure.recon_error_lsb(vin, vo, k, VR) == pytest.approx(0.0, abs=1e-9)


def test_reconstruction_error_in_lsb():
    vin = np.linspace(-1.2, 1.2, 32)
    vo, k = stage(vin, offset=2 * 2 * measure.lsb(VR))
    assert measure.recon_error_lsb(vin, vo, k, VR) == pytest.approx(2.0, rel=1e-9)


def test_reconstruction_catches_swapped_k_sign():
    vin = np.linspace(-1.2, 1.2, 32)
    vo, k = stage(vin)
    assert measure.recon_error_lsb(vin, vo, -k, VR) > 100


def test_lsb_value():
    assert measure.lsb(1.2) == pytest.approx(2.4 / 1024)


# == Settling ================================================================

def test_settling_worst_in_both_orders():
    assert measure.settling_error_mv([0.6, -0.6], [0.6005, -0.602]) == pytest.approx(2.0)
    assert measure.settling_error_mv([-0.6, 0.6], [-0.602, 0.6005]) == pytest.approx(2.0)


def test_settling_rejects_empty():
    with pytest.raises(measure.MeasureError):
        measure.settling_error_mv([], [])


# == Spectra =================================================================

def sine(amplitude=1.2, cycles=13, count=64, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def test_thd_of_gain_error_sawtooth():
    # A stage with 0.4 % gain error, rebuilt with ideal weights
    vin = sine()
    k = measure.ideal_k(vin, VR)
    vo = (1 - 0.004) * (2 * vin - k * VR)
    assert measure.thd_dbc(measure.reconstruct(vo, k, VR), 13) == pytest.approx(-62.6, abs=0.3)


def test_thd_harmonics_two_to_five_read_lower():
    vin = sine()
    k = measure.ideal_k(vin, VR)
    vo = (1 - 0.004) * (2 * vin - k * VR)
    assert measure.thd_dbc(measure.reconstruct(vo, k, VR), 13, highest=5) == pytest.approx(-67.0, abs=0.3)


def test_thd_known_harmonic():
    count, cycles = 64, 13
    n = np.arange(count)
    signal = np.sin(2 * np.pi * cycles * n / count) + 0.01 * np.sin(2 * np.pi * 3 * cycles * n / count)
    assert measure.thd_dbc(signal, cycles) == pytest.approx(-40.0, abs=1e-6)


def test_thd_aliased_harmonic_is_counted():
    count, cycles = 64, 13
    n = np.arange(count)
    signal = np.sin(2 * np.pi * cycles * n / count) + 0.001 * np.sin(2 * np.pi * 7 * cycles * n / count)
    assert measure.thd_dbc(signal, cycles) == pytest.approx(-60.0, abs=1e-6)


def test_harmonic_bins_cover_every_bin_for_13_in_64():
    assert measure.harmonic_bins(13, 64) == [b for b in range(1, 32) if b != 13]


def test_sndr_of_known_noise():
    count, cycles = 64, 13
    n = np.arange(count)
    signal = np.sin(2 * np.pi * cycles * n / count) + 0.01 * np.sin(2 * np.pi * 5 * n / count)
    assert measure.sndr_db(signal, cycles) == pytest.approx(40.0, abs=1e-6)


def test_spectrum_rejects_incoherent_record():
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(sine(cycles=16), 16)
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc([0.0] * 4, 1)


def test_spectrum_rejects_fundamental_in_another_bin():
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(sine(cycles=29), 13)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(sine(cycles=29), 13)


def test_fundamental_amplitude():
    assert measure.fundamental_amplitude(sine(amplitude=0.6), 13) == pytest.approx(0.6)


def test_reconstruction_worst_in_both_orders():
    vin = np.array([0.1, 0.2])
    vo, k = stage(vin)
    step = measure.lsb(VR)
    # 1 LSB and -3 LSB of reconstruction error, the worst last and then first
    off = vo + np.array([2 * step, -6 * step])
    first = measure.recon_error_lsb(vin, off, k, VR)
    second = measure.recon_error_lsb(vin[::-1], off[::-1], k[::-1], VR)
    assert first == second == pytest.approx(3.0)
