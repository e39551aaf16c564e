import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import whole_deck  # noqa: E402

from model.equations import BITS, SOURCE_RESISTANCE_OHM, Parameters, validate  # noqa: E402

VREF = 1.0
BENCHES = ROOT / "benches"
STDCELLS = whole_deck.STDCELLS

# WEIGHTS DECK TIMING (ns)
RELEASE = 5.0
CHARGE_START = 25.0
CHARGE_CURRENT = 10e-6
CHARGE_FLAT = 10.0
CHARGE_EDGE = 1.0
CHARGE_END = CHARGE_START + CHARGE_FLAT + 2 * CHARGE_EDGE
CHARGE_READ = CHARGE_END + 20.0
HOLD = CHARGE_READ + 3.0
TAIL_ON = HOLD + 5.0
STEADY_START = TAIL_ON + 70.0
BIT_START = STEADY_START + 22.0
BIT_SLOT = 40.0
WEIGHTS_STOP = BIT_START + BITS * BIT_SLOT

# TIMING DECK (ns)
PERIOD = whole_deck.PERIOD_NS
LOGIC_EDGE = 0.3
TOP_RELEASE = 10.0
FIRST_EDGE = 14.0
TIMING_STOP = FIRST_EDGE + 2.5 * PERIOD + 12.0
TIMING_INPUT = 1e-3

# BASE CURRENT DECK
SWITCHED_INPUT = 0.3

# LEAKAGE DECK
LEAKAGE_STEP = 0.01  # V
LEAKAGE_LIMIT = 10e-6  # A


class ParameterError(Exception):
    """A deck that gives no usable figure for the model."""


# NETLIST HELPERS

def includes(corner_env, *extra):
    lines = [f'.include "{corner_env["SIGNOFF_HEADER"]}"', f'.include "{corner_env["SIGNOFF_NETLIST"]}"',
             f'.include "{STDCELLS}"']
    return lines + [f'.include "{ROOT / "netlist" / name}.spice"' for name in extra]


SUPPLIES_AND_BIAS = [
    "* SUPPLIES AND BIAS",
    "vvdda vdda 0 {vdda}",
    "vvdd vdd 0 {vdd}",
    "vvcm vcm_s 0 1.5",
    "rvcm vcm_s vcm 500",
    "iibias vdda ibias 10u",
    "ribias vdda ibias 10meg",
    "xbias ibias vcm nb_tail nb_keep nb_ramp nb_latch vcasc vdda 0 bias",
]


def flatten_core_probes(text, netlist):
    """Inner nets of every comparator_core instance (xcore, the noise bench's xheld) as the netlist names them."""
    return re.sub(r"\b(x\w+)\.(x(?:preamp|latch|shifter)\.\w+)",
                  lambda match: f"{match[1]}.{whole_deck.core_net(match[2], netlist)}", text)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4f}n {value}" for time, value in points) + ")"


def bench_lines(path):
    """A bench's lines with the files beside it that it includes written in, and its other includes left out."""
    lines = []
    for line in path.read_text().splitlines():
        if line.lower().startswith(".include"):
            name = path.parent / line.split(None, 1)[1].strip().strip('"')
            if name.resolve().parent == path.parent.resolve():
                lines += bench_lines(name)
            continue
        lines.append(line)
    return lines


def bench_deck(path, corner_env, extra=(), replacements=()):
    """A deck of benches/ run on its own: the corner's includes in place of its netlists, and a quit at the end."""
    netlist = Path(corner_env["SIGNOFF_NETLIST"]).read_text(errors="replace")
    title, *body = bench_lines(path)
    # the header gives the corner's supplies, and the netlist its cells
    kept = [line for line in body if not re.match(r"^\.param\s+vdda\s*=", line)]
    text = "\n".join([title, *includes(corner_env, *extra), *kept]) + "\n"
    for old, new in replacements:
        if text.count(old) != 1:
            raise ParameterError(f"{path.name}: expected one '{old.strip()}' to replace")
        text = text.replace(old, new)
    text = text.replace("$ROOT", str(ROOT))
    text = text.replace(".control\n", ".control\nset num_threads=1\n", 1)
    head, tail = text.rsplit(".endc", 1)
    return flatten_core_probes(head + "quit\n.endc" + tail, netlist)


