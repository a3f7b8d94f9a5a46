# ----------------------------------------------------------------------------
# test_model.py   Known-answer tests of the pipeline model
# ----------------------------------------------------------------------------

import dataclasses
import json
import math
import sys
import types

import numpy as np
import pytest

import havris
from havris import measure, model

VR = 1.2
LSB = measure.lsb(VR)
IDEAL_SNDR = 6.02 * 10 + 1.76


def stage(**changes):
    return dataclasses.replace(model.ideal_stage(VR), **changes)


def linear_ota(gain, span=0.8):
    output = np.linspace(-span, span, 9)
    return {"ota_output": tuple(output), "ota_input": tuple(output / gain)}


def typical():
    return stage(corner="tt", charge_gain=1.999, **linear_ota(3000), tau_ns=3.0, slew_v_per_ns=0.2,
                 thresholds=(-0.6 + 0.004, -0.003, 0.6 + 0.002), switch_delay_ns=(0.05, 0.04),
                 sample_noise_v=144e-6, hold_noise_v=150e-6)


def grid(per_code=8):
    """Inputs across +-VR, none closer than LSB / 16 to a code edge."""
    return -VR + (np.arange(model.CODES * per_code) + 0.5) / per_code * LSB


def ideal_codes(vin):
    return np.clip(np.floor((vin + VR) / LSB), 0, model.CODES - 1).astype(int)


def db(value):
    return 10 * np.log10(value)


# == Parameters ==============================================================

def test_json_round_trip():
    original = typical()
    assert model.Stage.from_json(original.to_json()) == original


def test_from_json_rejects_missing_and_unknown_fields():
    data = json.loads(typical().to_json())
    del data["beta"]
    with pytest.raises(measure.MeasureError, match="beta"):
        model.Stage.from_json(json.dumps(data))
    data = json.loads(typical().to_json())
    data["gain"] = 2.0
    with pytest.raises(measure.MeasureError, match="gain"):
        model.Stage.from_json(json.dumps(data))


@pytest.mark.parametrize("text", ["", "{", "not json", "[1, 2]", typical().to_json()[:-20]])
def test_from_json_rejects_garbled(text):
    with pytest.raises(measure.MeasureError):
        model.Stage.from_json(text)


@pytest.mark.parametrize("name, value", [("vr", "1.2"), ("vr", True), ("corner", 3), ("thresholds", "0.6"),
                                         ("ota_input", [0.0, "x", 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]),
                                         ("hold_ns", None)])
def test_from_json_rejects_wrong_type(name, value):
    data = json.loads(typical().to_json())
    data[name] = value
    with pytest.raises(ValueError):
        model.Stage.from_json(json.dumps(data))


@pytest.mark.parametrize("literal", ["NaN", "Infinity", "-Infinity"])
def test_from_json_rejects_nan(literal):
    text = typical().to_json().replace('"tau_ns": 3.0', f'"tau_ns": {literal}')
    assert literal in text
    with pytest.raises(ValueError):
        model.Stage.from_json(text)
    table = typical().to_json().replace('"switch_delay_ns": [\n    0.05', f'"switch_delay_ns": [\n    {literal}')
    assert literal in table
    with pytest.raises(ValueError):
        model.Stage.from_json(table)


def test_rejects_mismatched_tables():
    with pytest.raises(ValueError, match="entries"):
        stage(ota_input=(0.0,) * 4)
    with pytest.raises(ValueError, match="entries"):
        stage(switch_delay_ns=(0.1, 0.1, 0.1))


def test_rejects_swapped_table_order_and_sign():
    ota = linear_ota(1000)
    with pytest.raises(ValueError, match="ota_output"):
        stage(ota_output=ota["ota_output"][::-1], ota_input=ota["ota_input"][::-1])
    with pytest.raises(ValueError, match="ota_input"):
        stage(ota_output=ota["ota_output"], ota_input=tuple(-np.array(ota["ota_input"])))
    with pytest.raises(ValueError, match="switch_input"):
        stage(switch_input=(VR, -VR))


def test_rejects_unordered_thresholds():
    with pytest.raises(ValueError, match="thresholds"):
        stage(thresholds=(0.0, -0.6, 0.6))
    with pytest.raises(ValueError, match="three"):
        stage(thresholds=(-0.6, 0.6))


def test_rejects_ota_table_short_of_the_residue_range():
    with pytest.raises(ValueError, match="OTA table"):
        stage(**linear_ota(1000, span=0.7))
    stage(**linear_ota(1000, span=0.75))


