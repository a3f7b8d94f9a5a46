# ----------------------------------------------------------------------------
# test_post.py   Bench post-processing on synthetic waveform tables
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from havris import measure, post, waves

CASES = Path(__file__).parent / "cases"
VDD, VR, VICM = 1.5, 1.2, 0.75
TCONV = 100e-9
ENVIRONMENT = {"SIGNOFF_VDD": str(VDD), "SIGNOFF_VREFP": "1.35", "SIGNOFF_VREFN": "0.15"}


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def schedule(levels, step=0.5e-9, gain=2.0, hold_scale=None, frozen=()):
    """Waveforms of an ideal stage: one conversion a TCONV, hold in its second half."""
    hold_scale = hold_scale or {}
    time, edges, index = [], [], 0.0
    start = 0.0
    spans = []
    for number, level in enumerate(levels):
        length = TCONV / 2 * (20 if number in frozen else 1)
        spans.append((start + TCONV / 2, start + TCONV / 2 + length, level))
        start += TCONV / 2 + length
    time = np.arange(0, start + TCONV / 2, step)
    vin = np.zeros_like(time)
    hold = np.zeros_like(time)
    vo = np.zeros_like(time)
    code = np.zeros((3, time.size))
    tag = np.zeros_like(time)
    for number, (begin, end, level) in enumerate(spans):
        k = measure.ideal_k(level, VR)
        during = (time >= begin) & (time < end)
        before = (time >= begin - TCONV / 2) & (time < end)
        # The internal hold outlasts ph_hold by 3 ns; decisions last until the next compare
        inner = (time >= begin) & (time < end + 3e-9)
        decided = (time >= begin - TCONV / 4) & (time < end + TCONV / 4)
        vin[before] = level
        hold[during] = VDD
        # First-order settling toward the ideal residue from zero
        target = gain * level - gain / 2 * k * VR
        vo[inner] = target * (1 - np.exp(-(time[inner] - begin) / 3e-9))
        do, k1, k2 = level > 0, level > VR / 2, level > -VR / 2
        code[:, decided] = np.array([[k1], [do], [k2]]) * VDD
        tag[before] = number
    return time, vin, vo, hold, code, tag


def residue_table(folder, gain=2.0, swap_dout=False):
    stair = list(np.linspace(-VR, VR, 16))
    points = [-0.61, -0.59, -0.01, 0.01, 0.59, 0.61, -0.3, 0.3]
    memory = [VR, 0.3, -VR, 0.3]
    levels = [0.3] * 3 + stair + points + memory
    tags = [0] * 3 + [1] * 16 + [2] * 6 + [3] * 2 + [4, 5, 4, 6]
    time, vin, vo, hold, code, number = schedule(levels, gain=gain)
    tag = np.array(tags, dtype=float)[number.astype(int)]
    if swap_dout:
        code = code[::-1]
    write(folder / "residue.dat", {"time": time, "v(vinp)": VICM + vin / 2, "v(vinn)": VICM - vin / 2,
                                   "v(vop)": VICM + vo / 2, "v(von)": VICM - vo / 2, "v(ph_hold)": hold,
                                   "v(dout2)": code[0], "v(dout1)": code[1], "v(dout0)": code[2], "v(tag)": tag})


# == residue =================================================================

def test_residue_ideal_stage(tmp_path):
    residue_table(tmp_path)
    figures = post.residue(tmp_path, post.Corner(ENVIRONMENT))
    assert figures["gain"] == pytest.approx(2.0, abs=1e-4)
    assert figures["recon_error_lsb"] < 0.05
    assert figures["memory_mv"] < 0.01
    assert figures["decision_errors"] == 0


def test_residue_low_gain_is_seen(tmp_path):
    residue_table(tmp_path, gain=1.98)
    figures = post.residue(tmp_path, post.Corner(ENVIRONMENT))
    assert figures["gain"] == pytest.approx(1.98, abs=1e-4)
    # 1 % gain error on a residue of up to VR/4 from the segment centre
    assert figures["recon_error_lsb"] == pytest.approx(0.01 * 0.3 / measure.lsb(VR), rel=0.01)


def test_residue_swapped_outputs_are_seen(tmp_path):
    residue_table(tmp_path, swap_dout=True)
    figures = post.residue(tmp_path, post.Corner(ENVIRONMENT))
    assert figures["recon_error_lsb"] > 50


