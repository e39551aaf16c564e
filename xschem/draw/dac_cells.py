import sys
from pathlib import Path

from sheet_writer import provenance

HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

MOS = {
    "hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", "sg13_hv_nmos", "n"),
    "hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", "sg13_hv_pmos", "p"),
    "lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", "sg13_lv_nmos", "n"),
    "lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", "sg13_lv_pmos", "p"),
}


class Sheet:
    def __init__(self):
        self.lines = []
        self.nlab = 0

    def label(self, x, y, net, right=True):
        self.nlab += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{self.nlab} lab={net}}}")

    def text(self, x, y, words):
        size = 0.4 if words.isupper() else 0.25
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def port(self, kind, x, y, net):
        sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[kind]
        self.nlab += 1
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name=p{self.nlab} lab={net}}}")

    def mos(self, kind, name, x, y, w, l, ng, d, g, s, b, note):
        sym, model, pol = MOS[kind]
        self.lines.append(
            f"C {{{sym}}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}")
        top, bot = (d, s) if pol == "n" else (s, d)
        self.label(x + 20, y - 30, top)
        self.label(x + 20, y + 30, bot)
        self.label(x - 20, y, g, right=False)
        self.label(x + 20, y, b)
        self.text(x + 60, y - 20, note)

    def cmim(self, name, x, y, plus, minus, m, note):
        self.lines.append(
            f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w=2.0e-6 l=2.0e-6 m={m} spiceprefix=X}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        self.text(x + 40, y - 10, note)

    def wire_cap(self, name, x, y, a, b, value, note):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self.label(x, y - 30, a)
        self.label(x, y + 30, b)
        if note:
            self.text(x + 40, y - 10, note)

    def write(self, path):
        with open(path, "w") as f:
            f.write(HEAD + "\n".join(self.lines + [provenance(Path(__file__).name)]) + "\n")


def ports(sheet, spec):
    for k, (kind, net) in enumerate(spec):
        sheet.port(kind, -200, 40 * k, net)


def top_switch(p):
    s = Sheet()
    ports(s, [("io", "top"), ("io", "vcm"), ("in", "on"), ("io", "vss")])
    s.mos("hv_nmos", "M1", 200, 100, "20u", "0.45u", 4, "top", "on", "vcm", "vss",
          "20u/0.45u in 4 fingers: about 220 ohm at 1.5 V, ss_cold")
    s.write(p)


def input_tg(p):
    s = Sheet()
    ports(s, [("io", "a"), ("io", "b"), ("in", "on"), ("in", "on_b"), ("io", "vdda"), ("io", "vss")])
    s.mos("hv_nmos", "M1", 200, 100, "6u", "0.45u", 2, "b", "on", "a", "vss",
          "6u/0.45u: below 400 ohm up to 1 V, worst at ff_hot")
    s.mos("hv_pmos", "M2", 200, 260, "2u", "0.45u", 1, "b", "on_b", "a", "vdda",
          "2u/0.45u: conducts only above about 1.3 V, so kept small")
    s.write(p)


