import sys
from pathlib import Path

from sheet_writer import Sch

SCRIPT = Path(__file__).name
UNIT = "2.0e-6"


def ports(s, table, x=-200):
    for i, (kind, net) in enumerate(table):
        s.port(kind, net, x, 40 * i)


def top_switch(path):
    s = Sch()
    ports(s, [("io", "top"), ("io", "vcm"), ("in", "on"), ("io", "vss")])
    s.mos("nh", 200, 100, "M1", "top", "on", "vcm", "vss", "20u", "0.45u", ng=4,
          note="20u/0.45u in 4 fingers: about 220 ohm at 1.5 V, ss_cold")
    s.write(path, SCRIPT)


def input_tg(path):
    s = Sch()
    ports(s, [("io", "a"), ("io", "b"), ("in", "on"), ("in", "on_b"), ("io", "vdda"), ("io", "vss")])
    s.mos("nh", 200, 100, "M1", "b", "on", "a", "vss", "6u", "0.45u", ng=2,
          note="6u/0.45u: below 400 ohm up to 1 V, worst at ff_hot")
    s.mos("ph", 200, 260, "M2", "b", "on_b", "a", "vdda", "2u", "0.45u",
          note="2u/0.45u: conducts only above about 1.3 V, so kept small")
    s.write(path, SCRIPT)


def bp_driver(path):
    s = Sch()
    ports(s, [("out", "out"), ("in", "d"), ("in", "en"), ("io", "vref"), ("io", "vdd"), ("io", "vss")])
    s.text(0, -80, "ENABLE INVERTER", 0.4)
    s.mos("pl", 200, 0, "M1", "en_b", "en", "vdd", "vdd", "2u", "0.13u", note="2u: two gates of 8u and 4u")
    s.mos("nl", 200, 100, "M2", "en_b", "en", "vss", "vss", "1u", "0.13u", note="1u")

    s.text(500, -80, "PULL-UP GATE, NAND2", 0.4)
    s.mos("pl", 600, 0, "M3", "gate_p", "d", "vdd", "vdd", "2u", "0.13u", note="2u: swings the 24u switch gate")
    s.mos("pl", 600, 100, "M4", "gate_p", "en", "vdd", "vdd", "2u", "0.13u", note="2u: swings the 24u switch gate")
    s.mos("nl", 600, 200, "M5", "gate_p", "d", "nand_mid", "vss", "2u", "0.13u", note="2u series pair")
    s.mos("nl", 600, 300, "M6", "nand_mid", "en", "vss", "vss", "2u", "0.13u", note="2u series pair")

    s.text(1000, -80, "PULL-DOWN GATE, NOR2", 0.4)
    s.mos("pl", 1100, 0, "M7", "nor_mid", "d", "vdd", "vdd", "8u", "0.13u", note="8u series pair: swings\nabout 110 fF of switch gates")
    s.mos("pl", 1100, 100, "M8", "gate_n", "en_b", "nor_mid", "vdd", "8u", "0.13u", note="as M7")
    s.mos("nl", 1100, 200, "M9", "gate_n", "d", "vss", "vss", "4u", "0.13u", note="4u: the stacked switch gates")
    s.mos("nl", 1100, 300, "M10", "gate_n", "en_b", "vss", "vss", "4u", "0.13u", note="as M9")

    s.text(1500, -80, "OUTPUT SWITCHES", 0.4)
    s.mos("pl", 1600, 0, "M11", "out", "gate_p", "vref", "vref", "24u", "0.13u", ng=8,
          note="24u/0.13u: about 120 ohm with vref 1.0 V at ss_cold")
    s.mos("nl", 1600, 100, "M12", "out", "gate_n", "stack", "vss", "24u", "0.13u", ng=12,
          note="24u/0.13u over an 80u/0.45u sg13_hv NMOS: about 113 ohm\nat ss_cold. The thick-oxide device cuts the off leakage from\na bottom plate at full scale while the input tracks, from\n54 nA to 3 nA a driver at ff_hot")
    s.mos("nh", 1600, 200, "M13", "stack", "gate_n", "vss", "vss", "80u", "0.45u", ng=16, note="80u/0.45u sg13_hv")
    s.text(1500, 170, "The switch well sits on vref, so vref cannot forward-bias it into vdd while vdd is absent.")

    s.text(1500, 200, "WIRE LOADS", 0.4)
    s.wire_cap(1600, 300, "cw_gate_p", "gate_p", "vss", "4f", note="gate run across 8 fingers")
    s.wire_cap(1800, 300, "cw_gate_n", "gate_n", "vss", "6f", note="gate run across 28 fingers")
    s.write(path, SCRIPT)