def test_residue_missing_file_fails(tmp_path):
    assert post.main(["residue", str(tmp_path)], ENVIRONMENT) == 1


@pytest.mark.parametrize("case", ["garbled.dat", "truncated.dat"])
def test_residue_garbled_file_fails(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "residue.dat")
    assert post.main(["residue", str(tmp_path)], ENVIRONMENT) == 1


def test_missing_corner_value_fails(tmp_path):
    residue_table(tmp_path)
    assert post.main(["residue", str(tmp_path)], {"SIGNOFF_VDD": "1.5"}) == 1


def test_main_prints_figures(tmp_path, capsys):
    residue_table(tmp_path)
    assert post.main(["residue", str(tmp_path)], ENVIRONMENT) == 0
    assert "recon_error_lsb = " in capsys.readouterr().out


# == settle ==================================================================

def settle_table(folder, tau):
    levels = [0.3, 0.3, VR, -VR]
    time, vin, vo, hold, code, number = schedule(levels, frozen=(2, 3))
    # Slower settling: redo the residue with the given time constant
    for span in (2, 3):
        begin = time[(number == span) & (hold > 0)][0]
        during = (number == span) & (time >= begin)
        target = 2 * levels[span] - measure.ideal_k(levels[span], VR) * VR
        vo[during] = target * (1 - np.exp(-(time[during] - begin) / tau))
    write(folder / "settle.dat", {"time": time, "v(vop)": VICM + vo / 2, "v(von)": VICM - vo / 2, "v(ph_hold)": hold})


def test_settle_fast_and_slow(tmp_path):
    settle_table(tmp_path, 3e-9)
    fast = post.settle(tmp_path, post.Corner(ENVIRONMENT))
    assert fast["error_mv"] < 0.01
    settle_table(tmp_path, 12e-9)
    slow = post.settle(tmp_path, post.Corner(ENVIRONMENT))
    # 0.6 V step read 49.75 ns into the hold (the pin crossing lies half a step early)
    assert slow["error_mv"] == pytest.approx(600 * np.exp(-49.75 / 12), rel=0.005)


def test_settle_needs_frozen_holds(tmp_path):
    residue_table(tmp_path)
    (tmp_path / "residue.dat").rename(tmp_path / "settle.dat")
    with pytest.raises(waves.WaveError):
        post.settle(tmp_path, post.Corner(ENVIRONMENT))


# == thd =====================================================================

# The synthetic stage's ph_seb crosses vdd / 2 10 ns before each hold, on a
# 1 ns ramp, and the stage samples its continuous sine input `delay` ahead of
# that crossing, as the top-plate reset and the tracking lag do at ss_cold.
SEB_CROSSING = TCONV / 2 - 10e-9
THD_STEP = 0.25e-9


def thd_table(folder, gain, cycles=13, delay=0.97e-9, held=False):
    count = 72
    frequency = cycles / 64 / TCONV
    # A phase of 0.373 at the samples: there a 0.97 ns error in the instant
    # moves the fit's gain by 0.0055, as at ss_cold (at 0.3 by only 0.0005, as
    # the share of rising and falling slopes in each segment varies with it)
    sampled_at = np.arange(count) * TCONV + SEB_CROSSING - delay
    phase = 0.373 - 2 * np.pi * frequency * (SEB_CROSSING - delay)
    levels = VR * np.sin(2 * np.pi * frequency * sampled_at + phase)
    time, vin, vo, hold, code, number = schedule(list(levels), step=THD_STEP, gain=gain)
    if not held:
        vin = VR * np.sin(2 * np.pi * frequency * time + phase)
    ramp = ((time % TCONV) - SEB_CROSSING) / 1e-9 + 0.5
    phase_seb = VDD * np.clip(ramp, 0.0, 1.0)
    write(folder / "thd.dat", {"time": time, "v(vinp)": VICM + vin / 2, "v(vinn)": VICM - vin / 2,
                               "v(xdut.ph_seb)": phase_seb, "v(vop)": VICM + vo / 2, "v(von)": VICM - vo / 2,
                               "v(ph_hold)": hold, "v(dout2)": code[0], "v(dout1)": code[1], "v(dout0)": code[2]})


def test_thd_of_gain_error(tmp_path):
    thd_table(tmp_path, gain=2 * (1 - 0.004))
    figures = post.thd(tmp_path, post.Corner(ENVIRONMENT))
    assert figures["thd_dbc"] == pytest.approx(-62.6, abs=0.3)
    assert figures["gain"] == pytest.approx(2 * (1 - 0.004), abs=1e-4)


