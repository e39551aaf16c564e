import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
LIB = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
THREADS = os.environ.get("FLOW_THREADS", "2")
CHECKS = ["setup", "hold", "recovery", "removal"]


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {done.returncode}, see {log}")


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def route_violations(logs, reports):
    if not (reports / "5_route_drc.rpt").is_file():
        fail("the detailed router left no DRC report")
    metrics = json.loads((logs / "5_2_route.json").read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        fail("the detailed router reported no final DRC count")
    return int(metrics["detailedroute__route__drc_errors"])


def main():
    start = time.monotonic()

    # WORK FOLDER
    work = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ else ROOT / "build/flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    stage = "ihp-sg13g2/sar_ctrl/base"
    results, reports, logs = (work / folder / stage for folder in ["results", "reports", "logs"])

    # ORFS
    run(["make", "-C", os.environ.get("FLOW_HOME", "/opt/orfs/flow"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"], work / "orfs.log")
    for name in ["6_final.odb", "6_final.spef", "6_final.gds", "1_2_yosys.v"]:
        if not (results / name).is_file():
            fail(f"the flow left no {name}")

    # STA AT EACH CORNER
    timing = {}
    for corner, suffix in CORNERS.items():
        env = dict(os.environ,
                   STA_LIB=str(LIB / f"sg13g2_stdcell_{suffix}.lib"),
                   STA_ODB=str(results / "6_final.odb"),
                   STA_SPEF=str(results / "6_final.spef"),
                   STA_SDC=str(FLOW / "sar_ctrl.sdc"))
        log = work / f"sta_{corner}.log"
        with open(log, "w") as out:
            done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")],
                                  env=env, stdout=out, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            fail(f"STA at {corner} exited with {done.returncode}, see {log}")
        timing[corner] = figures(log.read_text())
        for name in ["setup_slack_ns", "hold_slack_ns", "recovery_slack_ns", "removal_slack_ns", "area_um2", "cell_count"]:
            if not math.isfinite(timing[corner].get(name, math.nan)):
                fail(f"STA at {corner} printed no finite {name}, see {log}")

    # FIGURES
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {timing[corner][f'{check}_slack_ns']:.4f}")
    print(f"route_violations = {route_violations(logs, reports)}")
    for check in CHECKS:
        print(f"{check}_slack_ns = {min(t[f'{check}_slack_ns'] for t in timing.values()):.4f}")
    print(f"area_um2 = {timing['slow']['area_um2']:.1f}")
    print(f"cell_count = {int(timing['slow']['cell_count'])}")
    print(f"wall_time_s = {time.monotonic() - start:.0f}")


if __name__ == "__main__":
    main()
