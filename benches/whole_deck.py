import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
PERIOD_NS = 1000.0 / 12.0
CLOCK_DELAY_NS = 10.0
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COSIM = ROOT / "build/cosim/sar_cosim.so"


def rising_edge_ns(index):
    return CLOCK_DELAY_NS + index * PERIOD_NS


def frame_edge_ns(frame, edge):
    """Rising edge r<edge> of a frame. clk_lost is high at the operating point and falls just after rising edge 0, so the
    sequencer's synchroniser lets it go at edge 2, which stands for r0 of frame 0."""
    return rising_edge_ns(2 + 12 * frame + edge)


def reset_release_ns():
    """Before rising edge 0, so the results and the test register leave reset at edge 1."""
    return rising_edge_ns(0) / 2


def frame_start_ns(frame):
    return frame_edge_ns(frame, 0)


def core_net(path, text=None):
    """An inner net of comparator_core (block.net) as the simulated netlist names it; the extracted core is flat."""
    if text is None:
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    block, net = path.split(".")
    flat = f"{block}_{net}"
    return flat if re.search(rf"\b{flat}\b", text) else path


def edge_index(frame, edge, falling=False):
    """Half-period count of r<edge> (or f<edge>) of a frame from the first rising clock edge."""
    return 2 * (2 + 12 * frame + edge) + int(falling)


def paused_clock(after_edge, pause_ns, end_ns):
    """The clock's PWL, held for pause_ns after the edge of that half-period count; later edges come late by the pause."""
    points, index = [], 0
    while True:
        time = CLOCK_DELAY_NS + index * PERIOD_NS / 2 + (pause_ns if index > after_edge else 0)
        if time > end_ns:
            return pwl(points)
        points.append((time, 1 - index % 2))
        index += 1


def pwl(points, start=0, vdd_name="vdd"):
    """A PWL of logic levels with 1 ns edges, from (time in ns, 0 or 1) steps."""
    text, level = [f"0n {{{start}*{vdd_name}}}"], start
    for time, value in points:
        if value != level:
            text += [f"{time:.3f}n {{{level}*{vdd_name}}}", f"{time + 1:.3f}n {{{value}*{vdd_name}}}"]
            level = value
    return "pwl(" + " ".join(text) + ")"


def deck(title, inputs, logic_inputs, stop_ns, measures, saves, clock=None, duty=0.5, vdd_wave=None):
    """A whole-converter deck: analog blocks as transistors, sar_ctrl through d_cosim, kit cells between."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vinp, vinn = inputs
    lines = [
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{STDCELLS}"',
        *(f'.include "{ROOT / "netlist" / name}.spice"' for name in ("cdac", "rolsar_analog", "sar_buffers")),
        "",
        "* SUPPLIES",
        "vvdda vdda 0 {vdda}",
        f"vvdd vdd 0 {vdd_wave or '{vdd}'}",
        "",
        "* INPUTS AND REFERENCES",
        f"vinp_src inp_s 0 {vinp}",
        "rinp inp_s vinp 1k",
        f"vinn_src inn_s 0 {vinn}",
        "rinn inn_s vinn 1k",
        "vref_src ref_s 0 1.0",
        "rref ref_s vref 50",
        "vcm_src cm_s 0 1.5",
        "rcm cm_s vcm 500",
        "iibias vdda ibias 10u",
        "ribias vdda ibias 10meg",
        "",
        "* CLOCK AND CONTROL PINS",
        f"vclk clk_s 0 {clock or pulse_clock(duty)}",
        "rclk clk_s clk_pad 50",
        "xclkbuf clk_pad clk vdd 0 clk_buffer",
    ]
    # d_cosim holds every output at 0 until reset acts on an edge, so rst_n
    # starts high and falls at 1 ns to put the converter in tracking at once.
    logic_inputs = dict(logic_inputs, rst_n=[(1, 0), *logic_inputs.get("rst_n", [])])
    for name in ("rst_n", "test_en", "test_shift", "test_sdi"):
        start = int(name == "rst_n")
        lines += [f"v{name} {name}_s 0 {pwl(logic_inputs.get(name, []), start)}", f"r{name} {name}_s {name} 50"]
    lines += [
        "",
        "* LOGIC",
        *cosim_lines(),
        "",
        "* ANALOG",
        "xbuf smp_top smp_in pre_en lat dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 smp_top_n smp_in_n pre_en_o lat_o"
        " dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vdd 0 sar_buffers",
        "xana vinp vinn vref vcm ibias clk smp_top_n smp_in_n pre_en_o lat_o dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0"
        " dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dec_p dec_n clk_lost vdd vdda 0 rolsar_analog",
        "",
        ".option method=gear",
        *measures,
        ".save " + " ".join(saves),
        "",
        *control_lines(f"tran 1n {stop_ns:.3f}n"),
    ]
    return "\n".join(lines) + "\n"


def control_lines(analysis):
    """The end of a deck: one analysis, the waveforms written, then quit."""
    # ngspice -b simulates twice when a .control section is present, and -r
    # disables .meas, so the decks run interactively and quit themselves.
    return [".control", "set num_threads=1", analysis, "write wave.raw", "rusage time", "quit", ".endc", ".end"]


# BREAK BEFORE MAKE
# input_tg counts as open once its gate is below 10% of vdda. A driver
# counts as on once its PMOS gate is 10% of vdd below the rail or its NMOS gate
# 10% above ground. Both take the first edges after r1 of the frame.
SWITCH_OFF = {"t_tg_n": ("xana.smp_in", "0.1*vdda", "fall")}
DRIVER_ON = {
    "t_drv_p9": ("xana.xdac_p.xdrv9.gate_p", "0.9*vdd", "fall"),
    "t_drv_p8": ("xana.xdac_p.xdrv8.gate_n", "0.1*vdd", "rise"),
    "t_drv_n9": ("xana.xdac_n.xdrv9.gate_n", "0.1*vdd", "rise"),
    "t_drv_n8": ("xana.xdac_n.xdrv8.gate_p", "0.9*vdd", "fall"),
}
GAP_NAMES = [*SWITCH_OFF, *DRIVER_ON]


def gap_measures(frame=0):
    start = frame_edge_ns(frame, 1)
    return [f".meas tran {name} when v({node})='{level}' {edge}=1 td={start:.3f}n"
            for name, (node, level, edge) in {**SWITCH_OFF, **DRIVER_ON}.items()]


def gap_saves():
    return [f"v({node})" for node, _, _ in {**SWITCH_OFF, **DRIVER_ON}.values()]


def drive_gap_ns(values):
    return 1e9 * measure.break_before_make([values[name] for name in SWITCH_OFF], [values[name] for name in DRIVER_ON])


def pulse_clock(duty=0.5):
    """The clock source with 1 ns edges; duty is the high time over the period, taken between the edges' middles."""
    return f"pulse(0 {{vdd}} {CLOCK_DELAY_NS}n 1n 1n {duty * PERIOD_NS - 1:.4f}n {PERIOD_NS:.4f}n)"


