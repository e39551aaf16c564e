import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

VREF = 1.0


# TRANSFER FUNCTION

def test_code_centres_give_their_code():
    for code in (0, 12, 255, 511, 512, 767, 1012, 1023):
        assert measure.ideal_code(measure.code_centre(code, VREF), VREF) == code


def test_zero_input_is_mid_code_511():
    assert measure.ideal_code(0.0, VREF) == 511
    assert measure.threshold(512, VREF) == pytest.approx(VREF / 1024)


def test_lsb_is_two_vref_over_1024():
    assert measure.lsb(VREF) == pytest.approx(1.953125e-3)


def test_over_range_saturates():
    assert measure.ideal_code(1.5, VREF) == 1023
    assert measure.ideal_code(-1.5, VREF) == 0


def test_sign_of_input_sets_the_half():
    assert measure.ideal_code(0.25, VREF) > 511 > measure.ideal_code(-0.25, VREF)


# LOG READING

def test_bits_read_msb_first():
    vdd = 1.2
    levels = [vdd if bit == "1" else 0.0 for bit in "1000000011"]
    assert measure.code_from_bits(levels, vdd) == 515


def test_mid_level_bit_fails():
    with pytest.raises(measure.MeasureError):
        measure.code_from_bits([0.6] + [0.0] * 9, 1.2)


def test_wrong_bit_count_fails():
    with pytest.raises(measure.MeasureError):
        measure.code_from_bits([0.0] * 9, 1.2)


def test_read_values_takes_last_print():
    text = "dout9 = 0\nnoise\ndout9 = 1.2e+00 at= 1e-6\n"
    assert measure.read_values(text, ["dout9"]) == {"dout9": 1.2}


def test_missing_value_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_values("ivdda = 1e-5\n", ["ivdda", "ivdd"])


def test_garbled_value_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_values("ivdd = failed\n", ["ivdd"])


def test_empty_log_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_values("", ["dout0"])


# FIGURES

def test_worst_error_either_order():
    assert measure.worst_error_lsb([12, 152, 290], [12, 150, 290]) == 2
    assert measure.worst_error_lsb([290, 152, 12], [290, 150, 12]) == 2
    assert measure.worst_error_lsb([11, 150], [12, 150]) == 1
    assert measure.worst_error_lsb([150, 11], [150, 12]) == 1


def test_worst_error_needs_pairs():
    with pytest.raises(measure.MeasureError):
        measure.worst_error_lsb([1, 2], [1])
    with pytest.raises(measure.MeasureError):
        measure.worst_error_lsb([], [])


def test_power_known_answer():
    # 3.3 V at 30 uA and 1.2 V at 50 uA delivered: 99 + 60 uW
    assert measure.power_uw([(3.3, -30e-6), (1.2, -50e-6)]) == pytest.approx(159.0)


def test_power_refuses_swapped_sign():
    with pytest.raises(measure.MeasureError):
        measure.power_uw([(3.3, 30e-6), (1.2, -50e-6)])


def test_decisions_counted():
    assert measure.correct_decisions([0, 1, 0, 1], [0, 1, 1, 1]) == 3
    with pytest.raises(measure.MeasureError):
        measure.correct_decisions([0, 1], [0])


def test_decision_levels():
    assert measure.decision_from_level(1.19, 1.2) == 1
    assert measure.decision_from_level(0.01, 1.2) == 0
    with pytest.raises(measure.MeasureError):
        measure.decision_from_level(0.6, 1.2)


def test_analysis_seconds():
    assert measure.analysis_seconds("Total analysis time (seconds) = 125.123\n") == pytest.approx(125.123)
    with pytest.raises(measure.MeasureError):
        measure.analysis_seconds("Total elapsed time (seconds) = 3\n")


# THRESHOLD CASES