@pytest.mark.parametrize("name, value", [("vr", 0.0), ("beta", 1.5), ("beta", -0.3), ("slew_v_per_ns", 0.0),
                                         ("tau_ns", -1.0), ("hold_noise_v", -1e-6), ("hold_ns", 0.0)])
def test_rejects_values_out_of_range(name, value):
    with pytest.raises(ValueError):
        stage(**{name: value})


# == Decisions and static residue ============================================

def test_ideal_stage_is_the_ideal_quantiser():
    vin = grid()
    conversion = model.convert(model.ideal_stage(VR), vin)
    assert np.array_equal(conversion.k, measure.ideal_k(vin, VR))
    assert np.array_equal(model.codes_of(model.ideal_stage(VR), conversion.k, conversion.vo), ideal_codes(vin))


def test_codes_clip_at_both_ends():
    ideal = model.ideal_stage(VR)
    conversion = model.convert(ideal, [-1.3, -VR + 1e-6, VR - 1e-6, 1.3])
    assert model.codes_of(ideal, conversion.k, conversion.vo).tolist() == [0, 0, 1023, 1023]


def test_switch_signs_follow_the_charge_plan():
    s1, s2 = model.switch_signs([1.5, 0.5, -0.5, -1.5])
    assert s1.tolist() == [1, 1, -1, -1]
    assert s2.tolist() == [1, -1, 1, -1]


def test_shifted_thresholds_decide_on_both_sides():
    shifted = stage(thresholds=(-0.6 + 0.03, 0.02, 0.6 - 0.025))
    vin = np.array([-0.571, -0.569, 0.019, 0.021, 0.574, 0.576])
    assert model.decide(shifted, vin).tolist() == [-1.5, -0.5, -0.5, 0.5, 0.5, 1.5]
    assert model.convert(shifted, vin).k.tolist() == [-1.5, -0.5, -0.5, 0.5, 0.5, 1.5]


def test_redundancy_corrects_threshold_offsets():
    shifted = stage(thresholds=(-0.6 - 0.08, 0.05, 0.6 + 0.08))
    vin = grid()
    conversion = model.convert(shifted, vin)
    assert np.max(np.abs(conversion.vo)) > 0.6 + 0.1
    assert np.array_equal(model.codes_of(shifted, conversion.k, conversion.vo), ideal_codes(vin))


@pytest.mark.parametrize("gain", [300.0, 3000.0])
def test_finite_gain_at_dc(gain):
    finite = stage(**linear_ota(gain))
    vin = np.linspace(-1.19, 1.19, 41)
    fit = model.residue_gain(finite, vin)
    assert fit.gain == pytest.approx(2 / (1 + 1 / (gain * 0.36)), rel=1e-12)
    assert np.array_equal(fit.k, measure.ideal_k(vin, VR))


def test_residue_gain_reads_charge_gain():
    fit = model.residue_gain(stage(charge_gain=1.99), np.linspace(-1.19, 1.19, 41))
    assert fit.gain == pytest.approx(1.99, abs=1e-12)


def test_swing_dependent_gain_solves_the_hold_equation():
    output = np.linspace(-0.8, 0.8, 33)
    gain = 2000 - 1800 * (output / 0.8) ** 2
    needed = np.concatenate([[0.0], np.cumsum(np.diff(output) / ((gain[1:] + gain[:-1]) / 2))])
    compressed = stage(ota_output=tuple(output), ota_input=tuple(needed - np.interp(0.0, output, needed)),
                       charge_gain=2.002)
    vin = np.linspace(-1.0, 1.0, 101)
    k = model.decide(compressed, vin)
    vo = model.static_residue(compressed, vin, k)
    left = vo + model.ota_input_at(compressed, vo) / compressed.beta
    assert left == pytest.approx(2.002 * vin - 1.002 * k * VR, abs=1e-12)

    near = model.residue_gain(compressed, np.linspace(0.25, 0.35, 11)).gain
    wide = model.residue_gain(compressed, np.linspace(-1.19, 1.19, 41)).gain
    assert near > wide


def test_table_extends_linearly_beyond_its_ends():
    finite = stage(**linear_ota(500, span=0.75))
    assert model.ota_input_at(finite, [-1.0, 1.0]) == pytest.approx([-1.0 / 500, 1.0 / 500], rel=1e-12)
    vo = model.static_residue(finite, [1.2], [0.5])
    assert vo == pytest.approx([1.8 / (1 + 1 / (500 * 0.36))], rel=1e-12)


# == Settling ================================================================

@pytest.mark.parametrize("final", [0.3, -0.3])
def test_single_pole_settling(final):
    slow = stage(tau_ns=5.0, slew_v_per_ns=1e6, hold_ns=20.0)
    vo, error = model.settle(slow, np.array([final]))
    assert error[0] == pytest.approx(-final * math.exp(-4), rel=1e-6)
    assert vo[0] == pytest.approx(final * (1 - math.exp(-4)), rel=1e-6)