def bp_driver(p, wp="24u", ngp=8, wn="8u", ngn=4):
    s = Sheet()
    ports(s, [("out", "out"), ("in", "d"), ("in", "en"), ("io", "vref"), ("io", "vdd"), ("io", "vss")])
    s.text(0, -80, "ENABLE INVERTER")
    s.mos("lv_pmos", "M1", 200, 0, "1u", "0.13u", 1, "en_b", "en", "vdd", "vdd", "small, two gates of load")
    s.mos("lv_nmos", "M2", 200, 100, "0.5u", "0.13u", 1, "en_b", "en", "vss", "vss", "small, two gates of load")
    s.text(500, -80, "PULL-UP GATE, NAND2")
    s.mos("lv_pmos", "M3", 600, 0, "2u", "0.13u", 1, "gate_p", "d", "vdd", "vdd", "2u: swings the 24u switch gate")
    s.mos("lv_pmos", "M4", 600, 100, "2u", "0.13u", 1, "gate_p", "en", "vdd", "vdd", "2u: swings the 24u switch gate")
    s.mos("lv_nmos", "M5", 600, 200, "2u", "0.13u", 1, "gate_p", "d", "nand_mid", "vss", "2u series pair")
    s.mos("lv_nmos", "M6", 600, 300, "2u", "0.13u", 1, "nand_mid", "en", "vss", "vss", "2u series pair")
    s.text(1000, -80, "PULL-DOWN GATE, NOR2")
    s.mos("lv_pmos", "M7", 1100, 0, "2u", "0.13u", 1, "nor_mid", "d", "vdd", "vdd", "2u series pair")
    s.mos("lv_pmos", "M8", 1100, 100, "2u", "0.13u", 1, "gate_n", "en_b", "nor_mid", "vdd", "2u series pair")
    s.mos("lv_nmos", "M9", 1100, 200, "1u", "0.13u", 1, "gate_n", "d", "vss", "vss", "1u: two gates of 8u to pull")
    s.mos("lv_nmos", "M10", 1100, 300, "1u", "0.13u", 1, "gate_n", "en_b", "vss", "vss", "1u: two gates of 8u to pull")
    s.text(1500, -80, "OUTPUT SWITCHES")
    s.mos("lv_pmos", "M11", 1600, 0, wp, "0.13u", ngp, "out", "gate_p", "vref", "vref",
          f"{wp}/0.13u: about 120 ohm with vref 1.0 V at ss_cold")
    s.mos("lv_nmos", "M12", 1600, 100, wn, "0.13u", ngn, "out", "gate_n", "vss", "vss",
          f"{wn}/0.13u: about 110 ohm at ss_cold")
    s.text(1500, 170, "The switch well sits on vref, so vref cannot forward-bias it into vdd while vdd is absent.")
    s.text(1500, 200, "WIRE LOADS")
    s.wire_cap("cw_gate_p", 1600, 300, "gate_p", "vss", "4f", "gate run across 8 fingers")
    s.wire_cap("cw_gate_n", 1800, 300, "gate_n", "vss", "2f", "gate run across 4 fingers")
    s.write(p)


def cap_array(p):
    s = Sheet()
    bits = [f"b{i}" for i in range(9, -1, -1)] + ["bd"]
    ports(s, [("io", "top")] + [("io", b) for b in bits])
    s.text(0, -80, "BINARY ARRAY")
    for k, b in enumerate(bits):
        units = 2 ** int(b[1:]) if b != "bd" else 1
        note = f"{units} units of 2u x 2u" if units > 1 else ("dummy unit, held at vss" if b == "bd" else "1 unit of 2u x 2u")
        s.cmim(f"C{b[1:]}", 200 + 200 * k, 100, "top", b, units, note)
    s.text(0, 160, "One kit device with m per bit keeps the perimeter term of every unit. Its mismatch is one draw "
           "at the sigma of a single unit, so do not take bit weights from mismatch samples of this array.")
    s.text(0, 220, "WIRE LOADS")
    s.wire_cap("cw_top", 200, 320, "top", "0", "80f", "top-plate strips over the array")
    for k, b in enumerate(bits):
        units = 2 ** int(b[1:]) if b != "bd" else 1
        value = 0.17 * units + 3
        s.wire_cap(f"cw_{b}", 400 + 200 * k, 320, b, "0", f"{value:.3g}f",
                   "0.17f a unit plus the run to its driver" if k == 0 else "")
    s.write(p)


