import sys
from pathlib import Path

from sheet_writer import Sch, port_column, wire_loads

OUT = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parents[1])
SCRIPT = Path(__file__).name


def preamp():
    s = Sch()
    port_column(s, [("inp", "in"), ("inn", "in"), ("pre_en", "in"), ("pre_en_b", "in"), ("done", "in"),
              ("outp", "out"), ("outn", "out"), ("nbias", "in"), ("vcasc", "in"), ("vdda", "io"), ("vss", "io")])

    s.text(-100, -1100, "INPUT PAIR", 0.4)
    for side, base, col, x0 in (("P", "inp", "colp", 0), ("N", "inn", "coln", 1500)):
        for i in range(32):
            s.npn(x0 + 170 * (i % 8), -950 + 130 * (i // 8), f"Q{side}{i + 1}", col, base, "emit", "vss")
    s.text(0, -400, "npn13G2 Nx=1, 32 a side, one instance per unit so that every unit draws its own area.\n"
                    "selft=0: at 125 nA a unit the self-heating is far below 1 K.")

    s.text(-100, -300, "CASCODES AND LOADS", 0.4)
    s.rppd(300, -200, "RLP", "vdda", "outn", "1e-6", "95.6e-6", 3, note="rppd 1u x 4 x 95.6u, 100 k:\n0.4 V at 4 uA, A0 about 15 at tt")
    s.rppd(1100, -200, "RLN", "vdda", "outp", "1e-6", "95.6e-6", 3, note="as RLP")
    s.mos("nh", 0, -100, "MCP", "outn", "vcasc", "colp", "vss", "4u", "0.5u", note="4u/0.5u cascode,\ncollector at vcm + 0.3 V")
    s.mos("nh", 800, -100, "MCN", "outp", "vcasc", "coln", "vss", "4u", "0.5u", note="as MCP")
    s.cmim(300, 20, "CLP", "outn", "vss", "9.2e-6", "9.2e-6", note="128 fF: A0 CL about\n1.8 pF at ff_hot")
    s.cmim(1100, 20, "CLN", "outp", "vss", "9.2e-6", "9.2e-6", note="as CLP")
    s.mos("nh", 0, 160, "MKP", "colp", "nbias", "vss", "vss", "0.8u", "8u", note="0.8u/8u keep-alive,\nabout 0.2 uA")
    s.mos("nh", 800, 160, "MKN", "coln", "nbias", "vss", "vss", "0.8u", "8u", note="as MKP")

    s.text(-100, 300, "TAIL AND STEERING", 0.4)
    s.mos("nh", 0, 420, "MON1", "emit", "pre_en", "on", "vss", "1u", "0.45u", note="1u/0.45u switches: tail into the\npair while pre_en and run are high")
    s.mos("nh", 0, 520, "MON2", "on", "run", "tail", "vss", "1u", "0.45u", note="as MON1")
    s.mos("nh", 0, 660, "MT", "tail", "nbias", "vss", "vss", "2u", "2u", m=4, note="4 units of the 2 uA\nreference, 8 uA")
    s.mos("nh", 600, 520, "MOFF1", "vdda", "pre_en_b", "tail", "vss", "1u", "0.45u", note="1u/0.45u switches: tail to vdda\nwhile off, so the mirror stays biased")
    s.mos("nh", 1100, 520, "MOFF2", "vdda", "run_b", "tail", "vss", "1u", "0.45u", note="as MOFF1")
    s.mos("nh", 600, 660, "MKE", "emit", "nbias", "vss", "vss", "0.5u", "8u", note="0.5u/8u, about 0.1 uA: holds the\nemitter while the tail is off")
    s.mos("ph", 2100, 420, "MEQ1", "outp", "pre_en", "outn", "vdda", "1u", "0.45u", note="1u/0.45u equaliser, on while\npre_en or run is low")
    s.mos("ph", 2100, 520, "MEQ2", "outp", "run", "outn", "vdda", "1u", "0.45u", note="as MEQ1")
    s.mos("ph", 2600, 420, "MEQC1", "colp", "pre_en", "coln", "vdda", "1u", "0.45u", note="1u/0.45u collector equaliser: the\ncollectors keep the last decision\notherwise (code 767 read 768)")
    s.mos("ph", 2600, 520, "MEQC2", "colp", "run", "coln", "vdda", "1u", "0.45u", note="as MEQC1")

    s.text(-100, 760, "SETTLE TIMER", 0.4)
    s.text(-100, 790, "run rises a fixed ramp time after pre_en has risen and done has fallen, so the pair starts from balance\n"
                      "once the DAC has settled. It falls within three gate delays of done, so the tail still stops at the decision.")
    s.mos("ph", 1600, 420, "MINVP", "done_b", "done", "vdda", "vdda", "1u", "0.45u", note="done_b inverter")
    s.mos("nh", 1600, 520, "MINVN", "done_b", "done", "vss", "vss", "0.5u", "0.45u", note="0.5u/0.45u")
    s.mos("ph", 0, 900, "MRP1", "ramp", "pre_en", "vdda", "vdda", "1u", "0.45u", note="1u/0.45u, resets the ramp\nwhile pre_en is low or done high")
    s.mos("ph", 500, 900, "MRP2", "ramp", "done_b", "vdda", "vdda", "1u", "0.45u", note="as MRP1")
    s.mos("nh", 0, 1000, "MRN1", "ramp", "pre_en", "ramp_m1", "vss", "1u", "0.45u", note="1u/0.45u series switches")
    s.mos("nh", 0, 1100, "MRN2", "ramp_m1", "done_b", "ramp_m2", "vss", "1u", "0.45u", note="as MRN1")
    s.mos("nh", 0, 1200, "MRL", "ramp_m2", "nbias", "vss", "vss", "2u", "2u", m=4, note="4 units of the 2 uA\nreference: the ramp current")
    s.cmim(500, 1050, "CR", "ramp", "vss", "3e-6", "3e-6", note="14 fF: with the devices, about 8 ns\nfrom release to run at 8 uA")
    s.mos("ph", 1000, 900, "MRIP", "run", "ramp", "vdda", "vdda", "0.5u", "2u", note="P 0.5u/2u: limits the crossing current\nwhile the ramp falls slowly")
    s.mos("nh", 1000, 1000, "MRIN", "run", "ramp", "vss", "vss", "0.5u", "0.45u")
    s.mos("ph", 1500, 900, "MRBP", "run_b", "run", "vdda", "vdda", "1u", "0.45u", note="P 1u, N 0.5u: run_b inverter")
    s.mos("nh", 1500, 1000, "MRBN", "run_b", "run", "vss", "vss", "0.5u", "0.45u")

    s.write(f"{OUT}/preamp.sch", SCRIPT)


def latch():
    s = Sch()
    port_column(s, [("inp", "in"), ("inn", "in"), ("lat", "in"), ("outp", "out"), ("outn", "out"), ("done", "out"),
              ("nbias", "in"), ("vdda", "io"), ("vss", "io")], y=-700)

    s.text(-100, -800, "RESET", 0.4)
    s.mos("ph", 0, -700, "MRP", "regp", "lat", "vdda", "vdda", "1u", "0.45u", note="1u/0.45u, reset\nto vdda while lat is low")
    s.mos("ph", 350, -700, "MRN", "regn", "lat", "vdda", "vdda", "1u", "0.45u", note="as MRP")
    s.mos("ph", 700, -700, "MRXP", "xp", "lat", "vdda", "vdda", "1u", "0.45u", note="as MRP")
    s.mos("ph", 1050, -700, "MRXN", "xn", "lat", "vdda", "vdda", "1u", "0.45u", note="as MRP")

    s.text(-100, -560, "CROSS-COUPLED PAIRS", 0.4)
    s.mos("ph", 0, -450, "MPP", "regp", "regn", "vdda", "vdda", "4u", "0.6u", note="4u/0.6u, sized\nfor latch offset")
    s.mos("ph", 500, -450, "MPN", "regn", "regp", "vdda", "vdda", "4u", "0.6u", note="as MPP")
    s.mos("nh", 0, -310, "MNP", "regp", "regn", "xp", "vss", "4u", "0.6u", note="4u/0.6u, sized\nfor latch offset")
    s.mos("nh", 500, -310, "MNN", "regn", "regp", "xn", "vss", "4u", "0.6u", note="as MNP")

    s.text(-100, -200, "INPUT PAIR AND TAIL", 0.4)
    s.mos("nh", 0, -90, "MIP", "xp", "inp", "src", "vss", "16u", "0.6u", ng=4, note="16u/0.6u, 9.6 um2 for offset,\nnear 0.2 V overdrive at 30 uA")
    s.mos("nh", 500, -90, "MIN", "xn", "inn", "src", "vss", "16u", "0.6u", ng=4, note="as MIP")
    s.mos("nh", 0, 50, "MCK", "src", "lat", "lim", "vss", "4u", "0.45u", note="4u/0.45u, fires on lat")
    s.mos("nh", 0, 180, "MLIM", "lim", "nbias", "vss", "vss", "4u", "1u", m=8, note="4u/1u x 8 from nbias, limits\nthe tail to about 55 uA")

    s.text(1200, -560, "OUTPUT BUFFERS", 0.4)
    for side, x in (("P", 1300), ("N", 1900)):
        net = side.lower()
        same = side == "N"
        s.mos("ph", x, -450, f"MB1{side}P", f"reg{net}_b", f"reg{net}", "vdda", "vdda", "2u", "0.45u",
              note="as MB1PP" if same else "2u/0.45u, switches\nnear vdda/2")
        s.mos("nh", x, -350, f"MB1{side}N", f"reg{net}_b", f"reg{net}", "vss", "vss", "1u", "0.45u",
              note="as MB1PN" if same else "1u/0.45u")
        s.mos("ph", x, -220, f"MB2{side}P", f"out{net}", f"reg{net}_b", "vdda", "vdda", "2u", "0.45u",
              note="as MB1PP")
        s.mos("nh", x, -120, f"MB2{side}N", f"out{net}", f"reg{net}_b", "vss", "vss", "1u", "0.45u",
              note="as MB1PN")

    s.text(-100, 300, "DONE", 0.4)
    s.mos("ph", 0, 410, "MDP1", "done", "outp", "vdda", "vdda", "1u", "0.45u", note="1u/0.45u NAND, done\nrises once one side falls")
    s.mos("ph", 500, 410, "MDP2", "done", "outn", "vdda", "vdda", "1u", "0.45u", note="as MDP1")
    s.mos("nh", 0, 530, "MDN1", "done", "outp", "dmid", "vss", "1u", "0.45u", note="as MDP1")
    s.mos("nh", 0, 630, "MDN2", "dmid", "outn", "vss", "vss", "1u", "0.45u", note="as MDP1")

    s.write(f"{OUT}/latch.sch", SCRIPT)


def down_shifter():
    s = Sch()
    port_column(s, [("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"), ("vdd", "io"), ("vdda", "io"), ("vss", "io")],
          y=-500)

    s.text(-100, -600, "LEVEL SHIFT", 0.4)
    s.mos("pl", 0, -480, "MUP", "hp", "hn", "vdd", "vdd", "0.15u", "1u", note="0.15u/1u, the long L limits the\nreset current to about 5 uA a side")
    s.mos("pl", 600, -480, "MUN", "hn", "hp", "vdd", "vdd", "0.15u", "1u", note="as MUP")
    s.mos("nh", 0, -340, "MDP", "hp", "inp", "vss", "vss", "0.5u", "0.45u", note="0.5u/0.45u, both on in reset")
    s.mos("nh", 600, -340, "MDN", "hn", "inn", "vss", "vss", "0.5u", "0.45u", note="as MDP")

    s.text(-100, -200, "OUTPUT INVERTERS", 0.4)
    s.mos("pl", 0, -90, "MOPP", "outp", "hp", "vdd", "vdd", "0.6u", "0.13u", note="0.6u/0.13u")
    s.mos("nl", 0, 10, "MOPN", "outp", "hp", "vss", "vss", "0.3u", "0.13u", note="0.3u/0.13u")
    s.mos("pl", 600, -90, "MONP", "outn", "hn", "vdd", "vdd", "0.6u", "0.13u", note="as MOPP")
    s.mos("nl", 600, 10, "MONN", "outn", "hn", "vss", "vss", "0.3u", "0.13u", note="as MOPN")

    s.write(f"{OUT}/down_shifter.sch", SCRIPT)


def bias():
    s = Sch()
    port_column(s, [("ibias", "in"), ("vcm", "in"), ("nbias", "out"), ("vcasc", "out"), ("vdda", "io"), ("vss", "io")], y=-500)

    s.text(-100, -600, "REFERENCE", 0.4)
    s.mos("nh", 0, -460, "MREF", "ibias", "ibias", "vss", "vss", "2u", "2u", m=5, note="2u/2u x 5 sinks ibias,\n2 uA a unit")
    s.rppd(500, -460, "RF", "ibias", "nbias", "1e-6", "95.6e-6", 3, note="100 k")
    s.cmim(800, -460, "CF", "nbias", "vss", "20e-6", "20e-6", note="0.6 pF, filters nbias\nagainst latch kicks")

    s.text(-100, -330, "CASCODE GATE", 0.4)
    s.mos("ph", 0, -220, "MPD", "pgate", "pgate", "vdda", "vdda", "2u", "2u", note="2u/2u mirror, 1:1")
    s.mos("ph", 500, -220, "MPC", "vcasc", "pgate", "vdda", "vdda", "2u", "2u", note="as MPD")
    s.mos("nh", 0, -80, "MSINK", "pgate", "nbias", "vss", "vss", "2u", "2u", note="one unit, 2 uA")
    s.mos("nh", 500, -80, "MREP", "vcasc", "vcasc", "shift", "vss", "2u", "0.5u", note="2u/0.5u, half a cascode\nat half its current")
    s.rppd(520, 60, "RSH", "shift", "vcm", "1e-6", "95.6e-6", 5, note="150 k, 0.3 V at 2 uA, so\nvcasc follows vcm")
    s.cmim(900, -220, "CC", "vcasc", "vss", "10e-6", "10e-6", note="150 fF")

    wire_loads(s, [("cw_nbias", "nbias", "30f"), ("cw_vcasc", "vcasc", "20f")], 0, 280)
    s.write(f"{OUT}/bias.sch", SCRIPT)


for cell in sys.argv[2:] or ["preamp", "latch", "down_shifter", "bias"]:
    globals()[cell]()