@pytest.mark.parametrize("final", [0.6, -0.6])
def test_slew_then_single_pole(final):
    # 0.5 V of slewing at 0.05 V/ns takes 10 ns; the last 0.1 V (slew x tau) then decays for 2 tau
    limited = stage(tau_ns=2.0, slew_v_per_ns=0.05, hold_ns=14.0)
    vo, error = model.settle(limited, np.array([final]))
    assert error[0] == pytest.approx(-np.sign(final) * 0.1 * math.exp(-2), rel=1e-9)
    assert abs(vo[0]) < abs(final)


def test_slewing_to_the_end_of_hold():
    limited = stage(tau_ns=2.0, slew_v_per_ns=0.05, hold_ns=6.0)
    vo, error = model.settle(limited, np.array([0.6, -0.6, 0.05]))
    assert vo[:2] == pytest.approx([0.3, -0.3], rel=1e-12)
    assert error[:2] == pytest.approx([-0.3, 0.3], rel=1e-12)
    assert error[2] == pytest.approx(-0.05 * math.exp(-3), rel=1e-9)


def test_settling_error_lsb_takes_the_worst_in_both_orders():
    errors = [3 * LSB, 0.5 * LSB, -1 * LSB]
    assert model.settling_error_lsb(errors, VR) == pytest.approx(1.5)
    assert model.settling_error_lsb(errors[::-1], VR) == pytest.approx(1.5)
    assert model.settling_error_lsb([LSB, -4 * LSB], VR) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        model.settling_error_lsb([], VR)
    with pytest.raises(measure.MeasureError):
        model.settling_error_lsb([math.nan], VR)


# == Tracking and noise ======================================================

def test_tracking_delay_to_first_order():
    tracking = stage(switch_input=(-VR, VR), switch_delay_ns=(0.1, 0.3))
    sampled = model.convert(tracking, [0.0, 0.6, 0.0], [1.0, 0.5, 0.0]).vin_sampled
    assert sampled == pytest.approx([-0.2, 0.6 - 0.25 * 0.5, 0.0], rel=1e-12)


def second_harmonic_dbc(record):
    power = np.abs(np.fft.rfft(record.codes - record.codes.mean())) ** 2
    place = (2 * record.cycles) % record.codes.size
    place = min(place, record.codes.size - place)
    return db(power[place] / power[record.cycles])


def test_delay_that_varies_with_input_gives_its_second_harmonic():
    # vin - (d0 + d1 vin) dvin/dt holds d1 A^2 w sin(2 w t) / 2, so HD2 = d1 A w / 2
    slope = 0.444
    varying = stage(switch_input=(-VR, VR), switch_delay_ns=(0.6 - slope * VR, 0.6 + slope * VR))
    record = model.sine_record(varying)
    omega = 2 * np.pi * record.frequency_hz * 1e-9
    assert second_harmonic_dbc(record) == pytest.approx(20 * np.log10(slope * record.amplitude_v * omega / 2), abs=0.3)

    constant = stage(switch_delay_ns=(0.6, 0.6))
    assert model.sndr_db(constant) == pytest.approx(model.sndr_db(model.ideal_stage(VR)), abs=0.05)


def test_noise_rms_and_seed():
    noisy = stage(sample_noise_v=1e-3, hold_noise_v=2e-3)
    vin = np.full(40000, 0.45)
    first = model.convert(noisy, vin, rng=np.random.default_rng(5))
    assert np.std(first.vin_sampled) == pytest.approx(1e-3, rel=0.03)
    assert np.std(first.vo - 2 * first.vin_sampled + first.k * VR) == pytest.approx(2e-3, rel=0.03)

    again = model.convert(noisy, vin, rng=np.random.default_rng(5))
    other = model.convert(noisy, vin, rng=np.random.default_rng(6))
    assert np.array_equal(first.vo, again.vo)
    assert not np.array_equal(first.vo, other.vo)
    assert model.convert(noisy, vin).vo == pytest.approx(np.full(40000, 0.3), abs=1e-15)


def test_noise_sets_sndr():
    noisy = stage(sample_noise_v=1e-3, hold_noise_v=1e-3)
    amplitude = VR * 10 ** (model.LEVEL_DBFS / 20)
    noise = LSB ** 2 / 12 + 1e-3 ** 2 + (1e-3 / 2) ** 2
    assert model.sndr_db(noisy) == pytest.approx(db(amplitude ** 2 / 2 / noise), abs=0.3)


