import os
import sys
from pathlib import Path

import converter
import measure
import whole_deck as wd

# Conversions named on the command line, each as KIND:CODE, where KIND is
# centre (the code's centre), below or above (0.25 LSB from its threshold), all
# at 50% duty, or duty40 or duty60 (the code's centre at that clock duty).
OFFSETS = {"below": (-0.25, -1), "above": (0.25, 0)}
DUTIES = {"duty40": 0.4, "duty60": 0.6}


def case(text):
    kind, _, number = text.partition(":")
    code = int(number)
    if kind == "centre":
        return measure.code_centre(code, converter.VREF), code, 0.5
    if kind in DUTIES:
        return measure.code_centre(code, converter.VREF), code, DUTIES[kind]
    if kind in OFFSETS:
        offset, shift = OFFSETS[kind]
        return converter.threshold_input(offset, code), code + shift, 0.5
    raise SystemExit(f"unknown case {text!r}: use centre:CODE, below:CODE, above:CODE, duty40:CODE or duty60:CODE")


def main(arguments):
    if not arguments:
        raise SystemExit("no cases given")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cases = {text.replace(":", "_"): case(text) for text in arguments}
    decks = {name: converter.conversion_deck(f"{name}, {vdiff * 1e3:.4f} mV, duty {duty:.2f}", vdiff, duty)
             for name, (vdiff, _, duty) in cases.items()}

    values, failed = wd.read_runs(wd.run_all(decks, folder), [f"dout{bit}" for bit in converter.BITS])
    got = {}
    for name, found in values.items():
        try:
            got[name] = measure.code_from_bits([found[f"dout{bit}"] for bit in converter.BITS], vdd)
        except measure.MeasureError as error:
            failed.append(f"{name}: {error}")
            continue
        print(f"{name} = {got[name]}")
    if failed:
        print("\n".join(failed), file=sys.stderr)
        return 1
    wants = [want for _, want, _ in cases.values()]
    print(f"misses = {measure.misses([got[name] for name in cases], wants)}")
    print(f"max_error_lsb = {measure.worst_error_lsb([got[name] for name in cases], wants)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