def test_thd_of_ideal_stage_is_low(tmp_path):
    thd_table(tmp_path, gain=2 * (1 - 1e-6))
    assert post.thd(tmp_path, post.Corner(ENVIRONMENT))["thd_dbc"] < -100


@pytest.mark.parametrize("delay", [0.97e-9, 0.4e-9, 2.5e-9])
def test_thd_finds_the_sampling_instant(tmp_path, delay):
    # The gain is exact and the instant within 2 ps, whatever the delay, so a
    # constant in place of the search fails at 0.4 and 2.5 ns
    gain = 2 * (1 - 0.0015)
    thd_table(tmp_path, gain=gain, delay=delay)
    figures = post.thd(tmp_path, post.Corner(ENVIRONMENT))
    assert figures["sampling_delay_ns"] == pytest.approx(delay * 1e9, abs=0.002)
    assert figures["gain"] == pytest.approx(gain, abs=1e-5)


def test_thd_gain_at_a_wrong_instant_differs(tmp_path):
    # Read at the ph_seb crossing, 0.97 ns late, or 0.1 ns late, the same
    # stage gives another gain, outside the 1e-5 of the test above
    gain = 2 * (1 - 0.0015)
    thd_table(tmp_path, gain=gain, delay=0.97e-9)
    table = waves.read_table(tmp_path / "thd.dat")
    pairs = post.holds(table, VDD)[-64:]
    _, vo, k = post.conversions(table, post.Corner(ENVIRONMENT), pairs)
    rises = waves.crossings(table["time"], table["v(xdut.ph_seb)"], VDD / 2, rising=True)
    crossings = np.array([rises[rises < start][-1] for start in pairs[:, 0]])
    vin_wave = waves.differential(table, "v(vinp)", "v(vinn)")
    gains, _ = post.fit_at_delay(table["time"], vin_wave, crossings, vo, k, [0.0, 0.87e-9, 0.97e-9])
    assert gains[2] == pytest.approx(gain, abs=1e-5)
    assert abs(gains[0] - gain) > 3e-3
    assert abs(gains[1] - gain) > 3e-5


def test_thd_instant_beyond_the_search_fails(tmp_path):
    # 5 ns before the crossing lies outside the 4 ns searched
    thd_table(tmp_path, gain=1.997, delay=5e-9)
    with pytest.raises(waves.WaveError, match="bound of its search"):
        post.thd(tmp_path, post.Corner(ENVIRONMENT))
    assert post.main(["thd", str(tmp_path)], ENVIRONMENT) == 1


def test_thd_of_a_held_input_fails(tmp_path):
    # An input that does not move about the crossing tells no instant
    thd_table(tmp_path, gain=1.997, held=True)
    with pytest.raises(waves.WaveError, match="barely changes"):
        post.thd(tmp_path, post.Corner(ENVIRONMENT))


def test_thd_of_another_frequency_fails(tmp_path):
    # 29 cycles in the record where 13 are expected
    thd_table(tmp_path, gain=2.0, cycles=29)
    with pytest.raises(measure.MeasureError):
        post.thd(tmp_path, post.Corner(ENVIRONMENT))
    assert post.main(["thd", str(tmp_path)], ENVIRONMENT) == 1


# == mc ======================================================================

def mc_table(folder, gain=2.0, flip=None, levels=None):
    levels = post.mc_plan(VR) if levels is None else levels
    time, vin, vo, hold, code, number = schedule(list(levels), gain=gain)
    if flip is not None:
        # One comparator decides the other way in one conversion
        column, conversion = flip
        inside = np.nonzero(number == conversion)[0]
        last = inside[np.nonzero(np.diff(inside) > 1)[0][0]] if np.any(np.diff(inside) > 1) else inside[-1]
        span = slice(inside[0] + 20, last + 20)
        code[column, span] = VDD - code[column, span]
    write(folder / "mc.dat", {"time": time, "v(vinp)": VICM + vin / 2, "v(vinn)": VICM - vin / 2,
                              "v(vop)": VICM + vo / 2, "v(von)": VICM - vo / 2, "v(ph_hold)": hold,
                              "v(dout2)": code[0], "v(dout1)": code[1], "v(dout0)": code[2]})


