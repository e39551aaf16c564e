import os
import sys
from pathlib import Path

import measure
import whole_deck as wd

sys.path.insert(0, str(wd.ROOT))
from model import equations, parameters  # noqa: E402

VREF = 1.0
INPUT_CM = 0.5
MAIN_CODES = (12, 150, 290, 430, 594, 734, 874, 1012)
CARRY_CODES = (255, 767)

# Inputs a quarter LSB either side of the threshold of code 512, with the
# code that each must give.
THRESHOLD_CODE = 512
THRESHOLD_CASES = {"below_512": (-0.25, THRESHOLD_CODE - 1), "above_512": (0.25, THRESHOLD_CODE)}

# One frame a deck keeps the bench inside its CPU budget. It tracks for two
# clocks after reset instead of 1.5 after a conversion.
FRAMES = 1

BITS = range(9, -1, -1)


def threshold_input(offset_lsb, code=THRESHOLD_CODE):
    return measure.threshold(code, VREF) + offset_lsb * measure.lsb(VREF)


def conversion_deck(title, vdiff):
    last = wd.frame_start_ns(FRAMES - 1)
    end = last + 12 * wd.PERIOD_NS
    sample, release = wd.frame_edge_ns(FRAMES - 1, 1), wd.frame_edge_ns(FRAMES - 1, 11) + wd.PERIOD_NS / 2
    measures = [f".meas tran dout{bit} find v(dout{bit}) at={end:.3f}n" for bit in BITS]
    measures += [
        f".meas tran ivdda avg i(vvdda) from={last:.3f}n to={end:.3f}n",
        f".meas tran ivdd avg i(vvdd) from={last:.3f}n to={end:.3f}n",
        ".meas tran t_top when v(xana.smp_top)='vdda/2' fall=1",
        ".meas tran t_in when v(xana.smp_in)='vdda/2' fall=1",
        # Charge drawn from each input while the top plates are open
        f".meas tran q_inp integ i(vinp_src) from={sample:.3f}n to={release:.3f}n",
        f".meas tran q_inn integ i(vinn_src) from={sample:.3f}n to={release:.3f}n",
    ]
    measures += wd.gap_measures()
    saves = [f"v(dout{bit})" for bit in range(10)] + ["i(vvdda)", "i(vvdd)", "i(vinp_src)", "i(vinn_src)",
                                                      "v(xana.smp_top)", "v(xana.smp_in)"]
    saves += [f"v(dac{bit})" for bit in range(10)] + ["v(xana.top_p)", "v(xana.top_n)", "v(xana.xcomp.amp_p)",
                                                      "v(xana.xcomp.amp_n)", "v(xana.lat_a)", "v(dec_p)", "v(dec_n)",
                                                      "v(vinp)", "v(vinn)", f"v(xana.xcomp.{wd.core_net('xpreamp.run')})"]
    saves += wd.gap_saves()
    return wd.deck(f"* rolsar conversion, {title}", (INPUT_CM + vdiff / 2, INPUT_CM - vdiff / 2),
                   {"rst_n": [(wd.reset_release_ns(), 1)]}, end + 2, measures, saves)


def cases():
    """Deck name, differential input and expected code of every conversion."""
    table = {f"code_{code}": (measure.code_centre(code, VREF), code) for code in MAIN_CODES + CARRY_CODES}
    for name, (offset, code) in THRESHOLD_CASES.items():
        table[name] = (threshold_input(offset), code)
    return table


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vdda = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDA"])
    table = cases()
    decks = {name: conversion_deck(f"{name}, {vdiff * 1e3:.4f} mV", vdiff) for name, (vdiff, _) in table.items()}
    results = wd.run_all(decks, folder)

    names = [f"dout{bit}" for bit in BITS] + ["ivdda", "ivdd", "t_top", "t_in", "q_inp", "q_inn"] + wd.GAP_NAMES
    values, failed = wd.read_runs(results, names)
    got, powers, orders, gaps, charges, seconds = {}, [], [], [], [], []
    logs = {name: log for name, _, log in results}
    for name, found in values.items():
        try:
            got[name] = measure.code_from_bits([found[f"dout{bit}"] for bit in BITS], vdd)
            gaps.append(wd.drive_gap_ns(found))
            powers.append(measure.power_uw([(vdda, found["ivdda"]), (vdd, found["ivdd"])]))
            seconds.append(measure.analysis_seconds(logs[name]))
        except measure.MeasureError as error:
            failed.append(f"{name}: {error}")
            continue
        orders.append((found["t_in"] - found["t_top"]) * 1e9)
        charges += [abs(found["q_inp"]), abs(found["q_inn"])]
        print(f"{name} = {got[name]}")

    if failed:
        print("\n".join(failed), file=sys.stderr)
        return 1
    main_names, carry_names = [f"code_{code}" for code in MAIN_CODES], [f"code_{code}" for code in CARRY_CODES]
    print(f"max_error_lsb = {measure.worst_error_lsb([got[name] for name in main_names], MAIN_CODES)}")
    print(f"carry_error_lsb = {measure.worst_error_lsb([got[name] for name in carry_names], CARRY_CODES)}")
    print(f"threshold_misses = {measure.misses([got[name] for name in THRESHOLD_CASES], [code for _, code in THRESHOLD_CASES.values()])}")
    print(f"power_uw = {max(powers):.2f}")
    print(f"sample_order_ns = {min(orders):.3f}")
    print(f"drive_gap_ns = {min(gaps):.3f}")
    print(f"input_charge_fc = {max(charges) * 1e15:.2f}")
    simulated_us = (wd.frame_start_ns(FRAMES) + 2) * 1e-3
    print(f"cpu_s_per_us = {sum(seconds) / len(seconds) / simulated_us:.1f}")

    # MODEL AGAINST TRANSISTORS
    # The model's parameters come from this corner's own block decks, and its
    # codes for the eight inputs are taken with the noise off.
    params = parameters.simulate(folder / "model")
    inputs = [table[name][0] for name in main_names]
    modelled = equations.convert_record(inputs, params, None, noise=False)
    for name, code in zip(main_names, modelled):
        print(f"model_{name} = {int(code)}")
    print(f"model_diff_lsb = {measure.worst_error_lsb([got[name] for name in main_names], [int(code) for code in modelled])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
