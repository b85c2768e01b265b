"""Eye diagram at the sampler input from a lane run's eye.npz."""

import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle

WINDOW_MV = 40
WINDOW_UI = 0.40


def main(source, target):
    data = np.load(source)
    time, differential = data["time"], data["differential"]
    ui, first, bits = float(data["ui"]), float(data["first"]), len(data["bits"])
    inside = (time >= first) & (time < first + bits * ui)
    phase = np.mod(time[inside] - first, 2 * ui) / ui
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    axes.plot(phase, differential[inside] * 1e3, ",", color="tab:blue", alpha=0.5)
    if "centre_ui" in data:
        # The eye is folded on two UI, so the window is drawn in both.
        for offset in (0, 1):
            corner = (float(data["centre_ui"]) + offset - WINDOW_UI / 2, -WINDOW_MV / 2)
            axes.add_patch(Rectangle(corner, WINDOW_UI, WINDOW_MV, fill=False, color="tab:red", linewidth=1))
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("sampler input (mV, differential)")
    axes.set_xlim(0, 2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