def drive_enable(path):
    s = Sch()
    ports(s, [("in", "en_in"), ("in", "tg_n"), ("in", "tg_p"), ("out", "en"), ("io", "vdd"), ("io", "vdda"), ("io", "vss")])
    s.text(0, -110, "The drivers may only turn on once input_tg is open, so en needs the logic's enable and both\n"
                    "input_tg gates past their off levels. The logic's enable falls first, so release stays fast.", 0.25)

    s.text(0, -40, "NMOS GATE SENSE", 0.4)
    s.mos("ph", 200, 40, "M1", "n_open", "tg_n", "vdd", "vdd", "2u", "0.45u",
          note="2u/0.45u hv from vdd: on only once tg_n is\nbelow about vdd - 0.8 V, past the TG NMOS off level")
    s.mos("nh", 200, 140, "M2", "n_open", "tg_n", "vss", "vss", "0.5u", "0.45u", note="0.5u/0.45u, weak, sets a low threshold")

    s.text(0, 220, "PMOS GATE SENSE", 0.4)
    s.mos("ph", 200, 300, "M3", "p_high_b", "tg_p", "vdda", "vdda", "2u", "0.45u",
          note="P 2u/0.45u against N 0.5u/2u: falls only\nonce tg_p is about 60% of vdda")
    s.mos("nh", 200, 400, "M4", "p_high_b", "tg_p", "vss", "vss", "0.5u", "2u")
    s.mos("ph", 200, 500, "M5", "p_open", "p_high_b", "vdd", "vdd", "2u", "0.45u", note="as M1")
    s.mos("nh", 200, 600, "M6", "p_open", "p_high_b", "vss", "vss", "0.5u", "0.45u", note="as M2")

    s.text(600, -40, "NAND3", 0.4)
    s.mos("pl", 700, 40, "M7", "en_b", "en_in", "vdd", "vdd", "1u", "0.13u", note="1u, fast release from the logic")
    s.mos("pl", 700, 140, "M8", "en_b", "n_open", "vdd", "vdd", "0.5u", "0.13u")
    s.mos("pl", 700, 240, "M9", "en_b", "p_open", "vdd", "vdd", "0.5u", "0.13u")
    s.mos("nl", 1100, 40, "M10", "en_b", "en_in", "nand_m1", "vss", "1u", "0.13u", note="1u series stack")
    s.mos("nl", 1100, 140, "M11", "nand_m1", "n_open", "nand_m2", "vss", "1u", "0.13u")
    s.mos("nl", 1100, 240, "M12", "nand_m2", "p_open", "vss", "vss", "1u", "0.13u")

    s.text(1500, -40, "OUTPUT", 0.4)
    s.mos("pl", 1600, 40, "M13", "en", "en_b", "vdd", "vdd", "4u", "0.13u", ng=2,
          note="P 4u, N 2u: eleven driver enables,\nabout 100 fF with the run")
    s.mos("nl", 1600, 140, "M14", "en", "en_b", "vss", "vss", "2u", "0.13u")

    s.text(1500, 220, "WIRE LOADS", 0.4)
    for k, net in enumerate(("n_open", "p_high_b", "p_open", "en_b")):
        s.wire_cap(1600 + 200 * k, 320, f"cw_{net}", net, "vss", "1f")
    s.write(path, SCRIPT)


def vref_switch(path):
    s = Sch()
    ports(s, [("io", "vref"), ("io", "rail"), ("in", "on"), ("io", "vss")])
    s.mos("nh", 200, 100, "M1", "rail", "on", "vref", "vss", "320u", "0.45u", ng=16,
          note="320u/0.45u in 16 fingers: 6.5 ohm at 1.0 V at ss_cold and 7.0 ohm at ff_hot,\n"
               "small beside the MSB driver's 120 ohm. Off, it leaks about 15 nA at 125 C")
    s.cmim(600, 100, "C1", "on", "vss", "26u", "26u",
           note="1 pF: a driver step kicks the gate through the switch's own\n"
                "capacitance, and the up_shifter pulls it back only slowly.\n"
                "Without it, 0.1 LSB settling at ss_cold takes 0.6 ns longer")
    s.text(0, 200, "WIRE LOADS", 0.4)
    s.wire_cap(200, 300, "cw_gate", "on", "vss", "10f", note="gate run across 16 fingers")
    s.write(path, SCRIPT)