def test_misses_counted_either_order():
    assert measure.misses([511, 512], [511, 512]) == 0
    assert measure.misses([512, 512], [511, 512]) == 1
    assert measure.misses([512, 511], [511, 512]) == 2


def test_misses_need_pairs():
    with pytest.raises(measure.MeasureError):
        measure.misses([511], [511, 512])
    with pytest.raises(measure.MeasureError):
        measure.misses([], [])


def test_threshold_cases_straddle_code_512():
    below = measure.threshold(512, VREF) - 0.25 * measure.lsb(VREF)
    above = measure.threshold(512, VREF) + 0.25 * measure.lsb(VREF)
    assert measure.ideal_code(below, VREF) == 511
    assert measure.ideal_code(above, VREF) == 512


# BREAK BEFORE MAKE

def test_gap_known_answer():
    # switches off at 10 and 11 ns, drivers on at 12 and 13 ns
    assert measure.break_before_make([10e-9, 11e-9], [13e-9, 12e-9]) == pytest.approx(1e-9)


def test_gap_takes_last_switch_and_first_driver_in_either_order():
    assert measure.break_before_make([11e-9, 10e-9], [12e-9, 13e-9]) == pytest.approx(1e-9)
    assert measure.break_before_make([10e-9, 11e-9], [12e-9, 10.5e-9]) == pytest.approx(-0.5e-9)


def test_gap_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.break_before_make([], [12e-9])
    with pytest.raises(measure.MeasureError):
        measure.break_before_make([10e-9], [])


# WAVEFORMS

def write_raw(path, names, rows, points=None):
    """A small ngspice binary rawfile; points may claim more rows than are stored."""
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points or len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = "\n".join(lines).encode() + b"\nBinary:\n" + np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(data)
    return path


def test_raw_vectors_by_name(tmp_path):
    raw = write_raw(tmp_path / "a.raw", ["time", "v(A)"], [[0.0, 1.0], [1e-9, 2.0]])
    waves = measure.read_raw(raw)
    assert list(waves["v(a)"]) == [1.0, 2.0]
    assert waves["time"][1] == pytest.approx(1e-9)


def test_raw_cut_short_fails(tmp_path):
    raw = write_raw(tmp_path / "a.raw", ["time", "v(a)"], [[0.0, 1.0]], points=5)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(raw)


def test_raw_garbled_or_missing_fails(tmp_path):
    garbled = tmp_path / "b.raw"
    garbled.write_text("Title: nothing here\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(garbled)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "none.raw")


def waves_of(**columns):
    return {("time" if name == "time" else f"v({name})"): np.asarray(values, dtype=float)
            for name, values in columns.items()}


def test_largest_difference_known_answer():
    # collector 1.4 V over an emitter at 0.3 V at the second point
    waves = waves_of(time=[0, 1, 2], c=[1.0, 1.4, 1.1], e=[0.2, 0.3, 0.4])
    assert measure.largest_difference(waves, [("c", "e")]) == pytest.approx(1.1)
    assert measure.largest_difference(waves, [("e", "c")]) == pytest.approx(-0.7)


def test_largest_difference_worst_pair_in_either_order():
    waves = waves_of(time=[0, 1], p=[1.0, 1.2], n=[1.5, 0.9], e=[0.2, 0.2])
    assert measure.largest_difference(waves, [("p", "e"), ("n", "e")]) == pytest.approx(1.3)
    assert measure.largest_difference(waves, [("n", "e"), ("p", "e")]) == pytest.approx(1.3)


def test_largest_difference_window():
    waves = waves_of(time=[0, 1, 2], c=[3.0, 1.0, 1.2], e=[0.0, 0.0, 0.0])
    assert measure.largest_difference(waves, [("c", "e")], start_s=1) == pytest.approx(1.2)
    with pytest.raises(measure.MeasureError):
        measure.largest_difference(waves, [("c", "e")], start_s=5)


def test_largest_difference_missing_or_bad_input_fails():
    waves = waves_of(time=[0, 1], c=[1.0, float("nan")], e=[0.0, 0.0])
    with pytest.raises(measure.MeasureError):
        measure.largest_difference(waves, [("c", "e")])
    with pytest.raises(measure.MeasureError):
        measure.largest_difference(waves, [("c", "missing")])
    with pytest.raises(measure.MeasureError):
        measure.largest_difference(waves, [])


# CROSSINGS AND FIRING GAINS

def test_crossings_known_answer():
    # 0 to 1 V and back over 4 ns: rises through 0.25 V at 0.5 ns, falls through it at 3.5 ns
    time = np.array([0.0, 2.0, 4.0]) * 1e-9
    wave = [0.0, 1.0, 0.0]
    assert np.array(measure.crossings(time, wave, 0.25)) * 1e9 == pytest.approx([0.5])
    assert np.array(measure.crossings(time, wave, 0.25, rising=False)) * 1e9 == pytest.approx([3.5])


def test_crossings_in_order_and_from_start():
    time = np.arange(6) * 1e-9
    wave = [0.0, 1.0, 0.0, 1.0, 0.0, 1.0]
    assert np.array(measure.crossings(time, wave, 0.5)) * 1e9 == pytest.approx([0.5, 2.5, 4.5])
    assert np.array(measure.crossings(time, wave, 0.5, start_s=1e-9)) * 1e9 == pytest.approx([2.5, 4.5])
    assert measure.crossings(time, wave, 2.0) == []


def test_crossings_garbled_wave_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0], [0.0], 0.5)


