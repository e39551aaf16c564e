import sys
from pathlib import Path

from sheet_writer import Sch, port_column, wire_loads

OUT = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parents[1])
SCRIPT = Path(__file__).name


def clk_watch():
    s = Sch()
    port_column(s, [("clk", "in"), ("nbias", "in"), ("clk_lost", "out"), ("vdd", "io"), ("vss", "io")], y=-700)

    s.text(-100, -800, "CLOCK INVERTER", 0.4)
    s.mos("pl", 0, -700, "MIP", "clk_b", "clk", "vdd", "vdd", "0.3u", "0.13u", note="0.3u/0.13u, one switch gate of load")
    s.mos("nl", 0, -600, "MIN", "clk_b", "clk", "vss", "vss", "0.15u", "0.13u", note="0.15u/0.13u")

    s.text(-100, -500, "TIMING CAPACITORS", 0.4)
    s.mos("ph", 0, -400, "MRH", "cap_h", "clk_b", "vdd", "vdd", "1u", "0.45u",
          note="1u/0.45u reset switch, on while clk is high. Thick oxide: about\n0.1 nA off at 125 C, still about 5 uA on at 1.08 V and -40 C")
    s.mos("ph", 600, -400, "MRL", "cap_l", "clk", "vdd", "vdd", "1u", "0.45u", note="as MRH, on while clk is low")
    s.cmim(0, -250, "CH", "cap_h", "vss", "5e-6", "5e-6", note="38 fF, with the detector gates\nabout 55 fF in all")
    s.cmim(600, -250, "CL", "cap_l", "vss", "5e-6", "5e-6", note="as CH")
    s.mos("nh", 0, -100, "MSH", "cap_h", "nbias", "vss", "vss", "1u", "20u",
          note="1u/20u from the 2 uA unit, about 0.1 uA.\nWide enough to follow the unit over corners")
    s.mos("nh", 600, -100, "MSL", "cap_l", "nbias", "vss", "vss", "1u", "20u", note="as MSH")

    s.text(-100, 0, "DETECTORS", 0.4)
    s.text(-100, 30, "The first inverter switches near 0.4 V at every corner, so the trip swing grows with vdd\n"
                     "and offsets the faster sinks at ff_hot. Its long devices limit the crossing current on the slow ramp.")
    s.mos("pl", 0, 150, "MAH", "trip_h", "cap_h", "vdd", "vdd", "0.15u", "4u", note="0.15u/4u, at most about 0.7 uA\nwhile both conduct (ff_hot)")
    s.mos("nl", 0, 250, "MBH", "trip_h", "cap_h", "vss", "vss", "0.15u", "4u", note="as MAH")
    s.mos("pl", 600, 150, "MAL", "trip_l", "cap_l", "vdd", "vdd", "0.15u", "4u", note="as MAH")
    s.mos("nl", 600, 250, "MBL", "trip_l", "cap_l", "vss", "vss", "0.15u", "4u", note="as MAH")
    s.mos("pl", 1200, 150, "MCH", "ok_h", "trip_h", "vdd", "vdd", "0.15u", "1u", note="0.15u/1u, sharpens the\nfirst inverter's slow edge")
    s.mos("nl", 1200, 250, "MDH", "ok_h", "trip_h", "vss", "vss", "0.15u", "1u", note="as MCH")
    s.mos("pl", 1800, 150, "MCL", "ok_l", "trip_l", "vdd", "vdd", "0.15u", "1u", note="as MCH")
    s.mos("nl", 1800, 250, "MDL", "ok_l", "trip_l", "vss", "vss", "0.15u", "1u", note="as MCH")

    s.text(-100, 350, "OUTPUT NAND", 0.4)
    s.mos("pl", 0, 450, "MOP1", "clk_lost", "ok_h", "vdd", "vdd", "0.6u", "0.13u",
          note="0.6u/0.13u, drives the logic's\nreset input and its route")
    s.mos("pl", 600, 450, "MOP2", "clk_lost", "ok_l", "vdd", "vdd", "0.6u", "0.13u", note="as MOP1")
    s.mos("nl", 0, 550, "MON1", "clk_lost", "ok_h", "nand_mid", "vss", "0.6u", "0.13u", note="0.6u/0.13u series pair")
    s.mos("nl", 600, 550, "MON2", "nand_mid", "ok_l", "vss", "vss", "0.6u", "0.13u", note="as MON1")

    wire_loads(s, [("cw_clk_b", "clk_b", "2f"), ("cw_cap_h", "cap_h", "2f"), ("cw_cap_l", "cap_l", "2f"),
               ("cw_trip_h", "trip_h", "2f"), ("cw_trip_l", "trip_l", "2f"), ("cw_ok_h", "ok_h", "2f"),
               ("cw_ok_l", "ok_l", "2f"), ("cw_clk_lost", "clk_lost", "5f")], 0, 800)
    s.write(f"{OUT}/clk_watch.sch", SCRIPT)


for cell in sys.argv[2:] or ["clk_watch"]:
    globals()[cell]()
