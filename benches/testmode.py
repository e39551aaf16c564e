import os
import sys
from pathlib import Path

import measure
import whole_deck as wd

VREF = 1.0
INPUT_CM = 0.5
CODES = (256, 511, 512, 768)
STEP_LSB = 2


def input_source(steps):
    """PWL of one converter input from (time in ns, volts) steps, with 1 ns edges."""
    (start, level), points = steps[0], [f"0n {steps[0][1]:.6f}"]
    for time, value in steps[1:]:
        points += [f"{time:.3f}n {level:.6f}", f"{time + 1:.3f}n {value:.6f}"]
        level = value
    return "pwl(" + " ".join(points) + ")"


def test_deck(code):
    """Load the code once in frame 0, then decide an input 2 LSB below its threshold in frame 1 and 2 LSB above in frame 2."""
    below = measure.threshold(code, VREF) - STEP_LSB * measure.lsb(VREF)
    above = measure.threshold(code, VREF) + STEP_LSB * measure.lsb(VREF)
    change = wd.frame_edge_ns(1, 3)
    vinp = input_source([(0, INPUT_CM + below / 2), (change, INPUT_CM + above / 2)])
    vinn = input_source([(0, INPUT_CM - below / 2), (change, INPUT_CM - above / 2)])

    bits = [(code >> shift) & 1 for shift in range(9, -1, -1)]
    sdi = [(wd.frame_edge_ns(0, index) - wd.PERIOD_NS / 4, bit) for index, bit in enumerate(bits)]
    logic = {
        "rst_n": [(wd.reset_release_ns(), 1)],
        "test_en": [(2, 1)],
        "test_shift": [(wd.reset_release_ns(), 1), (wd.frame_edge_ns(0, 9) + wd.PERIOD_NS / 4, 0)],
        "test_sdi": sdi + [(wd.frame_edge_ns(0, 10), 0)],
    }
    read_below, read_above = wd.frame_edge_ns(2, 1), wd.frame_edge_ns(2, 4)
    measures = [f".meas tran cmp_below find v(test_cmp) at={read_below:.3f}n",
                f".meas tran cmp_above find v(test_cmp) at={read_above:.3f}n"]
    return wd.deck(f"* rolsar test mode at code {code}", (vinp, vinn), logic, read_above + 2, measures, ["v(test_cmp)"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    results = wd.run_all({f"code_{code}": test_deck(code) for code in CODES}, folder)

    values, failed = wd.read_runs(results, ["cmp_below", "cmp_above"])
    observed = []
    for name, found in values.items():
        try:
            pair = [measure.decision_from_level(found[key], vdd) for key in ("cmp_below", "cmp_above")]
        except measure.MeasureError as error:
            failed.append(f"{name}: {error}")
            continue
        print(f"{name}_below = {pair[0]}")
        print(f"{name}_above = {pair[1]}")
        observed += pair
    if failed:
        print("\n".join(failed), file=sys.stderr)
        return 1
    print(f"correct_decisions = {measure.correct_decisions(observed, [0, 1] * len(CODES))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