def test_value_at_known_answer():
    time = np.array([0.0, 1.0, 3.0]) * 1e-9
    assert measure.value_at(time, [1.0, 2.0, -2.0], 2e-9) == pytest.approx(0.0)
    assert measure.value_at(time, [1.0, 2.0, -2.0], 0.25e-9) == pytest.approx(1.25)


def test_value_outside_the_wave_fails():
    with pytest.raises(measure.MeasureError):
        measure.value_at([0.0, 1e-9], [0.0, 1.0], 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.value_at([0.0, 1e-9], [0.0, 1.0], -1e-12)


def firing_waves():
    """Latch clock rising through half of 3.3 V at 10 and 30 ns, residues 1 mV and -0.5 mV there, amplified 10 and 8
    times."""
    time = np.arange(0.0, 41.0) * 1e-9
    fire = np.zeros(time.size)
    fire[10:20] = fire[30:] = 3.3
    fire[[10, 30]] = 1.65
    top = np.where(time < 20e-9, 1e-3, -0.5e-3)
    amp = np.where(time < 20e-9, 10e-3, -4e-3)
    return time, fire, amp, top


def test_firing_gains_known_answer():
    time, fire, amp, top = firing_waves()
    assert measure.firing_gains(time, fire, amp, top, 1.6, 2) == pytest.approx([10.0, 8.0])
    assert measure.firing_gains(time, fire, amp, top, 1.6, 1) == pytest.approx([10.0])


def test_firing_gains_missing_edge_or_residue_fails():
    time, fire, amp, top = firing_waves()
    with pytest.raises(measure.MeasureError):
        measure.firing_gains(time, fire, amp, top, 1.6, 3)
    with pytest.raises(measure.MeasureError):
        measure.firing_gains(time, fire, amp, np.zeros(time.size), 1.6, 2)
    with pytest.raises(measure.MeasureError):
        measure.firing_gains(time, np.zeros(time.size), amp, top, 1.6, 1)


def test_largest_spread_either_order():
    assert measure.largest_spread([1.0, 4.0, 2.5]) == pytest.approx(3.0)
    assert measure.largest_spread([2.5, 4.0, 1.0]) == pytest.approx(3.0)
    assert measure.largest_spread([-2.0, 1.0]) == pytest.approx(3.0)


def test_largest_spread_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.largest_spread([])
