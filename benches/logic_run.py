import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "sar_ctrl.sv"]

# bench: (source, top module, figure that the bench must print)
BENCHES = {
    "logic": ("benches/sar_ctrl_tb.sv", "sar_ctrl_tb", "failures"),
    "reset": ("benches/sar_ctrl_reset_tb.sv", "sar_ctrl_reset_tb", "unknown_outputs"),
}


def run(command, folder, log):
    with open(folder / log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, text=True)
    return result.returncode, (folder / log).read_text()


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: python3 benches/logic_run.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    name = sys.argv[1]
    source, top, figure = BENCHES[name]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"missing tool: {tool} (Debian package iverilog)", file=sys.stderr)
            return 1

    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix=f"sar_ctrl_{name}_"))
    folder.mkdir(parents=True, exist_ok=True)

    # COMPILE
    image = f"{name}.vvp"
    status, text = run(["iverilog", "-g2012", "-o", image, "-s", top, str(ROOT / source)] + [str(f) for f in RTL],
                       folder, "compile.log")
    if status != 0:
        print(text, file=sys.stderr)
        print(f"{name}: iverilog failed, see {folder / 'compile.log'}", file=sys.stderr)
        return 1

    # SIMULATE
    # A bench that ends early through $finish still exits 0, so its figure line decides.
    status, text = run(["vvp", "-n", image], folder, "simulation.log")
    print(text, end="")
    found = re.search(rf"^{figure} = \d+$", text, re.MULTILINE)
    if status != 0 or found is None:
        print(f"{name}: simulation failed or printed no {figure}, see {folder / 'simulation.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