# BIT WEIGHTS

def weights_deck(corner_env):
    """Both DAC sides with the comparator on their top plates: the top plate's capacitance from a known charge while
    it floats, then each bit's charge with the top plate held."""
    lines = [
        "* rolsar bit weights, both DAC sides",
        *includes(corner_env, "cdac"),
        "",
        *SUPPLIES_AND_BIAS,
        "",
        "* TOP-PLATE HOLD",
        "* Each side's top switch has its own vcm source, whose charge is the bit's.",
        "* 50 ohm in place of the pin's 500 ohm settles a bit's charge within its slot.",
        "vvcm_p vcm_p_s 0 1.5",
        "rvcm_p vcm_p_s vcm_p 50",
        "vvcm_n vcm_n_s 0 1.5",
        "rvcm_n vcm_n_s vcm_n 50",
        "",
        "* REFERENCE",
        "vvref vref_s 0 1.0",
        "rvref vref_s vref 50",
        "xup_ok vdd vdd_ok vdd_ok_b vdd vdda 0 up_shifter",
        "xref_p vref vref_p vdd_ok 0 vref_switch",
        "xref_n vref vref_n vdd_ok 0 vref_switch",
        "cw_vref_p vref_p 0 30f",
        "cw_vref_n vref_n 0 30f",
        "",
        "* INPUTS",
        "* input_tg stays open and the drivers enabled throughout.",
        "vvin vin_s 0 0.5",
        "rvinp vin_s vinp 1k",
        "rvinn vin_s vinn 1k",
        "vsmp_in smp_in 0 0",
        "vsmp_in_b smp_in_b 0 {vdda}",
        "ven en 0 {vdd}",
        f"vsmp_top smp_top_s 0 pwl(0 {{vdda}} {RELEASE}n {{vdda}} {RELEASE + 1}n 0 {HOLD}n 0 {HOLD + 1}n {{vdda}})",
        "rsmp_top smp_top_s smp_top 50",
        "",
        "* CODES",
        "* P bits rise from vss to vref one at a time, N bits fall, MSB first.",
    ]
    for bit in range(BITS):
        time = BIT_START + (BITS - 1 - bit) * BIT_SLOT
        lines += [f"vdp{bit} dp{bit} 0 pwl(0 0 {time}n 0 {time + 1}n {{vdd}})",
                  f"vdn{bit} dn{bit} 0 pwl(0 {{vdd}} {time}n {{vdd}} {time + 1}n 0)"]
    codes_p = " ".join(f"dp{bit}" for bit in range(BITS - 1, -1, -1))
    codes_n = " ".join(f"dn{bit}" for bit in range(BITS - 1, -1, -1))
    charge = [(0, 0), (CHARGE_START, 0), (CHARGE_START + CHARGE_EDGE, CHARGE_CURRENT),
              (CHARGE_END - CHARGE_EDGE, CHARGE_CURRENT), (CHARGE_END, 0)]
    lines += [
        "",
        "* DAC SIDES",
        f"xdac_p top_p vinp vcm_p {codes_p} en smp_top smp_in smp_in_b vref_p vdd vdda 0 cdac",
        f"xdac_n top_n vinn vcm_n {codes_n} en smp_top smp_in smp_in_b vref_n vdd vdda 0 cdac",
        "cw_top_p top_p 0 40f",
        "cw_top_n top_n 0 40f",
        "",
        "* COMPARATOR",
        "* The tail is off for the known charge, as while the DAC settles, because an",
        "* amplifying pair adds Miller charge through the layout's input-to-output",
        "* coupling. It is on while the bits step: with it off, a large step leaves the",
        "* emitter node high and draining through its keep-alive sink alone, which pulls",
        "* charge through both bases for hundreds of ns. The steady base current is",
        "* measured before the first step and taken off each slot.",
        f"vpre pre_en 0 pwl(0 0 {TAIL_ON}n 0 {TAIL_ON + 1}n {{vdda}})",
        "vlat lat 0 0",
        "xcore top_n top_p pre_en lat dec_p dec_n nb_tail nb_keep nb_ramp nb_latch vcm vcasc vdd vdda 0 comparator_core",
        "xload_p load_p dec_p vdd 0 sg13g2_inv_1",
        "xload_n load_n dec_n vdd 0 sg13g2_inv_1",
        "",
        "* KNOWN CHARGE",
        "* Once the top plates float, 110 fC into top_p and out of top_n.",
        f"iq_p 0 top_p {pwl(charge)}",
        f"iq_n top_n 0 {pwl(charge)}",
        "",
    ]
    saves = ["i(vvcm_p)", "i(vvcm_n)", "v(top_p)", "v(top_n)"]
    saves += [f"v(xdac_{side}.b{bit})" for side in ("p", "n") for bit in range(BITS)]
    lines += [".save " + " ".join(saves), "", *whole_deck.control_lines(f"tran 0.1n {WEIGHTS_STOP}n")]
    return "\n".join(lines) + "\n"


