import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import measure  # noqa: E402
import testmode  # noqa: E402
import whole_deck as wd  # noqa: E402
from tester.procedure import THRESHOLD_CODES, weights_from_thresholds  # noqa: E402

VREF = testmode.VREF
INPUT_CM = testmode.INPUT_CM
LADDER_LSB = [step / 4 for step in range(-8, 9)]  # -2 to +2 LSB in quarter LSB


def ladder_inputs(code, ladder_lsb=LADDER_LSB):
    return [measure.threshold(code, VREF) + step * measure.lsb(VREF) for step in ladder_lsb]


def ladder_deck(code, ladder_lsb=LADDER_LSB):
    """Load the code once in frame 0, then decide one ladder input in each frame from frame 1 on."""
    inputs = ladder_inputs(code, ladder_lsb)

    # Frame k samples at its r1, so its input steps in at r3 of frame k - 1,
    # after that frame's decision and while the array tracks again.
    vinp, vinn = [], []
    for frame, vdiff in enumerate(inputs, start=1):
        time = 0 if frame == 1 else wd.frame_edge_ns(frame - 1, 3)
        vinp.append((time, INPUT_CM + vdiff / 2))
        vinn.append((time, INPUT_CM - vdiff / 2))

    logic = {
        "rst_n": [(wd.reset_release_ns(), 1)],
        "test_en": [(2, 1)],
        "test_shift": [(wd.reset_release_ns(), 1), (wd.frame_edge_ns(0, 9) + wd.PERIOD_NS / 4, 0)],
        "test_sdi": testmode.serial_bits(code, 0, 0) + [(wd.frame_edge_ns(0, 10), 0)],
    }

    # test_cmp holds a frame's decision from its f2 into the next frame.
    measures = [f".meas tran cmp_{frame} find v(test_cmp) at={wd.frame_edge_ns(frame, 4):.3f}n"
                for frame in range(1, len(inputs) + 1)]
    stop = wd.frame_edge_ns(len(inputs), 4) + 2
    sources = (testmode.input_source(vinp), testmode.input_source(vinn))
    return wd.deck(f"* rolsar threshold ladder at code {code}", sources, logic, stop, measures, ["v(test_cmp)"])


def ladder_threshold(inputs, decisions):
    """Threshold between the highest input decided 0 and the lowest decided 1, from a ladder in rising order."""
    if len(inputs) != len(decisions) or not inputs:
        raise measure.MeasureError("ladder inputs and decisions differ in number, or are empty")
    zeros = [vdiff for vdiff, decision in zip(inputs, decisions) if decision == 0]
    ones = [vdiff for vdiff, decision in zip(inputs, decisions) if decision == 1]
    if not zeros or not ones:
        raise measure.MeasureError(f"no transition on the ladder {inputs[0] * 1e3:.3f} to {inputs[-1] * 1e3:.3f} mV")
    return (max(zeros) + min(ones)) / 2


def main(arguments):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes = [int(text) for text in arguments] or list(THRESHOLD_CODES)
    unknown = [code for code in codes if code not in THRESHOLD_CODES]
    if unknown:
        raise SystemExit(f"codes {unknown} are not test-mode threshold codes {THRESHOLD_CODES}")

    names = [f"cmp_{frame}" for frame in range(1, len(LADDER_LSB) + 1)]
    results = wd.run_all({f"code_{code}": ladder_deck(code) for code in codes}, folder)
    values, failed = wd.read_runs(results, names)
    logs = {name: log for name, _, log in results}

    thresholds = {}
    for code in codes:
        name = f"code_{code}"
        if name not in values:
            continue
        try:
            decisions = [measure.decision_from_level(values[name][key], vdd) for key in names]
            thresholds[code] = ladder_threshold(ladder_inputs(code), decisions)
            seconds = measure.analysis_seconds(logs[name])
        except measure.MeasureError as error:
            failed.append(f"{name}: {error}")
            continue
        print(f"{name}: decisions {''.join(str(decision) for decision in decisions)}")
        print(f"threshold_{code}_mv = {thresholds[code] * 1e3:.4f}")
        print(f"analysis_{code}_s = {seconds:.1f}")

    if failed:
        print("\n".join(failed), file=sys.stderr)
        return 1
    if len(thresholds) == len(THRESHOLD_CODES):
        found = weights_from_thresholds(*(thresholds[code] for code in THRESHOLD_CODES), vref=VREF)
        print(f"msb_weight_lsb = {found.msb_weight_lsb:.4f}")
        print(f"bit8_weight_lsb = {found.bit8_weight_lsb:.4f}")
        print(f"midscale_step_lsb = {found.midscale_step_lsb:.4f}")
        print(f"offset_mv = {found.offset_v * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
