"""Eye diagram at the sampler input from a lane run's eye.npz."""

import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(source, target):
    data = np.load(source)
    time, differential = data["time"], data["differential"]
    ui, first, bits = float(data["ui"]), float(data["first"]), len(data["bits"])
    inside = (time >= first) & (time < first + bits * ui)
    phase = np.mod(time[inside] - first, 2 * ui) / ui
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    axes.plot(phase, differential[inside] * 1e3, ",", color="tab:blue", alpha=0.5)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("sampler input (mV, differential)")
    axes.set_xlim(0, 2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
