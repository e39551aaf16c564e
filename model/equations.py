import math
import numbers
from dataclasses import dataclass, fields, replace

import numpy as np

BITS = 10
FULL = 1 << BITS
BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

# The inputs sit at 0.5 V common mode, which reaches the comparator only
# through a difference between the two sides' sampling gains.
INPUT_COMMON_MODE_V = 0.5

UNIT_CAP_F = 6.32e-15  # cap_cmim 2 x 2 um
UNIT_MISMATCH = 0.005  # 1 %/sqrt(um^2) on 4 um^2
SOURCE_RESISTANCE_OHM = 1e3  # datasheet condition, each input


@dataclass
class Parameters:
    vref: float
    temperature_k: float
    bit_caps_p: tuple
    bit_caps_n: tuple
    top_cap_p: float
    top_cap_n: float
    comparator_noise_v: float
    comparator_offset_v: float
    driver_tau_s: float
    settle_time_s: float
    base_current_a: float
    on_time_s: float
    leakage_levels_v: tuple
    leakage_a: tuple


def _check(name, value, positive=True):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive: {value!r}")


def validate(params):
    """Raise ValueError unless every parameter is there, finite and, except the offset, the leakage and a zero
    comparator noise, positive."""
    if not isinstance(params, Parameters):
        raise ValueError(f"expected Parameters, got {type(params).__name__}")
    for field in fields(Parameters):
        value = getattr(params, field.name)
        if field.name.startswith("bit_caps"):
            if not isinstance(value, (tuple, list, np.ndarray)) or len(value) != BITS:
                raise ValueError(f"{field.name} must hold {BITS} capacitances, got {value!r}")
            for index, cap in enumerate(value):
                _check(f"{field.name}[{index}]", cap)
        elif field.name.startswith("leakage"):
            if not isinstance(value, (tuple, list, np.ndarray)) or len(value) < 2:
                raise ValueError(f"{field.name} must hold at least two values, got {value!r}")
            for index, item in enumerate(value):
                _check(f"{field.name}[{index}]", item, positive=False)
        elif field.name == "comparator_noise_v":
            # zero is the noise turned off, for codes taken without noise
            _check(field.name, value, positive=False)
            if value < 0:
                raise ValueError(f"{field.name} must not be negative: {value!r}")
        else:
            _check(field.name, value, positive=field.name != "comparator_offset_v")
    if len(params.leakage_levels_v) != len(params.leakage_a):
        raise ValueError("leakage_levels_v and leakage_a differ in length")
    if np.any(np.diff(params.leakage_levels_v) <= 0):
        raise ValueError(f"leakage_levels_v must rise: {params.leakage_levels_v!r}")
    for side in ("p", "n"):
        array = sampling_cap(getattr(params, f"bit_caps_{side}"))
        if getattr(params, f"top_cap_{side}") < array:
            raise ValueError(f"top_cap_{side} is smaller than the array it contains")


# PHYSICAL TERMS
# All voltages below are at the comparator input, top_n - top_p, which is
# positive when the input lies above the trial's threshold.

def sampling_cap(bit_caps):
    # C_s = sum(C_i) + C_dummy, the dummy being one unit like bit 0
    return float(np.sum(bit_caps)) + bit_caps[0]


def thermal_voltage(params):
    # V_t = k T / q
    return BOLTZMANN * params.temperature_k / ELECTRON


def sampled_noise(params, rng, count):
    # v_p^2 = kT/C_p and v_n^2 = kT/C_n, frozen when top_switch opens
    kt = BOLTZMANN * params.temperature_k
    noise_p = rng.normal(0.0, math.sqrt(kt / params.top_cap_p), count)
    noise_n = rng.normal(0.0, math.sqrt(kt / params.top_cap_n), count)
    return noise_n - noise_p


def comparator_noise(params, rng, count):
    # v ~ N(0, comparator_noise_v), fresh at every decision
    return rng.normal(0.0, params.comparator_noise_v, count)


def decide(residue, params):
    # d = 1 when the residue exceeds the systematic offset
    return residue > params.comparator_offset_v


def input_leakage(vin, params):
    # I_leak(v_in), interpolated in the side's tracking sweep, positive out of the pin
    return np.interp(vin, params.leakage_levels_v, params.leakage_a)


def leaky_input(vin, params):
    # v_s = v_in - R_s I_leak(v_in), the pin voltage while the side tracks
    return vin - SOURCE_RESISTANCE_OHM * input_leakage(vin, params)


def sampled_input(vin_diff, params):
    # V_top = vcm - C_s v_s / C_top on each side, v_in = v_cm +- v_diff / 2
    gain_p = sampling_cap(params.bit_caps_p) / params.top_cap_p
    gain_n = sampling_cap(params.bit_caps_n) / params.top_cap_n
    vinp = leaky_input(INPUT_COMMON_MODE_V + vin_diff / 2, params)
    vinn = leaky_input(INPUT_COMMON_MODE_V - vin_diff / 2, params)
    return gain_p * vinp - gain_n * vinn


def bit_weights(params):
    # dV_top = C_i vref / C_top on each side
    weight_p = np.asarray(params.bit_caps_p, dtype=float) * params.vref / params.top_cap_p
    weight_n = np.asarray(params.bit_caps_n, dtype=float) * params.vref / params.top_cap_n
    return weight_p, weight_n


def dac_voltage(codes, params):
    # P side bit i at vref when d_i = 1, N side when d_i = 0, dummy at vss
    weight_p, weight_n = bit_weights(params)
    bits = (np.asarray(codes)[..., None] >> np.arange(BITS)) & 1
    return (1 - bits) @ weight_n - bits @ weight_p