@pytest.mark.parametrize("celsius, expected_uv", [(300 - 273.15, 186.696), (-20.0, 171.500)])
def test_sampled_noise_is_kt_of_the_summing_node(celsius, expected_uv):
    # sqrt(2 k T C_node) / (C_S + C_1) by hand for C_node = 760 fF, C_S + C_1 = 425 fF:
    # 2 x 1.380649e-23 x 300 x 760e-15 = 6.2958e-33, sqrt 7.9346e-17, over 425e-15: 186.70 uV;
    # at 253.15 K 171.50 uV. Half of it (one side) or kT / C of one 200 fF switch is 132 or 144 uV.
    value = model.sampled_noise_v(760e-15, 425e-15, celsius)
    assert value * 1e6 == pytest.approx(expected_uv, rel=2e-5)


def test_sampled_noise_scales_as_kt_and_the_node():
    base = model.sampled_noise_v(700e-15, 400e-15, 27.0)
    assert model.sampled_noise_v(2800e-15, 400e-15, 27.0) == pytest.approx(2 * base, rel=1e-12)
    assert model.sampled_noise_v(700e-15, 800e-15, 27.0) == pytest.approx(base / 2, rel=1e-12)
    assert model.sampled_noise_v(700e-15, 400e-15, 4 * 300.15 - 273.15) == pytest.approx(2 * base, rel=1e-12)


@pytest.mark.parametrize("node, sampled, celsius", [(0.0, 4e-13, 27.0), (7e-13, -4e-13, 27.0),
                                                    (7e-13, 4e-13, -300.0), (7e-13, 4e-13, math.nan),
                                                    ("7e-13", 4e-13, 27.0)])
def test_sampled_noise_rejects_bad_values(node, sampled, celsius):
    with pytest.raises(ValueError):
        model.sampled_noise_v(node, sampled, celsius)


# == Spectral figures ========================================================

@pytest.mark.parametrize("level", [-0.5, -6.0])
def test_ideal_stage_gives_ideal_sndr(level):
    assert model.sndr_db(model.ideal_stage(VR), level) == pytest.approx(IDEAL_SNDR + level, abs=0.3)


def test_shorter_record_gives_the_same_ideal_sndr():
    assert model.sndr_db(model.ideal_stage(VR), samples=4096) == pytest.approx(IDEAL_SNDR - 0.5, abs=0.3)


def test_coherent_cycles_are_prime_and_near():
    assert model.coherent_cycles(2e6, 8192) == 1637
    assert model.coherent_cycles(2e6, 4096) == 821
    assert model.coherent_cycles(5e6, 8192) < 4096


def reference_sndr(charge_gain, samples=model.SAMPLES, level=model.LEVEL_DBFS):
    """Charge plan, ideal reconstruction and ideal 10-bit quantiser, written out."""
    cycles = model.coherent_cycles(model.FREQUENCY_HZ, samples)
    vin = VR * 10 ** (level / 20) * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + 0.3)
    k = measure.ideal_k(vin, VR)
    vo = charge_gain * vin - (charge_gain - 1) * k * VR
    return measure.sndr_db(ideal_codes(measure.reconstruct(vo, k, VR)), cycles)


@pytest.mark.parametrize("error", [0.005, -0.005, 0.02])
def test_charge_gain_error(error):
    # A C_S / C_1 ratio error scales the reference steps too, so the sawtooth
    # is twice that of a residue scaled as a whole: 20 log(eps) - 8.7 dB
    sndr = model.sndr_db(stage(charge_gain=2 * (1 + error)))
    assert sndr == pytest.approx(reference_sndr(2 * (1 + error)), abs=0.01)
    estimate = -db(10 ** ((20 * np.log10(abs(error)) - 8.7) / 10) + 10 ** (-(IDEAL_SNDR - 0.5) / 10))
    assert sndr == pytest.approx(estimate, abs=0.6)


@pytest.mark.parametrize("error", [0.005, 0.02])
def test_finite_gain_sawtooth(error):
    finite = stage(**linear_ota(1 / (error * 0.36)))
    estimate = -db(10 ** ((20 * np.log10(error) - 14.7) / 10) + 10 ** (-(IDEAL_SNDR - 0.5) / 10))
    assert model.sndr_db(finite) == pytest.approx(estimate, abs=0.5)


def test_gain_agreement_is_symmetric():
    assert model.gain_agreement_pp(1.998, 2.0) == pytest.approx(0.1)
    assert model.gain_agreement_pp(2.0, 1.998) == pytest.approx(0.1)
    assert model.gain_agreement_pp(1.99, 1.994) == pytest.approx(0.2)


