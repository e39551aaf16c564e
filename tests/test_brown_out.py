import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import brown_out  # noqa: E402
import measure  # noqa: E402


def found(code, t_ok=4.0e-6, t_first=4.5e-6, vdd_low=0.7, vdd=1.2):
    values = {f"dout{bit}": vdd * (code >> bit & 1) for bit in range(10)}
    return dict(values, t_ok=t_ok, t_first=t_first, vdd_low=vdd_low, ok_fall=1.0, ok_rise=1.03)


def test_code_after_the_dip():
    assert brown_out.judge(found(594), 1.2) == 594
    assert brown_out.judge(found(37), 1.2) == 37


def test_vdd_ok_back_after_the_sample_fails():
    with pytest.raises(measure.MeasureError):
        brown_out.judge(found(594, t_ok=4.6e-6, t_first=4.5e-6), 1.2)


def test_a_dip_that_never_reached_its_level_fails():
    with pytest.raises(measure.MeasureError):
        brown_out.judge(found(594, vdd_low=0.9), 1.2)


def test_missing_or_garbled_bits_fail():
    values = found(594)
    del values["dout3"]
    with pytest.raises(KeyError):
        brown_out.judge(values, 1.2)
    with pytest.raises(measure.MeasureError):
        brown_out.judge(dict(found(594), dout5=0.6), 1.2)


def test_dip_wave_falls_to_its_level_and_returns():
    wave = brown_out.vdd_wave()
    assert wave.startswith("pwl(0 {vdd}") and wave.endswith("{vdd})")
    assert wave.count(f"n {brown_out.DIP_LEVEL} ") == 2
    times = [float(word[:-1]) for word in wave[4:-1].split() if word.endswith("n")]
    assert times == sorted(times) and times[-1] - times[0] == pytest.approx(1000.0)
