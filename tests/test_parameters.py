import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import parameters  # noqa: E402
from model.equations import BITS, SOURCE_RESISTANCE_OHM  # noqa: E402

NS = 1e-9
STEP_NS = 0.1


def grid():
    return np.arange(0.0, parameters.WEIGHTS_STOP + STEP_NS / 2, STEP_NS) * NS


def trapezoid(time, start_ns, flat_ns, height):
    """A pulse with 1 ns edges on grid points, whose area is height (flat_ns + 1 ns)."""
    points = np.array([start_ns, start_ns + 1, start_ns + 1 + flat_ns, start_ns + 2 + flat_ns]) * NS
    return np.interp(time, points, [0.0, height, height, 0.0])


def step(time, start_ns, stop_ns, height):
    return np.interp(time, [start_ns * NS, stop_ns * NS], [0.0, height])


# BIT WEIGHTS

UNIT = 6.3e-15
CAPS = {"p": [UNIT * 2 ** bit * (1 + 0.01 * bit) for bit in range(BITS)],
        "n": [UNIT * 2 ** bit * (1 - 0.005 * bit) for bit in range(BITS)]}
TOPS = {"p": 1.12 * (sum(CAPS["p"]) + CAPS["p"][0]), "n": 1.09 * (sum(CAPS["n"]) + CAPS["n"][0])}
STEADY = {"p": 6e-9, "n": -4e-9}  # base current through each top switch
DRIFT = {"p": 3e4, "n": -2e4}  # V/s of each floating top plate before the charge


def weight_waves():
    """Waveforms of the weights deck with the capacitances above: each bit's charge in a 4 ns pulse after its step,
    each top plate moved by the known charge over a drift."""
    time = grid()
    waves = {"time": time}
    for side, sign in (("p", 1), ("n", -1)):
        current = np.full(time.size, STEADY[side])
        for bit in range(BITS):
            start = parameters.BIT_START + (BITS - 1 - bit) * parameters.BIT_SLOT
            waves[f"v(xdac_{side}.b{bit})"] = (0.0 if sign > 0 else 1.0) + sign * step(time, start, start + 1, 1.0)
            current += trapezoid(time, start + 1, 3, sign * CAPS[side][bit] / (4 * NS))
        waves[f"i(vvcm_{side})"] = current
        move = sign * parameters.charge_in() / TOPS[side]
        waves[f"v(top_{side})"] = 1.5 + DRIFT[side] * time + step(time, parameters.CHARGE_START, parameters.CHARGE_END,
                                                                   move)
    return waves


def test_integral_known_answer():
    time = np.array([0.0, 1.0, 2.0])
    assert parameters.integral(time, np.array([0.0, 1.0, 0.0]), 0.25, 0.75) == pytest.approx(0.25)
    assert parameters.integral(time, np.array([0.0, 1.0, 0.0]), 0.5, 1.5) == pytest.approx(0.75)


def test_known_charge_is_110_fc():
    assert parameters.charge_in() * 1e15 == pytest.approx(110.0)


def test_weights_known_answer():
    caps, tops = parameters.weights_from(weight_waves())
    for side in ("p", "n"):
        assert np.array(caps[side]) / CAPS[side] == pytest.approx(np.ones(BITS), rel=1e-4)
        assert tops[side] / TOPS[side] == pytest.approx(1.0, rel=1e-4)


def test_weights_swapped_current_fails():
    waves = weight_waves()
    waves["i(vvcm_n)"] = -waves["i(vvcm_n)"]
    with pytest.raises(parameters.ParameterError):
        parameters.weights_from(waves)


def test_weights_top_moving_the_wrong_way_fails():
    waves = weight_waves()
    waves["v(top_p)"] = 3.0 - waves["v(top_p)"]
    with pytest.raises(parameters.ParameterError):
        parameters.weights_from(waves)


def test_weights_bit_that_did_not_swing_fails():
    waves = weight_waves()
    waves["v(xdac_p.b4)"] = 0.5 * waves["v(xdac_p.b4)"]
    with pytest.raises(parameters.ParameterError):
        parameters.weights_from(waves)


@pytest.mark.parametrize("name", ["time", "i(vvcm_p)", "v(top_n)", "v(xdac_n.b0)"])
def test_weights_missing_vector_fails(name):
    waves = weight_waves()
    del waves[name]
    with pytest.raises(parameters.ParameterError):
        parameters.weights_from(waves)


def test_weights_garbled_current_fails():
    waves = weight_waves()
    waves["i(vvcm_p)"] = np.full(waves["time"].size, np.nan)
    with pytest.raises(parameters.ParameterError):
        parameters.weights_from(waves)


# TIMING

def timing_values(settles_ns, on_times_ns):
    edges = [parameters.FIRST_EDGE + parameters.LOGIC_EDGE / 2,
             parameters.FIRST_EDGE + parameters.PERIOD + parameters.LOGIC_EDGE / 2]
    values = {}
    for index, (edge, settle, on_time) in enumerate(zip(edges, settles_ns, on_times_ns), start=1):
        values[f"run_rise{index}"] = (edge + settle) * NS
        values[f"run_fall{index}"] = (edge + settle + on_time) * NS
    return values


