import os
import sys
from pathlib import Path

import numpy as np

import measure
import whole_deck as wd

sys.path.insert(0, str(wd.ROOT))
from model import equations, parameters  # noqa: E402

VREF = 1.0
INPUT_CM = 0.5
MAIN_CODES = (12, 150, 290, 430, 594, 734, 874, 1012)
CARRY_CODES = (255, 767)

# Inputs a quarter LSB either side of a threshold, with the code that each
# must give: code 512 at the MSB, codes 595 and 13 where the late bits decide.
THRESHOLD_CODES = (512, 595, 13)
QUARTER = {"below": (-0.25, -1), "above": (0.25, 0)}

# The datasheet's duty range. At each limit the centres of codes 12, 594 and
# 1012, where the MSB and the late bits decide large residues.
DUTY_LIMITS = (0.4, 0.6)
DUTY_CODES = (12, 594, 1012)

# Gain at firing of every bit is printed from the code-594 decks.
GAIN_CODE = 594

# One frame a deck keeps the bench inside its CPU budget. It tracks for two
# clocks after reset instead of 1.5 after a conversion.
FRAMES = 1

BITS = range(9, -1, -1)


def threshold_input(offset_lsb, code):
    return measure.threshold(code, VREF) + offset_lsb * measure.lsb(VREF)


def duty_name(duty):
    return f"duty{round(100 * duty)}"


def firing_saves():
    return ["v(xana.top_p)", "v(xana.top_n)", "v(xana.xcomp.amp_p)", "v(xana.xcomp.amp_n)", "v(xana.lat_a)"]


def conversion_deck(title, vdiff, duty=0.5):
    last = wd.frame_start_ns(FRAMES - 1)
    end = last + 12 * wd.PERIOD_NS
    sample, release = wd.frame_edge_ns(FRAMES - 1, 1), wd.frame_edge_ns(FRAMES - 1, 11) + duty * wd.PERIOD_NS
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
    saves += [f"v(dac{bit})" for bit in range(10)] + firing_saves() + [
        "v(dec_p)", "v(dec_n)", "v(vinp)", "v(vinn)", "v(clk)", f"v(xana.xcomp.{wd.core_net('xpreamp.run')})",
        "v(xana.nb_tail)", "i(vtail_probe)"]
    saves += wd.gap_saves()
    return wd.deck(f"* rolsar conversion, {title}", (INPUT_CM + vdiff / 2, INPUT_CM - vdiff / 2),
                   {"rst_n": [(wd.reset_release_ns(), 1)]}, end + 2, measures + tail_probe(), saves, duty=duty)


def tail_probe():
    """A copy of the tail source outside the core, on the same gate leg, whose drain current follows the tail's."""
    return ["* TAIL CURRENT PROBE",
            "* A bench device with the tail's size on the tail's own bias leg, drain held at the running tail level.",
            "xtail_probe probe_d xana.nb_tail 0 0 sg13_hv_nmos w=2u l=2u m=4",
            "vtail_probe probe_s probe_d 0", "vprobe_level probe_s 0 0.7"]


def cases():
    """Deck name, differential input, expected code and clock duty of every conversion."""
    table = {f"code_{code}": (measure.code_centre(code, VREF), code, 0.5) for code in MAIN_CODES + CARRY_CODES}
    for code in THRESHOLD_CODES:
        for side, (offset, shift) in QUARTER.items():
            table[f"{side}_{code}"] = (threshold_input(offset, code), code + shift, 0.5)
    for duty in DUTY_LIMITS:
        for code in DUTY_CODES:
            table[f"{duty_name(duty)}_code_{code}"] = (measure.code_centre(code, VREF), code, duty)
    selected = os.environ.get("ROLSAR_CASES")
    if selected:
        table = {name: case for name, case in table.items() if name in selected.split(",")}
    return table


def gains_of_run(folder, name):
    """Gain at firing of bits 9 down to 0 in one conversion deck's waveforms."""
    waves = measure.read_raw(folder / name / "wave.raw")
    top = waves["v(xana.top_n)"] - waves["v(xana.top_p)"]
    amp = waves["v(xana.xcomp.amp_p)"] - waves["v(xana.xcomp.amp_n)"]
    level = 0.5 * float(os.environ["SIGNOFF_VDDA"])
    return measure.firing_gains(waves["time"], waves["v(xana.lat_a)"], amp, top, level, 10)


def tail_change_pct(folder, name):
    """Largest change of the tail probe's current while the pair conducts, from each release to its firing, in % of the mean."""
    waves = measure.read_raw(folder / name / "wave.raw")
    level = 0.5 * float(os.environ["SIGNOFF_VDDA"])
    time, run = waves["time"], waves[f"v(xana.xcomp.{wd.core_net('xpreamp.run')})"]
    releases = measure.crossings(time, run, level)
    fires = measure.crossings(time, waves["v(xana.lat_a)"], level)
    current = waves["i(vtail_probe)"]
    windows = [(start, min(fire for fire in fires if fire > start)) for start in releases
               if any(fire > start for fire in fires)]
    if len(windows) != 10:
        raise measure.MeasureError(f"{name}: {len(windows)} conducting windows found, 10 expected")
    conducting = np.concatenate([current[(time >= start) & (time <= end)] for start, end in windows])
    return 100 * measure.largest_spread(list(conducting)) / abs(float(conducting.mean()))


