import sys
from pathlib import Path

import numpy as np

from measure import read_raw

PHASES = ("low", "high")


def plot(folder, image_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(5, 2, figsize=(8, 7), sharex="col", layout="constrained")
    for column, phase in enumerate(PHASES):
        found = sorted(Path(folder).glob(f"**/clock_return/tt/{phase}/wave.raw"))
        if not found:
            sys.exit(f"no wave.raw for the clock stopped {phase} under {folder}")
        waves = read_raw(found[0])
        time = waves["time"] * 1e6
        vdd = max(waves["v(clk)"].max(), 1e-3)
        dac = sum(np.round(waves[f"v(dac{bit})"] / vdd) * 2 ** bit for bit in range(10))
        dout = sum(np.round(waves[f"v(dout{bit})"] / vdd) * 2 ** bit for bit in range(10))
        residue = (waves["v(xana.top_n)"] - waves["v(xana.top_p)"]) * 1e3

        axes[0][column].plot(time, waves["v(clk)"], lw=0.5, label="clk")
        axes[0][column].plot(time, waves["v(clk_lost)"], lw=0.9, label="clk_lost")
        axes[1][column].plot(time, waves["v(xana.smp_top)"], lw=0.8, label="smp_top")
        axes[1][column].plot(time, waves["v(xana.pre_en_a)"], lw=0.8, label="pre_en")
        axes[2][column].plot(time, residue, lw=0.8)
        axes[3][column].step(time, dac, where="post", lw=0.8)
        axes[4][column].step(time, dout, where="post", lw=1.2, label="dout")
        axes[4][column].plot(time, waves["v(valid)"] / vdd * 300, lw=0.6, label="valid (scaled)")
        axes[0][column].set_title(f"clock stopped {phase}", fontsize=9)
        axes[4][column].set_xlabel("time (us)")
    for row, label in enumerate(("V", "V (vdda)", "residue (mV)", "DAC code", "code")):
        axes[row][0].set_ylabel(label)
    for row in (0, 1, 4):
        axes[row][0].legend(loc="upper left", fontsize=7)
    axes[2][0].set_ylim(-600, 600)
    axes[2][1].set_ylim(-600, 600)
    figure.suptitle("Clock stopped mid-conversion for 1.5 us and returning, tt (extracted comparator core)", fontsize=10)
    figure.savefig(image_path, dpi=80)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
