import os
import sys

import pya

base = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [base, base + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# target, name, width, length and bends come from klayout -rd
layout = pya.Layout()
layout.dbu = 0.001
pcell = layout.create_cell("rppd", "SG13_dev", {"w": width, "l": length, "b": bends, "ps": "0.18u", "Calculate": "R"})
cell = layout.create_cell(name)
cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
cell.flatten(True)
cell.write(target)
