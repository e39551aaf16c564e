import os
import sys
from pathlib import Path

import measure
import whole_deck as wd

VREF = 1.0
INPUT_CM = 0.5
CODE = 594
DIP_LEVEL = 0.7
BITS = range(9, -1, -1)

# BROWN-OUT
# vdd falls to 0.7 V over 300 ns from mid-conversion (r5 of frame 0), stays
# there 400 ns and returns over 300 ns. vdd_ok opens the reference switches on
# the way down, so the frame under way is lost; sar_ctrl runs on as RTL, whose
# state the dip cannot disturb.
DIP_START_NS = wd.frame_edge_ns(0, 5)
DIP_TIMES_NS = (0.0, 300.0, 700.0, 1000.0)

# The reference switches close slowly after vdd returns, to limit the charge
# drawn from vref, so the frame read is the first that starts 3 us after the
# dip ends. The deck checks that vdd_ok was at 90% of vdda before its sample.
RECOVERY_NS = 3000.0


def vdd_wave():
    start, down, hold, up = (DIP_START_NS + time for time in DIP_TIMES_NS)
    return (f"pwl(0 {{vdd}} {start:.3f}n {{vdd}} {down:.3f}n {DIP_LEVEL} {hold:.3f}n {DIP_LEVEL}"
            f" {up:.3f}n {{vdd}})")


def dip_deck():
    """The whole converter with vdd dipping mid-conversion, then running on to the first whole frame after the dip."""
    vdiff = measure.code_centre(CODE, VREF)
    back = DIP_START_NS + DIP_TIMES_NS[-1]
    first = next(frame for frame in range(1, 10) if wd.frame_start_ns(frame) >= back + RECOVERY_NS)
    end = wd.frame_start_ns(first + 1) + 2 * wd.PERIOD_NS
    # dout is read when valid falls after the first frame that starts after the recovery time.
    start = wd.frame_edge_ns(first, 1)
    measures = [f".meas tran dout{bit} find v(dout{bit}) when v(valid)='vdd/2' fall=1 td={start:.3f}n" for bit in BITS]
    measures += [f".meas tran ok_fall find v(vdd) when v(xana.xvdd_watch.ok_b)='vdda/2' rise=1 td={DIP_START_NS:.3f}n",
                 f".meas tran ok_rise find v(vdd) when v(xana.xvdd_watch.ok_b)='vdda/2' fall=1 td={DIP_START_NS:.3f}n",
                 f".meas tran t_ok when v(xana.vdd_ok)='0.9*vdda' rise=1 td={DIP_START_NS:.3f}n",
                 f".meas tran t_first param='{start:.3f}e-9'",
                 f".meas tran vdd_low min v(vdd) from={DIP_START_NS:.3f}n to={back:.3f}n"]
    saves = ["v(clk)", "v(vdd)", "v(valid)", "v(xana.vdd_ok)", "v(xana.xvdd_watch.ok_b)", "v(xana.vref_p)", "v(xana.vref_n)", "v(xana.smp_top)",
             "v(xana.top_p)", "v(xana.top_n)", "v(dec_p)", "v(dec_n)"]
    saves += [f"v(dout{bit})" for bit in range(10)]
    return wd.deck(f"* rolsar vdd brown-out to {DIP_LEVEL} V mid-conversion, centre of code {CODE}",
                   (INPUT_CM + vdiff / 2, INPUT_CM - vdiff / 2), {"rst_n": [(wd.reset_release_ns(), 1)]}, end,
                   measures, saves, vdd_wave=vdd_wave())


def judge(found, vdd):
    """The code read after the dip, once the dip reached its level and vdd_ok was back before the frame sampled."""
    if found["vdd_low"] > DIP_LEVEL + 0.01:
        raise measure.MeasureError(f"vdd reached only {found['vdd_low']:.3f} V")
    if found["t_ok"] > found["t_first"]:
        raise measure.MeasureError(f"vdd_ok was back only at {found['t_ok'] * 1e9:.0f} ns, after the frame read had sampled")
    return measure.code_from_bits([found[f"dout{bit}"] for bit in BITS], vdd)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = [f"dout{bit}" for bit in BITS] + ["ok_fall", "ok_rise", "t_ok", "t_first", "vdd_low"]
    values, failed = wd.read_runs(wd.run_all({"dip": dip_deck()}, folder), names)
    if not failed:
        try:
            found = values["dip"]
            code = judge(found, vdd)
        except measure.MeasureError as error:
            failed.append(f"dip: {error}")
    if failed:
        print("\n".join(failed), file=sys.stderr)
        return 1
    print(f"code_after_dip = {code}")
    print(f"vdd_ok_fall_v = {found['ok_fall']:.3f}")
    print(f"vdd_ok_rise_v = {found['ok_rise']:.3f}")
    print(f"recovery_ns = {found['t_ok'] * 1e9 - DIP_START_NS - DIP_TIMES_NS[-1]:.0f}")
    print(f"brown_out_error_lsb = {measure.worst_error_lsb([code], [CODE])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
