import sys
from pathlib import Path

import numpy as np

import whole_deck as wd


def read_raw(path):
    """Real vectors of an ngspice binary rawfile, by lower-case name."""
    data = Path(path).read_bytes()
    marker = data.index(b"Binary:\n")
    header = data[:marker].decode(errors="replace").splitlines()
    count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
    start = header.index("Variables:") + 1
    names = [line.split()[1].lower() for line in header[start:start + count]]
    values = np.frombuffer(data[marker + 8:], dtype="<f8", count=count * points).reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def plot(raw_path, image_path, code):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    waves = read_raw(raw_path)
    time = waves["time"] * 1e9
    vdd = max(waves["v(dac9)"].max(), 1e-3)
    fires = [wd.frame_edge_ns(0, edge) for edge in range(2, 12)]
    at_fire = [np.interp(fire, time, waves["v(xana.top_n)"] - waves["v(xana.top_p)"]) * 1e3 for fire in fires]
    amp = (waves["v(xana.xcomp.amp_p)"] - waves["v(xana.xcomp.amp_n)"]) * 1e3
    dac = sum(np.round(waves[f"v(dac{bit})"] / vdd) * 2 ** bit for bit in range(10))

    figure, axes = plt.subplots(4, 1, figsize=(7, 7), sharex=True)
    axes[0].plot(time, (waves["v(xana.top_n)"] - waves["v(xana.top_p)"]) * 1e3, lw=0.8)
    axes[0].plot(fires, at_fire, "o", ms=3)
    axes[0].set_ylabel("residue (mV)")
    axes[0].set_ylim(-600, 600)
    axes[1].plot(time, amp, lw=0.8)
    axes[1].set_ylabel("preamp out (mV)")
    axes[2].plot(time, waves["v(dec_p)"], lw=0.8, label="dec_p")
    axes[2].plot(time, waves["v(dec_n)"], lw=0.8, label="dec_n")
    axes[2].set_ylabel("decision (V)")
    axes[2].legend(loc="right", fontsize=7)
    axes[3].step(time, dac, where="post", lw=0.8)
    axes[3].set_ylabel("DAC code")
    axes[3].set_xlabel("time (ns)")
    for axis in axes:
        for fire in fires:
            axis.axvline(fire, color="0.85", lw=0.5, zorder=0)
    axes[0].set_title(f"One conversion at tt, input at the centre of code {code} (schematic)", fontsize=9)
    axes[0].set_xlim(wd.frame_start_ns(0), wd.frame_start_ns(1))
    figure.tight_layout()
    figure.savefig(image_path, dpi=90)


if __name__ == "__main__":
    folder, image, code = Path(sys.argv[1]), sys.argv[2], int(sys.argv[3])
    found = sorted(folder.glob(f"**/code_{code}/wave.raw"))
    if not found:
        sys.exit(f"no wave.raw for code {code} under {folder}")
    plot(found[0], image, code)
