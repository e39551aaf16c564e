import os
import sys
from pathlib import Path

import measure
import whole_deck as wd

PAUSE_NS = 3.0e6
STOPS = {"low": wd.edge_index(0, 5, falling=True), "high": wd.edge_index(0, 5)}
RESIDUE_V = 2e-3
PREAMP_NETS = ("xpreamp.colp", "xpreamp.coln", "xpreamp.emit")


def collectors():
    colp, coln, emit = (f"xcore.{wd.core_net(net)}" for net in PREAMP_NETS)
    return [(colp, emit), (coln, emit)]


def probes():
    return ["clk_lost", "top_p", "top_n", "pre_en_a", "lat_a"] + [f"xcore.{wd.core_net(net)}" for net in PREAMP_NETS]


def stop_deck(phase, after_edge):
    """The path from the clock pin to the preamplifier, with the clock held in one phase for 3 ms mid-conversion."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    stop = wd.CLOCK_DELAY_NS + after_edge * wd.PERIOD_NS / 2 + 1
    end = stop + PAUSE_NS + 100
    step = wd.frame_edge_ns(0, 1) + wd.PERIOD_NS / 2
    lines = [
        f"* rolsar clock stopped {phase} mid-conversion",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{wd.STDCELLS}"',
        f'.include "{wd.ROOT / "netlist" / "sar_buffers"}.spice"',
        "",
        "* SUPPLIES AND BIAS",
        "vvdda vdda 0 {vdda}",
        "vvdd vdd 0 {vdd}",
        "vcm_src cm_s 0 1.5",
        "rcm cm_s vcm 500",
        "iibias vdda ibias 10u",
        "ribias vdda ibias 10meg",
        "xbias ibias vcm nb_tail nb_keep nb_ramp nb_latch vcasc vdda 0 bias",
        "",
        "* CLOCK",
        f"vclk clk_s 0 {wd.paused_clock(after_edge, PAUSE_NS, end)}",
        "rclk clk_s clk_pad 50",
        "xclkbuf clk_pad clk vdd 0 clk_buffer",
        "xwatch clk nb_keep clk_lost vdd 0 clk_watch",
        "",
        "* LOGIC PINS",
        f"vrst_n rst_n_s 0 {wd.pwl([(1, 0), (wd.reset_release_ns(), 1)], start=1)}",
        "rrst_n rst_n_s rst_n 50",
        *(line for name in ("test_en", "test_shift", "test_sdi") for line in (f"v{name} {name}_s 0 0", f"r{name} {name}_s {name} 50")),
        "",
        "* LOGIC",
        *wd.cosim_lines(),
        "xbuf smp_top smp_in pre_en lat dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 smp_top_n smp_in_n pre_en_o lat_o"
        " dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vdd 0 sar_buffers",
        "",
        "* LEVEL SHIFTERS",
        "xup_top smp_top_n smp_top_b smp_top_a vdd vdda 0 up_shifter",
        "xup_pre pre_en_o pre_en_a pre_en_b vdd vdda 0 up_shifter",
        "xup_lat lat_o lat_a lat_b vdd vdda 0 up_shifter",
        "",
        "* TOP PLATES",
        # The drivers and input switches are left out. The bottom plates step by
        # a 2 mV residue at f1, so the latch decides as a real one would.
        "vbottom_p bottom_p_s 0 0.5",
        f"vbottom_n bottom_n_s 0 pwl(0 0.5 {step:.3f}n 0.5 {step + 1:.3f}n {0.5 + RESIDUE_V})",
        "rbottom_p bottom_p_s bottom_p 50",
        "rbottom_n bottom_n_s bottom_n 50",
        "xarray_p top_p" + " bottom_p" * 11 + " cap_array",
        "xarray_n top_n" + " bottom_n" * 11 + " cap_array",
        "xtop_p top_p vcm smp_top_a 0 top_switch",
        "xtop_n top_n vcm smp_top_a 0 top_switch",
        "cw_top_p top_p 0 40f",
        "cw_top_n top_n 0 40f",
        "",
        "* COMPARATOR",
        "xcore top_n top_p pre_en_a lat_a dec_p dec_n nb_tail nb_keep nb_ramp nb_latch vcm vcasc vdd vdda 0 comparator_core",
        "",
        ".option method=gear reltol=1e-4",
        f".meas tran t_lost when v(clk_lost)='vdd/2' rise=1 td={stop:.3f}n",
        f".meas tran t_stop param='{stop * 1e-9:.6e}'",
        ".save " + " ".join(f"v({probe})" for probe in probes()) + " v(clk)",
        *wd.control_lines(f"tran 0.5n {end:.1f}n 0 0.5u"),
    ]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    decks = {phase: stop_deck(phase, edge) for phase, edge in STOPS.items()}
    values, failed = wd.read_runs(wd.run_all(decks, folder), ["t_lost", "t_stop"])
    vces = {}
    for phase, found in values.items():
        try:
            waves = measure.read_raw(folder / phase / "wave.raw")
            vces[phase] = measure.largest_difference(waves, collectors(), found["t_stop"])
        except measure.MeasureError as error:
            failed.append(f"{phase}: {error}")
    if failed:
        print("\n".join(failed), file=sys.stderr)
        return 1
    worst = 0.0
    for phase, found in values.items():
        vce = vces[phase]
        worst = max(worst, vce)
        print(f"trip_{phase}_ns = {(found['t_lost'] - found['t_stop']) * 1e9:.1f}")
        print(f"vce_stop_{phase}_v = {vce:.4f}")
    print(f"vce_stop_max_v = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