OUTPUTS = ["test_cmp", "valid", *(f"dout{bit}" for bit in range(9, -1, -1)), *(f"dac{bit}" for bit in range(9, -1, -1)),
           "lat", "pre_en", "smp_in", "smp_top"]
INPUTS = ["clk_lost", "test_sdi", "test_shift", "test_en", "dec_n", "dec_p", "rst_n", "clk"]


def cosim_lines():
    """sar_ctrl in Verilator, one input and one output vector, with explicit bridge levels and edges."""
    digital_in = " ".join(f"d_{name}" for name in INPUTS)
    digital_out = " ".join(f"d_{name}" for name in OUTPUTS)
    return [
        '.model sar_logic d_cosim simulation="./sar_cosim.so" delay=300p',
        ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        ".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.3n t_fall=0.3n",
        f"ain [{' '.join(INPUTS)}] [{digital_in}] logic_in",
        f"asar [{digital_in}] [{digital_out}] sar_logic",
        f"aout [{digital_out}] [{' '.join(OUTPUTS)}] logic_out",
    ]


def run_all(decks, folder):
    """Run each deck in its own ngspice process, as many at once as there are cores; return the logs."""
    folder = Path(folder)
    if not COSIM.exists():
        raise SystemExit(f"{COSIM} is missing: build it with 'make cosim'")

    def one(item):
        name, text = item
        path = folder / name
        path.mkdir(parents=True, exist_ok=True)
        (path / "deck.sp").write_text(text)
        link = path / COSIM.name
        link.unlink(missing_ok=True)
        link.symlink_to(COSIM)
        with open(path / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "deck.sp"], cwd=path, stdin=subprocess.DEVNULL, stdout=log,
                                  stderr=subprocess.STDOUT)
        return name, done.returncode, (path / "run.log").read_text(errors="replace")

    # signoff runs the three corners of a bench side by side, next to its other
    # benches, so each corner takes a quarter of the cores. More decks at once
    # only slow each other down.
    workers = max(1, min(len(decks), int(os.environ.get("ROLSAR_JOBS", (os.cpu_count() or 2) // 4))))
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(one, decks.items()))


FATAL = ("error", "timestep too small", "aborted", "no such vector", "cannot open", "could not find")


def check_log(text):
    """ngspice can exit 0 after an error, so its log is read for one."""
    for line in text.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in FATAL) and "measure" not in lowered:
            raise measure.MeasureError(f"ngspice: {line.strip()[:160]}")


def read_runs(results, names):
    """Values of each run that ran cleanly and printed every name, and one line for each run that did not."""
    values, failed = {}, []
    for name, returncode, log in results:
        try:
            if returncode:
                raise measure.MeasureError(f"ngspice exited with {returncode}")
            check_log(log)
            values[name] = measure.read_values(log, names)
        except measure.MeasureError as error:
            failed.append(f"{name}: {error}")
    return values, failed
