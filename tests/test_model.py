import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from model import equations  # noqa: E402
from model.equations import BITS, UNIT_CAP_F  # noqa: E402

DC_CODES = (12, 150, 290, 430, 594, 734, 874, 1012)
POINTS = 8192
CYCLES = 1021


def ideal():
    return equations.nominal_parameters()


def lsb(params):
    return measure.lsb(params.vref)


def gain(params):
    """Mean attenuation from the converter input to the top plates."""
    gain_p = equations.sampling_cap(params.bit_caps_p) / params.top_cap_p
    gain_n = equations.sampling_cap(params.bit_caps_n) / params.top_cap_n
    return (gain_p + gain_n) / 2


def code_of(vin_diff, params):
    return equations.convert(vin_diff, params, noise=False)


def find_threshold(code, params, span_lsb=4.0):
    """Noiseless input at which the model moves from below code to code or above."""
    low = measure.threshold(code, params.vref) - span_lsb * lsb(params)
    high = measure.threshold(code, params.vref) + span_lsb * lsb(params)
    assert code_of(low, params) < code <= code_of(high, params)
    for _ in range(50):
        middle = (low + high) / 2
        if code_of(middle, params) >= code:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def with_weight_error(params, bit, units, side):
    caps = list(getattr(params, f"bit_caps_{side}"))
    caps[bit] += units * UNIT_CAP_F
    top = getattr(params, f"top_cap_{side}") + units * UNIT_CAP_F
    return replace(params, **{f"bit_caps_{side}": tuple(caps), f"top_cap_{side}": top})


def realistic():
    return replace(ideal(), comparator_noise_v=90e-6, top_cap_p=6.7e-12, top_cap_n=6.7e-12)


# IDEAL CONVERTER

def test_ideal_sndr_formula():
    assert equations.ideal_sndr_db(10, -1) == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.01)


@pytest.mark.parametrize("points, cycles", [(4096, 127), (POINTS, CYCLES)])
def test_ideal_converter_gives_ideal_sndr(points, cycles):
    params = ideal()
    codes = equations.convert_record(equations.sine_input(params.vref, cycles, points), params, None, noise=False)
    assert equations.sndr_db(codes, cycles, points) == pytest.approx(60.96, abs=0.1)


def test_dc_inputs_exact_on_ideal_model():
    params = ideal()
    for code in DC_CODES:
        assert code_of(measure.code_centre(code, params.vref), params) == code


def test_every_code_centre_exact_on_ideal_model():
    params = ideal()
    codes = np.arange(1 << BITS)
    centres = np.array([measure.code_centre(code, params.vref) for code in codes])
    assert np.array_equal(equations.convert_record(centres, params, None, noise=False), codes)


def test_over_range_saturates():
    params = ideal()
    assert code_of(1.5, params) == 1023
    assert code_of(-1.5, params) == 0


# WEIGHTS

def weight_shift(params, code, bit, units, side):
    """Threshold shift of code from units added to one bit, by charge conservation.

    The added units sample v_in and then go to vref or vss with the bit, so
    they move their top plate by C_u (v_bottom - v_in) / C_top. Each top plate
    sits at vcm at a threshold, so the other units' charge sharing drops out.
    """
    vin = measure.threshold(code, params.vref)
    level = (code >> bit) & 1
    if side == "p":
        moved = units * UNIT_CAP_F * (params.vref * level - (equations.INPUT_COMMON_MODE_V + vin / 2))
        return moved / params.top_cap_p / gain(params)
    moved = units * UNIT_CAP_F * (params.vref * (1 - level) - (equations.INPUT_COMMON_MODE_V - vin / 2))
    return -moved / params.top_cap_n / gain(params)


WEIGHT_CODES = DC_CODES + (256, 511, 512, 513, 768)


@pytest.mark.parametrize("side", ["p", "n"])
def test_heavy_msb_moves_thresholds_by_its_charge(side):
    params = ideal()
    heavy = with_weight_error(params, 9, 1, side)
    for code in WEIGHT_CODES:
        shift = find_threshold(code, heavy) - find_threshold(code, params)
        assert shift == pytest.approx(weight_shift(heavy, code, 9, 1, side), abs=0.01 * lsb(params))

    # a quarter LSB up at mid-scale from either side
    assert find_threshold(512, heavy) - find_threshold(512, params) == pytest.approx(0.25 * lsb(params), rel=0.02)


