import math
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import equations  # noqa: E402

BITS = 10
FULL = 1 << BITS
THRESHOLD_CODES = (256, 511, 512, 768)
MODEL_CODES = (0, *(1 << bit for bit in range(BITS)), 511)  # 512 is among the powers of two
BRACKET_LSB = float(FULL)
RESOLUTION_LSB = 0.005
REPEATS = 31


def lsb(vref):
    return 2.0 * vref / FULL


def ideal_threshold(code, vref):
    return vref * (2 * code - (FULL - 1)) / FULL


# FORCED DECISION ON THE MODEL

def forced_residue(code, vin_diff, params, rng, count, noise=True):
    """Comparator input of count forced-code decisions, each from its own sampling, as the model's terms give it."""
    tracking = equations.sampled_noise(params, rng, count) if noise else np.zeros(count)
    settled = equations.sampled_input(vin_diff, params) + tracking + equations.dac_voltage(code, params)

    # The DAC steps straight from tracking to the forced code. Base charge is
    # drawn only after the decision, so one decision never sees it.
    residue = settled + equations.settling_left(settled - tracking, params)
    if noise:
        residue = residue + equations.comparator_noise(params, rng, count)
    return residue


def model_tester(params, rng, noise=True):
    """decide(code, vin_diff, count): count decisions of test_cmp, the only answer a tester gets."""
    equations.validate(params)

    def decide(code, vin_diff, count=1):
        return equations.decide(forced_residue(code, vin_diff, params, rng, count, noise), params).astype(int)

    return decide


def model_threshold(code, params):
    """Noiseless threshold of a forced code, solved from the residue, which is linear in the input."""
    at_zero = forced_residue(code, 0.0, params, None, 1, noise=False)[0]
    slope = forced_residue(code, 1.0, params, None, 1, noise=False)[0] - at_zero
    return (params.comparator_offset_v - at_zero) / slope


def model_weights_lsb(params):
    # w_i = 1024 (C_pi/C_p + C_ni/C_n) / (C_sp/C_p + C_sn/C_n), 2^i when ideal
    weight_p, weight_n = equations.bit_weights(params)
    gain = (equations.sampling_cap(params.bit_caps_p) / params.top_cap_p
            + equations.sampling_cap(params.bit_caps_n) / params.top_cap_n)
    return (weight_p + weight_n) / gain / lsb(params.vref) * 2


# SEARCH

