import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spot_codes  # noqa: E402

LSB = 2.0 / 1024


def test_centre_of_a_code_at_half_duty():
    vdiff, code, duty = spot_codes.case("centre:594")
    assert code == 594 and duty == 0.5
    # code 594 spans (594 - 511.5) to (595 - 511.5) LSB above zero
    assert vdiff == pytest.approx((594 - 511) * LSB, abs=1e-9)


def test_duty_limits_keep_the_centre_and_set_the_duty():
    assert spot_codes.case("duty60:12") == (spot_codes.case("centre:12")[0], 12, 0.6)
    assert spot_codes.case("duty40:1012")[2] == 0.4


def test_quarter_lsb_either_side_of_a_threshold():
    below, code_below, _ = spot_codes.case("below:13")
    above, code_above, _ = spot_codes.case("above:13")
    assert (code_below, code_above) == (12, 13)
    assert above - below == pytest.approx(0.5 * LSB, abs=1e-9)


def test_unknown_kind_or_code_fails():
    with pytest.raises(SystemExit):
        spot_codes.case("duty55:12")
    with pytest.raises(ValueError):
        spot_codes.case("centre:twelve")