@pytest.mark.parametrize("side", ["p", "n"])
def test_heavy_msb_keeps_the_dc_codes(side):
    heavy = with_weight_error(ideal(), 9, 1, side)
    for code in DC_CODES:
        assert code_of(measure.code_centre(code, heavy.vref), heavy) == code


def test_light_bit_5_moves_its_threshold_by_its_charge():
    params = ideal()
    light = with_weight_error(params, 5, -2, "p")
    for code in (31, 32, 33, 480, 512):
        shift = find_threshold(code, light) - find_threshold(code, params)
        assert shift == pytest.approx(weight_shift(light, code, 5, -2, "p"), abs=0.01 * lsb(params))
    assert find_threshold(32, light) - find_threshold(32, params) < -0.9 * lsb(params)


# OFFSET AND BASE CHARGE

@pytest.mark.parametrize("offset_lsb, moved", [(1.0, -1), (-2.0, 2)])
def test_offset_sign(offset_lsb, moved):
    params = ideal()
    params = replace(params, comparator_offset_v=offset_lsb * lsb(params) * gain(params))
    for code in (290, 734):
        assert code_of(measure.code_centre(code, params.vref), params) == code + moved


def test_base_charge_pulls_both_ends_towards_mid_scale():
    params = ideal()
    # half an LSB of top-plate charge for every switched decision
    charge = 0.5 * lsb(params) * gain(params) * params.top_cap_p
    params = replace(params, base_current_a=charge / params.on_time_s)
    top = code_of(measure.code_centre(1012, params.vref), params)
    bottom = code_of(measure.code_centre(12, params.vref), params)
    assert -4 <= top - 1012 <= -1
    assert 1 <= bottom - 12 <= 4
    assert top - 1012 == -(bottom - 12)


def test_base_charge_near_balance_is_common_mode():
    params = ideal()
    assert equations.base_charge(0.0, params) == pytest.approx(0.0, abs=1e-12)
    switched = -params.base_current_a * params.on_time_s / params.top_cap_n
    assert equations.base_charge(0.5, params) == pytest.approx(switched, rel=1e-6)
    assert equations.base_charge(-0.5, params) == pytest.approx(-switched, rel=1e-6)


@pytest.mark.parametrize("code", [12, 510, 1012])
def test_base_charge_moves_thresholds_by_the_switched_decisions(code):
    params = ideal()
    unit_charge = 0.1 * lsb(params) * gain(params) * params.top_cap_p
    params = replace(params, base_current_a=unit_charge / params.on_time_s)

    # each decision before the one that sets this threshold draws its charge
    # with the sign of its residue, tanh(v / 2 V_t) of it
    vin = measure.threshold(code, params.vref)
    vt = equations.BOLTZMANN * params.temperature_k / equations.ELECTRON
    lowest = (code & -code).bit_length() - 1
    switched = 0.0
    trial = 1 << 9
    for bit in range(9, lowest, -1):
        residue = gain(params) * (vin - measure.threshold(trial, params.vref))
        switched += math.tanh(residue / (2 * vt))
        kept = (code >> bit) & 1
        trial = (trial if kept else trial & ~(1 << bit)) | (1 << (bit - 1))
    assert trial == code

    shift = find_threshold(code, params) - find_threshold(code, ideal())
    assert shift == pytest.approx(0.1 * lsb(params) * switched, abs=0.01 * lsb(params))


# LEAKAGE WHILE TRACKING

def with_leakage(params, levels, currents):
    return replace(params, leakage_levels_v=tuple(levels), leakage_a=tuple(currents))