def search_threshold(decide, code, vref, repeats=REPEATS, bracket_lsb=BRACKET_LSB, resolution_lsb=RESOLUTION_LSB):
    """Input at which a forced code's test_cmp turns from 0 to 1, by bisection on majorities of repeated decisions."""
    if repeats < 1 or repeats % 2 == 0:
        raise ValueError(f"repeats must be odd so that a majority exists: {repeats}")

    def majority(vin_diff):
        return int(np.sum(decide(code, vin_diff, repeats)) * 2 > repeats)

    # The bracket is the input range itself, as a tester's source gives it, so
    # a badly wrong weight is still found and reported rather than refused.
    low = max(-vref, ideal_threshold(code, vref) - bracket_lsb * lsb(vref))
    high = min(vref, ideal_threshold(code, vref) + bracket_lsb * lsb(vref))
    if majority(low) or not majority(high):
        raise ValueError(f"threshold of code {code} lies outside the input range searched")
    while high - low > resolution_lsb * lsb(vref):
        middle = (low + high) / 2
        if majority(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def weights_from_model_thresholds(thresholds, vref):
    """Bit weights in LSB and offset in V from the thresholds of codes 0, 2^i and 511."""
    # T(D) = o + sum_i w_i d_i - W/2, so T(2^i) - T(0) = w_i alone, and the
    # complements 511 and 512 average to the offset, as in weights_from_thresholds.
    weights = np.array([(thresholds[1 << bit] - thresholds[0]) / lsb(vref) for bit in range(BITS)])
    offset = (thresholds[511] + thresholds[512]) / 2
    return weights, offset


@dataclass
class Recovery:
    weights_lsb: np.ndarray
    offset_v: float
    model_weights_lsb: np.ndarray
    model_offset_v: float
    thresholds: dict

    @property
    def weight_error_lsb(self):
        return float(np.max(np.abs(self.weights_lsb - self.model_weights_lsb)))

    @property
    def offset_error_mv(self):
        return (self.offset_v - self.model_offset_v) * 1e3


def recover_on_model(params, rng, repeats=REPEATS, resolution_lsb=RESOLUTION_LSB):
    """Recover each bit weight and the offset from forced-code searches on the model, noise on."""
    decide = model_tester(params, rng)
    thresholds = {code: search_threshold(decide, code, params.vref, repeats, resolution_lsb=resolution_lsb)
                  for code in MODEL_CODES}
    weights, offset = weights_from_model_thresholds(thresholds, params.vref)
    model_offset = (model_threshold(511, params) + model_threshold(512, params)) / 2
    return Recovery(weights, offset, model_weights_lsb(params), model_offset, thresholds)


# TRANSISTOR THRESHOLDS

@dataclass
class ThresholdWeights:
    msb_weight_lsb: float
    bit8_weight_lsb: float
    midscale_step_lsb: float
    offset_v: float


def weights_from_thresholds(t256, t511, t512, t768, vref=1.0):
    """MSB and bit-8 weights, mid-scale step and input-referred offset from four forced-code thresholds (V)."""
    thresholds = {256: t256, 511: t511, 512: t512, 768: t768}
    for code, value in thresholds.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"threshold of code {code} is missing or not finite: {value}")
    if not t256 < t511 < t512 < t768:
        raise ValueError(f"thresholds do not rise with the code: {thresholds}")
    if not (math.isfinite(vref) and vref > 0):
        raise ValueError(f"vref must be positive: {vref}")

    # With bit weights w_i in LSB, their sum W and offset o,
    # T(D) = o + sum_i w_i d_i - W/2, which is vref (2D - 1023)/1024 when w_i = 2^i.
    # T(256) = o + w8 - W/2
    # T(511) = o + w8 + (w7 + ... + w0) - W/2
    # T(512) = o + w9 - W/2
    # T(768) = o + w9 + w8 - W/2
    unit = lsb(vref)

    # w9 = T(768) - T(256), ideal 512
    msb = (t768 - t256) / unit

    # w8 = T(768) - T(512), ideal 256; T(512) - T(256) = w9 - w8 then closes the MSB
    bit8 = (t768 - t512) / unit

    # w9 - (w8 + ... + w0) = T(512) - T(511), ideal 1
    step = (t512 - t511) / unit

    # 511 and 512 are complements, so their weight sums add to W and cancel: o = (T(511) + T(512))/2
    offset = (t511 + t512) / 2
    return ThresholdWeights(msb, bit8, step, offset)


# BENCH

def main(arguments):
    """Recovery on the model at the corner's simulated parameters, or on nominal ones with 90 uV of noise."""
    if arguments == ["--nominal"]:
        params = replace(equations.nominal_parameters(), comparator_noise_v=90e-6)
    elif not arguments:
        from model import parameters
        params = parameters.simulate(Path(os.environ["SIGNOFF_DIR"]))
    else:
        raise SystemExit("usage: procedure.py [--nominal]")

    found = recover_on_model(params, np.random.default_rng(int(os.environ.get("SIGNOFF_SEED", 1))))
    print(f"tester_msb_weight_lsb = {found.weights_lsb[BITS - 1]:.4f}")
    print(f"tester_weight_error_lsb = {found.weight_error_lsb:.4f}")
    print(f"tester_offset_mv = {found.offset_v * 1e3:.4f}")
    print(f"tester_offset_error_mv = {found.offset_error_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