def cap_array(path):
    s = Sch()
    bits = [f"b{i}" for i in range(9, -1, -1)] + ["bd"]
    units = {bit: 2 ** int(bit[1:]) if bit != "bd" else 1 for bit in bits}
    ports(s, [("io", "top")] + [("io", bit) for bit in bits])

    s.text(0, -80, "BINARY ARRAY", 0.4)
    for k, bit in enumerate(bits):
        note = "dummy unit, held at vss" if bit == "bd" else f"{units[bit]} unit{'s' * (units[bit] > 1)} of 2u x 2u"
        s.cmim(200 + 200 * k, 100, f"C{bit[1:]}", "top", bit, UNIT, UNIT, m=units[bit], note=note)
    s.text(0, 160, "One kit device with m per bit keeps the perimeter term of every unit. Its mismatch is one draw "
           "at the sigma of a single unit, so do not take bit weights from mismatch samples of this array.")

    s.text(0, 220, "WIRE LOADS", 0.4)
    s.wire_cap(200, 320, "cw_top", "top", "0", "80f", note="top-plate strips over the array")
    for k, bit in enumerate(bits):
        s.wire_cap(400 + 200 * k, 320, f"cw_{bit}", bit, "0", f"{0.17 * units[bit] + 3:.3g}f",
                   note="0.17f a unit plus the run to its driver" if k == 0 else None)
    s.write(path, SCRIPT)


def up_shifter(path):
    s = Sch()
    ports(s, [("in", "in"), ("out", "out"), ("out", "out_b"), ("io", "vdd"), ("io", "vdda"), ("io", "vss")])
    s.text(0, -80, "INPUT INVERTER", 0.4)
    s.mos("pl", 200, 0, "M1", "in_b", "in", "vdd", "vdd", "1u", "0.13u", note="small, one hv gate of load")
    s.mos("nl", 200, 100, "M2", "in_b", "in", "vss", "vss", "0.5u", "0.13u", note="small, one hv gate of load")

    s.text(500, -80, "PULL-DOWNS", 0.4)
    pull_down = "2u: 85 uA at ss_cold from 1.08 V, near three times the limited load"
    s.mos("nh", 600, 0, "M3", "core_b", "in", "vss", "vss", "2u", "0.45u", note=pull_down)
    s.mos("nh", 600, 100, "M4", "core", "in_b", "vss", "vss", "2u", "0.45u", note=pull_down)

    s.text(1000, -80, "CURRENT-LIMITED LOADS", 0.4)
    limiter = "0.5u/2u, gate on vss: caps the pull-up near 30 uA at vdda 3.63 V"
    s.mos("ph", 1100, 0, "M5", "limit_b", "vss", "vdda", "vdda", "0.5u", "2u", note=limiter)
    s.mos("ph", 1100, 100, "M6", "limit", "vss", "vdda", "vdda", "0.5u", "2u", note=limiter)
    s.mos("ph", 1100, 200, "M7", "core_b", "core", "limit_b", "vdda", "1u", "0.45u",
          note="1u: flips the core, the limiter sets the current")
    s.mos("ph", 1100, 300, "M8", "core", "core_b", "limit", "vdda", "1u", "0.45u",
          note="1u: flips the core, the limiter sets the current")

    s.text(1500, -80, "SUPPLY DETECTOR AND LEAKER", 0.4)
    s.mos("ph", 1600, 0, "M9", "hold", "vdd", "vdda", "vdda", "0.3u", "40u", note="0.3u/40u weak pull-up, 0.5 uA at most with vdd up")
    s.mos("nh", 1600, 100, "M10", "hold", "vdd", "vss", "vss", "1u", "0.45u", note="pulls hold low once vdd is up")
    s.mos("nh", 1600, 200, "M11", "core", "hold", "vss", "vss", "0.5u", "0.45u", note="beats the limited load while vdd is absent")

    s.text(2000, -80, "OUTPUT BUFFERS", 0.4)
    for x, inside, middle, out in ((2100, "core", "mid", "out"), (2500, "core_b", "mid_b", "out_b")):
        first = 16 if out == "out_b" else 12
        s.mos("ph", x, 0, f"M{first}", middle, inside, "vdda", "vdda", "1u", "0.45u", note="P 1u, N 0.5u: light load on the core")
        s.mos("nh", x, 100, f"M{first + 1}", middle, inside, "vss", "vss", "0.5u", "0.45u")
        s.mos("ph", x, 200, f"M{first + 2}", out, middle, "vdda", "vdda", "6u", "0.45u", ng=2,
              note="P 6u, N 3u: drives the gates of 22 input_tg")
        s.mos("nh", x, 300, f"M{first + 3}", out, middle, "vss", "vss", "3u", "0.45u", ng=2)

    s.text(2000, 400, "WIRE LOADS", 0.4)
    for k, (net, value) in enumerate((("core", "1f"), ("core_b", "1f"), ("out", "3f"), ("out_b", "3f"))):
        s.wire_cap(2100 + 200 * k, 500, f"cw_{net}", net, "vss", value)
    s.write(path, SCRIPT)


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parents[1])
    for cell in ("top_switch", "input_tg", "bp_driver", "drive_enable", "vref_switch", "cap_array", "up_shifter"):
        globals()[cell](f"{out}/{cell}.sch")