# == Linearity ===============================================================

def uniform_codes(hits=64):
    return np.repeat(np.arange(model.CODES), hits)


def test_uniform_histogram_is_linear():
    result = model.inl_dnl(uniform_codes())
    assert result.worst_dnl == pytest.approx(0.0, abs=1e-12)
    assert result.worst_inl == pytest.approx(0.0, abs=1e-12)
    assert result.codes[0] == 1 and result.codes[-1] == model.CODES - 2


def test_missing_code_and_wide_code():
    codes = uniform_codes()
    codes[codes == 500] = 501
    result = model.inl_dnl(codes)
    assert result.dnl[result.codes == 500][0] == pytest.approx(-1.0)
    assert result.dnl[result.codes == 501][0] == pytest.approx(1.0)
    assert result.missing == 1
    assert result.inl[result.codes == 500][0] == pytest.approx(-1.0)
    assert result.inl[result.codes == 501][0] == pytest.approx(0.0, abs=1e-9)


def test_end_codes_are_left_out():
    codes = np.concatenate([uniform_codes(), np.zeros(5000, int), np.full(7000, model.CODES - 1)])
    assert model.inl_dnl(codes).worst_dnl == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("place", [1, model.CODES - 2])
def test_worst_dnl_at_first_and_last_inner_code(place):
    codes = np.concatenate([uniform_codes(), np.full(32, place), np.full(16, 600)])
    result = model.inl_dnl(codes)
    mean = (64 * 1022 + 48) / 1022
    assert result.worst_dnl == pytest.approx((64 + 32) / mean - 1, rel=1e-9)


@pytest.mark.parametrize("codes", [[], [0.5] * 5000, [-1] + [3] * 5000, [1024] * 5000, [5, 6, 7]])
def test_inl_dnl_rejects_bad_codes(codes):
    with pytest.raises(measure.MeasureError):
        model.inl_dnl(np.array(codes))


def test_ramp_of_the_ideal_stage():
    result = model.inl_dnl(model.ramp_codes(model.ideal_stage(VR)))
    assert result.missing == 0
    assert result.worst_dnl < 0.05
    assert result.worst_inl < 0.05


def test_ramp_shows_the_sign_of_a_charge_gain_error():
    # A 0.4 % charge gain error moves each reference step by 0.4 % of VR, about
    # 2 LSB: a low gain skips two codes at every threshold, a high one repeats them
    low = model.inl_dnl(model.ramp_codes(stage(charge_gain=2 * (1 - 0.004))))
    missing = low.codes[low.dnl < -0.99]
    assert low.missing == 6 and low.worst_dnl == pytest.approx(1.0)
    assert all(np.min(np.abs(missing[:, None] - np.array([256, 512, 768])), axis=1) <= 2)

    high = model.inl_dnl(model.ramp_codes(stage(charge_gain=2 * (1 + 0.004))))
    assert high.missing == 0
    assert 0.8 < np.max(high.dnl) < 1.2
    assert high.worst_inl == pytest.approx(1.5, abs=0.3)


# == Sign-off command ========================================================

def stair():
    vin = np.linspace(-1.19, 1.19, 32)
    k = measure.ideal_k(vin, VR)
    return {"vin": vin, "k": k, "vo": 1.998 * vin - 0.999 * k * VR}


@pytest.fixture
def extraction(monkeypatch):
    result = {"value": (dataclasses.asdict(typical()), stair())}

    def run(folder, environment):
        if isinstance(result["value"], Exception):
            raise result["value"]
        return result["value"]

    fake = types.ModuleType("havris.extract")
    fake.run = run
    monkeypatch.setitem(sys.modules, "havris.extract", fake)
    monkeypatch.setattr(havris, "extract", fake, raising=False)
    return result


def printed(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line and not line.startswith("#"))}


def test_main_prints_every_figure(extraction, tmp_path, capsys):
    assert model.main([], {"SIGNOFF_DIR": str(tmp_path)}) == 0
    output = capsys.readouterr().out
    figures = printed(output)
    assert list(figures) == ["sndr_db", "sndr_no_noise_db", "enob", "input_dbfs", "input_mhz", "gain_model",
                             "gain_transistors", "gain_agreement_pp", "noise_estimate_uv", "sample_noise_uv",
                             "hold_noise_uv", "gain_error_static_pct", "settling_error_lsb"]
    assert "# noise figures are estimates from .noise" in output.split("noise_estimate_uv")[0]

    expected = 1.999 / (1 + 1 / (3000 * 0.36))
    assert figures["gain_transistors"] == pytest.approx(1.998, abs=1e-6)
    assert figures["gain_model"] == pytest.approx(expected, abs=1e-5)
    assert figures["gain_agreement_pp"] == pytest.approx(100 * abs(expected - 1.998) / 2, abs=1e-4)
    assert figures["gain_error_static_pct"] == pytest.approx(100 * (expected - 2) / 2, abs=1e-4)
    assert figures["noise_estimate_uv"] == pytest.approx(math.hypot(144, 150 / 1.999), abs=0.01)
    assert figures["input_dbfs"] == -0.5
    assert figures["input_mhz"] == pytest.approx(1.998, abs=0.01)
    assert figures["sndr_no_noise_db"] > figures["sndr_db"] > 54
    assert figures["enob"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02, abs=1e-4)
    assert model.Stage.from_json((tmp_path / "parameters.json").read_text()) == typical()