def up_shifter(p):
    s = Sheet()
    ports(s, [("in", "in"), ("out", "out"), ("out", "out_b"), ("io", "vdd"), ("io", "vdda"), ("io", "vss")])
    s.text(0, -80, "INPUT INVERTER")
    s.mos("lv_pmos", "M1", 200, 0, "1u", "0.13u", 1, "in_b", "in", "vdd", "vdd", "small, one hv gate of load")
    s.mos("lv_nmos", "M2", 200, 100, "0.5u", "0.13u", 1, "in_b", "in", "vss", "vss", "small, one hv gate of load")
    s.text(500, -80, "PULL-DOWNS")
    s.mos("hv_nmos", "M3", 600, 0, PD_W, "0.45u", 1, "core_b", "in", "vss", "vss", PD_NOTE)
    s.mos("hv_nmos", "M4", 600, 100, PD_W, "0.45u", 1, "core", "in_b", "vss", "vss", PD_NOTE)
    s.text(1000, -80, "CURRENT-LIMITED LOADS")
    s.mos("hv_pmos", "M5", 1100, 0, LIM_W, LIM_L, 1, "limit_b", "vss", "vdda", "vdda", LIM_NOTE)
    s.mos("hv_pmos", "M6", 1100, 100, LIM_W, LIM_L, 1, "limit", "vss", "vdda", "vdda", LIM_NOTE)
    s.mos("hv_pmos", "M7", 1100, 200, "1u", "0.45u", 1, "core_b", "core", "limit_b", "vdda", "1u: flips the core, the limiter sets the current")
    s.mos("hv_pmos", "M8", 1100, 300, "1u", "0.45u", 1, "core", "core_b", "limit", "vdda", "1u: flips the core, the limiter sets the current")
    s.text(1500, -80, "SUPPLY DETECTOR AND LEAKER")
    s.mos("hv_pmos", "M9", 1600, 0, DET_W, DET_L, 1, "hold", "vdd", "vdda", "vdda", DET_NOTE)
    s.mos("hv_nmos", "M10", 1600, 100, "1u", "0.45u", 1, "hold", "vdd", "vss", "vss", "pulls hold low once vdd is up")
    s.mos("hv_nmos", "M11", 1600, 200, LEAK_W, LEAK_L, 1, "core", "hold", "vss", "vss", LEAK_NOTE)
    s.text(2000, -80, "OUTPUT BUFFERS")
    s.mos("hv_pmos", "M12", 2100, 0, B1P, "0.45u", 1, "mid", "core", "vdda", "vdda", "1u/0.5u: light load on the core")
    s.mos("hv_nmos", "M13", 2100, 100, B1N, "0.45u", 1, "mid", "core", "vss", "vss", "1u/0.5u: light load on the core")
    s.mos("hv_pmos", "M14", 2100, 200, B2P, "0.45u", B2NG, "out", "mid", "vdda", "vdda", B2_NOTE)
    s.mos("hv_nmos", "M15", 2100, 300, B2N, "0.45u", B2NG, "out", "mid", "vss", "vss", B2_NOTE)
    s.mos("hv_pmos", "M16", 2500, 0, B1P, "0.45u", 1, "mid_b", "core_b", "vdda", "vdda", "1u/0.5u: light load on the core")
    s.mos("hv_nmos", "M17", 2500, 100, B1N, "0.45u", 1, "mid_b", "core_b", "vss", "vss", "1u/0.5u: light load on the core")
    s.mos("hv_pmos", "M18", 2500, 200, B2P, "0.45u", B2NG, "out_b", "mid_b", "vdda", "vdda", B2_NOTE)
    s.mos("hv_nmos", "M19", 2500, 300, B2N, "0.45u", B2NG, "out_b", "mid_b", "vss", "vss", B2_NOTE)
    s.text(2000, 400, "WIRE LOADS")
    s.wire_cap("cw_core", 2100, 500, "core", "vss", "1f", "")
    s.wire_cap("cw_core_b", 2300, 500, "core_b", "vss", "1f", "")
    s.wire_cap("cw_out", 2500, 500, "out", "vss", "3f", "")
    s.wire_cap("cw_out_b", 2700, 500, "out_b", "vss", "3f", "")
    s.write(p)


PD_W, PD_NOTE = "2u", "2u: 85 uA at ss_cold from 1.08 V, near three times the limited load"
LIM_W, LIM_L, LIM_NOTE = "0.5u", "2u", "long L caps the pull-up near 30 uA at vdda 3.63 V"
DET_W, DET_L, DET_NOTE = "0.3u", "40u", "weak pull-up, 0.5 uA at most with vdd up"
LEAK_W, LEAK_L, LEAK_NOTE = "0.5u", "0.45u", "beats the limited load while vdd is absent"
B1P, B1N = "1u", "0.5u"
B2P, B2N, B2NG, B2_NOTE = "6u", "3u", 2, "6u/3u: drives the gates of 22 input_tg"

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parents[1])
    for cell in ("top_switch", "input_tg", "bp_driver", "cap_array", "up_shifter"):
        globals()[cell](f"{out}/{cell}.sch")