def integral(time, values, start, stop):
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    points = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(points, times))


def charge_in():
    # the trapezoid of iq_p and iq_n
    return CHARGE_CURRENT * (CHARGE_END - CHARGE_START - CHARGE_EDGE) * 1e-9


def weights_from(waves):
    """Each bit's charge per volt of its bottom plate, and each top plate's capacitance under the known charge."""
    # The source currents are integrated here on ngspice's own time points:
    # .meas integ over the same window misses a bit-0 charge by several percent.
    names = ["time", "i(vvcm_p)", "i(vvcm_n)", "v(top_p)", "v(top_n)"]
    names += [f"v(xdac_{side}.b{bit})" for side in ("p", "n") for bit in range(BITS)]
    missing = [name for name in names if name not in waves]
    if missing:
        raise ParameterError(f"weights: no vector {', '.join(missing)} in the waveforms")
    time, ns = waves["time"], 1e-9
    caps, tops = {}, {}
    for side, sign in (("p", 1), ("n", -1)):
        current = waves[f"i(vvcm_{side})"]
        steady = integral(time, current, STEADY_START * ns, (BIT_START - 2) * ns) / ((BIT_START - 2 - STEADY_START) * ns)
        caps[side] = []
        for bit in range(BITS):
            before = (BIT_START + (BITS - 1 - bit) * BIT_SLOT - 2) * ns
            after = before + BIT_SLOT * ns
            plate = waves[f"v(xdac_{side}.b{bit})"]
            swing = np.interp(after, time, plate) - np.interp(before, time, plate)
            if sign * swing < 0.9 * VREF:
                raise ParameterError(f"weights: bit {bit} of side {side} swung {swing:.4f} V")
            caps[side].append((integral(time, current, before, after) - steady * BIT_SLOT * ns) / swing)

        # the base current's drift before the charge is taken off the move
        top = waves[f"v(top_{side})"]
        early, before, after = (CHARGE_START - 12) * ns, (CHARGE_START - 2) * ns, CHARGE_READ * ns
        drift = (np.interp(before, time, top) - np.interp(early, time, top)) / (before - early)
        move = sign * (np.interp(after, time, top) - np.interp(before, time, top) - drift * (after - before))
        if move <= 0:
            raise ParameterError(f"weights: top_{side} moved {move:.6f} V under the known charge")
        tops[side] = charge_in() / move

        # A bit drawn with the wrong unit count must reach the model, so each
        # bit is only held to a positive capacitance under 10 fF a unit.
        for bit, cap in enumerate(caps[side]):
            if not 0 < cap < 10e-15 * 2 ** bit:
                raise ParameterError(f"weights: bit {bit} of side {side} is {cap * 1e15:.3f} fF")
        array = sum(caps[side]) + caps[side][0]
        if not array < tops[side] < 1.5 * array:
            raise ParameterError(f"weights: top_{side} is {tops[side] * 1e12:.4f} pF against {array * 1e12:.4f} pF "
                                 "of array")
    return caps, tops


# COMPARATOR TIMING

