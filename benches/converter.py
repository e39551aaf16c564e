import os
import sys
from pathlib import Path

import measure
import whole_deck as wd

VREF = 1.0
INPUT_CM = 0.5
MAIN_CODES = (12, 150, 290, 430, 594, 734, 874, 1012)
CARRY_CODES = (255, 767)

# One frame a deck keeps the bench inside its CPU budget. It tracks for two
# clocks after reset instead of 1.5 after a conversion.
FRAMES = 1


def conversion_deck(code):
    vdiff = measure.code_centre(code, VREF)
    last = wd.frame_start_ns(FRAMES - 1)
    end = last + 12 * wd.PERIOD_NS
    measures = [f".meas tran dout{bit} find v(dout{bit}) at={end:.3f}n" for bit in range(9, -1, -1)]
    measures += [
        f".meas tran ivdda avg i(vvdda) from={last:.3f}n to={end:.3f}n",
        f".meas tran ivdd avg i(vvdd) from={last:.3f}n to={end:.3f}n",
        ".meas tran t_top when v(xana.smp_top)='vdda/2' fall=1",
        ".meas tran t_in when v(xana.smp_in)='vdda/2' fall=1",
    ]
    saves = [f"v(dout{bit})" for bit in range(10)] + ["i(vvdda)", "i(vvdd)", "v(xana.smp_top)", "v(xana.smp_in)"]
    saves += [f"v(dac{bit})" for bit in range(10)] + ["v(xana.top_p)", "v(xana.top_n)", "v(xana.xcomp.amp_p)",
                                                      "v(xana.xcomp.amp_n)", "v(xana.lat_a)", "v(dec_p)", "v(dec_n)"]
    return wd.deck(f"* rolsar conversion of the centre of code {code}", (INPUT_CM + vdiff / 2, INPUT_CM - vdiff / 2),
                   {"rst_n": [(wd.reset_release_ns(), 1)]}, end + 2, measures, saves)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vdda = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDA"])
    codes = MAIN_CODES + CARRY_CODES
    results = wd.run_all({f"code_{code}": conversion_deck(code) for code in codes}, folder)

    got, powers, orders, seconds, failed = {}, [], [], [], []
    for (name, returncode, log), code in zip(results, codes):
        try:
            if returncode:
                raise measure.MeasureError(f"ngspice exited with {returncode}")
            wd.check_log(log)
            values = measure.read_values(log, [f"dout{bit}" for bit in range(9, -1, -1)] + ["ivdda", "ivdd", "t_top", "t_in"])
        except measure.MeasureError as error:
            failed.append(f"{name}: {error}")
            continue
        got[code] = measure.code_from_bits([values[f"dout{bit}"] for bit in range(9, -1, -1)], vdd)
        powers.append(measure.power_uw([(vdda, values["ivdda"]), (vdd, values["ivdd"])]))
        orders.append((values["t_in"] - values["t_top"]) * 1e9)
        seconds.append(measure.analysis_seconds(log))
        print(f"code_{code} = {got[code]}")

    if failed:
        print("\n".join(failed), file=sys.stderr)
        return 1
    print(f"max_error_lsb = {measure.worst_error_lsb([got[code] for code in MAIN_CODES], MAIN_CODES)}")
    print(f"carry_error_lsb = {measure.worst_error_lsb([got[code] for code in CARRY_CODES], CARRY_CODES)}")
    print(f"power_uw = {max(powers):.2f}")
    print(f"sample_order_ns = {min(orders):.3f}")
    simulated_us = (wd.frame_start_ns(FRAMES) + 2) * 1e-3
    print(f"cpu_s_per_us = {sum(seconds) / len(seconds) / simulated_us:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
