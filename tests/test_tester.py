import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import equations  # noqa: E402
from tester import procedure  # noqa: E402
from tester import transistors  # noqa: E402
import measure  # noqa: E402

VREF = 1.0
LSB = procedure.lsb(VREF)
WEIGHT_TOLERANCE_LSB = 0.1
OFFSET_TOLERANCE_MV = 0.1


def realistic(**changes):
    params = replace(equations.nominal_parameters(), comparator_noise_v=90e-6, driver_tau_s=1.2e-9,
                     settle_time_s=9e-9, base_current_a=16e-9)
    return replace(params, **changes)


def planted(params, scales, offset_v):
    """Both sides' bits scaled by {bit: factor}, the top plates carrying the change, and the offset set."""
    caps = list(params.bit_caps_p)
    for bit, factor in scales.items():
        caps[bit] *= factor
    grown = sum(caps) - sum(params.bit_caps_p)
    return replace(params, bit_caps_p=tuple(caps), bit_caps_n=tuple(caps), top_cap_p=params.top_cap_p + grown,
                   top_cap_n=params.top_cap_n + grown, comparator_offset_v=offset_v)


def thresholds_of(weights, offset_v=0.0):
    """T(D) = o + sum_i w_i d_i - W/2 for the four test-mode codes, weights in LSB, index 0 = LSB."""
    total = sum(weights)
    return [offset_v + LSB * (sum(w for bit, w in enumerate(weights) if code >> bit & 1) - total / 2)
            for code in procedure.THRESHOLD_CODES]


IDEAL_WEIGHTS = [2.0 ** bit for bit in range(10)]


# FORCED DECISIONS ON THE MODEL

def test_noiseless_thresholds_are_ideal():
    params = equations.nominal_parameters()
    for code in (0, 1, 255, 511, 512, 768, 1023):
        assert procedure.model_threshold(code, params) == pytest.approx(procedure.ideal_threshold(code, VREF), abs=1e-9)


def test_model_weights_match_threshold_steps():
    params = equations.mismatch_draw(realistic(), np.random.default_rng(3))
    weights = procedure.model_weights_lsb(params)
    for bit in range(10):
        step = procedure.model_threshold(1 << bit, params) - procedure.model_threshold(0, params)
        assert step / LSB == pytest.approx(weights[bit], abs=1e-9)


def test_forced_decision_follows_the_input():
    decide = procedure.model_tester(realistic(), np.random.default_rng(1))
    below = procedure.ideal_threshold(300, VREF) - 10 * 90e-6
    above = procedure.ideal_threshold(300, VREF) + 10 * 90e-6
    assert decide(300, below, 200).sum() == 0
    assert decide(300, above, 200).sum() == 200


def test_noiseless_search_lands_within_resolution():
    params = planted(equations.nominal_parameters(), {9: 1.005}, 0.4e-3)
    decide = procedure.model_tester(params, None, noise=False)
    found = procedure.search_threshold(decide, 512, VREF)
    assert abs(found - procedure.model_threshold(512, params)) < procedure.RESOLUTION_LSB * LSB


# RECOVERY ON THE MODEL

def test_nominal_weights_and_offset_recovered():
    found = procedure.recover_on_model(realistic(), np.random.default_rng(7))
    assert found.weight_error_lsb < WEIGHT_TOLERANCE_LSB
    assert abs(found.offset_error_mv) < OFFSET_TOLERANCE_MV
    assert found.weights_lsb == pytest.approx(IDEAL_WEIGHTS, abs=WEIGHT_TOLERANCE_LSB)


@pytest.mark.parametrize("offset_v", [0.7e-3, -0.7e-3])
def test_planted_weights_and_offset_recovered(offset_v):
    params = planted(realistic(), {9: 1.005, 7: 0.997}, offset_v)
    found = procedure.recover_on_model(params, np.random.default_rng(11))
    assert found.weight_error_lsb < WEIGHT_TOLERANCE_LSB
    assert abs(found.offset_error_mv) < OFFSET_TOLERANCE_MV

    # the plants themselves are seen, heavy MSB, light bit 7, and the offset's sign
    assert found.weights_lsb[9] - 512 > 1.0
    assert 128 - found.weights_lsb[7] > 0.5
    assert math.copysign(1, found.offset_v) == math.copysign(1, offset_v)
    assert abs(found.offset_v) > 0.6e-3


def test_mismatch_draw_recovered():
    params = equations.mismatch_draw(realistic(comparator_offset_v=0.3e-3), np.random.default_rng(5))
    found = procedure.recover_on_model(params, np.random.default_rng(2))
    assert found.weight_error_lsb < WEIGHT_TOLERANCE_LSB
    assert abs(found.offset_error_mv) < OFFSET_TOLERANCE_MV


def test_noise_at_the_row_limit_still_recovered():
    found = procedure.recover_on_model(realistic(comparator_noise_v=200e-6), np.random.default_rng(4))
    assert found.weight_error_lsb < WEIGHT_TOLERANCE_LSB
    assert abs(found.offset_error_mv) < OFFSET_TOLERANCE_MV


def test_offset_beyond_the_input_range_fails():
    params = realistic(comparator_offset_v=1.5)
    with pytest.raises(ValueError, match="outside"):
        procedure.recover_on_model(params, np.random.default_rng(1))


def test_even_repeats_refused():
    decide = procedure.model_tester(realistic(), np.random.default_rng(1))
    with pytest.raises(ValueError):
        procedure.search_threshold(decide, 512, VREF, repeats=10)


