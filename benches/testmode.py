import os
import sys
from pathlib import Path

import measure
import whole_deck as wd

VREF = 1.0
INPUT_CM = 0.5
CODES = (256, 511, 512, 768)
STEP_LSB = 2

# FORCED FULL-SCALE CASES
# deck code: (forced code, vinp, vinn, expected test_cmp)
FULL_SCALE = {256: (0, 1.0, 0.0, 1), 768: (1023, 0.0, 1.0, 0)}
TOP_PLATES = ("xana.top_p", "xana.top_n")
FULL_SCALE_STEP_NS = wd.frame_edge_ns(2, 3)


def preamp_emitter():
    return "xana.xcomp." + wd.core_net("xpreamp.emit")


def input_source(steps):
    """PWL of one converter input from (time in ns, volts) steps, with 1 ns edges."""
    (start, level), points = steps[0], [f"0n {steps[0][1]:.6f}"]
    for time, value in steps[1:]:
        points += [f"{time:.3f}n {level:.6f}", f"{time + 1:.3f}n {value:.6f}"]
        level = value
    return "pwl(" + " ".join(points) + ")"


def serial_bits(code, frame, first_edge):
    """test_sdi steps that set up each bit of the code, MSB first, a quarter period before its rising edge."""
    bits = [(code >> shift) & 1 for shift in range(9, -1, -1)]
    return [(wd.frame_edge_ns(frame, first_edge + index) - wd.PERIOD_NS / 4, bit) for index, bit in enumerate(bits)]


def test_deck(code):
    """Load the code once in frame 0, then decide an input 2 LSB below its threshold in frame 1 and 2 LSB above
    in frame 2. Decks with a full-scale case load the forced code during frame 2 and decide it in frame 3."""
    below = measure.threshold(code, VREF) - STEP_LSB * measure.lsb(VREF)
    above = measure.threshold(code, VREF) + STEP_LSB * measure.lsb(VREF)
    change = wd.frame_edge_ns(1, 3)
    vinp = [(0, INPUT_CM + below / 2), (change, INPUT_CM + above / 2)]
    vinn = [(0, INPUT_CM - below / 2), (change, INPUT_CM - above / 2)]

    logic = {
        "rst_n": [(wd.reset_release_ns(), 1)],
        "test_en": [(2, 1)],
        "test_shift": [(wd.reset_release_ns(), 1), (wd.frame_edge_ns(0, 9) + wd.PERIOD_NS / 4, 0)],
        "test_sdi": serial_bits(code, 0, 0) + [(wd.frame_edge_ns(0, 10), 0)],
    }
    read_below, read_above = wd.frame_edge_ns(2, 1), wd.frame_edge_ns(2, 4)
    measures = [f".meas tran cmp_below find v(test_cmp) at={read_below:.3f}n",
                f".meas tran cmp_above find v(test_cmp) at={read_above:.3f}n"]
    saves, stop = ["v(test_cmp)"], read_above + 2

    # Frame 2 applies its code at f1, so the forced code shifts in on r2 to r11
    # and is in place for f1 of frame 3. The input steps to full scale at r3,
    # after the decision of frame 2 and while the array tracks again.
    if code in FULL_SCALE:
        forced, full_p, full_n, _ = FULL_SCALE[code]
        logic["test_shift"] += [(wd.frame_edge_ns(2, 2) - wd.PERIOD_NS / 4, 1),
                                (wd.frame_edge_ns(2, 11) + wd.PERIOD_NS / 4, 0)]
        logic["test_sdi"] += serial_bits(forced, 2, 2) + [(wd.frame_edge_ns(3, 0), 0)]
        vinp.append((FULL_SCALE_STEP_NS, full_p))
        vinn.append((FULL_SCALE_STEP_NS, full_n))

        read_full = wd.frame_edge_ns(3, 4)
        stop = read_full + 2
        measures.append(f".meas tran cmp_full find v(test_cmp) at={read_full:.3f}n")
        saves += [f"v({node})" for node in (preamp_emitter(), *TOP_PLATES)]

    inputs = (input_source(vinp), input_source(vinn))
    return wd.deck(f"* rolsar test mode at code {code}", inputs, logic, stop, measures, saves)


def reverse_vbe(raw_path, start_ns):
    """Largest emitter-to-base voltage of the preamplifier pair, either side, from start_ns on."""
    # .meas cannot take the difference of two nodes under a .save list, so the
    # waveforms are read back instead.
    waves = measure.read_raw(raw_path)
    return measure.largest_difference(waves, [(preamp_emitter(), plate) for plate in TOP_PLATES], start_ns * 1e-9)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    results = wd.run_all({f"code_{code}": test_deck(code) for code in CODES}, folder)

    values, failed = wd.read_runs(results, ["cmp_below", "cmp_above"])
    observed = []
    for name, found in values.items():
        try:
            pair = [measure.decision_from_level(found[key], vdd) for key in ("cmp_below", "cmp_above")]
        except measure.MeasureError as error:
            failed.append(f"{name}: {error}")
            continue
        print(f"{name}_below = {pair[0]}")
        print(f"{name}_above = {pair[1]}")
        observed += pair

    # FULL SCALE
    scale_names = {f"code_{code}": code for code in FULL_SCALE}
    scale_values, scale_failed = wd.read_runs([run for run in results if run[0] in scale_names and run[0] in values],
                                              ["cmp_full"])
    failed += scale_failed
    full_observed, full_expected, vbe_reverse = [], [], []
    for name, found in scale_values.items():
        try:
            decision = measure.decision_from_level(found["cmp_full"], vdd)
            vbe = reverse_vbe(folder / name / "wave.raw", FULL_SCALE_STEP_NS)
        except measure.MeasureError as error:
            failed.append(f"{name}: {error}")
            continue
        print(f"{name}_full = {decision}")
        print(f"{name}_vbe_reverse_v = {vbe:.4f}")
        full_observed.append(decision)
        full_expected.append(FULL_SCALE[scale_names[name]][3])
        vbe_reverse.append(vbe)

    if failed:
        print("\n".join(failed), file=sys.stderr)
        return 1
    print(f"correct_decisions = {measure.correct_decisions(observed, [0, 1] * len(CODES))}")
    print(f"full_scale_correct = {measure.correct_decisions(full_observed, full_expected)}")
    print(f"vbe_reverse_fs_v = {max(vbe_reverse):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