def timing_deck(corner_env):
    """comparator_core on two arrays, pre_en and lat through the converter's buffers and up_shifters, two decisions
    at +1 mV and -1 mV, each with its DAC step at the falling edge that releases the settle timer."""
    netlist = Path(corner_env["SIGNOFF_NETLIST"]).read_text(errors="replace")
    run = "xcore." + whole_deck.core_net("xpreamp.run", netlist)
    first, second = FIRST_EDGE, FIRST_EDGE + PERIOD
    fire_first, fire_second = first + PERIOD / 2, second + PERIOD / 2
    high, low = 0.5 + TIMING_INPUT / 2, 0.5 - TIMING_INPUT / 2

    def logic(points):
        text = [(0, "0")]
        for time, level in points:
            text += [(time, "0" if level else "{vdd}"), (time + LOGIC_EDGE, "{vdd}" if level else "0")]
        return pwl(text)

    lines = [
        "* rolsar settle timer and tail on-time",
        *includes(corner_env),
        "",
        *SUPPLIES_AND_BIAS,
        "",
        "* TOP PLATES",
        f"vbottom_p bottom_p_s 0 {pwl([(0, 0.5), (first, 0.5), (first + 1, high), (second, high), (second + 1, low)])}",
        f"vbottom_n bottom_n_s 0 {pwl([(0, 0.5), (first, 0.5), (first + 1, low), (second, low), (second + 1, high)])}",
        "rbottom_p bottom_p_s bottom_p 50",
        "rbottom_n bottom_n_s bottom_n 50",
        "xarray_p top_p bottom_p cap_cmim w=2u l=2u m=1025",
        "xarray_n top_n bottom_n cap_cmim w=2u l=2u m=1025",
        "xtop_p top_p vcm smp_top 0 top_switch",
        "xtop_n top_n vcm smp_top 0 top_switch",
        f"vsmp smp_top_s 0 pwl(0 {{vdda}} {TOP_RELEASE}n {{vdda}} {TOP_RELEASE + 1}n 0)",
        "rsmp smp_top_s smp_top 50",
        "",
        "* CONTROLS",
        "* Logic edges as the sequencer gives them, through the converter's buffers and up_shifters.",
        f"vpre pre_logic 0 {logic([(first, 1)])}",
        f"vlat lat_logic 0 {logic([(fire_first, 1), (second, 0), (fire_second, 1)])}",
        "xbuf_pre pre_en pre_logic vdd 0 sg13g2_buf_2",
        "xbuf_lat lat lat_logic vdd 0 sg13g2_buf_2",
        "xup_pre pre_en pre_en_a pre_en_b vdd vdda 0 up_shifter",
        "xup_lat lat lat_a lat_b vdd vdda 0 up_shifter",
        "",
        "* COMPARATOR AND LOADS",
        "xcore top_p top_n pre_en_a lat_a dec_p dec_n nb_tail nb_keep nb_ramp nb_latch vcm vcasc vdd vdda 0 comparator_core",
        "xload_p load_p dec_p vdd 0 sg13g2_inv_1",
        "xload_n load_n dec_n vdd 0 sg13g2_inv_1",
        "",
        f".meas tran run_rise1 when v({run})='vdda/2' rise=1",
        f".meas tran run_fall1 when v({run})='vdda/2' fall=1",
        f".meas tran run_rise2 when v({run})='vdda/2' rise=2",
        f".meas tran run_fall2 when v({run})='vdda/2' fall=2",
        f".meas tran dec_first when v(dec_p)='vdd/2' fall=1 td={fire_first}n",
        f".meas tran dec_second when v(dec_n)='vdd/2' fall=1 td={fire_second}n",
        f".save v({run}) v(dec_p) v(dec_n) v(top_p) v(top_n) v(pre_en_a) v(lat_a)",
        ".option method=gear",
        "",
        *whole_deck.control_lines(f"tran 20p {TIMING_STOP:.3f}n"),
    ]
    return "\n".join(lines) + "\n"


TIMING_NAMES = ["run_rise1", "run_fall1", "run_rise2", "run_fall2", "dec_first", "dec_second"]


def finite(deck, values, names):
    """The named values of a deck, each present and finite."""
    missing = [name for name in names if name not in values]
    if missing:
        raise ParameterError(f"{deck}: no value for {', '.join(missing)}")
    picked = {name: values[name] for name in names}
    if not all(math.isfinite(value) for value in picked.values()):
        raise ParameterError(f"{deck}: a value is not finite: {picked}")
    return picked


