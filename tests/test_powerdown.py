# ----------------------------------------------------------------------------
# test_powerdown.py   Wake and freeze figures of the power-down bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from havris import measure, post, waves
from test_post import ENVIRONMENT, VDD, schedule, write

LEVEL = 0.45


def table(path, wrong=(), frozen=(), offset=0.0, pd_fall=20e-9):
    """An ideal stage at one level; holds in `wrong` settle 5 mV off."""
    levels = [LEVEL] * 8
    time, vin, vo, hold, code, tag = schedule(levels, frozen=frozen)
    for number in wrong:
        vo[tag == number] += 5e-3 * (hold[tag == number] > 0)
    vo = vo + offset
    pd = np.where(time < pd_fall, VDD, 0.0)
    write(path, {"time": time, "v(pd)": pd, "v(vop)": 0.75 + vo / 2, "v(von)": 0.75 - vo / 2,
                 "v(ph_hold)": hold})
    return time, hold


def hold_ends(time, hold):
    level = hold > VDD / 2
    return time[1:][level[:-1] & ~level[1:]]


def test_wake_time_and_frozen_hold(tmp_path):
    time, hold = table(tmp_path / "powerdown_wake.dat", wrong=(0, 1))
    table(tmp_path / "powerdown_freeze.dat", frozen=(3,))
    figures = post.powerdown(tmp_path, post.Corner(ENVIRONMENT))
    assert figures["first_valid_hold"] == 3
    assert figures["wake_us"] == pytest.approx((hold_ends(time, hold)[2] - 20e-9) * 1e6, abs=1e-3)
    assert figures["frozen_hold"] == 4
    assert figures["freeze_error_mv"] < 0.05


def test_frozen_residue_off_the_steady_one(tmp_path):
    table(tmp_path / "powerdown_wake.dat")
    table(tmp_path / "powerdown_freeze.dat", frozen=(1,), offset=2e-3)
    figures = post.powerdown(tmp_path, post.Corner(ENVIRONMENT))
    assert figures["first_valid_hold"] == 1
    assert figures["frozen_hold"] == 2
    assert figures["freeze_error_mv"] == pytest.approx(2.0, abs=0.05)


def test_late_error_moves_the_wake(tmp_path):
    table(tmp_path / "powerdown_wake.dat", wrong=(4,))
    table(tmp_path / "powerdown_freeze.dat", frozen=(3,))
    assert post.powerdown(tmp_path, post.Corner(ENVIRONMENT))["first_valid_hold"] == 6


def test_no_frozen_hold_fails(tmp_path):
    table(tmp_path / "powerdown_wake.dat")
    table(tmp_path / "powerdown_freeze.dat")
    with pytest.raises(measure.MeasureError):
        post.powerdown(tmp_path, post.Corner(ENVIRONMENT))


def test_unsteady_end_fails(tmp_path):
    table(tmp_path / "powerdown_wake.dat", wrong=(7,))
    table(tmp_path / "powerdown_freeze.dat", frozen=(3,))
    with pytest.raises(measure.MeasureError):
        post.powerdown(tmp_path, post.Corner(ENVIRONMENT))


def test_missing_run_fails(tmp_path):
    table(tmp_path / "powerdown_wake.dat")
    with pytest.raises(waves.WaveError):
        post.powerdown(tmp_path, post.Corner(ENVIRONMENT))
    assert post.main(["powerdown", str(tmp_path)], ENVIRONMENT) == 1


def test_pd_that_never_falls_fails(tmp_path):
    table(tmp_path / "powerdown_wake.dat", pd_fall=1.0)
    table(tmp_path / "powerdown_freeze.dat", frozen=(3,))
    with pytest.raises(waves.WaveError):
        post.powerdown(tmp_path, post.Corner(ENVIRONMENT))