def settling_left(step, params):
    # e = exp(-t_settle / tau) of each DAC step is still missing at the release
    return -step * math.exp(-params.settle_time_s / params.driver_tau_s)


def base_charge(residue, params):
    # Q = I_B t_on, split (1 +- tanh(v / 2 V_t)) / 2 between the bases; each
    # side's share leaves its own top plate, so the residue moves towards zero
    charge = params.base_current_a * params.on_time_s
    share_n = (1 + np.tanh(residue / (2 * thermal_voltage(params)))) / 2
    return -charge * share_n / params.top_cap_n + charge * (1 - share_n) / params.top_cap_p


# CONVERSION

def _sample(vin_diff, params, rng, noise):
    """Top-plate difference while tracking, and the sampled input's part of the residue after it."""
    count = len(vin_diff)
    tracking = sampled_noise(params, rng, count) if noise else np.zeros(count)
    return tracking, sampled_input(vin_diff, params) + tracking


def _search(vin_diff, params, rng, noise):
    vin_diff = np.asarray(vin_diff, dtype=float)
    before, held = _sample(vin_diff.ravel(), params, rng, noise)

    codes = np.zeros(held.size, dtype=int)
    for bit in reversed(range(BITS)):
        trial = codes | (1 << bit)
        settled = held + dac_voltage(trial, params)
        residue = settled + settling_left(settled - before, params)
        if noise:
            residue = residue + comparator_noise(params, rng, held.size)
        codes = np.where(decide(residue, params), trial, codes)

        # base current drawn while the preamplifier is on
        drawn = base_charge(settled, params)
        held = held + drawn
        before = settled + drawn

    return codes.reshape(vin_diff.shape)


def convert(vin_diff, params, rng=None, noise=True):
    """Code of one differential input, searched as sar_ctrl does."""
    validate(params)
    if noise and rng is None:
        raise ValueError("a noisy conversion needs an rng")
    return int(_search(np.array([vin_diff]), params, rng, noise)[0])


def convert_record(vin_diffs, params, rng, noise=True):
    validate(params)
    if noise and rng is None:
        raise ValueError("a noisy conversion needs an rng")
    return _search(vin_diffs, params, rng, noise)


def forced_decision(vin_diff, code, params, rng=None, noise=True):
    """Test-mode frame: the code forced on the DAC straight from tracking, then one decision."""
    validate(params)
    if noise and rng is None:
        raise ValueError("a noisy decision needs an rng")
    vin_diff = np.asarray(vin_diff, dtype=float)
    before, held = _sample(vin_diff.ravel(), params, rng, noise)

    settled = held + dac_voltage(np.full(held.size, code), params)
    residue = settled + settling_left(settled - before, params)
    if noise:
        residue = residue + comparator_noise(params, rng, held.size)
    decisions = decide(residue, params).astype(int).reshape(vin_diff.shape)
    return int(decisions) if decisions.ndim == 0 else decisions


# FIGURES

def sine_input(vref, cycles, points, dbfs=-1.0):
    """Coherently sampled differential sine, full scale being +-vref."""
    amplitude = vref * 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points)


def sndr_db(codes, cycles, points):
    """SNDR of a coherent, windowless record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.size != points or not 0 < cycles < points // 2 or math.gcd(cycles, points) != 1:
        raise ValueError(f"{codes.size} codes with {cycles} cycles in {points} points is not coherent")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    signal = power[cycles]
    return 10 * math.log10(signal / (power.sum() - signal))


def ideal_sndr_db(bits=BITS, dbfs=-1.0):
    # SNDR = 6.02 N + 1.76 dB + dBFS
    return 20 * math.log10(2 ** bits * math.sqrt(1.5)) + dbfs


def inl_dnl(codes_of_ramp):
    """INL and DNL in LSB of codes 1..1022 from a slow ramp past both ends of the range.

    INL is taken at each code's upper transition, on the line through the
    first and last transitions counted.
    """
    counts = np.bincount(np.asarray(codes_of_ramp, dtype=int), minlength=FULL)[1:FULL - 1]
    if counts.sum() == 0:
        raise ValueError("the ramp gives no code between the end codes")
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl)
    return inl, dnl


def mismatch_draw(params, rng):
    """Parameters with each side's bit capacitors drawn from the kit's cap_cmim mismatch."""
    # bit i is one device of 2^i units, sigma 0.5 % / sqrt(2^i)
    sigma = UNIT_MISMATCH / np.sqrt(2.0 ** np.arange(BITS))
    drawn = {}
    for side in ("p", "n"):
        nominal = np.asarray(getattr(params, f"bit_caps_{side}"), dtype=float)
        caps = nominal * (1 + sigma * rng.standard_normal(BITS))
        drawn[f"bit_caps_{side}"] = tuple(caps)
        drawn[f"top_cap_{side}"] = getattr(params, f"top_cap_{side}") + sampling_cap(caps) - sampling_cap(nominal)
    return replace(params, **drawn)


def nominal_parameters():
    """Ideal parameters from the unit capacitor and the array alone, for tests."""
    caps = tuple(UNIT_CAP_F * 2 ** bit for bit in range(BITS))
    top = UNIT_CAP_F * FULL + 200e-15
    return Parameters(
        vref=1.0,
        temperature_k=300.0,
        bit_caps_p=caps,
        bit_caps_n=caps,
        top_cap_p=top,
        top_cap_n=top,
        comparator_noise_v=1e-9,
        comparator_offset_v=0.0,
        driver_tau_s=1e-12,
        settle_time_s=10e-9,
        base_current_a=1e-15,
        on_time_s=40e-9,
        leakage_levels_v=(0.0, 1.0),
        leakage_a=(0.0, 0.0),
    )
