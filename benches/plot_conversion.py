import sys
from pathlib import Path

import numpy as np

import whole_deck as wd
from measure import crossings, read_raw


def plot(raw_path, image_path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    waves = read_raw(raw_path)
    time = waves["time"] * 1e9
    vdd = max(waves["v(dac9)"].max(), 1e-3)
    fires = [wd.frame_edge_ns(0, edge) for edge in range(2, 12)]
    at_fire = [np.interp(fire, time, waves["v(xana.top_n)"] - waves["v(xana.top_p)"]) * 1e3 for fire in fires]
    amp = (waves["v(xana.xcomp.amp_p)"] - waves["v(xana.xcomp.amp_n)"]) * 1e3
    run = next(waves[name] for name in ("v(xana.xcomp.xpreamp_run)", "v(xana.xcomp.xpreamp.run)") if name in waves)
    run = run > 0.5 * run.max()
    dac = sum(np.round(waves[f"v(dac{bit})"] / vdd) * 2 ** bit for bit in range(10))

    figure = plt.figure(figsize=(7, 8.5), layout="constrained")
    grid = figure.add_gridspec(5, 1, height_ratios=[1, 1, 0.8, 0.8, 1.3])
    axes = [figure.add_subplot(grid[0])]
    axes += [figure.add_subplot(grid[row], sharex=axes[0]) for row in (1, 2, 3)]
    residue = (waves["v(xana.top_n)"] - waves["v(xana.top_p)"]) * 1e3

    axes[0].plot(time, residue, lw=0.8)
    axes[0].plot(fires, at_fire, "o", ms=3)
    axes[0].set_ylabel("residue (mV)")
    axes[0].set_ylim(-600, 600)
    axes[1].plot(time, amp, lw=0.8)
    axes[1].fill_between(time, 0, 1, where=run, transform=axes[1].get_xaxis_transform(), color="C2", alpha=0.15,
                         lw=0, label="pair integrating")
    axes[1].set_ylabel("preamp out (mV)")
    axes[1].set_ylim(-120, 120)
    axes[1].legend(loc="upper right", fontsize=7)
    axes[2].plot(time, waves["v(dec_p)"], lw=0.8, label="dec_p")
    axes[2].plot(time, waves["v(dec_n)"], lw=0.8, label="dec_n")
    axes[2].set_ylabel("decision (V)")
    axes[2].legend(loc="right", fontsize=7)
    axes[3].step(time, dac, where="post", lw=0.8)
    axes[3].set_ylabel("DAC code")
    for axis in axes:
        for fire in fires:
            axis.axvline(fire, color="0.85", lw=0.5, zorder=0)
        axis.tick_params(labelbottom=axis is axes[3])
    axes[0].set_title(f"One conversion, {title} (extracted comparator core)", fontsize=9)
    axes[0].set_xlim(wd.frame_start_ns(0), wd.frame_start_ns(1))
    axes[3].set_xlabel("time (ns)")

    # MSB decision, zoomed
    start, end = wd.frame_edge_ns(0, 1) + wd.PERIOD_NS / 2 - 3, wd.frame_edge_ns(0, 2) + 6
    window = (time > start) & (time < end)
    zoom = figure.add_subplot(grid[4])
    zoom.plot(time[window], residue[window], lw=0.9, label="residue")
    zoom.plot(time[window], amp[window] / 10, lw=0.9, label="preamp out / 10")
    zoom.fill_between(time[window], 0, 1, where=run[window], transform=zoom.get_xaxis_transform(), color="C2",
                      alpha=0.15, lw=0)
    zoom.axvline(fires[0], color="0.6", lw=0.6)
    zoom.set_ylim(-3, 3)
    zoom.set_xlim(start, end)
    zoom.set_ylabel("mV")
    zoom.set_xlabel("time (ns), MSB decision")
    zoom.legend(loc="lower left", fontsize=7)
    figure.savefig(image_path, dpi=90)


def plot_conducting(raw_path, image_path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    waves = read_raw(raw_path)
    time = waves["time"] * 1e9
    run_wave = next(waves[name] for name in ("v(xana.xcomp.xpreamp_run)", "v(xana.xcomp.xpreamp.run)") if name in waves)
    run = run_wave > 0.5 * run_wave.max()
    vdda = float(np.interp(wd.frame_start_ns(0), time, 0.5 * (waves["v(xana.xcomp.amp_p)"] + waves["v(xana.xcomp.amp_n)"])))
    lat = waves["v(xana.lat_a)"]
    releases = crossings(waves["time"], run_wave, 0.5 * run_wave.max())
    fires = crossings(waves["time"], lat, 0.5 * lat.max())
    drop = (vdda - 0.5 * (waves["v(xana.xcomp.amp_p)"] + waves["v(xana.xcomp.amp_n)"])) * 1e3
    amp = (waves["v(xana.xcomp.amp_p)"] - waves["v(xana.xcomp.amp_n)"]) * 1e3
    residue = (waves["v(xana.top_n)"] - waves["v(xana.top_p)"]) * 1e3

    figure, axes = plt.subplots(4, 1, figsize=(7, 7), sharex=True, layout="constrained",
                                gridspec_kw={"height_ratios": [0.6, 1, 1, 1]})
    axes[0].plot(time, waves["v(clk)"], lw=0.8, label="clk")
    axes[0].plot(time, lat / lat.max() * waves["v(clk)"].max(), lw=0.8, label="lat (scaled)")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=7)
    axes[1].plot(time, drop, lw=0.8)
    axes[1].set_ylabel("outputs' CM\nbelow rest (mV)")
    axes[2].plot(time, amp, lw=0.8)
    axes[2].set_ylabel("preamp out (mV)")
    axes[2].set_ylim(-120, 120)
    axes[3].plot(time, residue, lw=0.8)
    axes[3].set_ylabel("residue (mV)")
    axes[3].set_ylim(-20, 20)
    for axis in axes[1:]:
        axis.fill_between(time, 0, 1, where=run, transform=axis.get_xaxis_transform(), color="C2", alpha=0.15, lw=0)
    for start in releases:
        after = [fire for fire in fires if fire > start]
        if after:
            axes[1].annotate(f"{(after[0] - start) * 1e9:.0f} ns", ((start + after[0]) * 0.5e9, 0.92),
                             xycoords=("data", "axes fraction"), ha="center", fontsize=6)
    axes[0].set_title(f"{title}, extracted core; shaded: pair conducting", fontsize=9)
    axes[0].set_xlim(wd.frame_start_ns(0), wd.frame_start_ns(1))
    axes[3].set_xlabel("time (ns)")
    figure.savefig(image_path, dpi=90)


TITLES = {"below_512": "input 0.25 LSB below the threshold of code 512",
          "duty60_code_594": "centre of code 594, 60% duty"}

if __name__ == "__main__":
    folder, image, case = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    corner = sys.argv[4] if len(sys.argv) > 4 else "tt"
    found = sorted(folder.glob(f"**/{case}/wave.raw"))
    if not found:
        sys.exit(f"no wave.raw for {case} under {folder}")
    title = f"{corner}, {TITLES.get(case, case.replace('_', ' '))}"
    (plot_conducting if case.startswith("duty") else plot)(found[0], image, title)