def test_mc_ideal_stage_passes(tmp_path):
    mc_table(tmp_path)
    figures = post.mc(tmp_path, post.Corner(ENVIRONMENT))
    assert figures["pass"] == 1 and figures["decisions_wrong"] == 0
    assert figures["residue_fs_pos_v"] == pytest.approx(VR / 2, abs=1e-3)
    assert figures["residue_fs_neg_v"] == pytest.approx(-VR / 2, abs=1e-3)


@pytest.mark.parametrize("column, conversion", [(1, 0), (1, 1), (0, 2), (0, 3), (2, 4), (2, 5)])
def test_mc_wrong_decision_fails(tmp_path, column, conversion):
    mc_table(tmp_path, flip=(column, conversion))
    figures = post.mc(tmp_path, post.Corner(ENVIRONMENT))
    assert figures["pass"] == 0 and figures["decisions_wrong"] == 1


def test_mc_decision_of_another_comparator_is_not_judged(tmp_path):
    # K2 is not the comparator that decides 30 mV about zero
    mc_table(tmp_path, flip=(2, 0))
    assert post.mc(tmp_path, post.Corner(ENVIRONMENT))["pass"] == 1


def test_mc_residue_out_of_range_fails(tmp_path):
    # 1.3 times the gain puts the full-scale residue at 0.78 V, over 5/8 VR
    mc_table(tmp_path, gain=2.6)
    figures = post.mc(tmp_path, post.Corner(ENVIRONMENT))
    assert figures["decisions_wrong"] == 0
    assert figures["residue_peak_v"] == pytest.approx(0.78, abs=1e-3)
    assert figures["pass"] == 0


def test_mc_other_plan_fails(tmp_path):
    mc_table(tmp_path, levels=post.mc_plan(VR)[::-1])
    with pytest.raises(waves.WaveError):
        post.mc(tmp_path, post.Corner(ENVIRONMENT))


def test_mc_missing_holds_fail(tmp_path):
    mc_table(tmp_path, levels=post.mc_plan(VR)[:-1])
    with pytest.raises(waves.WaveError):
        post.mc(tmp_path, post.Corner(ENVIRONMENT))


# == startup =================================================================

def startup_table(folder, wrong=12, offset=0.05, railed=False):
    levels = [VR if number % 2 else -VR for number in range(30)]
    time, vin, vo, hold, code, number = schedule(levels)
    vdd = np.clip(time / 1e-6, 0, 1) * VDD
    rst_n = np.where(time > 1.0e-6, VDD, 0.0)
    hold = np.where(time > 1.0e-6, hold, 0.0)
    # Residues off for the first conversions
    vo = np.where(time < wrong * TCONV + TCONV / 2, vo + offset, vo)
    if railed:
        vo = np.full_like(vo, 0.3)
    write(folder / "startup.dat", {"time": time, "v(vdd)": vdd, "v(rst_n)": rst_n,
                                   "v(vinp)": VICM + vin / 2, "v(vinn)": VICM - vin / 2,
                                   "v(vop)": VICM + vo / 2, "v(von)": VICM - vo / 2, "v(ph_hold)": hold})


def test_startup_time(tmp_path):
    startup_table(tmp_path)
    figures = post.startup(tmp_path, post.Corner(ENVIRONMENT))
    # Conversion 12 is the first right one, its hold ends at 1.3 us; 90 % at 0.9 us.
    # Holds after the reset at 1 us start with conversion 10.
    assert figures["valid_after_us"] == pytest.approx(1.3 - 0.9, abs=0.002)
    assert figures["conversions_to_valid"] == 3
    assert figures["output_cm_v"] == pytest.approx(VICM)


def test_startup_small_error_is_still_late(tmp_path):
    # 2 mV off is outside the 1 mV window
    startup_table(tmp_path, offset=2e-3)
    assert post.startup(tmp_path, post.Corner(ENVIRONMENT))["conversions_to_valid"] == 3


def test_startup_railed_stage_fails(tmp_path):
    # A constant output would read as settled from its first hold
    startup_table(tmp_path, railed=True)
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path, post.Corner(ENVIRONMENT))
    assert post.main(["startup", str(tmp_path)], ENVIRONMENT) == 1


def test_startup_never_settled_fails(tmp_path):
    startup_table(tmp_path, wrong=28)
    with pytest.raises(waves.WaveError):
        post.startup(tmp_path, post.Corner(ENVIRONMENT))