def test_leakage_out_of_the_pin_lowers_it_by_the_source_drop():
    # 1 uA at 1 V through 1 kohm is 1 mV; -40 nA at 0 V raises the pin by 40 uV
    params = with_leakage(ideal(), [0.0, 1.0], [-40e-9, 1e-6])
    assert equations.leaky_input(1.0, params) == pytest.approx(1.0 - 1e-3, abs=1e-12)
    assert equations.leaky_input(0.0, params) == pytest.approx(40e-6, abs=1e-12)
    assert equations.input_leakage(0.5, params) * 1e9 == pytest.approx(480.0)


def test_leakage_interpolates_in_the_sweep_and_holds_its_ends():
    params = with_leakage(ideal(), [0.0, 0.01, 1.0], [0.0, 100e-9, 600e-9])
    assert equations.input_leakage(0.005, params) * 1e9 == pytest.approx(50.0)
    assert equations.input_leakage(0.505, params) * 1e9 == pytest.approx(350.0)
    assert equations.input_leakage(1.01, params) * 1e9 == pytest.approx(600.0)


def test_leakage_in_proportion_to_the_input_scales_the_thresholds():
    # I = k v on each pin samples (1 - R k) v_diff, so every threshold moves out by 1 / (1 - R k)
    params = ideal()
    slope = 1e-6
    leaky = with_leakage(params, [0.0, 1.0], [0.0, slope])
    scale = 1 / (1 - equations.SOURCE_RESISTANCE_OHM * slope)
    for code in (12, 300, 724, 1012):
        assert find_threshold(code, leaky) == pytest.approx(find_threshold(code, params) * scale,
                                                             abs=0.01 * lsb(params))


def test_leakage_pulls_both_ends_towards_mid_scale():
    # 0.6 uA at 1 V is 0.31 LSB of the input, which moves inputs 0.2 LSB outside codes 12 and 1012 onto them
    params = with_leakage(ideal(), [0.0, 0.1, 1.0], [-40e-9, 150e-9, 600e-9])
    below = measure.threshold(12, params.vref) - 0.2 * lsb(params)
    above = measure.threshold(1013, params.vref) + 0.2 * lsb(params)
    assert code_of(below, ideal()) == 11
    assert code_of(above, ideal()) == 1013
    assert code_of(below, params) == 12
    assert code_of(above, params) == 1012


def test_equal_leakage_on_both_pins_cancels():
    params = with_leakage(ideal(), [0.0, 1.0], [300e-9, 300e-9])
    for vin in (-0.9, 0.0, 0.7):
        assert equations.sampled_input(vin, params) == pytest.approx(equations.sampled_input(vin, ideal()), abs=1e-12)


# SETTLING

def test_settling_leaves_part_of_the_step_with_its_sign():
    params = replace(ideal(), driver_tau_s=1e-9, settle_time_s=2e-9)
    left = math.exp(-2.0)
    assert equations.settling_left(0.1, params) == pytest.approx(-0.1 * left)
    assert equations.settling_left(-0.1, params) == pytest.approx(0.1 * left)


def test_slow_settling_moves_codes_and_fast_does_not():
    params = ideal()
    fast = replace(params, driver_tau_s=1e-9, settle_time_s=20e-9)
    slow = replace(params, driver_tau_s=1e-9, settle_time_s=2e-9)
    centres = [measure.code_centre(code, params.vref) for code in range(0, 1024, 7)]
    expected = list(range(0, 1024, 7))
    assert list(equations.convert_record(centres, fast, None, noise=False)) == expected
    assert list(equations.convert_record(centres, slow, None, noise=False)) != expected


@pytest.mark.parametrize("code", [256, 384, 512, 768, 900])
def test_settling_moves_thresholds_towards_the_previous_trial(code):
    params = ideal()
    slow = replace(params, driver_tau_s=1e-9, settle_time_s=6e-9)
    left = math.exp(-6.0)

    # the residue seen is (1 - e) of this trial's and e of the previous one's;
    # the first trial starts from the tracking state, which is balanced
    lowest = (code & -code).bit_length() - 1
    if lowest == BITS - 1:
        expected = 0.0
    else:
        previous = (code ^ (1 << lowest)) | (1 << (lowest + 1))
        expected = left * (measure.threshold(previous, params.vref) - measure.threshold(code, params.vref))
    shift = find_threshold(code, slow) - find_threshold(code, params)
    assert shift == pytest.approx(expected, abs=0.01 * lsb(params))