def test_timing_known_answer():
    settle, on_time, settles = parameters.timing_from(timing_values([7.5, 9.0], [38.0, 36.0]))
    assert settle / NS == pytest.approx(7.5)
    assert on_time / NS == pytest.approx(38.0)
    assert np.array(settles) / NS == pytest.approx([7.5, 9.0])


def test_timing_worst_in_either_order():
    settle, on_time, _ = parameters.timing_from(timing_values([9.0, 7.5], [36.0, 38.0]))
    assert settle / NS == pytest.approx(7.5)
    assert on_time / NS == pytest.approx(38.0)


def test_timing_tail_still_on_fails():
    with pytest.raises(parameters.ParameterError):
        parameters.timing_from(timing_values([7.5, 8.0], [120.0, 36.0]))


@pytest.mark.parametrize("name", ["run_rise1", "run_fall1", "run_rise2", "run_fall2"])
def test_timing_garbled_or_missing_value_fails(name):
    values = timing_values([7.5, 9.0], [38.0, 36.0])
    values[name] = float("nan")
    with pytest.raises(parameters.ParameterError):
        parameters.timing_from(values)
    del values[name]
    with pytest.raises(parameters.ParameterError):
        parameters.timing_from(values)


@pytest.mark.parametrize("settles_ns", [[-2.0, 9.0], [9.0, -2.0]])
def test_timing_tail_on_before_its_edge_fails(settles_ns):
    with pytest.raises(parameters.ParameterError):
        parameters.timing_from(timing_values(settles_ns, [38.0, 36.0]))


# BASE CURRENT AND DRIVER

def test_base_current_known_answer():
    values = {"base_p": 12e-9, "run_p": 1.0, "base_n": 14e-9, "run_n": 0.99}
    assert parameters.base_from(values) * 1e9 == pytest.approx(13.0)


@pytest.mark.parametrize("run_p, run_n", [(0.5, 1.0), (1.0, 0.5)])
def test_base_current_with_the_timer_held_fails(run_p, run_n):
    with pytest.raises(parameters.ParameterError):
        parameters.base_from({"base_p": 12e-9, "run_p": run_p, "base_n": 14e-9, "run_n": run_n})


def test_base_current_mean_in_either_order():
    values = {"base_p": 12e-9, "run_p": 1.0, "base_n": 14e-9, "run_n": 0.99}
    swapped = {"base_p": 14e-9, "run_p": 0.99, "base_n": 12e-9, "run_n": 1.0}
    assert parameters.base_from(values) == pytest.approx(parameters.base_from(swapped))


@pytest.mark.parametrize("base_p, base_n", [(-12e-9, 14e-9), (12e-9, -14e-9)])
def test_base_current_of_swapped_sign_fails(base_p, base_n):
    with pytest.raises(parameters.ParameterError):
        parameters.base_from({"base_p": base_p, "run_p": 1.0, "base_n": base_n, "run_n": 1.0})


@pytest.mark.parametrize("name", ["base_p", "run_p", "base_n", "run_n"])
def test_base_current_garbled_or_missing_value_fails(name):
    values = {"base_p": 12e-9, "run_p": 1.0, "base_n": 14e-9, "run_n": 0.99}
    values[name] = float("nan")
    with pytest.raises(parameters.ParameterError):
        parameters.base_from(values)
    del values[name]
    with pytest.raises(parameters.ParameterError):
        parameters.base_from(values)


def test_driver_tau_is_the_slower_case_in_either_order():
    assert parameters.driver_tau_from({"driver_tau_rise_ns": 0.47, "driver_tau_fall_ns": 0.30}) == 0.47
    assert parameters.driver_tau_from({"driver_tau_rise_ns": 0.30, "driver_tau_fall_ns": 0.47}) == 0.47


@pytest.mark.parametrize("rise, fall", [(float("nan"), 0.30), (0.47, float("nan")), (None, 0.30), (0.47, None)])
def test_driver_tau_garbled_or_missing_fails(rise, fall):
    values = {name: value for name, value in (("driver_tau_rise_ns", rise), ("driver_tau_fall_ns", fall))
              if value is not None}
    with pytest.raises(parameters.ParameterError):
        parameters.driver_tau_from(values)


def test_within_range():
    assert parameters.within("base", 12.4, 1, 1000, "nA") == 12.4
    for value in (0.5, 2000.0, float("nan")):
        with pytest.raises(parameters.ParameterError):
            parameters.within("base", value, 1, 1000, "nA")


# LEAKAGE

def leakage_waves(current=None, sign=1):
    """A tracking sweep whose side draws current(level) from its input; sign=-1 moves the resistor copy's pin the
    wrong way."""
    level = np.linspace(0.0, 1.0, 101)
    current = -40e-9 + 630e-9 * level if current is None else current
    return {"v(vin)": level, "i(vvin)": -current,
            "v(vin_r)": level - sign * SOURCE_RESISTANCE_OHM * current}


