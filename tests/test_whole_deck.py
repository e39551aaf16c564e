import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import whole_deck  # noqa: E402

CLEAN = """Circuit: * rolsar conversion, code_12
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
dout9               =  0.000000e+00 at=  1.175000e-06
dout0               =  1.320000e+00 at=  1.175000e-06
Total analysis time (seconds) = 140.9
"""


# LOG CHECK

def test_clean_log_passes():
    whole_deck.check_log(CLEAN)


@pytest.mark.parametrize("line", [
    "Error: no such vector as v(nbias).",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-19: trouble with node xana.top_p",
    "tran simulation(s) aborted",
    "Warning: cannot open file wave.raw",
    "ERROR: could not find a valid modelname",
])
def test_fatal_line_fails(line):
    with pytest.raises(measure.MeasureError):
        whole_deck.check_log(CLEAN + line + "\n")


def test_failed_measure_is_left_to_the_value_check():
    # a measure that found no event prints no value, which read_values refuses
    log = CLEAN + "Error: measure  t_top  (WHEN) : out of interval\n"
    whole_deck.check_log(log)
    with pytest.raises(measure.MeasureError):
        measure.read_values(log, ["t_top"])


# RUNS

def test_read_runs_keeps_clean_runs_and_lists_the_others():
    results = [
        ("code_12", 0, CLEAN),
        ("code_150", 1, CLEAN),
        ("code_290", 0, CLEAN + "Error: no such vector as v(dout3).\n"),
        ("code_430", 0, CLEAN.replace("dout0", "dout1")),
        ("code_594", 0, CLEAN.replace("1.320000e+00", "nan")),
    ]
    for ordered in (results, results[::-1]):
        values, failed = whole_deck.read_runs(ordered, ["dout9", "dout0"])
        assert values == {"code_12": {"dout9": 0.0, "dout0": 1.32}}
        assert sorted(line.split(":")[0] for line in failed) == ["code_150", "code_290", "code_430", "code_594"]
        assert any("exited with 1" in line for line in failed)


def test_read_runs_of_nothing_is_empty():
    assert whole_deck.read_runs([], ["dout9"]) == ({}, [])


# BREAK BEFORE MAKE

def gaps(off_n, on_p9, on_p8, on_n9, on_n8):
    return {"t_tg_n": off_n, "t_drv_p9": on_p9, "t_drv_p8": on_p8, "t_drv_n9": on_n9,
            "t_drv_n8": on_n8}


def test_drive_gap_from_the_last_switch_to_the_first_driver_in_either_order():
    # switch off at 100.5 ns, first driver on at 101.6 ns
    ns = 1e-9
    assert whole_deck.drive_gap_ns(gaps(100.5 * ns, 101.6 * ns, 102 * ns, 101.9 * ns, 102.1 * ns)) \
        == pytest.approx(1.1)
    assert whole_deck.drive_gap_ns(gaps(100.5 * ns, 102.1 * ns, 101.9 * ns, 102 * ns, 101.6 * ns)) \
        == pytest.approx(1.1)


def test_drive_gap_missing_edge_fails():
    values = gaps(1e-7, 1e-7, 1e-7, 1e-7, 1e-7)
    del values["t_drv_n8"]
    with pytest.raises(KeyError):
        whole_deck.drive_gap_ns(values)