# TEST MODE

@pytest.mark.parametrize("code", [1, 256, 511, 512, 768, 1023])
def test_forced_decision_says_whether_the_input_is_above_the_threshold(code):
    params = ideal()
    threshold = measure.threshold(code, params.vref)
    step = 0.1 * lsb(params)
    assert equations.forced_decision(threshold + step, code, params, noise=False) == 1
    assert equations.forced_decision(threshold - step, code, params, noise=False) == 0


def test_forced_decision_follows_the_offset_and_ignores_settling():
    params = replace(ideal(), comparator_offset_v=0.5 * lsb(ideal()) * gain(ideal()))
    slow = replace(params, driver_tau_s=1e-9, settle_time_s=3e-9)
    threshold = measure.threshold(768, params.vref)
    inputs = threshold + np.array([0.4, 0.6]) * lsb(params)
    assert list(equations.forced_decision(inputs, 768, params, noise=False)) == [0, 1]
    assert list(equations.forced_decision(inputs, 768, slow, noise=False)) == [0, 1]


# NOISE

def test_sampled_noise_is_two_kt_over_c():
    params = ideal()
    samples = equations.sampled_noise(params, np.random.default_rng(1), 200_000)
    kt = equations.BOLTZMANN * params.temperature_k
    assert samples.var() == pytest.approx(kt / params.top_cap_p + kt / params.top_cap_n, rel=0.02)


def test_noise_at_a_threshold_follows_the_total_sigma():
    params = replace(ideal(), comparator_noise_v=1e-3)
    kt = equations.BOLTZMANN * params.temperature_k
    sigma_top = math.sqrt(params.comparator_noise_v ** 2 + kt / params.top_cap_p + kt / params.top_cap_n)
    vin = measure.threshold(512, params.vref) + sigma_top / gain(params)
    codes = equations.convert_record(np.full(20_000, vin), params, np.random.default_rng(2))
    assert np.mean(codes >= 512) == pytest.approx(0.8413, abs=0.015)


def test_noisy_conversion_needs_an_rng():
    with pytest.raises(ValueError):
        equations.convert(0.0, ideal())


def test_realistic_noise_costs_a_little():
    params = realistic()
    rng = np.random.default_rng(3)
    codes = equations.convert_record(equations.sine_input(params.vref, CYCLES, POINTS), params, rng)
    assert 60.5 < equations.sndr_db(codes, CYCLES, POINTS) < 60.96


# MISMATCH

def test_mismatch_follows_the_kit():
    params = ideal()
    rng = np.random.default_rng(4)
    draws = [equations.mismatch_draw(params, rng) for _ in range(3000)]
    nominal = np.array(params.bit_caps_p)
    ratio_p = np.array([draw.bit_caps_p for draw in draws]) / nominal - 1
    ratio_n = np.array([draw.bit_caps_n for draw in draws]) / nominal - 1
    expected = 0.005 / np.sqrt(2.0 ** np.arange(BITS))
    assert np.allclose(ratio_p.std(axis=0), expected, rtol=0.08)
    assert np.allclose(ratio_n.std(axis=0), expected, rtol=0.08)
    assert abs(np.corrcoef(ratio_p[:, 9], ratio_n[:, 9])[0, 1]) < 0.1


def test_mismatch_draw_keeps_top_cap_consistent():
    params = ideal()
    draw = equations.mismatch_draw(params, np.random.default_rng(5))
    parasitic = params.top_cap_p - equations.sampling_cap(params.bit_caps_p)
    assert draw.top_cap_p - equations.sampling_cap(draw.bit_caps_p) == pytest.approx(parasitic, rel=1e-9)
    equations.validate(draw)


def test_mismatch_costs_little_sndr():
    params = realistic()
    draw = equations.mismatch_draw(params, np.random.default_rng(6))
    codes = equations.convert_record(equations.sine_input(params.vref, CYCLES, POINTS), draw, np.random.default_rng(7))
    assert 60.0 < equations.sndr_db(codes, CYCLES, POINTS) < 60.96


# INL AND DNL