def test_leakage_known_answer():
    levels, currents = parameters.leakage_from(leakage_waves())
    assert levels[0] == 0.0 and levels[-1] == pytest.approx(1.0)
    assert np.array(currents)[[0, 50, 100]] * 1e9 == pytest.approx([-40.0, 275.0, 590.0])


def test_leakage_pin_moving_the_wrong_way_fails():
    with pytest.raises(parameters.ParameterError):
        parameters.leakage_from(leakage_waves(sign=-1))


@pytest.mark.parametrize("name", ["v(vin)", "i(vvin)", "v(vin_r)"])
def test_leakage_missing_vector_fails(name):
    waves = leakage_waves()
    del waves[name]
    with pytest.raises(parameters.ParameterError):
        parameters.leakage_from(waves)


def test_leakage_garbled_sweep_fails():
    waves = leakage_waves()
    waves["i(vvin)"][10] = np.nan
    with pytest.raises(parameters.ParameterError):
        parameters.leakage_from(waves)

    short = {name: values[:60] for name, values in leakage_waves().items()}
    with pytest.raises(parameters.ParameterError):
        parameters.leakage_from(short)

    backwards = {name: values[::-1].copy() for name, values in leakage_waves().items()}
    with pytest.raises(parameters.ParameterError):
        parameters.leakage_from(backwards)


def test_leakage_too_large_fails():
    with pytest.raises(parameters.ParameterError):
        parameters.leakage_from(leakage_waves(current=np.linspace(0.0, 20e-6, 101)))


# DECK RUNNER

def test_read_deck_values():
    log = "base_p = 1.2e-08\nrun_p = 1.0\nTotal analysis time (seconds) = 1.0\n"
    assert parameters.read_deck("base", 0, log, ["base_p", "run_p"]) == {"base_p": 1.2e-8, "run_p": 1.0}


@pytest.mark.parametrize("returncode, log", [
    (1, "base_p = 1.2e-08\n"),
    (0, "Error: no such vector as v(nbias).\nbase_p = 1.2e-08\n"),
    (0, "run_p = 1.0\n"),
    (0, "base_p = nan\n"),
])
def test_read_deck_failures(returncode, log):
    with pytest.raises(parameters.ParameterError):
        parameters.read_deck("base", returncode, log, ["base_p"])


def corner_env(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a b\n.ends\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_TEMP": "27"}


def test_bench_deck_writes_in_its_own_includes_and_replaces_once(tmp_path):
    env = corner_env(tmp_path)
    (tmp_path / "timing.inc").write_text(".param period=83.333n\n.param vdda=3.3\n")
    bench = tmp_path / "bench.sp"
    bench.write_text("bench title\n.include ../netlist/comparator_core.spice\n.include $ROOT/netlist/cdac.spice\n"
                     ".include timing.inc\n.param vdda = 3.3\nx = 1 / 0.97\n.control\nrun\n.endc\n.end\n")
    text = parameters.bench_deck(bench, env, replacements=[("/ 0.97\n", "\n")])
    lines = text.splitlines()
    assert lines[0] == "bench title"
    assert ".param period=83.333n" in lines and "x = 1 " in lines
    assert not any(line.startswith(".param vdda") or "netlist/" in line for line in lines)
    assert lines.count("set num_threads=1") == 1 and "quit" in lines
    with pytest.raises(parameters.ParameterError):
        parameters.bench_deck(bench, env, replacements=[("/ 0.5\n", "\n")])


def test_every_deck_of_the_model_is_written(tmp_path):
    # a bench edited under the model's replacements fails here rather than at a corner
    env = corner_env(tmp_path)
    benches = parameters.BENCHES
    texts = [parameters.weights_deck(env), parameters.timing_deck(env), parameters.base_deck(env),
             parameters.leakage_deck(env),
             parameters.bench_deck(benches / "noise.sp", env, replacements=parameters.NOISE_AT_TOP_PLATES),
             parameters.bench_deck(benches / "offset.sp", env),
             parameters.bench_deck(benches / "driver.sp", env, extra=["cdac"])]
    for text in texts:
        assert "set num_threads=1" in text and "quit" in text and text.rstrip().endswith(".end")
        assert "/ 0.97" not in text


def test_core_probes_follow_the_flat_extraction_in_every_instance():
    # the extracted core is flat: xpreamp.run is xpreamp_run there, in the held copy too
    flat = "X1 xpreamp_run xlatch_xp a b c npn\n"
    text = "save xcore.xpreamp.run\nr1 vdda xheld.xlatch.xp 10k\nr2 a xbias.nref 1\n"
    mapped = parameters.flatten_core_probes(text, flat)
    assert "xcore.xpreamp_run" in mapped and "xheld.xlatch_xp" in mapped
    assert "xbias.nref" in mapped and "xcore.xpreamp.run" not in mapped and "xheld.xlatch.xp" not in mapped
    # the schematic core keeps its hierarchy
    assert parameters.flatten_core_probes(text, "X1 run xp a b c npn\n") == text
