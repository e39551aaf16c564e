import os
import sys
from pathlib import Path

import converter
import measure
import whole_deck as wd

# Outside CI: the quarter-LSB cases of the converter bench at the thresholds
# of codes 256 and 768.
CODES = (256, 768)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cases = {}
    for code in CODES:
        for side, offset, want in (("below", -0.25, code - 1), ("above", 0.25, code)):
            cases[f"{side}_{code}"] = (converter.threshold_input(offset, code), want)
    decks = {name: converter.conversion_deck(f"{name}, {vdiff * 1e3:.4f} mV", vdiff) for name, (vdiff, _) in cases.items()}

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
    print(f"threshold_misses = {measure.misses([got[name] for name in cases], [want for _, want in cases.values()])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