def ramp(params, per_code=64):
    return np.linspace(-1.01 * params.vref, 1.01 * params.vref, per_code * 1030)


def test_ideal_ramp_gives_flat_inl_dnl():
    params = ideal()
    inl, dnl = equations.inl_dnl(equations.convert_record(ramp(params), params, None, noise=False))
    assert len(dnl) == len(inl) == 1022
    assert np.abs(dnl).max() < 0.05
    assert np.abs(inl).max() < 0.05


def test_heavy_msb_widens_code_511():
    params = with_weight_error(ideal(), 9, 1, "p")
    inl, dnl = equations.inl_dnl(equations.convert_record(ramp(params), params, None, noise=False))
    assert dnl[511 - 1] == pytest.approx(0.5, abs=0.05)
    assert np.abs(np.delete(dnl, 511 - 1)).max() < 0.05


# FIGURES

def test_sndr_refuses_a_record_that_is_not_coherent():
    with pytest.raises(ValueError):
        equations.sndr_db(np.zeros(4096), 128, 4096)
    with pytest.raises(ValueError):
        equations.sndr_db(np.zeros(4000), 127, 4096)


def test_sndr_of_a_known_sine_plus_noise():
    rng = np.random.default_rng(8)
    signal = np.sin(2 * np.pi * CYCLES * np.arange(POINTS) / POINTS)
    noise = rng.normal(0.0, 0.01, POINTS)
    expected = 10 * math.log10(0.5 / 0.01 ** 2)
    assert equations.sndr_db(signal + noise, CYCLES, POINTS) == pytest.approx(expected, abs=0.2)


# VALIDATION

@pytest.mark.parametrize("field, value", [
    ("vref", None),
    ("vref", float("nan")),
    ("temperature_k", -300.0),
    ("top_cap_p", float("inf")),
    ("top_cap_n", 0.0),
    ("comparator_noise_v", "90u"),
    ("comparator_noise_v", -90e-6),
    ("comparator_noise_v", float("nan")),
    ("comparator_offset_v", float("nan")),
    ("comparator_offset_v", None),
    ("driver_tau_s", -1e-9),
    ("settle_time_s", None),
    ("base_current_a", float("nan")),
    ("on_time_s", 0.0),
    ("bit_caps_p", None),
    ("bit_caps_p", tuple([UNIT_CAP_F] * 9)),
    ("bit_caps_n", tuple([UNIT_CAP_F] * 11)),
    ("bit_caps_n", (-UNIT_CAP_F,) + ideal().bit_caps_n[1:]),
    ("bit_caps_p", (float("nan"),) + ideal().bit_caps_p[1:]),
    ("bit_caps_p", (None,) + ideal().bit_caps_p[1:]),
    ("leakage_a", None),
    ("leakage_a", (0.0,)),
    ("leakage_a", (0.0, float("nan"))),
    ("leakage_a", (0.0, 1e-7, 2e-7)),
    ("leakage_levels_v", (1.0, 0.0)),
    ("leakage_levels_v", (0.0, 0.0)),
    ("leakage_levels_v", (0.0, "1")),
])
def test_garbled_parameter_fails(field, value):
    with pytest.raises(ValueError):
        equations.validate(replace(ideal(), **{field: value}))


def test_top_cap_below_its_array_fails():
    with pytest.raises(ValueError):
        equations.validate(replace(ideal(), top_cap_p=1e-12))


def test_negative_offset_is_valid():
    equations.validate(replace(ideal(), comparator_offset_v=-2e-3))


def test_noise_turned_off_is_valid():
    # the converter bench takes the model's codes with the noise deck not run
    params = replace(ideal(), comparator_noise_v=0.0)
    equations.validate(params)
    assert equations.convert_record([0.0], params, None, noise=False)[0] == equations.convert_record(
        [0.0], ideal(), None, noise=False)[0]


def test_leakage_into_the_pin_is_valid():
    equations.validate(replace(ideal(), leakage_a=(-40e-9, 0.0)))


def test_convert_validates():
    with pytest.raises(ValueError):
        equations.convert(0.0, replace(ideal(), vref=float("nan")), noise=False)
