import os
import sys
from pathlib import Path

import measure
import whole_deck as wd

VREF = 1.0
INPUT_CM = 0.5
CODE = 594
PAUSE_NS = 1500.0
STOPS = {"low": wd.edge_index(0, 5, falling=True), "high": wd.edge_index(0, 5)}
BITS = range(9, -1, -1)


def return_deck(phase, after_edge):
    """The whole converter with the clock held in one phase mid-conversion, then running again for a whole frame."""
    vdiff = measure.code_centre(CODE, VREF)
    stop = wd.CLOCK_DELAY_NS + after_edge * wd.PERIOD_NS / 2 + 1
    resume = stop + PAUSE_NS
    end = resume + 16 * wd.PERIOD_NS
    # dout is read when valid falls, one clock after the first complete
    # conversion after the return has loaded it.
    measures = [f".meas tran dout{bit} find v(dout{bit}) when v(valid)='vdd/2' fall=1 td={resume:.3f}n" for bit in BITS]
    measures += [f".meas tran t_lost when v(clk_lost)='vdd/2' rise=1 td={stop:.3f}n",
                 f".meas tran t_found when v(clk_lost)='vdd/2' fall=1 td={resume - 1:.3f}n",
                 f".meas tran valid_early max v(valid) from=0 to={resume:.3f}n"]
    saves = ["v(clk)", "v(clk_lost)", "v(valid)", "v(xana.smp_top)", "v(xana.pre_en_a)", "v(xana.lat_a)",
             "v(xana.top_p)", "v(xana.top_n)", "v(xana.xcomp.amp_p)", "v(xana.xcomp.amp_n)"]
    saves += [f"v(dout{bit})" for bit in range(10)] + [f"v(dac{bit})" for bit in range(10)]
    return wd.deck(f"* rolsar clock stopped {phase} and returning, centre of code {CODE}",
                   (INPUT_CM + vdiff / 2, INPUT_CM - vdiff / 2), {"rst_n": [(wd.reset_release_ns(), 1)]}, end,
                   measures, saves, clock=wd.paused_clock(after_edge, PAUSE_NS, end))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    decks = {phase: return_deck(phase, edge) for phase, edge in STOPS.items()}
    names = [f"dout{bit}" for bit in BITS] + ["t_lost", "t_found", "valid_early"]
    values, failed = wd.read_runs(wd.run_all(decks, folder), names)
    codes = []
    for phase, found in values.items():
        try:
            if found["valid_early"] > 0.5 * vdd:
                raise measure.MeasureError("valid rose before the clock returned")
            codes.append(measure.code_from_bits([found[f"dout{bit}"] for bit in BITS], vdd))
        except measure.MeasureError as error:
            failed.append(f"{phase}: {error}")
            continue
        print(f"code_after_{phase} = {codes[-1]}")
        print(f"watch_{phase}_ns = {(found['t_found'] - found['t_lost']) * 1e9:.1f}")
    if failed:
        print("\n".join(failed), file=sys.stderr)
        return 1
    print(f"return_error_lsb = {measure.worst_error_lsb(codes, [CODE] * len(codes))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