def test_invalid_parameters_refused():
    with pytest.raises(ValueError):
        procedure.recover_on_model(realistic(comparator_noise_v=float("nan")), np.random.default_rng(1))


# FOUR TEST-MODE THRESHOLDS

def test_ideal_thresholds_give_ideal_weights():
    ideal = [procedure.ideal_threshold(code, VREF) for code in procedure.THRESHOLD_CODES]
    found = procedure.weights_from_thresholds(*ideal)
    assert found.msb_weight_lsb == pytest.approx(512)
    assert found.bit8_weight_lsb == pytest.approx(256)
    assert found.midscale_step_lsb == pytest.approx(1)
    assert found.offset_v == pytest.approx(0, abs=1e-12)


def test_weight_formula_matches_ideal_thresholds():
    ideal = [procedure.ideal_threshold(code, VREF) for code in procedure.THRESHOLD_CODES]
    assert thresholds_of(IDEAL_WEIGHTS) == pytest.approx(ideal, abs=1e-12)


def test_heavy_msb_moves_msb_and_step_only():
    excess = 0.005 * 512
    found = procedure.weights_from_thresholds(*thresholds_of(IDEAL_WEIGHTS[:9] + [512 + excess]))
    assert found.msb_weight_lsb == pytest.approx(512 + excess)
    assert found.midscale_step_lsb == pytest.approx(1 + excess)
    assert found.bit8_weight_lsb == pytest.approx(256)
    assert found.offset_v == pytest.approx(0, abs=1e-12)


def test_light_lower_bits_move_the_step_only():
    weights = IDEAL_WEIGHTS.copy()
    weights[7] -= 0.4
    found = procedure.weights_from_thresholds(*thresholds_of(weights, 0.7e-3))
    assert found.midscale_step_lsb == pytest.approx(1.4)
    assert found.msb_weight_lsb == pytest.approx(512)
    assert found.offset_v == pytest.approx(0.7e-3)


@pytest.mark.parametrize("offset_v", [0.7e-3, -0.7e-3])
def test_offset_shifts_every_threshold(offset_v):
    found = procedure.weights_from_thresholds(*thresholds_of(IDEAL_WEIGHTS, offset_v))
    assert found.offset_v == pytest.approx(offset_v)
    assert found.msb_weight_lsb == pytest.approx(512)


def test_four_codes_agree_with_the_model():
    params = equations.mismatch_draw(realistic(comparator_offset_v=-0.5e-3), np.random.default_rng(8))
    weights = procedure.model_weights_lsb(params)
    found = procedure.weights_from_thresholds(*(procedure.model_threshold(code, params)
                                                for code in procedure.THRESHOLD_CODES))
    assert found.msb_weight_lsb == pytest.approx(weights[9], abs=1e-6)
    assert found.bit8_weight_lsb == pytest.approx(weights[8], abs=1e-6)
    assert found.midscale_step_lsb == pytest.approx(weights[9] - weights[:9].sum(), abs=1e-6)
    assert found.offset_v == pytest.approx((procedure.model_threshold(511, params)
                                            + procedure.model_threshold(512, params)) / 2, abs=1e-12)


@pytest.mark.parametrize("missing", [None, float("nan"), float("inf")])
def test_missing_threshold_fails(missing):
    values = [procedure.ideal_threshold(code, VREF) for code in procedure.THRESHOLD_CODES]
    values[2] = missing
    with pytest.raises(ValueError, match="512"):
        procedure.weights_from_thresholds(*values)


def test_non_monotonic_thresholds_fail():
    t256, t511, t512, t768 = (procedure.ideal_threshold(code, VREF) for code in procedure.THRESHOLD_CODES)
    with pytest.raises(ValueError, match="rise"):
        procedure.weights_from_thresholds(t256, t512, t511, t768)
    with pytest.raises(ValueError, match="rise"):
        procedure.weights_from_thresholds(t768, t511, t512, t256)


# TRANSISTOR LADDER

def test_ladder_threshold_between_last_zero_and_first_one():
    inputs = transistors.ladder_inputs(512)
    decisions = [int(vdiff > procedure.ideal_threshold(512, VREF) + 0.3 * LSB) for vdiff in inputs]
    found = transistors.ladder_threshold(inputs, decisions)
    assert abs(found - procedure.ideal_threshold(512, VREF) - 0.3 * LSB) <= 0.125 * LSB


def test_ladder_threshold_takes_a_noisy_flip():
    inputs = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert transistors.ladder_threshold(inputs, [0, 0, 1, 0, 1]) == pytest.approx(2.5)


@pytest.mark.parametrize("decisions", [[0] * 17, [1] * 17, [0] * 16])
def test_ladder_without_a_transition_fails(decisions):
    with pytest.raises(measure.MeasureError):
        transistors.ladder_threshold(transistors.ladder_inputs(256), decisions)


def test_ladder_deck_decides_each_input_once(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/netlist.spice")
    text = transistors.ladder_deck(768)
    measures = [line for line in text.splitlines() if line.startswith(".meas tran cmp_")]
    assert len(measures) == len(transistors.LADDER_LSB)
    source = next(line for line in text.splitlines() if line.startswith("vinp_src"))
    points = source.split("pwl(")[1].rstrip(")").split()
    levels = sorted({float(value) for value in points[1::2]})
    assert len(levels) == len(transistors.LADDER_LSB)
    assert levels[0] == pytest.approx(transistors.INPUT_CM + transistors.ladder_inputs(768)[0] / 2, abs=1e-6)
