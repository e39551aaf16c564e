import sys
from pathlib import Path

import numpy as np


def plot(folder, spectrum_path, linearity_path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    found = sorted(Path(folder).glob(f"**/model/{corner}/model_record.npz"))
    if not found:
        sys.exit(f"no model_record.npz for {corner} under {folder}")
    record = np.load(found[0])
    codes = record["codes"].astype(float)
    points, cycles = codes.size, int(record["cycles"])

    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    dbfs = 10 * np.log10(np.maximum(power, 1e-30) / power[cycles])
    figure, axis = plt.subplots(figsize=(6, 3), layout="constrained")
    axis.plot(np.arange(power.size) / points, dbfs - 1.0, lw=0.6)
    axis.set_xlabel("frequency (fraction of the sample rate)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.set_title(f"Model output spectrum, -1 dBFS sine, worst of 10 mismatch draws, {corner}", fontsize=9)
    figure.savefig(spectrum_path, dpi=90)

    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True, layout="constrained")
    code_axis = np.arange(1, 1 + record["inl"].size)
    for axis, name in zip(axes, ("inl", "dnl")):
        axis.plot(code_axis, record[f"{name}_worst"], lw=0.6, label="worst mismatch draw")
        axis.plot(code_axis, record[name], lw=0.8, label="simulated weights")
        axis.set_ylabel(f"{name.upper()} (LSB)")
    axes[0].legend(fontsize=7, loc="upper right")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"Model linearity from a slow ramp, noise off, {corner}", fontsize=9)
    figure.savefig(linearity_path, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: plot_model.py RUN_FOLDER SPECTRUM.png LINEARITY.png CORNER")
    plot(*sys.argv[1:])