def test_main_defaults_to_build_model(extraction, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert model.main([], {}) == 0
    assert (tmp_path / "build" / "model" / "parameters.json").is_file()


def test_main_fails_when_extraction_fails(extraction, tmp_path, capsys):
    extraction["value"] = RuntimeError("ngspice exited with status 1")
    assert model.main([], {"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "ngspice" in capsys.readouterr().err


def test_main_fails_without_extraction_module(monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(sys.modules, "havris.extract", None)
    assert model.main([], {"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["nan", "short", "missing"])
def test_main_fails_on_a_bad_stair(extraction, tmp_path, capsys, damage):
    bad = stair()
    if damage == "nan":
        bad["vo"][3] = math.nan
    elif damage == "short":
        bad["vo"] = bad["vo"][:-1]
    else:
        del bad["k"]
    extraction["value"] = (typical(), bad)
    assert model.main([], {"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "sndr_db" not in capsys.readouterr().out


def test_main_fails_on_a_nan_figure(extraction, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model, "settling_error_lsb", lambda errors, vr: math.nan)
    assert model.main([], {"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "settling_error_lsb" in capsys.readouterr().err


def test_main_rejects_unknown_arguments(capsys):
    assert model.main(["sndr"], {}) == 2


# == Long records ============================================================

def test_records_of_good_parameters(tmp_path):
    parameters = tmp_path / "tt.json"
    parameters.write_text(typical().to_json())
    assert model.main(["records", str(parameters), "--out", str(tmp_path / "out")]) == 0
    out = tmp_path / "out"
    assert len((out / "tt_sndr_level.csv").read_text().splitlines()) == 1 + 21
    assert len((out / "tt_sndr_frequency.csv").read_text().splitlines()) == 1 + len(model.RECORD_FREQUENCIES_MHZ)
    assert len((out / "tt_linearity.csv").read_text().splitlines()) == 1 + model.CODES - 2
    summary = (out / "records.md").read_text()
    assert "Corner tt" in summary and "failed" not in summary


def test_records_of_a_failing_input_are_written_as_failed(tmp_path, capsys):
    good, bad = tmp_path / "ss_cold.json", tmp_path / "ff_hot.json"
    good.write_text(typical().to_json())
    bad.write_text(typical().to_json().replace('"beta"', '"bets"'))
    assert model.main(["records", str(bad), str(good), "--out", str(tmp_path / "out")]) == 1
    summary = (tmp_path / "out" / "records.md").read_text()
    failed = [line for line in summary.splitlines() if line.endswith("| failed |")]
    assert len(failed) == 3 and all("beta" in line for line in failed)
    assert summary.count("| written |") == 3
    # files take the corner inside the parameters, or the file's name when unreadable
    assert (tmp_path / "out" / "tt_linearity.csv").is_file()
    assert not (tmp_path / "out" / "ff_hot_linearity.csv").exists()


def test_a_failing_record_does_not_stop_the_others(tmp_path, monkeypatch):
    def broken(codes):
        raise measure.MeasureError("ramp broke")

    monkeypatch.setattr(model, "inl_dnl", broken)
    parameters = tmp_path / "tt.json"
    parameters.write_text(typical().to_json())
    assert model.main(["records", str(parameters), "--out", str(tmp_path / "out")]) == 1
    summary = (tmp_path / "out" / "records.md").read_text()
    assert "ramp broke" in summary and summary.count("| written |") == 2


# == Mismatch Monte Carlo ====================================================

UNIT = 100e-15


def arrayed(**changes):
    """The ideal stage with an array of exact units: C_S = C_1 = 2 units, C_H = 1, beta 0.36."""
    return stage(reference_gain=(1.0, 0.5), unit_f=UNIT, cs_f=2 * UNIT, c1_f=2 * UNIT, ch_f=UNIT,
                 node_f=2 * UNIT / 0.36, coupling_f=0.0, **changes)


def one_unit(side, unit, error):
    units = np.zeros((2, 5))
    units[model.SIDES.index(side), model.UNITS.index(unit)] = error
    return units


def test_unit_sigma_is_the_kits():
    # 0.47 % over sqrt(49 um^2)
    assert model.UNIT_SIGMA == pytest.approx(0.000671429, rel=1e-5)
    assert model.COMPARATOR_SIGMA_V == (5.57e-3, 5.16e-3, 5.95e-3)


def test_ideal_array_has_no_step_error():
    assert model.step_errors_lsb(model.mismatched(arrayed())) == pytest.approx([0, 0, 0], abs=1e-5)


def test_one_c_h_unit_moves_every_step():
    # C_H of side p 0.2 % high: C_H / C_1 = 0.501 there, 0.50050 in the mean. The outer steps take
    # 2 C_H / C_1 VR = 1.001 VR where the reconstruction steps by VR, so (VO + K VR) / 2 jumps by
    # -0.001 VR / 2 = -0.6 mV = -0.256 LSB; the middle step takes 2 (C_S - C_H) / C_1 VR = 0.999 VR
    # and jumps by +0.256 LSB.
    drawn = model.mismatched(arrayed(), one_unit("p", "C_H", 0.002))
    assert drawn.reference_gain == pytest.approx((1.0, 0.5005), rel=1e-12)
    assert model.step_errors_lsb(drawn) == pytest.approx([-0.256, 0.256, -0.256], abs=1e-5)


def test_one_c_s_unit_moves_the_middle_step_alone():
    # One C_S unit of side n 0.3 % low: C_S / C_1 = 0.9985 there, 0.99925 in the mean, so the middle
    # step of 2 (C_S - C_H) / C_1 VR = 0.9985 VR jumps by +0.0015 VR / 2 = +0.384 LSB
    drawn = model.mismatched(arrayed(), one_unit("n", "C_S b", -0.003))
    assert model.step_errors_lsb(drawn) == pytest.approx([0.0, 0.384, 0.0], abs=1e-5)
    assert drawn.charge_gain == pytest.approx(1.99925, rel=1e-12)


def test_one_c_1_unit_moves_every_step_the_same_way():
    # One C_1 unit of side p 0.4 % high: C_1 = 2.004 units there, C_H / C_1 = 1 / 2.004 and
    # C_S / C_1 = 2 / 2.004. Every step takes (1 / 2.004 + 0.5) VR where the reconstruction steps
    # by VR, and jumps by (0.5 - 1 / 2.004) VR / 2 = 0.004 / 4.008 x 256 LSB = +0.255489 LSB
    drawn = model.mismatched(arrayed(), one_unit("p", "C_1 a", 0.004))
    assert model.step_errors_lsb(drawn) == pytest.approx([0.255489] * 3, abs=1e-5)


def test_offsets_move_the_thresholds_and_not_the_steps():
    drawn = model.mismatched(arrayed(), None, (0.004, -0.002, 0.003))
    assert drawn.thresholds == pytest.approx((-0.6 + 0.004, -0.002, 0.6 + 0.003), abs=1e-15)
    assert model.step_errors_lsb(drawn) == pytest.approx([0, 0, 0], abs=1e-5)


def test_finite_gain_gives_its_step_error():
    # A linear OTA of gain A: the residue steps by VR / (1 + 1 / (A beta)), so the step error is
    # VR / 2 (1 - 1 / (1 + 1 / (A beta))) / LSB
    gain = 1000.0
    expected = 256 * (1 - 1 / (1 + 1 / (gain * 0.36)))
    assert model.step_errors_lsb(arrayed(**linear_ota(gain))) == pytest.approx([expected] * 3, rel=1e-4)


def test_mismatched_needs_the_array():
    with pytest.raises(measure.MeasureError, match="array"):
        model.mismatched(typical())
    with pytest.raises(measure.MeasureError, match="charge gain"):
        model.mismatched(arrayed(charge_gain=2.01))
    with pytest.raises(ValueError, match="all positive"):
        dataclasses.replace(arrayed(), ch_f=0.0)


def test_draws_repeat_with_a_seed_and_differ_between_seeds():
    first, again, other = model.draw(40, 7), model.draw(40, 7), model.draw(40, 8)
    assert np.array_equal(first.units, again.units) and np.array_equal(first.offsets_v, again.offsets_v)
    assert not np.array_equal(first.units, other.units)
    assert not np.array_equal(first.offsets_v, other.offsets_v)
    assert first.units.shape == (40, 2, 5) and first.offsets_v.shape == (40, 3)


def test_draws_have_their_sigmas():
    drawn = model.draw(4000, 11)
    assert np.std(drawn.units) == pytest.approx(model.UNIT_SIGMA, rel=0.02)
    assert np.std(drawn.offsets_v, axis=0) == pytest.approx(model.COMPARATOR_SIGMA_V, rel=0.04)


@pytest.mark.parametrize("count, seed", [(0, 1), (2.5, 1), (True, 1), (10, -1), (10, "x")])
def test_draw_rejects_bad_counts_and_seeds(count, seed):
    with pytest.raises(ValueError):
        model.draw(count, seed)


def test_largest_step_keeps_its_sign():
    steps = np.array([[0.1, -0.3, 0.2], [0.5, 0.0, -0.1]])
    assert model.largest_step_lsb(steps).tolist() == [-0.3, 0.5]
    assert model.largest_step_lsb(steps[:, ::-1]).tolist() == [-0.3, 0.5]


def test_monte_carlo_of_a_clean_array():
    result = model.monte_carlo(arrayed(), 12, 3)
    assert result.sndr_db.shape == (12,) and result.steps_lsb.shape == (12, 3)
    assert result.nominal_sndr_db == pytest.approx(model.sndr_db(model.ideal_stage(VR)), abs=1e-9)
    # about 0.23 LSB of sigma in the middle step and 0.15 LSB in the outer ones
    assert 0.02 < np.max(np.abs(result.steps_lsb)) < 1.0
    for index in (0, 5):
        drawn = model.mismatched(arrayed(), result.draws.units[index], result.draws.offsets_v[index])
        assert result.steps_lsb[index] == pytest.approx(model.step_errors_lsb(drawn), abs=1e-12)


def test_mc_command_writes_its_record(tmp_path, capsys):
    parameters = tmp_path / "spec" / "model" / "ss_cold" / "parameters.json"
    parameters.parent.mkdir(parents=True)
    parameters.write_text(arrayed(corner="ss_cold").to_json())
    arguments = ["mc", str(parameters), "--out", str(tmp_path / "out"), "--draws", "20", "--seed", "4",
                 "--commit", "abc1234"]
    assert model.main(arguments) == 0
    record = (tmp_path / "out" / "mc_ss_cold.md").read_text()
    assert "python3 -m havris.model mc" in record and "abc1234" in record and "seed 4" in record
    assert f"signoff sim signoff/havris.toml model --corner ss_cold --out {tmp_path}" in record
    assert model.STEP_DEFINITION in record
    rows = (tmp_path / "out" / "mc_ss_cold.csv").read_text().splitlines()
    assert len(rows) == 1 + 20 and rows[0].startswith("draw,sndr_db,step_low_lsb")

    assert model.main(arguments) == 0
    assert (tmp_path / "out" / "mc_ss_cold.csv").read_text().splitlines() == rows
    assert model.main(arguments[:-3] + ["5", "--commit", "abc1234"]) == 0
    assert (tmp_path / "out" / "mc_ss_cold.csv").read_text().splitlines()[1:] != rows[1:]


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "no array", "field gone"])
def test_mc_command_fails_on_a_bad_parameters_file(tmp_path, capsys, damage):
    parameters = tmp_path / "parameters.json"
    text = arrayed(corner="ss_cold").to_json()
    if damage == "empty":
        parameters.write_text("")
    elif damage == "garbled":
        parameters.write_text(text[: len(text) // 2])
    elif damage == "no array":
        parameters.write_text(typical().to_json())
    elif damage == "field gone":
        data = json.loads(text)
        del data["node_f"]
        parameters.write_text(json.dumps(data))
    assert model.main(["mc", str(parameters), "--out", str(tmp_path / "out"), "--draws", "3"]) == 1
    assert "error: model mc" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_step_error_spread_follows_the_unit_sigma():
    # Middle step: 2 (C_S - C_H) / C_1 errs by 2 r_S - r_1 - r_H on a side, r_S and r_1 of sigma
    # s / sqrt(2), r_H of s: variance 3.5 s^2, 1.75 s^2 in the mean of two sides. Outer steps:
    # r_H - r_1, variance 1.5 s^2, 0.75 s^2 in the mean. Times VR / 2 over an LSB, 256.
    drawn = model.draw(2000, 21)
    steps = np.array([model.step_errors_lsb(model.mismatched(arrayed(), units)) for units in drawn.units])
    sigma = 256 * model.UNIT_SIGMA
    assert np.std(steps, axis=0) == pytest.approx([math.sqrt(0.75) * sigma, math.sqrt(1.75) * sigma,
                                                   math.sqrt(0.75) * sigma], rel=0.05)
