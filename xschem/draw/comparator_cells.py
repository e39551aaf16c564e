import sys
from pathlib import Path

from sheet_writer import Sch, port_column, wire_loads

OUT = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parents[1])
SCRIPT = Path(__file__).name


def preamp():
    s = Sch()
    port_column(s, [("inp", "in"), ("inn", "in"), ("pre_en", "in"), ("lat", "in"), ("done", "in"),
              ("outp", "out"), ("outn", "out"), ("nb_tail", "in"), ("nb_keep", "in"), ("nb_ramp", "in"), ("vpark", "in"),
              ("vcasc", "in"), ("vdda", "io"), ("vss", "io")])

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
    s.mos("nh", 0, 160, "MKP", "colp", "nb_keep", "vss", "vss", "0.8u", "8u", note="0.8u/8u keep-alive,\nabout 0.2 uA")
    s.mos("nh", 800, 160, "MKN", "coln", "nb_keep", "vss", "vss", "0.8u", "8u", note="as MKP")

    s.text(-100, 300, "TAIL AND STEERING", 0.4)
    s.mos("nh", 0, 420, "MON1", "emit", "pre_en", "on", "vss", "1u", "0.45u", note="1u/0.45u switches: tail into the\npair while pre_en and run are high")
    s.mos("nh", 0, 520, "MON2", "on", "run", "tail", "vss", "1u", "0.45u", note="as MON1")
    s.mos("nh", 0, 660, "MT", "tail", "nb_tail", "vss", "vss", "2u", "2u", m=4, note="4 units of the 2 uA\nreference, 8 uA")
    s.mos("nh", 600, 520, "MDUMP", "vdda", "park_g", "tail", "vss", "4u", "0.45u", note="4u/0.45u dump: the tail current flows here\nwhile run is low. With its gate at vcm the tail\nparks 0.13 to 0.22 V under its running level,\nso the pair conducts at once on release")
    s.mos("ph", 1100, 420, "MPKP", "park_g", "run", "vpark", "vdda", "1u", "0.45u", note="1u/0.45u: dump gate at vpark\nwhile run is low")
    s.mos("nh", 1100, 520, "MPKN", "park_g", "run", "vss", "vss", "1u", "0.45u", note="1u/0.45u: dump off while run is high")
    s.mos("nh", 600, 660, "MKE", "emit", "nb_keep", "vss", "vss", "0.5u", "8u", note="0.5u/8u, about 0.1 uA: holds the\nemitter while the tail is off")
    s.mos("ph", 2100, 420, "MEQ1", "outp", "pre_en", "outn", "vdda", "1u", "0.45u", note="1u/0.45u equaliser, on while\npre_en or run is low")
    s.mos("ph", 2100, 520, "MEQ2", "outp", "run", "outn", "vdda", "1u", "0.45u", note="as MEQ1")
    s.mos("ph", 2100, 320, "MRSP", "outp", "run", "vdda", "vdda", "1u", "0.45u", note="1u/0.45u output resets to vdda while run\nis low: the latch's reset kicks both outputs\nup by up to 0.4 V through its input pair")
    s.mos("ph", 2350, 320, "MRSN", "outn", "run", "vdda", "vdda", "1u", "0.45u", note="as MRSP")
    s.mos("ph", 2600, 420, "MEQC1", "colp", "pre_en", "coln", "vdda", "1u", "0.45u", note="1u/0.45u collector equaliser: the\ncollectors keep the last decision\notherwise (code 767 read 768)")
    s.mos("ph", 2600, 520, "MEQC2", "colp", "run", "coln", "vdda", "1u", "0.45u", note="as MEQC1")

    s.text(-100, 760, "SETTLE TIMER", 0.4)
    s.text(-100, 790, "run rises a fixed ramp time after pre_en has risen and lat has fallen, so the pair starts from balance\n"
                      "once the DAC has settled. It falls within three gate delays of done, so the tail still stops at the decision.")
    s.mos("ph", 1600, 420, "MHP1", "done_b", "done", "vdda", "vdda", "1u", "0.45u", note="done_b NAND of done and lat: the ramp\nstarts as lat falls, not when the latch\nhas reset, as it does from pre_en at the MSB")
    s.mos("ph", 1600, 320, "MHP2", "done_b", "lat", "vdda", "vdda", "1u", "0.45u", note="as MHP1")
    s.mos("nh", 1600, 520, "MHN1", "done_b", "done", "hold_m", "vss", "1u", "0.45u", note="1u/0.45u series pair")
    s.mos("nh", 1600, 620, "MHN2", "hold_m", "lat", "vss", "vss", "1u", "0.45u", note="as MHN1")
    s.mos("ph", 0, 900, "MRP1", "ramp", "pre_en", "vdda", "vdda", "1u", "0.45u", note="1u/0.45u, resets the ramp while pre_en\nis low, or while done and lat are high")
    s.mos("ph", 500, 900, "MRP2", "ramp", "done_b", "vdda", "vdda", "1u", "0.45u", note="as MRP1")
    s.mos("nh", 0, 1000, "MRN1", "ramp", "pre_en", "ramp_m1", "vss", "1u", "0.45u", note="1u/0.45u series switches")
    s.mos("nh", 0, 1100, "MRN2", "ramp_m1", "done_b", "ramp_m2", "vss", "1u", "0.45u", note="as MRN1")
    s.mos("nh", 0, 1200, "MRL", "ramp_m2", "nb_ramp", "vss", "vss", "2u", "2u", m=4, note="4 units of the 2 uA\nreference: the ramp current")
    s.cmim(500, 1050, "CR", "ramp", "vss", "2.4e-6", "2.4e-6", note="9 fF: with the drawn ramp wiring (18 fF)\nand the devices, about 10 ns from the\nfalling edge to run at 8 uA")
    s.mos("ph", 1000, 900, "MRIP", "run", "ramp", "vdda", "vdda", "0.5u", "2u", note="P 0.5u/2u: limits the crossing current\nwhile the ramp falls slowly")
    s.mos("nh", 1000, 1000, "MRIN", "run", "ramp", "vss", "vss", "0.5u", "0.45u")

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
    port_column(s, [("ibias", "in"), ("vcm", "in"), ("nb_tail", "out"), ("nb_keep", "out"), ("nb_ramp", "out"),
                    ("nb_latch", "out"), ("vcasc", "out"), ("vdda", "io"), ("vss", "io")], y=-500)

    s.text(-100, -600, "REFERENCE", 0.4)
    s.mos("nh", 0, -460, "MREF", "ibias", "ibias", "vss", "vss", "2u", "2u", m=5, note="2u/2u x 5 sinks ibias,\n2 uA a unit")
    s.rppd(500, -460, "RF", "ibias", "nref", "1e-6", "95.6e-6", 3, note="100 k")
    s.cmim(800, -460, "CF", "nref", "vss", "20e-6", "20e-6", note="0.6 pF, filters the reference\nfor the PMOS mirror")

    s.text(-100, -330, "PMOS MIRROR", 0.4)
    s.mos("nh", 0, -80, "MSINK", "pgate", "nref", "vss", "vss", "2u", "2u", note="one unit, 2 uA")
    s.mos("ph", 0, -220, "MPD", "pgate", "pgate", "vdda", "vdda", "2u", "2u", note="2u/2u, 1:1 into each leg")
    s.cmim(300, -220, "CPG", "pgate", "vdda", "10e-6", "10e-6", note="150 fF to vdda, holds the\nmirror gate against the legs' kicks")

    s.text(1200, -330, "BIAS LEGS", 0.4)
    s.text(1200, -300, "Each consumer has its own 2 uA diode and decoupling, so a switching drain kicks only its own gate\n"
                       "and recovers within a few ns; the diodes are the consumers' 2u/2u unit, so each gate sits where one\n"
                       "shared nbias did.")
    for i, (leg, cap, note) in enumerate((("nb_tail", "35e-6", "preamp tail, 8 uA"), ("nb_ramp", "15e-6", "settle timer ramp, 8 uA"),
                                          ("nb_latch", "25e-6", "latch limiter"), ("nb_keep", "10e-6", "keep-alive sinks, clk_watch"))):
        x = 1200 + 600 * i
        s.mos("ph", x, -220, f"MP{i + 1}", leg, "pgate", "vdda", "vdda", "2u", "2u", note=f"{note}: 2 uA" if i == 0 else "as MP1")
        s.mos("nh", x, -80, f"MN{i + 1}", leg, leg, "vss", "vss", "2u", "2u", note="diode, one 2u/2u unit" if i == 0 else "as MN1")
        s.cmim(x + 300, -80, f"CD{i + 1}", leg, "vss", cap, cap, note=f"{float(cap) * 1e6:.0f} um square")

    s.text(-100, 120, "CASCODE GATE", 0.4)
    s.mos("ph", 500, 200, "MPC", "vcasc", "pgate", "vdda", "vdda", "2u", "2u", note="as MPD")
    s.mos("nh", 500, 300, "MREP", "vcasc", "vcasc", "shift", "vss", "2u", "0.5u", note="2u/0.5u, half a cascode\nat half its current")
    s.rppd(520, 440, "RSH", "shift", "vcm", "1e-6", "95.6e-6", 5, note="150 k, 0.3 V at 2 uA, so\nvcasc follows vcm")
    s.cmim(900, 200, "CC", "vcasc", "vss", "10e-6", "10e-6", note="150 fF")

    wire_loads(s, [("cw_nref", "nref", "10f"), ("cw_vcasc", "vcasc", "20f"), ("cw_nb_tail", "nb_tail", "20f"),
                   ("cw_nb_ramp", "nb_ramp", "20f"), ("cw_nb_latch", "nb_latch", "20f"), ("cw_nb_keep", "nb_keep", "40f")], 0, 800)
    s.write(f"{OUT}/bias.sch", SCRIPT)


for cell in sys.argv[2:] or ["preamp", "latch", "down_shifter", "bias"]:
    globals()[cell]()