def release_spread_ns(folder, name):
    """Spread over the ten bits of the time from each falling clock edge to the settle timer's release."""
    waves = measure.read_raw(folder / name / "wave.raw")
    time = waves["time"]
    releases = measure.crossings(time, waves[f"v(xana.xcomp.{wd.core_net('xpreamp.run')})"],
                                 0.5 * float(os.environ["SIGNOFF_VDDA"]))
    falls = measure.crossings(time, waves["v(clk)"], 0.5 * float(os.environ["SIGNOFF_VDD"]), rising=False)
    if len(releases) != 10:
        raise measure.MeasureError(f"{name}: {len(releases)} releases found, 10 expected")
    delays = []
    for release in releases:
        before = [fall for fall in falls if fall < release]
        if not before:
            raise measure.MeasureError(f"{name}: a release at {release:.4g} s has no falling edge before it")
        delays.append(release - before[-1])
    return 1e9 * measure.largest_spread(delays)


def noise_deck():
    """The noise bench's own deck, as the model runs it: the corner's supplies and cells, and the core's inner
    nets named as the corner's netlist names them. It is run here for the gain that it refers its noise through."""
    return parameters.bench_deck(wd.ROOT / "benches" / "noise.sp", os.environ)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vdda = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDA"])
    table = cases()
    decks = {name: conversion_deck(f"{name}, {vdiff * 1e3:.4f} mV, duty {duty:.2f}", vdiff, duty)
             for name, (vdiff, _, duty) in table.items()}
    if not os.environ.get("ROLSAR_CASES"):
        decks["noise_gain"] = noise_deck()
    results = wd.run_all(decks, folder)
    referred_run = [item for item in results if item[0] == "noise_gain"]
    results = [item for item in results if item[0] != "noise_gain"]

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

    # GAIN AT FIRING AND TAIL CURRENT
    gain_names = [name for name in got if name.endswith(f"code_{GAIN_CODE}")]
    last_gains, tail_changes, spreads = [], [], []
    for name in gain_names:
        gains = gains_of_run(folder, name)
        for bit, gain in zip(BITS, gains):
            print(f"gain_{name}_bit{bit} = {gain:.3f}")
        last_gains += gains[-2:]
        tail_changes.append(tail_change_pct(folder, name))
        spreads.append(release_spread_ns(folder, name))
        print(f"tail_change_{name}_pct = {tail_changes[-1]:.3f}")
        print(f"release_spread_{name}_ns = {spreads[-1]:.3f}")
    if os.environ.get("ROLSAR_CASES"):
        return 0
    referred_values, referred_failed = wd.read_runs(referred_run, ["g_fire_last"])
    if referred_failed:
        print("\n".join(referred_failed), file=sys.stderr)
        return 1
    referred = referred_values["noise_gain"]["g_fire_last"]

    main_names, carry_names = [f"code_{code}" for code in MAIN_CODES], [f"code_{code}" for code in CARRY_CODES]
    threshold_names = {code: [f"{side}_{code}" for side in QUARTER] for code in THRESHOLD_CODES}
    duty_names = [f"{duty_name(duty)}_code_{code}" for duty in DUTY_LIMITS for code in DUTY_CODES]
    print(f"max_error_lsb = {measure.worst_error_lsb([got[name] for name in main_names], MAIN_CODES)}")
    print(f"carry_error_lsb = {measure.worst_error_lsb([got[name] for name in carry_names], CARRY_CODES)}")
    print(f"threshold_misses = {measure.misses([got[name] for name in threshold_names[512]], [table[name][1] for name in threshold_names[512]])}")
    late = threshold_names[595] + threshold_names[13]
    print(f"late_threshold_misses = {measure.misses([got[name] for name in late], [table[name][1] for name in late])}")
    print(f"duty_error_lsb = {measure.worst_error_lsb([got[name] for name in duty_names], [table[name][1] for name in duty_names])}")
    print(f"last_gain_min = {min(last_gains):.3f}")
    print(f"noise_bench_gain = {referred:.3f}")
    print(f"last_gain_ratio = {min(last_gains) / referred:.3f}")
    print(f"tail_change_pct = {max(tail_changes):.3f}")
    print(f"release_spread_ns = {max(spreads):.3f}")
    print(f"power_uw = {max(powers):.2f}")
    print(f"sample_order_ns = {min(orders):.3f}")
    print(f"drive_gap_ns = {min(gaps):.3f}")
    print(f"input_charge_fc = {max(charges) * 1e15:.2f}")
    simulated_us = (wd.frame_start_ns(FRAMES) + 2) * 1e-3
    print(f"cpu_s_per_us = {sum(seconds) / len(seconds) / simulated_us:.1f}")

    # MODEL AGAINST TRANSISTORS
    # The model's parameters come from this corner's own block decks, and its
    # codes for the eight inputs are taken with the noise off, so its noise deck is not run.
    params = parameters.simulate(folder / "model", with_noise=False)
    inputs = [table[name][0] for name in main_names]
    modelled = equations.convert_record(inputs, params, None, noise=False)
    for name, code in zip(main_names, modelled):
        print(f"model_{name} = {int(code)}")
    print(f"model_diff_lsb = {measure.worst_error_lsb([got[name] for name in main_names], [int(code) for code in modelled])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
