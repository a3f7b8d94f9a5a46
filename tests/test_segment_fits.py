# ----------------------------------------------------------------------------
# test_segment_fits.py   The THD post's many-row segment fit against gain_fit
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from havris import measure

VR = 1.2


def test_segment_fits_agree_with_gain_fit():
    generator = np.random.default_rng(3)
    vin = np.sin(np.linspace(0, 6, 40)) * VR
    k = measure.ideal_k(vin, VR)
    vo = 1.99 * vin - k * VR + generator.normal(0, 1e-3, vin.size)
    rows = np.vstack([vin, vin + 0.01 * np.cos(np.linspace(0, 6, 40)), 0.5 * vin])
    slopes, residuals = measure.segment_fits(rows, vo, k)
    for row, slope, residual in zip(rows, slopes, residuals):
        assert slope == pytest.approx(measure.gain_fit(row, vo, k), abs=1e-12)
        design = np.column_stack([row] + [(k == segment).astype(float) for segment in sorted(set(k))])
        _, total, *_ = np.linalg.lstsq(design, vo, rcond=None)
        assert residual == pytest.approx(total[0], rel=1e-9)


def test_segment_fits_of_a_held_input_fail():
    k = np.array([0.5, 0.5, -0.5, -0.5])
    with pytest.raises(measure.MeasureError, match="singular"):
        measure.segment_fits(np.array([0.1, 0.1, -0.2, -0.2]), np.array([0.0, 0.1, 0.2, 0.3]), k)
