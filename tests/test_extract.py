# ----------------------------------------------------------------------------
# test_extract.py   Known-answer tests of the model's parameter extraction
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from havris import extract

UNIT = 100e-15

ARRAY = """* havris_capdac, a small stand-in
.subckt havris_capdac vinp vinn sump sumn vop von vrefp vrefn vdd vss
xcs1 sump bsp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcs2 sump bsp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc11 sump b1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc12 sump b1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xch  sump bhp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcs3 sumn bsn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcs4 sumn bsn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc13 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc14 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xchn sumn bhn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xboost ct cb sky130_fd_pr__cap_mim_m3_1 w=13 l=10
xdummy vss vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Cw1 b1p sump 2e-15
Cw2 b1n sump 0.5e-15
Cw3 sump vss 10e-15
Cw4 sump sumn 1e-15
.ends havris_capdac
"""


# == Array read from the netlist =============================================

def test_capacitances_of_a_known_array(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ARRAY)
    between = extract.array(netlist, UNIT)
    p = extract.side(between, "sump", "sumn",
                     {"s": ("bsp", "bsn"), "one": ("b1p", "b1n"), "h": ("bhp", "bhn")})
    assert p["s"] == pytest.approx(2 * UNIT)
    # the coupling to the own side adds, the one to the other side subtracts
    assert p["one"] == pytest.approx(2 * UNIT + 2e-15 - 0.5e-15)
    assert p["h"] == pytest.approx(UNIT)
    # every capacitor on sump, with the one to sumn counted twice
    assert p["total"] == pytest.approx(5 * UNIT + 2e-15 + 0.5e-15 + 10e-15 + 2 * 1e-15)


def test_capacitances_average_both_sides(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ARRAY)
    mean = extract.capacitances(netlist, UNIT)
    assert mean["one"] == pytest.approx(2 * UNIT + (1.5e-15 + 0) / 2)
    assert mean["s"] == pytest.approx(2 * UNIT)


def test_array_without_the_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt havris_ota a b\n.ends\n")
    with pytest.raises(extract.ExtractError):
        extract.capacitances(netlist, UNIT)


def test_array_with_a_garbled_capacitor_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ARRAY.replace("Cw3 sump vss 10e-15", "Cw3 sump vss ten"))
    with pytest.raises(extract.ExtractError, match="Cw3"):
        extract.capacitances(netlist, UNIT)


# == Hold noise and tracking delay ===========================================

def test_hold_noise_of_a_white_density():
    frequency = np.logspace(0, 12, 4000)
    density = np.full_like(frequency, 10e-9)
    beta, gbw = 0.25, 100e6
    figures = {"noise_frequency": frequency, "noise_density": density, "gbw_hz": gbw}
    expected = math.sqrt(density[0] ** 2 / beta ** 2 * math.pi / 2 * beta * gbw)
    assert extract.hold_noise(figures, beta) == pytest.approx(expected, rel=0.01)


def test_tracking_delay_is_even_and_scaled():
    switch = {"level": np.linspace(0.15, 1.35, 13), "ron": np.linspace(100.0, 124.0, 13)}
    vin, delay = extract.tracking_delay(switch, 200e-15, 0.75, 1.2)
    assert np.allclose(delay, delay[::-1])
    # mean of the two sides' resistances at mid scale, 112 ohm into 200 fF
    assert delay[vin.size // 2] == pytest.approx(112 * 200e-15 * 1e9)


def test_tracking_delay_outside_the_sweep_fails():
    switch = {"level": np.linspace(0.3, 1.2, 10), "ron": np.full(10, 100.0)}
    with pytest.raises(extract.ExtractError):
        extract.tracking_delay(switch, 200e-15, 0.75, 1.2)


# == Temperature =============================================================

def test_temperature_reads_signoff_temp():
    assert extract.temperature({"SIGNOFF_TEMP": "-20"}) == -20.0


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_TEMP": "cold"}, {"SIGNOFF_TEMP": "-300"}])
def test_temperature_missing_or_garbled_fails(environment):
    with pytest.raises(extract.ExtractError, match="SIGNOFF_TEMP"):
        extract.temperature(environment)


# == Runs ====================================================================

def test_simulate_outside_signoff_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="SIGNOFF_HEADER"):
        extract.simulate(tmp_path, "benches/model/ota.sp", {})


def test_needed_names_a_missing_figure():
    with pytest.raises(extract.ExtractError, match="cin_ff"):
        extract.needed({"a0": 1.0}, ("a0", "cin_ff"), "ota.sp")
    with pytest.raises(extract.ExtractError, match="a0"):
        extract.needed({"a0": float("nan")}, ("a0",), "ota.sp")


def test_expand_drops_cell_files_and_inlines_levels():
    lines = extract.expand(extract.ROOT / "benches/model/core_gain.sp")
    assert not any(".include" in line and "cells/" in line for line in lines)
    assert any(line.startswith(".subckt havris_core") for line in lines)


# == OTA sweep ===============================================================

def sweep(points=41):
    target = np.linspace(-0.8, 0.8, points)
    return {"target": target, "vod": target * (1 - 3e-4), "vid": target / 3000}


def test_solved_drops_an_unsolved_point():
    transfer = sweep()
    transfer["vod"][30] = 1.1e-3
    vod, vid = extract.solved(transfer)
    assert vod.size == 40 and 1.1e-3 not in vod
    assert np.all(np.diff(vod) > 0)


def test_solved_fails_when_most_points_are_unsolved():
    transfer = sweep()
    transfer["vod"][::2] = 0.0
    with pytest.raises(extract.ExtractError, match="solved"):
        extract.solved(transfer)


def test_solved_fails_on_a_falling_transfer():
    transfer = sweep()
    transfer["vod"], transfer["target"] = transfer["vod"][::-1].copy(), transfer["target"][::-1].copy()
    with pytest.raises(extract.ExtractError, match="rise"):
        extract.solved(transfer)
