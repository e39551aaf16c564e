import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import equations, parameters  # noqa: E402
from tester import procedure  # noqa: E402

# SINE AND DRAWS
# 4096 points with 127 cycles is coherent (127 is prime) and puts no input
# twice on the same code pattern. Ten fixed seeds draw the array mismatch,
# and the worst draw is the figure.
POINTS = 4096
CYCLES = 127
DRAWS = range(10)
NOISE_SEED = 1000


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    params = parameters.simulate(folder)

    sine = equations.sine_input(params.vref, CYCLES, POINTS, dbfs=-1.0)
    results, records = [], []
    for seed in DRAWS:
        drawn = equations.mismatch_draw(params, np.random.default_rng(seed))
        records.append(equations.convert_record(sine, drawn, np.random.default_rng(NOISE_SEED + seed)))
        results.append(equations.sndr_db(records[-1], CYCLES, POINTS))
        print(f"sndr_draw{seed}_db = {results[-1]:.3f}")
    nominal = equations.convert_record(sine, params, np.random.default_rng(NOISE_SEED))
    print(f"sndr_nominal_db = {equations.sndr_db(nominal, CYCLES, POINTS):.3f}")
    print(f"sndr_ideal_db = {equations.ideal_sndr_db():.3f}")
    print(f"sndr_db = {min(results):.3f}")

    # LINEARITY
    # A slow ramp, 16 points a code, noise off, on the simulated weights and
    # on the worst draw.
    ramp = np.linspace(-1.01 * params.vref, 1.01 * params.vref, 16 * equations.FULL)
    worst = equations.mismatch_draw(params, np.random.default_rng(int(np.argmin(results))))
    linearity = {}
    for name, case in (("", params), ("_worst_draw", worst)):
        inl, dnl = equations.inl_dnl(equations.convert_record(ramp, case, None, noise=False))
        linearity[name] = (inl, dnl)
        print(f"inl{name}_lsb = {np.max(np.abs(inl)):.3f}")
        print(f"dnl{name}_lsb = {np.max(np.abs(dnl)):.3f}")

    # The worst draw's record and both ramps are kept for the datasheet's plots.
    np.savez(folder / "model_record.npz", codes=records[int(np.argmin(results))], cycles=CYCLES,
             inl=linearity[""][0], dnl=linearity[""][1], inl_worst=linearity["_worst_draw"][0],
             dnl_worst=linearity["_worst_draw"][1])

    # TESTER ON THE MODEL
    found = procedure.recover_on_model(params, np.random.default_rng(NOISE_SEED))
    print(f"tester_weight_error_lsb = {found.weight_error_lsb:.4f}")
    print(f"tester_offset_error_mv = {found.offset_error_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