def timing_from(values):
    values = finite("timing", values, ["run_rise1", "run_fall1", "run_rise2", "run_fall2"])

    # the logic edges cross vdd/2 half way up their ramps
    edges = [(FIRST_EDGE + LOGIC_EDGE / 2) * 1e-9, (FIRST_EDGE + PERIOD + LOGIC_EDGE / 2) * 1e-9]
    settles = [values["run_rise1"] - edges[0], values["run_rise2"] - edges[1]]
    on_times = [values["run_fall1"] - values["run_rise1"], values["run_fall2"] - values["run_rise2"]]
    if values["run_rise2"] < values["run_fall1"]:
        raise ParameterError("timing: the tail did not turn off after the first decision")
    if min(settles) <= 0 or min(on_times) <= 0:
        raise ParameterError("timing: the tail turned on before its clock edge or off before it turned on")
    return min(settles), max(on_times), settles


# BASE CURRENT

def base_deck(corner_env):
    """Operating points with the tail on and 300 mV across the inputs, one polarity each."""
    netlist = Path(corner_env["SIGNOFF_NETLIST"]).read_text(errors="replace")
    run = "xcore." + whole_deck.core_net("xpreamp.run", netlist)
    half = SWITCHED_INPUT / 2
    lines = [
        "* rolsar preamplifier base current, pair switched",
        *includes(corner_env),
        "",
        *SUPPLIES_AND_BIAS,
        "",
        "* INPUTS",
        f"vtop_p top_p 0 {1.5 + half}",
        f"vtop_n top_n 0 {1.5 - half}",
        "",
        "* COMPARATOR",
        "* pre_en high and the latch in reset leave the settle timer released and the tail on.",
        "vpre pre_en 0 {vdda}",
        "vlat lat 0 0",
        "xcore top_p top_n pre_en lat dec_p dec_n nb_tail nb_keep nb_ramp nb_latch vcm vcasc vdd vdda 0 comparator_core",
        "xload_p load_p dec_p vdd 0 sg13g2_inv_1",
        "xload_n load_n dec_n vdd 0 sg13g2_inv_1",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let base_p = i(vtop_n) - i(vtop_p)",
        f"let run_p = v({run}) / v(vdda)",
        "print base_p run_p",
        f"alter vtop_p dc = {1.5 - half}",
        f"alter vtop_n dc = {1.5 + half}",
        "op",
        "let base_n = i(vtop_p) - i(vtop_n)",
        f"let run_n = v({run}) / v(vdda)",
        "print base_n run_n",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


BASE_NAMES = ["base_p", "run_p", "base_n", "run_n"]


def driver_tau_from(values):
    # the slower of driver.sp's rising and falling cases
    values = finite("driver", values, ["driver_tau_rise_ns", "driver_tau_fall_ns"])
    return max(values.values())


def base_from(values):
    values = finite("base", values, BASE_NAMES)

    # an operating point that failed goes on as a transient and can leave the timer unreleased
    if min(values["run_p"], values["run_n"]) < 0.9:
        raise ParameterError("base: the settle timer was not released, so the tail was off")
    if min(values["base_p"], values["base_n"]) <= 0:
        raise ParameterError(f"base: {values['base_p']:.4g} A and {values['base_n']:.4g} A, but both bases draw current")
    return (values["base_p"] + values["base_n"]) / 2


# LEAKAGE WHILE TRACKING

def leakage_deck(corner_env):
    """One DAC side tracking, its drivers in high impedance, with its input swept over the input range: the current
    drawn from an input held at each level, and the pin of a copy fed through the source resistance."""
    codes = " ".join(["0"] * BITS)
    lines = [
        "* rolsar input leakage while tracking, one DAC side",
        *includes(corner_env, "cdac"),
        "",
        "* SUPPLIES",
        "vvdda vdda 0 {vdda}",
        "vvdd vdd 0 {vdd}",
        "vvcm vcm 0 1.5",
        "vvref vref 0 1.0",
        "",
        "* TRACKING",
        "* input_tg and top_switch closed and the drivers disabled, as sar_ctrl leaves them while the converter",
        "* tracks. The drivers' outputs are in high impedance whatever the codes.",
        "vsmp_in smp_in 0 {vdda}",
        "vsmp_in_b smp_in_b 0 0",
        "vsmp_top smp_top 0 {vdda}",
        "ven en 0 0",
        "",
        "* SIDE HELD AT THE INPUT LEVEL",
        "vvin vin 0 0",
        f"xdac top vin vcm {codes} en smp_top smp_in smp_in_b vref vdd vdda 0 cdac",
        "",
        "* SIDE FED THROUGH THE SOURCE RESISTANCE",
        "evin_r vin_r_s 0 vin 0 1",
        f"rvin_r vin_r_s vin_r {SOURCE_RESISTANCE_OHM:g}",
        f"xdac_r top_r vin_r vcm {codes} en smp_top smp_in smp_in_b vref vdd vdda 0 cdac",
        "",
        "* At ff_hot the sweep's gmin and source stepping failed at a point or two (1.5 uA where the neighbours",
        "* leak 6 nA). Nodes that only leakage defines, such as the one between each disabled driver's stacked",
        "* pull-down switches, are the likely cause; it was not isolated. 0.1 pA/V from every node to ground",
        "* holds them; it adds at most 0.1 pA to a pin's current, 0.1 nV through the 1 kohm source.",
        ".option rshunt=1e13",
        ".save i(vvin) v(vin) v(vin_r)",
        "",
        *whole_deck.control_lines(f"dc vvin 0 {VREF} {LEAKAGE_STEP}"),
    ]
    return "\n".join(lines) + "\n"


def leakage_from(waves):
    """Input levels and the current that one side draws from its input at each, positive out of the pin."""
    try:
        level, current, pin = waves["v(vin)"], -waves["i(vvin)"], waves["v(vin_r)"]
    except KeyError as error:
        raise ParameterError(f"leakage: no vector {error} in the sweep") from error
    if not (level.size >= 2 and level.size == current.size == pin.size
            and np.all(np.isfinite(current)) and np.all(np.isfinite(pin))):
        raise ParameterError("leakage: the sweep is empty, ragged or not finite")
    if np.any(np.diff(level) <= 0) or level[0] > 1e-6 or level[-1] < VREF - 1e-6:
        raise ParameterError(f"leakage: the sweep runs from {level[0]:.4f} V to {level[-1]:.4f} V, not over the inputs")
    if np.abs(current).max() > LEAKAGE_LIMIT:
        raise ParameterError(f"leakage: {np.abs(current).max() * 1e6:.3f} uA is too large for leakage")

    # The copy behind the source resistance checks the model's v_s = v_in - R_s I_leak(v_in), sign included.
    expected = -SOURCE_RESISTANCE_OHM * current
    if np.abs(pin - level - expected).max() > 0.05 * np.abs(expected).max() + 1e-6:
        raise ParameterError("leakage: the pin behind the source resistance does not move by R_s I_leak")
    return tuple(float(value) for value in level), tuple(float(value) for value in current)


# RUNNING

# The model decides on the top-plate difference, so the noise bench's
# referral through the DAC attenuation is taken out of both parts.
NOISE_AT_TOP_PLATES = [("$preamp_out_v / g_last / 0.97\n", "$preamp_out_v / g_last\n"),
                       ("latch_v / g_last / 0.97\n", "latch_v / g_last\n")]


def run_deck(name, text, folder):
    path = Path(folder) / name
    path.mkdir(parents=True, exist_ok=True)
    (path / "deck.sp").write_text(text)
    with open(path / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "deck.sp"], cwd=path, stdin=subprocess.DEVNULL, stdout=log,
                              stderr=subprocess.STDOUT)
    return done.returncode, (path / "run.log").read_text(errors="replace")


def read_deck(name, returncode, log, names):
    try:
        if returncode:
            raise measure.MeasureError(f"ngspice exited with {returncode}")
        whole_deck.check_log(log)
        return measure.read_values(log, names)
    except measure.MeasureError as error:
        raise ParameterError(f"{name}: {error}") from error


def within(name, value, low, high, unit):
    if not low <= value <= high:
        raise ParameterError(f"{name} is {value:.6g} {unit}, outside {low:g} to {high:g} {unit}")
    return value


def simulate(folder, corner_env=os.environ, printer=print, with_noise=True):
    """The model's parameters at the corner of corner_env, from short decks run in folder.

    Without with_noise the noise deck is not run and the comparator noise is left at zero, for codes taken
    with the noise off.
    """
    folder = Path(folder)
    decks = {
        "weights": (weights_deck(corner_env), []),
        "noise": (bench_deck(BENCHES / "noise.sp", corner_env, replacements=NOISE_AT_TOP_PLATES), ["noise_uv"]),
        "offset": (bench_deck(BENCHES / "offset.sp", corner_env), ["offset_mv"]),
        "timing": (timing_deck(corner_env), TIMING_NAMES),
        "base": (base_deck(corner_env), BASE_NAMES),
        "driver": (bench_deck(BENCHES / "driver.sp", corner_env, extra=["cdac"]),
                   ["driver_tau_rise_ns", "driver_tau_fall_ns"]),
        "leakage": (leakage_deck(corner_env), []),
    }
    if not with_noise:
        del decks["noise"]

    jobs = max(1, int(corner_env.get("ROLSAR_JOBS", 2)))
    with ThreadPoolExecutor(jobs) as pool:
        runs = {name: pool.submit(run_deck, name, text, folder) for name, (text, _) in decks.items()}
        values = {name: read_deck(name, *runs[name].result(), decks[name][1]) for name in decks}

    try:
        waves = measure.read_raw(folder / "weights" / "wave.raw")
        sweep = measure.read_raw(folder / "leakage" / "wave.raw")
    except measure.MeasureError as error:
        raise ParameterError(f"waveforms: {error}") from error
    caps, tops = weights_from(waves)
    levels, leakage = leakage_from(sweep)
    settle_time, on_time, settles = timing_from(values["timing"])

    # The noise and the offset stay at the comparator input, the top-plate difference, where the model decides.
    # driver.sp's rising and falling cases drive the MSB against a floating top plate, as in the converter.
    params = Parameters(
        vref=VREF,
        temperature_k=float(corner_env["SIGNOFF_TEMP"]) + 273.15,
        bit_caps_p=tuple(caps["p"]),
        bit_caps_n=tuple(caps["n"]),
        top_cap_p=tops["p"],
        top_cap_n=tops["n"],
        comparator_noise_v=within("noise", values["noise"]["noise_uv"], 1, 1000, "uV") * 1e-6 if with_noise else 0.0,
        comparator_offset_v=within("offset", values["offset"]["offset_mv"], -5, 5, "mV") * 1e-3,
        driver_tau_s=within("driver", driver_tau_from(values["driver"]), 0.01, 10, "ns") * 1e-9,
        settle_time_s=within("timing", settle_time * 1e9, 2, 40, "ns") * 1e-9,
        base_current_a=within("base", base_from(values["base"]) * 1e9, 1, 1000, "nA") * 1e-9,
        on_time_s=within("timing", on_time * 1e9, 5, 80, "ns") * 1e-9,
        leakage_levels_v=levels,
        leakage_a=leakage,
    )
    try:
        validate(params)
    except ValueError as error:
        raise ParameterError(f"parameters: {error}") from error

    for bit in range(BITS - 1, -1, -1):
        for side in ("p", "n"):
            printer(f"param_bit{bit}_cap_{side}_ff = {caps[side][bit] * 1e15:.6f}")
    for side in ("p", "n"):
        printer(f"param_top_cap_{side}_pf = {tops[side] * 1e12:.6f}")
    if with_noise:
        printer(f"param_comparator_noise_uv = {params.comparator_noise_v * 1e6:.3f}")
    printer(f"param_comparator_offset_mv = {params.comparator_offset_v * 1e3:.4f}")
    printer(f"param_driver_tau_ns = {params.driver_tau_s * 1e9:.4f}")
    printer(f"param_settle_time_ns = {params.settle_time_s * 1e9:.3f}")
    printer(f"param_settle_first_ns = {settles[0] * 1e9:.3f}")
    printer(f"param_base_current_na = {params.base_current_a * 1e9:.3f}")
    printer(f"param_on_time_ns = {params.on_time_s * 1e9:.3f}")
    for name, level in (("0v0", 0.0), ("0v5", 0.5), ("1v0", 1.0)):
        printer(f"param_leakage_{name}_na = {np.interp(level, levels, leakage) * 1e9:.3f}")
    printer(f"param_temperature_k = {params.temperature_k:.2f}")
    return params
